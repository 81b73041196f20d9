HUBCAP icm_loop: loop gain of the input common-mode loop in SMP, the estimate and LSH, and its trim level

* tb/icm_loop.py puts the sign-off header, the cells with the loop opened at the trim node,
* and the parameters position_d and frame ahead of this deck. The frame's transient runs where
* frame is 1; the trim node sees only the common mode, which is the same at +d and -d.
.include spice/hubcap_top.spice
.include tb/sensor.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n
Vlevel level 0 {vdd}
Vposition position 0 {position_d * 1e12}

* phases
* The operating points take the DC values, set for each run and starting in RST. The transient
* takes the frame from RST onwards, with the sequencer's cycle edges at 40 MHz.
Vpower power_source 0 {vdd}
Rpower power_source pd_b 50
Vinit init_source 0 0
Rinit init_source init 50
Vreset reset_source 0 dc {vdd} pwl(0 {vdd} 75n {vdd} 75.5n 0)
Rreset reset_source rst 50
Vsample sample_source 0 dc 0 pwl(0 0 75n 0 75.5n {vdd} 150n {vdd} 150.5n 0)
Rsample sample_source smp 50
Vfar far_source 0 dc {vdd} pwl(0 {vdd} 175n {vdd} 175.5n 0)
Rfar far_source cfv 50
Vtransfer transfer_source 0 dc 0 pwl(0 0 200n 0 200.5n {vdd} 375n {vdd} 375.5n 0)
Rtransfer transfer_source xfer 50
Vshift shift_source 0 dc 0 pwl(0 0 275n 0 275.5n {vdd} 375n {vdd} 375.5n 0)
Rshift shift_source lsh 50
Vtrack track_source 0 dc 0 pwl(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0)
Rtrack track_source trk 50
Vexcite excite_source 0 dc 0 pwl(0 0 200n 0 200.5n {vdd} 400n {vdd} 400.5n 0)
Rexcite excite_source exc 50

* hubcap_core
x_bias vdd 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota vdd 0 sp sn aoutp aoutn vcmfb vbp vbpc vbnc pd_b hubcap_ota
x_cmfb vdd 0 aoutp aoutn vcmfb vocm vcmb rst smp xfer init hubcap_cmfb
x_cds vdd 0 senp senn rot sp sn aoutp aoutn loadp loadn vicm vocm vbp rst smp cfv xfer lsh exc hubcap_cds
x_th vdd 0 loadp loadn outp outn trk hubcap_th
x_wires vdd 0 aoutp aoutn loadp loadn vbp vicm vocm rst smp xfer lsh hubcap_wires
x_sensor rot senp senn 0 hubcap_sensor_fixed d={position_d}
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* DC level of the CMFB, held by a servo behind 1 GH
* The frame's transient joins the servo through 10k as well. Its switched capacitors start from
* the operating point, not from their state after many frames, and without the servo the output
* common mode wandered by 15 mV with the time step, and the trim node by twice that.
Eservo servo 0 value={v(vcmb) + (v(aoutp) + v(aoutn)) / 2 - v(vocm)}
Lservo servo vcmfb 1g
Rservo servo vcmfb 1e12

* DC paths
* Each load node reaches the opposite summing node through 10 Mohm and the shift that Cf and
* C_LS hold, less half the held output (Vhalf, zero outside XFER). In LSH the load nodes reach O
* through 10 Mohm and the charge of C_CLS. rshunt gives the other floating plates a path.
* The input common-mode loop closes through the trim capacitors only by charge, so at DC the
* shift paths also carry a tenth of the trim node's move from its RST park level (Vpark, set
* from the RST operating point), about the share of C_trim in the summing node, and the hold
* node of its reference follows VICM through 10 Mohm, as sampled in RST. The DC path reads the
* trim node on the load side of the break, so that both paths are opened together.
Vhalf half 0 dc 0 pwl(0 0 200n 0 200.5n {vdd * position_d * 1e12} 375n {vdd * position_d * 1e12} 375.5n 0)
Vpark park 0 0.45
Rdc_hold vicm x_cds.hold 10meg noisy=0
Eshift_p shift_p 0 value={v(loadp) - v(vocm) - v(half) + v(vicm) + 0.1 * (v(x_cds.trim_load) - v(park))}
Rdc_p shift_p sn 10meg noisy=0
Eshift_n shift_n 0 value={v(loadn) - v(vocm) + v(half) + v(vicm) + 0.1 * (v(x_cds.trim_load) - v(park))}
Rdc_n shift_n sp 10meg noisy=0
Eload_p level_p 0 value={v(aoutp) + v(half)}
Rdc_loadp level_p loadp 10meg noisy=0
Eload_n level_n 0 value={v(aoutn) - v(half)}
Rdc_loadn level_n loadn 10meg noisy=0
.option rshunt=1e10
.csparam frame_run = {frame}
.csparam supply_v = {vdd}

.control
set num_threads=1
* trim node through one frame
* The frame runs ahead of the operating points below, because after an op the transient's own
* operating point failed at ss_0C_1v08. The loop is closed (both breaks at zero), and the DC
* paths carry nA against the trim capacitors' 100 fC of swing, so the frame runs on the same
* netlist.
if frame_run > 0.5
  alter Rservo 10k
  save v(x_cds.trim)
  * Gmin stepping left the frame's starting point too loose at ss_0C_1v08_bcs and fs_27C_1v20,
  * where the first step then failed, so the frame starts from source stepping. The operating
  * points below go back to the default.
  option gminsteps=0
  tran 1n 380n
  option gminsteps=1
  if length(time) < 10
    echo "icm_loop: transient did not run"
    quit 1
  end
  foreach phase rst smp estimate shift
    strcmp is_reset $phase rst
    strcmp is_sample $phase smp
    strcmp is_estimate $phase estimate
    if $is_reset = 0
      let at = 74n
    end
    if $is_sample = 0
      let at = 149n
    end
    if $is_estimate = 0
      let at = 274n
    end
    if $is_reset ne 0 and $is_sample ne 0 and $is_estimate ne 0
      let at = 374n
    end
    let trim_level = -10
    meas tran trim_level find v(x_cds.trim) at=$&at
    if trim_level < -9
      echo "icm_loop: trim node not measured in $phase"
      quit 1
    end
    echo "trim_{$phase}_v = $&trim_level"
  end
  echo "supply_v = $&supply_v"
  alter Rservo 1e12
  save all
end

set failed = 0
set plot_before = $curplot
op
strcmp op_same $curplot $plot_before
let op_good = 0
let op_good = (v(aoutp) gt 0.1) & (v(aoutp) lt v(level) - 0.1) & (v(aoutn) gt 0.1) & (v(aoutn) lt v(level) - 0.1) & (v(sp) gt 0) & (v(sp) lt v(level)) & (v(sn) gt 0) & (v(sn) lt v(level))
if $op_same = 0
  let op_good = 0
end
if op_good = 0
  echo "icm_loop: operating point in RST failed"
  quit 1
end
let high = v(level)
set high = $&high
let half = v(level) * v(position)
set half = $&half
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
    alter Vhalf $half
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
    echo "icm_loop: operating point of $phase failed"
    quit 1
  end

  * voltage injection
  alter @v.x_cds.vicm_break[acmag] = 1
  alter @i.x_cds.iicm_break[acmag] = 0
  ac dec 40 1k 10g
  let voltage_ratio = -v(x_cds.trim) / v(x_cds.trim_load)
  set voltage_plot = $curplot

  * current injection
  alter @v.x_cds.vicm_break[acmag] = 0
  alter @i.x_cds.iicm_break[acmag] = 1
  ac dec 40 1k 10g
  let load_current = -i(v.x_cds.vicm_break)
  let current_ratio = (1 - load_current) / load_current
  alter @i.x_cds.iicm_break[acmag] = 0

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
    echo "icm_loop: no crossover in $phase"
    set failed = 1
  else
    let margin = 180 + phase_at
    let crossover_mhz = crossover / 1e6
    let dc_gain_db = 20 * log10(dc_gain)
    set pm_{$phase} = $&margin
    echo "$phase: loop gain at 1 kHz $&dc_gain_db dB, crossover $&crossover_mhz MHz, margin $&margin"
  end
end

if $failed > 0
  quit 1
end

let pm_smp_deg = $pm_smp
let pm_estimate_deg = $pm_estimate
let pm_shift_deg = $pm_shift
let pm_deg = min(pm_smp_deg, min(pm_estimate_deg, pm_shift_deg))
echo "pm_deg = $&pm_deg"
echo "pm_smp_deg = $&pm_smp_deg"
echo "pm_estimate_deg = $&pm_estimate_deg"
echo "pm_shift_deg = $&pm_shift_deg"
.endc
.end
