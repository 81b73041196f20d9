HUBCAP start-up of the analog core from power-down

.include spice/hubcap_top.spice
.include tb/sensor.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n

* start-count phases: PD_B, INIT, RST and CFV rise on one clock edge at 100 ns
Vstart start_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 10u 20u)
Rpd_b start_source pd_b 50
Rinit start_source init 50
Rrst start_source rst 50
Rcfv start_source cfv 50
Vidle idle_source 0 0
Rsmp idle_source smp 50
Rxfer idle_source xfer 50
Rtrk idle_source trk 50
Rexc idle_source exc 50
Rlsh idle_source lsh 50

* analog core, sensor at d = 0 and the next stage
x_core vdd 0 senp senn rot outp outn pd_b init rst smp cfv xfer lsh trk exc hubcap_core
x_sensor rot senp senn pos 0 hubcap_sensor
Vposition pos 0 2
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* Unit copies of M11 and M9, with their drains held at the real devices' drains, give the tail
* and output-branch currents: the drawn OTA is simulated extracted, where device names change.
Xtail_unit tail_unit x_core.vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
Etail_drain tail_drain 0 x_core.x_ota.tail 0 1
Vtail_meter tail_unit tail_drain 0
Xbranch_unit branch_unit x_core.x_ota.mirror_n vdd vdd sg13_lv_pmos w=8.8u l=0.4u ng=1
Ebranch_drain branch_drain 0 x_core.x_ota.casc_n 0 1
Vbranch_meter branch_unit branch_drain 0

* A run that starts exactly balanced can sit on the unstable balance of a load
* that would latch, which mismatch and noise tip in silicon. A differential
* 20 uA pulse of 50 ns into the stator pins, after the bias has settled, tips
* it here through the RST switches (kick_mv is the split it makes), and a load
* that does not latch returns to balance.
Ikickp 0 senp pulse(0 20u 1.2u 1n 1n 50n 10u)
Ikickn senn 0 pulse(0 20u 1.2u 1n 1n 50n 10u)

.save v(x_core.vicm) v(x_core.vocm) v(x_core.x_ota.diode_n) v(x_core.x_ota.diode_p) v(x_core.sp) v(x_core.sn)
.save @n.x_core.x_bias.xmp1.nsg13_lv_pmos[ids] @n.x_core.x_bias.xmp2.nsg13_lv_pmos[ids]
.save @n.x_core.x_bias.xmn3.nsg13_lv_nmos[ids] @n.x_core.x_bias.xmp6.nsg13_lv_pmos[ids]
.save @n.x_core.x_bias.xmp7.nsg13_lv_pmos[ids] i(Vtail_meter)
.save i(Vbranch_meter) @n.x_core.x_cds.xm53.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 2n 2u uic

let reference = @n.x_core.x_bias.xmp1.nsg13_lv_pmos[ids]
let diode = @n.x_core.x_bias.xmp2.nsg13_lv_pmos[ids]
let cascode_p = @n.x_core.x_bias.xmn3.nsg13_lv_nmos[ids]
let cascode_n = @n.x_core.x_bias.xmp6.nsg13_lv_pmos[ids]
let replica = @n.x_core.x_bias.xmp7.nsg13_lv_pmos[ids]
* M11 has 36 units and M9 12
let tail = 36 * i(Vtail_meter)
let branch = 12 * i(Vbranch_meter)
let loop_tail = @n.x_core.x_cds.xm53.nsg13_lv_pmos[ids]
let input_cm = v(x_core.vicm)
let output_cm = v(x_core.vocm)

* last time before the kick that each quantity leaves its 2% band around its level at the end
set slowest = 0
set failed = 0
foreach name reference diode cascode_p cascode_n replica tail branch loop_tail input_cm output_cm
  let trace = $name
  let final = 0
  meas tran final avg trace from=1.9u to=2u
  let deviation = abs(trace / final - 1) - 0.02
  * the last time step outside the band before the kick; a quantity still outside at the kick,
  * as in a latched load, counts as settled at the kick
  let outside = (deviation gt 0) * (time le 1.2u)
  let last_out = vecmax(outside * time)
  if final < 1e-9
    set failed = 1
  end
  echo "$name final $&final settled at $&last_out"
  let worst = $slowest
  if last_out > worst
    set slowest = $&last_out
  end
end

let diode_n = -10
let diode_p = -10
meas tran diode_n avg v(x_core.x_ota.diode_n) from=1.9u to=2u
meas tran diode_p avg v(x_core.x_ota.diode_p) from=1.9u to=2u
let split = abs(v(x_core.x_ota.diode_n) - v(x_core.x_ota.diode_p))
let kick_split = -1
meas tran kick_split max split from=1.2u to=1.3u
if $failed > 0 or diode_n < -9 or diode_p < -9 or kick_split < 0
  echo "startup: a measure failed"
  quit 1
end

let bias_start_us = ($slowest - 100.25n) / 1u
let split_mv = abs(diode_n - diode_p) / 1m
let kick_mv = kick_split / 1m
* A load that latches holds the diode nodes 94 mV or more apart at n = 1.1, 269 mV at n = 1.5 and
* 347 mV at n = 3, and an earlier OTA whose narrow cascodes held back an n = 1.5 latch sat at
* 86 mV. A healthy load returns to 0 mV nominal and to a few mV with mismatch, so 30 mV
* separates the two with room on both sides.
let latched = 0
if split_mv > 30
  let latched = 1
end
echo "kick_mv = $&kick_mv"
echo "split_mv = $&split_mv"
echo "bias_start_us = $&bias_start_us"
echo "latched = $&latched"
.endc
.end
