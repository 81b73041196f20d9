HUBCAP loop: differential loop gain at the OTA outputs in SMP, in the estimate and in LSH

.include spice/hubcap_top.spice
.include tb/sensor.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n
Vlevel level 0 {vdd}

* phases held at DC, set for each run; the first operating point is taken in RST, where every node
* of the CDS network and its input common-mode loop has a DC path
Vpower power_source 0 {vdd}
Rpower power_source pd_b 50
Vinit init_source 0 0
Rinit init_source init 50
Vreset reset_source 0 {vdd}
Rreset reset_source rst 50
Vsample sample_source 0 0
Rsample sample_source smp 50
Vfar far_source 0 {vdd}
Rfar far_source cfv 50
Vtransfer transfer_source 0 0
Rtransfer transfer_source xfer 50
Vshift shift_source 0 0
Rshift shift_source lsh 50
Vtrack track_source 0 0
Rtrack track_source trk 50
Vexcite excite_source 0 0
Rexcite excite_source exc 50

* hubcap_core with the OTA outputs (drivep, driven) apart from their loads (aoutp, aoutn)
x_bias vdd 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota vdd 0 sp sn drivep driven vcmfb vbp vbpc vbnc pd_b hubcap_ota
x_cmfb vdd 0 aoutp aoutn vcmfb vocm vcmb rst smp xfer init hubcap_cmfb
x_cds vdd 0 senp senn rot sp sn aoutp aoutn loadp loadn vicm vocm vbp rst smp cfv xfer lsh exc hubcap_cds
x_th vdd 0 loadp loadn outp outn trk hubcap_th
x_wires vdd 0 aoutp aoutn loadp loadn vbp vicm vocm rst smp xfer lsh hubcap_wires
x_sensor rot senp senn 0 hubcap_sensor_fixed d=0
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* loop break, differential voltage and current injection (Tian)
Vbreakp aoutp drivep dc 0 ac 0
Vbreakn aoutn driven dc 0 ac 0 180
Ibreakp 0 drivep dc 0 ac 0
Ibreakn 0 driven dc 0 ac 0 180

* DC level of the CMFB
* With its phases held, the switched-capacitor CMFB leaves VCMFB floating at DC. The servo sets
* the charge it holds once settled (VCMFB - VCMB = output CM - VOCM), and the 1 GH choke hides it above 100 Hz.
Eservo servo 0 value={v(vcmb) + (v(aoutp) + v(aoutn)) / 2 - v(vocm)}
Lservo servo vcmfb 1g

* DC paths
* The summing nodes and the differential output float at DC in SMP and XFER. Each output reaches
* the opposite summing node through 10 Mohm and a shift of VOCM - VICM, the charge that Cf and C_LS
* hold, so the operating point is the settled one. The path fades above 5 kHz and still carries
* the nA of gate and junction leakage of the summing nodes.
* rshunt gives the remaining floating plates (CMFB sharing capacitors, T/H hold) a DC path;
* 10 Gohm draws 0.1 nA at 1 V, and with 1e12 the SMP operating point needed ngspice's
* transient fallback at the 0 C corners.
Eshift_p shift_p 0 value={v(aoutp) - v(vocm) + v(vicm) + 0.1 * (v(x_cds.trim) - v(park))}
Rdc_p shift_p sn 10meg noisy=0
Eshift_n shift_n 0 value={v(aoutn) - v(vocm) + v(vicm) + 0.1 * (v(x_cds.trim) - v(park))}
Rdc_n shift_n sp 10meg noisy=0
* In LSH the load nodes float at DC too. At d = 0 the estimate sits at VOCM, so Y settles on O.
Rdc_loadp aoutp loadp 10meg noisy=0
Rdc_loadn aoutn loadn 10meg noisy=0
* The input common-mode loop closes through the trim capacitors only by charge, so at DC the
* shift paths also carry a tenth of the trim node's move from its RST park level (Vpark, set
* from the RST operating point), about the share of C_trim in the summing node, and the hold
* node of its reference follows VICM through 10 Mohm, as sampled in RST.
Vpark park 0 0.45
Rdc_hold vicm x_cds.hold 10meg noisy=0
.option rshunt=1e10

.save v(level) v(drivep) v(driven) v(aoutp) v(aoutn) v(sp) v(sn) i(Vbreakp) i(Vbreakn) v(x_cds.trim)

.control
set num_threads=1
set failed = 0
set plot_before = $curplot
op
strcmp op_same $curplot $plot_before
let op_good = 0
let op_good = (v(aoutp) gt 0.1) & (v(aoutp) lt v(level) - 0.1) & (v(aoutn) gt 0.1) & (v(aoutn) lt v(level) - 0.1) & (v(sp) gt 0) & (v(sp) lt v(level)) & (v(sn) gt 0) & (v(sn) lt v(level))
let op_good = op_good & (v(x_cds.trim) gt 0.1) & (v(x_cds.trim) lt v(level) - 0.1)
if $op_same = 0
  let op_good = 0
end
if op_good = 0
  echo "loop: operating point in RST failed"
  quit 1
end
let high = v(level)
set high = $&high
let park = v(x_cds.trim)
alter Vpark $&park

foreach phase smp estimate shift
  strcmp is_sample $phase smp
  strcmp is_shift $phase shift
  alter Vreset 0
  if $is_sample = 0
    alter Vsample $high
    alter Vfar $high
  else
    alter Vsample 0
    alter Vfar 0
    alter Vtransfer $high
    alter Vtrack $high
    alter Vexcite $high
  end
  if $is_shift = 0
    alter Vshift $high
  end

  set plot_before = $curplot
  op
  strcmp op_same $curplot $plot_before
  let op_good = 0
  let op_good = (v(aoutp) gt 0.1) & (v(aoutp) lt v(level) - 0.1) & (v(aoutn) gt 0.1) & (v(aoutn) lt v(level) - 0.1) & (v(sp) gt 0) & (v(sp) lt v(level)) & (v(sn) gt 0) & (v(sn) lt v(level))
  let op_good = op_good & (v(x_cds.trim) gt 0.1) & (v(x_cds.trim) lt v(level) - 0.1)
  if $op_same = 0
    let op_good = 0
  end
  if op_good = 0
    echo "loop: operating point of $phase failed"
    quit 1
  end

  * voltage injection
  alter @Vbreakp[acmag] = 1
  alter @Vbreakn[acmag] = 1
  alter @Ibreakp[acmag] = 0
  alter @Ibreakn[acmag] = 0
  ac dec 40 10k 10g
  let voltage_ratio = -(v(drivep) - v(driven)) / (v(aoutp) - v(aoutn))
  set voltage_plot = $curplot

  * feedback factor from the outputs to the summing nodes, for the model
  * Read at 1 MHz: below about 300 kHz the bench's 10 Mohm DC paths from the outputs to the
  * summing nodes add to the capacitive path, and in LSH they doubled the figure at 100 kHz.
  let feedback = mag((v(sp) - v(sn)) / (v(aoutp) - v(aoutn)))
  let beta_at = -1
  meas ac beta_at find feedback at=1meg
  if beta_at <= 0
    echo "loop: no feedback factor in $phase"
    set failed = 1
  end
  set beta_{$phase} = $&beta_at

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
  let dc_gain = 0
  let crossover = -1
  let phase_at = -1000
  let dc_gain = gain_mag[0]
  meas ac crossover when gain_mag=1 fall=1
  meas ac phase_at find gain_phase at=crossover
  if dc_gain < 1 or crossover < 0 or phase_at < -999
    echo "loop: no crossover in $phase"
    set failed = 1
  else
    let margin = 180 + phase_at
    let crossover_mhz = crossover / 1e6
    let dc_gain_db = 20 * log10(dc_gain)
    set pm_{$phase} = $&margin
    set ugf_{$phase} = $&crossover_mhz
    echo "$phase: loop gain at 10 kHz $&dc_gain_db dB"
  end
end

if $failed > 0
  quit 1
end
let pm_smp_deg = $pm_smp
let pm_estimate_deg = $pm_estimate
let pm_shift_deg = $pm_shift
let pm_deg = min(pm_smp_deg, min(pm_estimate_deg, pm_shift_deg))
let ugf_mhz = $ugf_estimate
let ugf_smp_mhz = $ugf_smp
let ugf_shift_mhz = $ugf_shift
echo "pm_deg = $&pm_deg"
echo "pm_smp_deg = $&pm_smp_deg"
echo "pm_estimate_deg = $&pm_estimate_deg"
echo "pm_shift_deg = $&pm_shift_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_smp_mhz = $&ugf_smp_mhz"
echo "ugf_shift_mhz = $&ugf_shift_mhz"
echo "beta_smp = $beta_smp"
echo "beta_estimate = $beta_estimate"
echo "beta_shift = $beta_shift"
.endc
.end
