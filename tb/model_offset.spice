HUBCAP model offset: analog chain at a fixed position, frame timing from the clock period

* The offset bench with its phases in cycles, for the model bench only. The caller sets
* cycle (clock period), frames (the last is measured), shift (1, or 0 to hold LSH low),
* position (sensor units, 0 to 4) and step (largest time step).

.include spice/hubcap_top.spice
.include tb/sensor.spice
.csparam cycle = {cycle}
.csparam frames = {frames}
.csparam step = {step}

* supply
Vsupply vdd_source 0 pwl(0 0 20n {vdd})
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n

* phases
* Enable lands at 50 ns and the start count ends at 650 ns whatever the clock, so the bias has
* settled as in the offset bench before the first frame.
Vpower power_source 0 pwl(0 0 50n 0 50.5n {vdd})
Rpower power_source pd_b 50
Vinit init_source 0 pulse(0 {vdd} 50n 0.5n 0.5n 599.5n 10u)
Rinit init_source init 50
Vreset_start reset_start 0 pulse(0 {vdd} 50n 0.5n 0.5n 599.5n 10u)
Vreset reset_source reset_start pulse(0 {vdd} 650n 0.5n 0.5n {3 * cycle - 0.5n} {16 * cycle})
Rreset reset_source rst 50
Vsample sample_source 0 pulse(0 {vdd} {650n + 3 * cycle} 0.5n 0.5n {3 * cycle - 0.5n} {16 * cycle})
Rsample sample_source smp 50
Vfar_start far_start 0 pulse(0 {vdd} 50n 0.5n 0.5n 599.5n 10u)
Vfar far_source far_start pulse(0 {vdd} 650n 0.5n 0.5n {7 * cycle - 0.5n} {16 * cycle})
Rfar far_source cfv 50
Vtransfer transfer_source 0 pulse(0 {vdd} {650n + 8 * cycle} 0.5n 0.5n {7 * cycle - 0.5n} {16 * cycle})
Rtransfer transfer_source xfer 50
Vshift shift_source 0 pulse(0 {shift * vdd} {650n + 11 * cycle} 0.5n 0.5n {4 * cycle - 0.5n} {16 * cycle})
Rshift shift_source lsh 50
Vtrack track_source 0 pulse(0 {vdd} {650n + 8 * cycle} 0.5n 0.5n {6 * cycle - 0.5n} {16 * cycle})
Rtrack track_source trk 50
Vexcite excite_source 0 pulse(0 {vdd} {650n + 8 * cycle} 0.5n 0.5n {8 * cycle - 0.5n} {16 * cycle})
Rexcite excite_source exc 50

* chain with the sensor and the next stage as load
x_core vdd 0 senp senn rot outp outn pd_b init rst smp cfv xfer lsh trk exc hubcap_core
x_sensor rot senp senn position 0 hubcap_sensor
Vposition position 0 {position}
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

.save v(outp) v(outn) v(x_core.aoutp) v(x_core.aoutn) v(x_core.vocm) v(x_core.sp) v(x_core.sn)

.control
set num_threads=1
optran 1 1 1 0 1n 0

* Each clock edge rings the 1 nH supply wire, and at the default truncation tolerance those
* rings set most time steps, as in the chain bench.
option trtol=100

* the last frame's hold, read 0.6 cycles later, before XFER releases Cf
let frame_start = 650n + (frames - 1) * 16 * cycle
let hold = frame_start + 14 * cycle
let read = hold + 0.6 * cycle
let stop = hold + 0.8 * cycle
tran $&step $&stop
if length(time) < 10
  echo "model_offset: transient did not run"
  quit 1
end

let vout = v(outp) - v(outn)
let held = -10
meas tran held find vout at=$&read
let residual = (v(x_core.aoutp) + v(x_core.aoutn)) / 2 - v(x_core.vocm)
let cm_residual = -10
meas tran cm_residual find residual at=$&read

* common-mode move of the summing nodes from the offset sample, just before SMP falls, to the hold
let locked_at = frame_start + 6 * cycle - 1n
let held_at = hold - 0.5n
let summing = (v(x_core.sp) + v(x_core.sn)) / 2
let summing_locked = -10
let summing_held = -10
meas tran summing_locked find summing at=$&locked_at
meas tran summing_held find summing at=$&held_at
if held < -9 or cm_residual < -9 or summing_locked < -9 or summing_held < -9
  echo "model_offset: a measure failed"
  quit 1
end
let offset_mv = held / 1m
let cm_residual_mv = cm_residual / 1m
let summing_shift_mv = (summing_held - summing_locked) / 1m
echo "offset_mv = $&offset_mv"
echo "cm_residual_mv = $&cm_residual_mv"
echo "summing_shift_mv = $&summing_shift_mv"
.endc
.end
