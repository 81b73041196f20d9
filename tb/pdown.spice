HUBCAP pdown: power-down supply current after two frames, clock running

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

* clock running throughout
* The start count runs at 80 MHz, so with EN rising at 50 ns the first frame comes at 380 ns
* rather than 705 ns; the 40 MHz clock takes over in the low phase before its second cycle. EN
* falls at 1.165 us, in cycle 15 of the second frame, with that frame's +FS sample on the T/H.
Vclock_fast clock_fast 0 pulse(0 {vdd} 5n 0.5n 0.5n 5.75n 12.5n)
Vclock_frame clock_frame 0 pulse(0 {vdd} 405n 0.5n 0.5n 12n 25n)
Bclock clock_source 0 v = time < 390n ? v(clock_fast) : v(clock_frame)
Rclock clock_source clk 50
Venable en_source 0 pwl(0 0 50n 0 50.5n {vdd} 1165n {vdd} 1165.5n 0)
Renable en_source en 50

* readout at +FS, loaded by the next stage
x_top vdd vddd 0 clk en senp senn rot outp outn rdy hubcap_top
x_sensor rot senp senn pos 0 hubcap_sensor
Vposition pos 0 4
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

.save i(Vanalog) i(Vlogic) v(x_top.trk) v(x_top.pd_b) v(outp) v(outn)

.control
set num_threads=1

* A failed operating point stops the run: the transient start that ngspice falls back to
* by default leaves the flops metastable and says so only in the log.
optran 1 1 1 0 1n 0

* Each clock edge rings the 1 nH supply wires against the gates' few hundred fF at about 7 GHz,
* and at the default truncation tolerance those rings set most of the time steps. With trtol=100
* and 2 ns steps at most the run takes a third of the time, and the power-down current moves by
* less than 0.1%.
option trtol=100
tran 2n 2.175u
if length(time) < 10
  echo "pdown: transient did not run"
  quit 1
end

* two frames converted, the second one held near +FS
let second_hold = -1
meas tran second_hold when v(x_top.trk)=0.6 fall=2
if second_hold < 1.08u or second_hold > 1.18u
  echo "pdown: second frame not held where expected, TRK falls at $&second_hold"
  quit 1
end
let vout = v(outp) - v(outn)
let held = -10
meas tran held find vout at=1.145u
if held < 0.3
  echo "pdown: second frame holds $&held V, not near +FS"
  quit 1
end

* At ff_85C_1v32 the analog current falls from about 2 uA to 0.95 uA in the first 0.8 us after
* EN falls, and then drifts by about 0.4% in 100 ns as the floating nodes leak. The window is the
* last 0.2 us, eight clock periods from 0.81 us after EN falls, and its two halves must agree
* within 1%.
let ianalog = 1
let ilogic = 1
let ianalog_early = 1
let ianalog_late = 1
let pd_high = 1
meas tran ianalog avg i(Vanalog) from=1.975u to=2.175u
meas tran ilogic avg i(Vlogic) from=1.975u to=2.175u
meas tran ianalog_early avg i(Vanalog) from=1.975u to=2.075u
meas tran ianalog_late avg i(Vanalog) from=2.075u to=2.175u
meas tran pd_high max v(x_top.pd_b) from=1.975u to=2.175u
if ianalog > 0 or ilogic > 0 or ianalog_early > 0 or ianalog_late > 0 or pd_high > 0.1
  echo "pdown: a measure failed or PD_B is still high"
  quit 1
end
let drift_pct = 100 * (ianalog_early - ianalog_late) / ianalog
echo "pdown: analog current moves $&drift_pct % across the window"
if abs(drift_pct) > 1
  echo "pdown: supply current not settled in the window"
  quit 1
end
let ipd_analog_ua = -ianalog * 1e6
let ipd_logic_ua = -ilogic * 1e6
let ipd_ua = ipd_analog_ua + ipd_logic_ua
echo "ipd_analog_ua = $&ipd_analog_ua"
echo "ipd_logic_ua = $&ipd_logic_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
