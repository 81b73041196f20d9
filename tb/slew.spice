HUBCAP slew: held -FS to +FS step at the track-and-hold output

.include spice/hubcap_top.spice
.include tb/sensor.spice

* supply
* The supply ramps up in 20 ns with the part powered down, as in the chain bench.
Vsupply vdd_source 0 pwl(0 0 20n {vdd})
Vlevel level 0 {vdd}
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

* chain with the sensor and the next stage as load
* The sensor sits at -FS for the first frame and moves to +FS in RST of the second.
x_core vdd 0 senp senn rot outp outn pd_b init rst smp cfv xfer lsh trk exc hubcap_core
x_sensor rot senp senn position 0 hubcap_sensor
Vposition position 0 pwl(0 0 1060n 0 1065n 4)
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* copy of the feedback capacitor, ramped at 1 V/us to measure its value
Vcf_ramp cf_copy 0 pwl(0 0 10u 10)
Xcf_copy cf_copy 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn) v(level) i(Vcf_ramp)

.control
set num_threads=1

* two frames, the second tracked from 1250 ns to 1400 ns
* Steps of 0.5 ns at most give the slope of 0.1 ns steps within 0.2%; 2 ns steps read it 2% low.
tran 0.5n 1.4u
let vout = v(outp) - v(outn)
let old = -10
let new = -10
meas tran old find vout at=1249n
meas tran new find vout at=1399n
if old < -9 or new < -9
  echo "slew: held levels not measured"
  quit 1
end

* the held +FS against the ideal transfer, VDD (C1 - C2) / Cf
let cf_current = 0
let supply = 0
meas tran cf_current avg i(Vcf_ramp) from=0.5u to=1.4u
meas tran supply find v(level) at=1u
if cf_current > -1e-7 or supply < 1
  echo "slew: Cf or the supply not measured"
  quit 1
end
let expected = supply * 0.5e-12 / (-cf_current / 1e6)
if old > -0.9 * expected or new < 0.9 * expected or new > 1.1 * expected
  echo "slew: the output did not step from -FS to +FS"
  quit 1
end

* 20% to 80% of the part of the step that the OTA drives
* The OTA starts the transfer from its reset level, zero differential, and the T/H output first
* jumps from -FS towards zero by charge sharing at TRK, so the window is taken from zero to +FS.
let low = 0.2 * new
let high = 0.8 * new
let t_low = -1
let t_high = -1
meas tran t_low when vout=$&low rise=1 td=1250n
meas tran t_high when vout=$&high rise=1 td=1250n
if t_low < 0 or t_high < 0
  echo "slew: crossings not found"
  quit 1
end
let sr_vus = 0.6 * new / (t_high - t_low) / 1e6
let step_v = new - old
echo "step_v = $&step_v"
echo "expected_v = $&expected"
echo "sr_vus = $&sr_vus"
.endc
.end
