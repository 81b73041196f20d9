HUBCAP OTA open loop with the bias block, gain and phase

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

* Bench servos, not circuit. The common-mode servo stands in for the CMFB and
* clamps to the rails so that the operating point cannot run away. The
* differential loop closes through 1 GH and 1 F, so it nulls the offset at DC
* and is open at every frequency of the AC sweep.
Bservo vcmfb 0 v=max(0, min({vdd}, v(vcmb) + 300*((v(outp)+v(outn))/2 - v(vocm))))
Edifference error 0 outn outp 1
Lopen error feedback 1G
Copen feedback 0 1
Einp inp_dc vicm feedback 0 0.5
Einn inn_dc vicm feedback 0 -0.5
Vacp inp inp_dc dc 0 ac 0.5
Vacn inn inn_dc dc 0 ac 0.5 180

.save v(outp) v(outn) v(vicm) v(vocm) v(vcmfb) v(vcmb) i(Vsupply)

.control
set num_threads=1

op
let supply_ua = -i(Vsupply) / 1u
echo "operating point: VOCM $&v(vocm) VCMFB $&v(vcmfb) VCMB $&v(vcmb) supply $&supply_ua uA"

ac dec 40 1 10G
let gain = v(outp) - v(outn)
let gain_db = vdb(gain)
let gain_phase = 180 / pi * cph(gain)

let dc_gain_db = -1000
let ugf = -1
let phase_at_ugf = 1000
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0 fall=1
if ugf > 0
  meas ac phase_at_ugf find gain_phase at=$&ugf
end
if dc_gain_db < -999 or ugf < 0 or phase_at_ugf > 999
  echo "ota_ac: a measure failed"
  quit 1
end

let ugf_mhz = ugf / 1e6
let pm_open_deg = 180 + phase_at_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_open_deg = $&pm_open_deg"
.endc
.end
