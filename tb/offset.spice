HUBCAP offset: analog chain at d = 0, phases from the bench

.include spice/hubcap_top.spice
.include tb/sensor.spice

* supply
* The supply ramps up in 20 ns with every phase low, as in the chain: a DC operating point with
* the summing nodes and hold plates floating fails at ss_0C_1v08.
Vsupply vdd_source 0 pwl(0 0 20n {vdd})
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n

* phases
* Enable lands at 50 ns and the start count ends at 650 ns, as the sequencer does.
* RST and CFV are each a start-count pulse in series with the frame pulse, so they stay high across 650 ns.
Vpower power_source 0 pwl(0 0 50n 0 50.5n {vdd})
Rpower power_source pd_b 50
Vinit init_source 0 pulse(0 {vdd} 50n 0.5n 0.5n 599.5n 10u)
Rinit init_source init 50
Vreset_start reset_start 0 pulse(0 {vdd} 50n 0.5n 0.5n 599.5n 10u)
Vreset reset_source reset_start pulse(0 {vdd} 650n 0.5n 0.5n 74.5n 400n)
Rreset reset_source rst 50
Vsample sample_source 0 pulse(0 {vdd} 725n 0.5n 0.5n 74.5n 400n)
Rsample sample_source smp 50
Vfar_start far_start 0 pulse(0 {vdd} 50n 0.5n 0.5n 599.5n 10u)
Vfar far_source far_start pulse(0 {vdd} 650n 0.5n 0.5n 174.5n 400n)
Rfar far_source cfv 50
Vtransfer transfer_source 0 pulse(0 {vdd} 850n 0.5n 0.5n 174.5n 400n)
Rtransfer transfer_source xfer 50
Vshift shift_source 0 pulse(0 {vdd} 925n 0.5n 0.5n 99.5n 400n)
Rshift shift_source lsh 50
Vtrack track_source 0 pulse(0 {vdd} 850n 0.5n 0.5n 149.5n 400n)
Rtrack track_source trk 50
Vexcite excite_source 0 pulse(0 {vdd} 850n 0.5n 0.5n 199.5n 400n)
Rexcite excite_source exc 50

* chain with the sensor at rest and the next stage as load
x_core vdd 0 senp senn rot outp outn pd_b init rst smp cfv xfer lsh trk exc hubcap_core
x_sensor rot senp senn position 0 hubcap_sensor
Vposition position 0 2
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

.save v(outp) v(outn) v(x_core.aoutp) v(x_core.aoutn) v(x_core.vocm) v(x_core.sp) v(x_core.sn)

.control
set num_threads=1

* A failed operating point stops the run: the transient start that ngspice falls back to
* by default would hide it.
optran 1 1 1 0 1n 0

* three frames, the last sample held from 1.80 us and read before XFER releases Cf at 1.825 us
* The chain's setting: 2 ns steps at most with trtol=100 gave the offset of 0.1 ns steps within a
* few uV on five mismatch samples, at a sixth of the time.
option trtol=100
tran 2n 1.82u
if length(time) < 10
  echo "offset: transient did not run"
  quit 1
end
let vout = v(outp) - v(outn)
let held = -10
meas tran held find vout at=1.815u
if held < -9
  echo "offset: held sample not measured"
  quit 1
end
let offset_mv = held / 1m
echo "offset_mv = $&offset_mv"

* what the CMFB leaves of the output common mode at the hold, for the model
let residual = (v(x_core.aoutp) + v(x_core.aoutn)) / 2 - v(x_core.vocm)
let cm_residual = -10
meas tran cm_residual find residual at=1.815u
if cm_residual < -9
  echo "offset: output common mode not measured"
  quit 1
end
let cm_residual_mv = cm_residual / 1m
echo "cm_residual_mv = $&cm_residual_mv"

* common-mode move of the summing nodes from the offset sample, just before SMP falls, to the hold
let summing = (v(x_core.sp) + v(x_core.sn)) / 2
let summing_locked = -10
let summing_held = -10
meas tran summing_locked find summing at=1.599u
meas tran summing_held find summing at=1.7995u
if summing_locked < -9 or summing_held < -9
  echo "offset: summing nodes not measured"
  quit 1
end
let summing_shift_mv = (summing_held - summing_locked) / 1m
echo "summing_shift_mv = $&summing_shift_mv"
.endc
.end
