HUBCAP amp_loop: loop gain of the OTA and CMFB with the transfer network as kit capacitors

.include build/netlist/hubcap_bias.spice

* supply and phases: the estimate phase, the heaviest load on the OTA
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n
Vlevel level 0 {vdd}
Vpower power_source 0 {vdd}
Rpower power_source pd_b 50
Vtransfer transfer_source 0 {vdd}
Rtransfer transfer_source xfer 50

* bias, OTA and CMFB, with the OTA outputs (drivep, driven) apart from their loads (aoutp, aoutn)
x_bias vdd 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota vdd 0 sp sn drivep driven vcmfb vbp vbpc vbnc pd_b hubcap_ota
x_cmfb vdd 0 aoutp aoutn vcmfb vocm vcmb 0 0 xfer 0 hubcap_cmfb

* transfer network, per side
* The join and T/H switches are rppd bars of their on-resistance at typical (about 200 and 300 ohm).
* Each load node Y carries C_CLS to VOCM, Cf to the opposite summing node, and the T/H with the
* next stage. Each summing node carries the sensor (1 pF to the rotor, 100 ohm and 0.5 pF of
* stator wire), Cref, the trim capacitor and its wire.
Xjoin_p aoutp loadp 0 rppd w=4e-6 l=3e-6 b=0
Xjoin_n aoutn loadn 0 rppd w=4e-6 l=3e-6 b=0
Xlevel_p loadp vocm cap_cmim w=18.26e-6 l=18.26e-6
Xlevel_n loadn vocm cap_cmim w=18.26e-6 l=18.26e-6
Xcf_p loadp sn cap_cmim w=25.8e-6 l=25.8e-6
Xcf_n loadn sp cap_cmim w=25.8e-6 l=25.8e-6
Xtrack_p loadp holdp 0 rppd w=4e-6 l=4.6e-6 b=0
Xtrack_n loadn holdn 0 rppd w=4e-6 l=4.6e-6 b=0
Xhold_p holdp 0 cap_cmim w=18.26e-6 l=18.26e-6
Xhold_n holdn 0 cap_cmim w=18.26e-6 l=18.26e-6
Cnext_p holdp 0 1.5p
Cnext_n holdn 0 1.5p
Xcref_p sp 0 cap_cmim w=26.2e-6 l=26.2e-6
Xcref_n sn 0 cap_cmim w=26.2e-6 l=26.2e-6
Xtrim_p sp 0 cap_cmim w=18.26e-6 l=18.26e-6
Xtrim_n sn 0 cap_cmim w=18.26e-6 l=18.26e-6
Rstator_p sp statp 100
Rstator_n sn statn 100
Csensor_p statp 0 1p
Csensor_n statn 0 1p
Cwire_p sp 0 0.55p
Cwire_n sn 0 0.55p

* loop break, differential voltage and current injection (Tian)
Vbreakp aoutp drivep dc 0 ac 0
Vbreakn aoutn driven dc 0 ac 0 180
Ibreakp 0 drivep dc 0 ac 0
Ibreakn 0 driven dc 0 ac 0 180

* DC level of the CMFB
* With its phases held, the switched-capacitor CMFB leaves VCMFB floating at DC. The servo sets
* the charge it holds once settled, and the 1 GH choke hides it above 100 Hz.
Eservo servo 0 value={v(vcmb) + (v(aoutp) + v(aoutn)) / 2 - v(vocm)}
Lservo servo vcmfb 1g

* DC paths of the summing nodes, through 10 Mohm and the shift that Cf holds
Eshift_p shift_p 0 value={v(loadp) - v(vocm) + v(vicm)}
Rdc_p shift_p sn 10meg noisy=0
Eshift_n shift_n 0 value={v(loadn) - v(vocm) + v(vicm)}
Rdc_n shift_n sp 10meg noisy=0
.option rshunt=1e10

.save v(level) v(drivep) v(driven) v(aoutp) v(aoutn) v(sp) v(sn) i(Vbreakp) i(Vbreakn)

.control
set num_threads=1
set plot_before = $curplot
op
strcmp op_same $curplot $plot_before
let op_good = 0
let op_good = (v(aoutp) gt 0.1) & (v(aoutp) lt v(level) - 0.1) & (v(aoutn) gt 0.1) & (v(aoutn) lt v(level) - 0.1) & (v(sp) gt 0) & (v(sp) lt v(level)) & (v(sn) gt 0) & (v(sn) lt v(level))
if $op_same = 0
  let op_good = 0
end
if op_good = 0
  echo "amp_loop: operating point failed"
  quit 1
end

* voltage injection
alter @Vbreakp[acmag] = 1
alter @Vbreakn[acmag] = 1
ac dec 40 10k 10g
let voltage_ratio = -(v(drivep) - v(driven)) / (v(aoutp) - v(aoutn))
set voltage_plot = $curplot

* current injection, 2 A differential
alter @Vbreakp[acmag] = 0
alter @Vbreakn[acmag] = 0
alter @Ibreakp[acmag] = 1
alter @Ibreakn[acmag] = 1
ac dec 40 10k 10g
let load_current = i(Vbreakn) - i(Vbreakp)
let current_ratio = (2 - load_current) / load_current

* loop gain from both injections
let tv = {$voltage_plot}.voltage_ratio
let gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let gain_mag = mag(gain)
let gain_phase = cph(gain) * 180 / pi
let dc_gain = gain_mag[0]
let crossover = -1
let phase_at = -1000
meas ac crossover when gain_mag=1 fall=1
meas ac phase_at find gain_phase at=crossover
if dc_gain < 1 or crossover < 0 or phase_at < -999
  echo "amp_loop: no crossover"
  quit 1
end
let pm_deg = 180 + phase_at
let ugf_mhz = crossover / 1e6
let loop_gain_db = 20 * log10(dc_gain)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
