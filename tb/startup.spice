HUBCAP bias and OTA start-up from zero state

* supplies, bias and OTA on their own branches
Vbias_supply bias_source 0 {vdd}
Rbias_supply bias_source bias_wire 1
Lbias_supply bias_wire vdd_bias 1n
Vota_supply ota_source 0 {vdd}
Rota_supply ota_source ota_wire 1
Lota_supply ota_wire vdd_ota 1n

* enable rises at 100 ns
Venable enable_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 10u 20u)
Renable enable_source pd_b 50

* VCMFB sits on VCMB because the CMFB is not in this bench, so the output
* common mode is left free. The inputs rest at VICM, so the diode nodes of
* the cross-coupled pair must come up equal.
* A simulation that starts exactly balanced can sit on the unstable balance
* of a load that would latch, which noise and mismatch tip in silicon. A
* 20 mV differential kick of 50 ns at the inputs, about what the switches
* inject, tips it here; a load that does not latch returns to balance.
Vkick kick 0 pulse(0 20m 300n 1n 1n 50n 10u)
Ekick_p inp vicm kick 0 0.5
Ekick_n inn vicm kick 0 -0.5
x_bias vdd_bias 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota vdd_ota 0 inp inn outp outn vcmb vbp vbpc vbnc pd_b hubcap_ota
Cloadp outp 0 3.5p
Cloadn outn 0 3.5p

.ic v(vdd_bias)=0 v(vdd_ota)=0
.save v(vicm) v(vocm) v(x_ota.diode_n) v(x_ota.diode_p) i(Vbias_supply) i(Vota_supply)

.control
set num_threads=1
tran 0.2n 1.6u uic

let bias_current = -i(Vbias_supply)
let ota_current = -i(Vota_supply)
let reference = vicm
let common = vocm

* last time each quantity leaves its 2% band around the final value
set slowest = 0
set failed = 0
foreach name bias_current ota_current reference common
  let trace = $name
  let final = trace[length(trace) - 1]
  let deviation = abs(trace / final - 1) - 0.02
  let last_out = -1
  meas tran last_out when deviation=0 cross=LAST
  if last_out < 0 or final < 1e-9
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
meas tran diode_n avg v(x_ota.diode_n) from=1.5u to=1.6u
meas tran diode_p avg v(x_ota.diode_p) from=1.5u to=1.6u
if $failed > 0 or diode_n < -9 or diode_p < -9
  echo "startup: a measure failed"
  quit 1
end

let bias_start_us = ($slowest - 100.25n) / 1u
let latched = 0
if abs(diode_n - diode_p) > 0.1
  let latched = 1
end
echo "diode nodes $&diode_n $&diode_p"
echo "bias_start_us = $&bias_start_us"
echo "latched = $&latched"
.endc
.end
