HUBCAP pdown: power-down supply current with the clock running

.include spice/hubcap_top.spice
.include build/netlist/hubcap_seq.spice
.include tb/sensor.spice

* analog and logic supply branches
Vanalog analog_source 0 {vdd}
Ranalog analog_source analog_wire 1
Lanalog analog_wire vdd 1n
Vlogic logic_source 0 {vdd}
Rlogic logic_source logic_wire 1
Llogic logic_wire vddd 1n

* clock running, EN low
Vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 12n 25n)
Rclock clock_source clk 50
Venable en_source 0 0
Renable en_source en 50

x_top vdd vddd 0 clk en senp senn rot outp outn rdy hubcap_top
x_sensor rot senp senn pos 0 hubcap_sensor
Vposition pos 0 2
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

.save i(Vanalog) i(Vlogic) i(Vclock)

.control
set num_threads=1
tran 0.1n 0.3u

* the last 0.2 us, eight clock periods, after the operating point has settled
meas tran ianalog avg i(Vanalog) from=100n to=300n
meas tran ilogic avg i(Vlogic) from=100n to=300n
let ipd_analog_ua = -ianalog * 1e6
let ipd_logic_ua = -ilogic * 1e6
let ipd_ua = ipd_analog_ua + ipd_logic_ua
echo "ipd_analog_ua = $&ipd_analog_ua"
echo "ipd_logic_ua = $&ipd_logic_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
