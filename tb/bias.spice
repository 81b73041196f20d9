HUBCAP bias: branch currents of the bias generator under the OTA's load

* bias and OTA on their own supply branches
Vbias_supply bias_source 0 {vdd}
Rbias_supply bias_source bias_wire 1
Lbias_supply bias_wire vdd_bias 1n
Vota_supply ota_source 0 {vdd}
Rota_supply ota_source ota_wire 1
Lota_supply ota_wire vdd_ota 1n

* enabled from 100 ns to 1.6 us, so that the block starts on its own and is read in power-down after
Venable enable_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 1.5u 10u)
Renable enable_source pd_b 50

* device under test and its loads
x_bias vdd_bias 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota vdd_ota 0 vicm vicm outp outn vcmfb vbp vbpc vbnc pd_b hubcap_ota
Cloadp outp 0 3.5p
Cloadn outn 0 3.5p

* Unit copies of M11 and M9, with their drains held at the real devices' drains, give the tail
* and output-branch currents: the drawn OTA is simulated extracted, where device names change.
Xtail_unit tail_unit vbp vdd_ota vdd_ota sg13_lv_pmos w=5u l=0.5u ng=1
Etail_drain tail_drain 0 x_ota.tail 0 1
Vtail_meter tail_unit tail_drain 0
Xbranch_unit branch_unit x_ota.mirror_n vdd_ota vdd_ota sg13_lv_pmos w=8.8u l=0.4u ng=1
Ebranch_drain branch_drain 0 x_ota.casc_n 0 1
Vbranch_meter branch_unit branch_drain 0

* Bench servo, not circuit: it stands in for the CMFB and holds the output
* common mode at VOCM. Its gain is low and the 1 kohm with the gates of
* M3d/M4d makes a pole, because a stiff servo rings in a transient.
Bservo servo 0 v=max(0, min({vdd}, v(vcmb) + (v(outp) + v(outn))/2 - v(vocm)))
Rservo servo vcmfb 1k

.save i(Vbias_supply) v(vicm) v(vocm) v(outp) v(outn)
.save i(Vtail_meter) i(Vbranch_meter)
.save @n.x_bias.xmp1.nsg13_lv_pmos[ids] @n.x_bias.xmp2.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 0.5n 2u

* running, read over the last 0.1 us before PD_B falls
let tail_unit = -1
let branch_unit = -1
let reference = -1
let diode = -1
let supply = 1
let supply_off = 1
let outp_level = -1
let outn_level = -1
* M11 has 36 units and M9 12
meas tran tail_unit avg i(Vtail_meter) from=1.5u to=1.6u
meas tran branch_unit avg i(Vbranch_meter) from=1.5u to=1.6u
let tail = 36 * tail_unit
let branch = 12 * branch_unit
meas tran reference avg @n.x_bias.xmp1.nsg13_lv_pmos[ids] from=1.5u to=1.6u
meas tran diode avg @n.x_bias.xmp2.nsg13_lv_pmos[ids] from=1.5u to=1.6u
meas tran supply avg i(Vbias_supply) from=1.5u to=1.6u
meas tran outp_level avg v(outp) from=1.5u to=1.6u
meas tran outn_level avg v(outn) from=1.5u to=1.6u
meas tran supply_off avg i(Vbias_supply) from=1.9u to=2u
if tail_unit < 0 or branch_unit < 0 or reference < 0 or diode < 0 or supply > 0 or supply_off > 1e-3
  echo "bias: a measure failed"
  quit 1
end

* outputs must sit near VOCM, or the OTA's branches are not at their working point
if abs(outp_level - outn_level) > 0.05 or outp_level < 0.3 or outp_level > 0.9
  echo "bias: OTA outputs off their working point, $&outp_level and $&outn_level"
  quit 1
end

let tail_ua = tail * 1e6
let branch_ua = branch * 1e6
let ref_ua = reference * 1e6
let vbp_ua = diode * 1e6
let bias_ua = -supply * 1e6
let bias_pd_na = -supply_off * 1e9
echo "tail_ua = $&tail_ua"
echo "branch_ua = $&branch_ua"
echo "ref_ua = $&ref_ua"
echo "vbp_ua = $&vbp_ua"
echo "bias_ua = $&bias_ua"
echo "bias_pd_na = $&bias_pd_na"
.endc
.end
