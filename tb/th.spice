HUBCAP track-and-hold alone over its input range

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n

* inputs with the OTA output impedance
* The level sources are set for each run, and a 5 mV step per side in track gives the time constant.
Vlevelp levelp 0 {vdd/2}
Vstepp inp_source levelp pulse(0 5m 90n 0.1n 0.1n 1u 2u)
Rinp inp_source inp 200
Cinp inp 0 1.5p
Vleveln leveln 0 {vdd/2}
Vstepn inn_source leveln pulse(0 -5m 90n 0.1n 0.1n 1u 2u)
Rinn inn_source inn 200
Cinn inn 0 1.5p

* track phase, falls at 160.5 ns
Vtrack track_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 150n 1u)
Rtrack track_source trk 50

* device under test with the next stage as load
x_th vdd 0 inp inn outp outn trk hubcap_th
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* second copy held in track for the on-resistance sweep, 1 mV across the positive switch
Vron_in ron_in 0 {vdd/2}
Vron_probe ron_out ron_in 1m
Vron_mid ron_mid 0 {vdd/2}
Rron_track vdd ron_track 50
x_ron vdd 0 ron_in ron_mid ron_out ron_outn ron_track hubcap_th

.save v(inp_source) v(inn_source) v(outp) v(outn) v(vdd) i(Vron_probe)

.control
set num_threads=1
set failed = 0

* supply and input range
op
let vocm = v(vdd) / 2
let swing = 0.2778 * v(vdd)
let ron_low = vocm - swing
let ron_high = vocm + swing
set vocm = $&vocm
set swing = $&swing

* on-resistance over the range
dc Vron_in $&ron_low $&ron_high 5m
let ron = 1m / abs(i(Vron_probe))
let ron_max = -1
meas dc ron_max max ron
if ron_max < 0
  set failed = 1
end
let ron_kohm = ron_max / 1k
set ron_kohm = $&ron_kohm

* track and hold at nine input levels
* Vectors live in their own plot, so the worst cases are carried in variables.
set tau_worst = 0
set pedestal_worst = 0
set droop_worst = 0
set pedestal_common = 0
set pedestal_zero = 1
set runs = 0
foreach level -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  let vlevelp = $vocm + $level * $swing
  let vleveln = $vocm - $level * $swing
  alter Vlevelp $&vlevelp
  alter Vleveln $&vleveln
  tran 0.05n 250n
  let vout = v(outp) - v(outn)
  let vin = v(inp_source) - v(inn_source)
  let vcm = (v(outp) + v(outn)) / 2

  let before = -10
  let after = -10
  let t63 = -1
  let held = -10
  let held_late = -10
  let input = -10
  let held_cm = -10
  meas tran before find vout at=89n
  meas tran after find vout at=158n
  let target = before + 0.632 * (after - before)
  meas tran t63 when vout=$&target rise=1 td=90n
  meas tran held find vout at=180n
  meas tran held_late find vout at=250n
  meas tran input find vin at=180n
  meas tran held_cm find vcm at=180n
  if t63 < 0 or before < -9 or after < -9 or held < -9 or held_late < -9 or input < -9 or held_cm < -9
    set failed = 1
  else
    let tau = t63 - 90.05n
    let pedestal = held - input
    let droop = (held_late - held) / 70n
    let worst = $tau_worst
    if tau > worst
      set tau_worst = $&tau
    end
    let worst = $pedestal_worst
    if abs(pedestal) > abs(worst)
      set pedestal_worst = $&pedestal
    end
    let worst = $droop_worst
    if abs(droop) > abs(worst)
      set droop_worst = $&droop
    end
    if $level = 0
      let common = held_cm - $vocm
      set pedestal_common = $&common
      set pedestal_zero = $&pedestal
    end
    let count = $runs + 1
    set runs = $&count
    echo "level $level: tau $&tau pedestal $&pedestal droop $&droop"
  end
end

if $failed > 0 or $runs < 9
  echo "th: a measure failed"
  quit 1
end

let tau_ns = $tau_worst / 1n
let pedestal_worst_mv = abs($pedestal_worst) / 1m
let pedestal_cm_mv = $pedestal_common / 1m
let pedestal_zero_mv = abs($pedestal_zero) / 1m
let droop_mv_us = abs($droop_worst) / 1k
echo "ron_kohm = $ron_kohm"
echo "tau_ns = $&tau_ns"
echo "pedestal_worst_mv = $&pedestal_worst_mv"
echo "pedestal_cm_mv = $&pedestal_cm_mv"
echo "pedestal_zero_mv = $&pedestal_zero_mv"
echo "droop_mv_us = $&droop_mv_us"
.endc
.end
