HUBCAP OTA gain against output level

* supply and enable
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n
Venable enable_source 0 {vdd}
Renable enable_source pd_b 50

* bias and device under test
x_bias vdd 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota vdd 0 inp inn outp outn vcmfb vbp vbpc vbnc pd_b hubcap_ota
Cloadp outp 0 3.5p
Cloadn outn 0 3.5p

* Bench common-mode servo in place of the CMFB, clamped to the rails.
Bservo vcmfb 0 v=max(0, min({vdd}, v(vcmb) + 300*((v(outp)+v(outn))/2 - v(vocm))))

* differential input around VICM
Vdifference difference 0 0
Einp inp vicm difference 0 0.5
Einn inn vicm difference 0 -0.5

* simulation temperature for the 4 Ut + 20 mV rule
Btemperature temperature 0 v=temper

.save v(outp) v(outn) v(vdd) v(vocm) v(temperature) v(x_ota.casc_p) v(x_ota.casc_n) v(x_ota.fold_p) v(x_ota.fold_n)

.control
set num_threads=1

dc Vdifference -40m 40m 20u
let output = v(outp) - v(outn)
let gain = deriv(output)
let gain_db = db(abs(gain))
let peak = 2 * 0.2778 * v(vdd)[0]
let peak_high = peak
let peak_low = -peak

* gain curve for the datasheet
let peak_column = 0 * output + peak
set wr_singlescale
set wr_vecnames
wrdata ota_dc_gain.dat output gain gain_db peak_column

* output stack of the high and the low side at each peak
let top_source_p = v(vdd) - v(x_ota.casc_p)
let top_cascode_p = v(x_ota.casc_p) - v(outp)
let bottom_cascode_n = v(outn) - v(x_ota.fold_n)
let bottom_sink_n = v(x_ota.fold_n)
let top_source_n = v(vdd) - v(x_ota.casc_n)
let top_cascode_n = v(x_ota.casc_n) - v(outn)
let bottom_cascode_p = v(outp) - v(x_ota.fold_p)
let bottom_sink_p = v(x_ota.fold_p)

set failed = 0
let gain_high = -1000
let gain_low = -1000
meas dc gain_high find gain_db when output=$&peak_high
meas dc gain_low find gain_db when output=$&peak_low
if gain_high < -999 or gain_low < -999
  set failed = 1
end

* smallest vds over the stressed devices at both peaks
set vds_min = 10
foreach name top_source_p top_cascode_p bottom_cascode_n bottom_sink_n
  let value = -10
  meas dc value find $name when output=$&peak_high
  if value < -9
    set failed = 1
  end
  let worst = $vds_min
  if value < worst
    set vds_min = $&value
  end
end
foreach name top_source_n top_cascode_n bottom_cascode_p bottom_sink_p
  let value = -10
  meas dc value find $name when output=$&peak_low
  if value < -9
    set failed = 1
  end
  let worst = $vds_min
  if value < worst
    set vds_min = $&value
  end
end

if $failed > 0
  echo "ota_dc: a measure failed"
  quit 1
end

let gain_peak_db = gain_high
if gain_low < gain_high
  let gain_peak_db = gain_low
end
let gain_center_db = -1000
meas dc gain_center_db find gain_db when output=0
let thermal_voltage = 8.617e-5 * (v(temperature)[0] + 273.15)
let vds_min_mv = $vds_min / 1m
let rule_margin_mv = ($vds_min - 4 * thermal_voltage - 20m) / 1m
echo "gain_center_db = $&gain_center_db"
echo "gain_peak_db = $&gain_peak_db"
echo "vds_min_mv = $&vds_min_mv"
echo "rule_margin_mv = $&rule_margin_mv"
.endc
.end
