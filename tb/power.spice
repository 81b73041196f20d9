HUBCAP power: active supply current and first held sample, sequencer as transistor-level gates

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
* EN rises at 50 ns, so the first frame runs from 705 ns to 1.105 us and holds at 1.055 us.
Vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 12n 25n)
Rclock clock_source clk 50
Venable enable_source 0 pwl(0 0 50n 0 50.5n {vdd})
Renable enable_source en 50

* readout at +FS, loaded by the next stage
x_top vdd vddd 0 clk en senp senn rot outp outn rdy hubcap_top
x_sensor rot senp senn pos 0 hubcap_sensor
Vposition pos 0 4
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* copy of the feedback capacitor, ramped at 1 V/us to measure its value
Vcf_ramp cf_copy 0 pwl(0 0 10u 10)
Xcf_copy cf_copy 0 cap_cmim w=25.8u l=25.8u

.save i(Vanalog) i(Vlogic) v(x_top.rst) v(x_top.trk) v(rdy) v(en) v(outp) v(outn)
.save v(x_sensor.rotor) v(pos) i(Vcf_ramp) v(x_top.x_core.sp) v(x_top.x_core.sn)

.control
set num_threads=1

* A failed operating point stops the run: the transient start that ngspice falls back to
* by default leaves the flops metastable and says so only in the log.
optran 1 1 1 0 1n 0

* Each clock edge rings the 1 nH supply wires against the gates' few hundred fF at about 7 GHz,
* and at the default truncation tolerance those rings set most of the time steps. trtol=100 cuts
* the run time to a third and moves the supply current by less than 0.1%. With 2 ns steps at most
* the run stopped on a time step too small at 680 ns once the constant-current bias was in, so
* the steps stay under 1 ns.
option trtol=100
tran 1n 1.11u
if length(time) < 10
  echo "power: transient did not run"
  quit 1
end

* one whole frame after the start count, from the measured fall of RST in its cycle 3
let first_reset = -1
meas tran first_reset when v(x_top.rst)=0.6 fall=1
if first_reset < 0.77u or first_reset > 0.79u
  echo "power: first frame not where expected, RST falls at $&first_reset"
  quit 1
end
let ianalog = 1
let ilogic = 1
let cf_current = -1
meas tran ianalog avg i(Vanalog) from=705n to=1105n
meas tran ilogic avg i(Vlogic) from=705n to=1105n
meas tran cf_current avg i(Vcf_ramp) from=0.2u to=1.1u
if ianalog > 0 or ilogic > 0 or cf_current > 0
  echo "power: a measure failed"
  quit 1
end
let ianalog_ma = -ianalog * 1e3
let ilogic_ma = -ilogic * 1e3
let iactive_ma = ianalog_ma + ilogic_ma
echo "ianalog_ma = $&ianalog_ma"
echo "ilogic_ma = $&ilogic_ma"
echo "iactive_ma = $&iactive_ma"

* waves for the held sample, in the chain bench's columns
let cf_value = -cf_current / 1e6
let vout = v(outp) - v(outn)
let cf_column = 0 * time + cf_value
let rotor = v(x_sensor.rotor)
let scm = (v(x_top.x_core.sp) + v(x_top.x_core.sn)) / 2
set wr_singlescale
set wr_vecnames
wrdata power.dat vout v(rdy) v(x_top.trk) v(en) rotor v(pos) cf_column scm
.endc
.end
