HUBCAP power: active supply current with the sequencer as transistor-level gates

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

* clock and enable
Vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 12n 25n)
Rclock clock_source clk 50
Venable enable_source 0 pwl(0 0 200n 0 200.5n {vdd})
Renable enable_source en 50

* readout at +FS, loaded by the next stage
x_top vdd vddd 0 clk en senp senn rot outp outn rdy hubcap_top
x_sensor rot senp senn pos 0 hubcap_sensor
Vposition pos 0 4
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

.save i(Vanalog) i(Vlogic) v(x_top.rst) v(x_top.xfer)

.control
set num_threads=1
tran 0.1n 1.66u

* two whole frames after the start count (frames start 855 ns after time zero)
meas tran first_frame when v(x_top.rst)=0.6 fall=1
if first_frame < 0.9u or first_frame > 0.95u
  echo "power: first frame not where expected, RST falls at $&first_frame"
  quit 1
end
meas tran ianalog avg i(Vanalog) from=855n to=1655n
meas tran ilogic avg i(Vlogic) from=855n to=1655n
let ianalog_ma = -ianalog * 1e3
let ilogic_ma = -ilogic * 1e3
let iactive_ma = ianalog_ma + ilogic_ma
echo "ianalog_ma = $&ianalog_ma"
echo "ilogic_ma = $&ilogic_ma"
echo "iactive_ma = $&iactive_ma"
.endc
.end
