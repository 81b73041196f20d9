HUBCAP noise: output noise per sample after double sampling

* This is an estimate from .noise, because ngspice has no periodic noise analysis. Each sampling
* event is a .noise run with its phases held, the SMP event at the charge that S keeps when SMP
* falls and the LSH event at the T/H output. Switch resistances in .noise give the sampled kT/C.
* What the estimate phase leaves on C_CLS, and the join switch's kT/C on Y, the LSH loop removes
* like any other error of the estimate, so the estimate is no event of its own.
* Each position of the sensor is a run of both events, and the worst position is the figure.

.include spice/hubcap_top.spice
.include tb/sensor.spice
.param position_d = 0

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n
Vlevel level 0 {vdd}
Bkelvin kelvin 0 V=temper+273.15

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
Vfar far_source 0 0
Rfar far_source cfv 50
Vtransfer transfer_source 0 0
Rtransfer transfer_source xfer 50
Vshift shift_source 0 0
Rshift shift_source lsh 50
Vtrack track_source 0 0
Rtrack track_source trk 50
Vexcite excite_source 0 0
Rexcite excite_source exc 50

* hubcap_core with probes at the OTA inputs and outputs
x_bias vdd 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_ota vdd 0 ota_inp ota_inn aoutp aoutn vcmfb vbp vbpc vbnc pd_b hubcap_ota
x_cmfb vdd 0 aoutp aoutn vcmfb vocm vcmb rst smp xfer init hubcap_cmfb
x_cds vdd 0 senp senn rot sp sn aoutp aoutn loadp loadn vicm vocm vbp rst smp cfv xfer lsh exc hubcap_cds
x_th vdd 0 loadp loadn outp outn trk hubcap_th
x_wires vdd 0 aoutp aoutn loadp loadn vbp vicm vocm rst smp xfer lsh hubcap_wires
x_sensor rot senp senn 0 hubcap_sensor_fixed d={position_d}
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p
Vgain_p ota_inp sp dc 0 ac 0
Vgain_n ota_inn sn dc 0 ac 0 180
Iinject_p 0 aoutp dc 0 ac 0
Iinject_n 0 aoutn dc 0 ac 0 180

* DC level of the CMFB
* With its phases held, the switched-capacitor CMFB leaves VCMFB floating at DC. The servo sets
* the charge it holds once settled (VCMFB - VCMB = output CM - VOCM), and the 1 GH choke hides it above 100 Hz.
Eservo servo 0 value={v(vcmb) + (v(aoutp) + v(aoutn)) / 2 - v(vocm)}
Lservo servo vcmfb 1g

* DC paths
* Each load node reaches the opposite summing node through 10 Mohm and a shift of VOCM - VICM,
* the charge that Cf and C_LS hold, less half the held output, so the operating point is the
* settled one. In LSH the load nodes float as well and reach O through 10 Mohm, shifted by half
* the held output, the charge of C_CLS. Vhalf is that half, zero outside LSH. The paths fade below
* 5 kHz and make no noise. rshunt gives the remaining floating plates a DC path; 10 Gohm draws
* 0.1 nA at 1 V, and with 1e12 the SMP operating point needed ngspice's transient fallback.
Vhalf half 0 0
Eshift_p shift_p 0 value={v(loadp) - v(vocm) - v(half) + v(vicm) + 0.1 * (v(x_cds.trim) - v(park))}
Rdc_p shift_p sn 10meg noisy=0
Eshift_n shift_n 0 value={v(loadn) - v(vocm) + v(half) + v(vicm) + 0.1 * (v(x_cds.trim) - v(park))}
Rdc_n shift_n sp 10meg noisy=0
Eload_p level_p 0 value={v(aoutp) + v(half)}
Rdc_loadp level_p loadp 10meg noisy=0
Eload_n level_n 0 value={v(aoutn) - v(half)}
Rdc_loadn level_n loadn 10meg noisy=0
* The input common-mode loop closes through the trim capacitors only by charge, so at DC the
* shift paths also carry a tenth of the trim node's move from its RST park level (Vpark, set
* from the RST operating point), about the share of C_trim in the summing node, and the hold
* node of its reference follows VICM through 10 Mohm, as sampled in RST.
Vpark park 0 0.45
Rdc_hold vicm x_cds.hold 10meg noisy=0
.option rshunt=1e10
* The DC paths put the trim node near the top of its range in LSH, where the operating point
* at +FS failed to converge at ss_0C_1v08 from ngspice's own start. A nodeset there gives
* the same figures at the other corners.
.nodeset v(x_cds.trim)={vdd - 0.3} v(x_cds.trim_drive)={vdd - 0.3}

* charge kept on S when SMP falls, as the output error it causes in XFER
* The error at OUTP - OUTN is k (SP - SN) + (far plate to Y+) - (far plate to Y-), where
* k = 1 / beta in LSH. The gain of Escaled is set to k once LSH has been measured.
Escaled scaled 0 sp sn 1
Echarge charge scaled x_cds.far_n x_cds.far_p 1

* OTA copy with its outputs held, for its output noise current and transconductance
* The OTA's share of each event is its short-circuit noise current times the gain from a current
* at its outputs. An input-referred source would feed S through the gate capacitance above 100 MHz.
x_bias_copy vdd 0 pd_b copy_vbp copy_vbpc copy_vbnc copy_vcmb copy_vicm copy_vocm hubcap_bias
x_ota_copy vdd 0 copy_inp copy_inn copy_outp copy_outn copy_vcmfb copy_vbp copy_vbpc copy_vbnc pd_b hubcap_ota
Ecopy_cmfb copy_vcmfb 0 vcmfb 0 1
Ecopy_input copy_inn 0 copy_vicm 0 1
Vcopy_drive copy_inp copy_inn dc 0 ac 0
Ecopy_level copy_level 0 copy_vocm 0 1
Vcopy_outp copy_outp copy_level 0
Vcopy_outn copy_outn copy_level 0
Bcopy copy_current 0 V=i(Vcopy_outp) - i(Vcopy_outn)

.control
set num_threads=1
* KLU breaks .noise, so the default sparse solver stays
option sparse
set failed = 0

* switches and circuits listed apart
set switches_ls = ( n.x_cds.xm36.nsg13_lv_nmos n.x_cds.xm44.nsg13_lv_nmos )
set switches_cf = ( n.x_cds.xm41.nsg13_lv_nmos n.x_cds.xm42.nsg13_lv_pmos n.x_cds.xm49.nsg13_lv_nmos n.x_cds.xm50.nsg13_lv_pmos )
set switches_level = ( n.x_cds.xm102.nsg13_lv_nmos n.x_cds.xm103.nsg13_lv_pmos n.x_cds.xm110.nsg13_lv_nmos n.x_cds.xm111.nsg13_lv_pmos )
set switches_th = ( n.x_th.xm7.nsg13_lv_nmos n.x_th.xm8.nsg13_lv_pmos n.x_th.xm11.nsg13_lv_nmos n.x_th.xm12.nsg13_lv_pmos )
set devices_icm = ( n.x_cds.xm53.nsg13_lv_pmos n.x_cds.xm54.nsg13_lv_pmos n.x_cds.xm55.nsg13_lv_pmos n.x_cds.xm56.nsg13_lv_pmos n.x_cds.xm57.nsg13_lv_pmos n.x_cds.xm58.nsg13_lv_nmos n.x_cds.xm59.nsg13_lv_nmos n.x_cds.xm60.nsg13_lv_pmos n.x_cds.xm61.nsg13_lv_nmos )

* the supply level and temperature, from a first operating point in RST
op
let high = v(level)
set high = $&high
let kelvin = v(kelvin)
set kelvin = $&kelvin

set worst = 0
set worst_name = none
set first = 1
foreach name zero plus minus
  set position = 0
  strcmp not_plus $name plus
  strcmp not_minus $name minus
  if $not_plus = 0
    set position = 0.25e-12
  end
  if $not_minus = 0
    set position = -0.25e-12
  end
  alterparam position_d = $position
  reset

  * first operating point in RST, where every node of the CDS network and its input
  * common-mode loop has a DC path
  alter Vreset $high
  alter Vsample 0
  alter Vfar 0
  alter Vtransfer 0
  alter Vshift 0
  alter Vtrack 0
  alter Vexcite 0
  alter Vhalf 0
  alter Vpark 0.45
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
    echo "noise: operating point in RST failed at $name"
    quit 1
  end
  let park = v(x_cds.trim)
  alter Vpark $&park

  * OTA alone, once
  if $first = 1
    set first = 0
    alter @Vcopy_drive[acmag] = 1
    ac dec 30 1k 10g
    let transconductance = mag(v(copy_current))
    let gm = -1
    meas ac gm find transconductance at=1meg
    if gm < 0
      echo "noise: OTA copy transconductance not measured"
      quit 1
    end
    set gm = $&gm
    noise v(copy_current) Vcopy_drive dec 30 1k 10g
    setplot previous
    set ota_plot = $curplot
    let ota_current_psd = onoise_spectrum^2
    let band = (frequency ge 1meg) * (frequency le 100meg)
    let floor = vecmin(inoise_spectrum + (1 - band))
    * input noise density against 16kT/(3 Gm), that of an ideal pair with the same transconductance
    let noise_factor = floor^2 * $gm / (16 / 3 * 1.380649e-23 * $kelvin)
    set noise_factor = $&noise_factor
    alter @Vcopy_drive[acmag] = 0
  end

  * CDS weight
  * The two events lie 200 ns apart (SMP falls in cycle 6, TRK in cycle 14), and their difference
  * removes what they share. Each event is weighted by 2 sin^2(pi f 200 ns) below 1.25 MHz, where
  * that weight reaches 1, and by 1 above.
  foreach phase shift smp
    strcmp not_shift $phase shift
    alter Vreset 0
    if $not_shift = 0
      alter Vsample 0
      alter Vfar 0
      alter Vtransfer $high
      alter Vshift $high
      alter Vtrack $high
      alter Vexcite $high
      let half = $high * $position / 1e-12
      alter Vhalf $&half
    else
      alter Vsample $high
      alter Vfar $high
      alter Vtransfer 0
      alter Vshift 0
      alter Vtrack 0
      alter Vexcite 0
      alter Vhalf 0
      alter @Escaled[gain] = $beta_inverse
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
      echo "noise: operating point of $phase failed at $name"
      quit 1
    end

    * 1 / beta in LSH, from the OTA input to Y
    if $not_shift = 0
      alter @Vgain_p[acmag] = 0.5
      alter @Vgain_n[acmag] = 0.5
      ac dec 30 1k 10g
      let output_gain = mag(v(loadp) - v(loadn))
      let beta_inverse = -1
      meas ac beta_inverse find output_gain at=300k
      if beta_inverse < 0
        echo "noise: LSH noise gain not measured at $name"
        quit 1
      end
      set beta_inverse = $&beta_inverse
      alter @Vgain_p[acmag] = 0
      alter @Vgain_n[acmag] = 0
    end

    * gain from a current at the OTA outputs to the event's output
    alter @Iinject_p[acmag] = 0.5
    alter @Iinject_n[acmag] = 0.5
    ac dec 30 1k 10g
    if $not_shift = 0
      let event_gain = v(outp) - v(outn)
    else
      let event_gain = v(charge)
    end
    set gain_plot = $curplot
    alter @Iinject_p[acmag] = 0
    alter @Iinject_n[acmag] = 0

    * event noise
    if $not_shift = 0
      noise v(outp,outn) Vgain_p dec 30 1k 10g 1
    else
      noise v(charge) Vgain_p dec 30 1k 10g 1
    end
    set total_plot = $curplot
    setplot previous
    let lowband = frequency lt 1.25meg
    let weight = 2 * sin(pi * frequency * 200n)^2 * lowband + (1 - lowband)
    let event_power = integ(onoise_spectrum^2 * weight)
    let ota_power = integ({$ota_plot}.ota_current_psd * mag({$gain_plot}.event_gain)^2 * weight)
    let event_uv = sqrt(event_power[length(event_power) - 1]) / 1u
    let ota_uv = sqrt(ota_power[length(ota_power) - 1]) / 1u
    set event_{$phase} = $&event_uv
    set ota_{$phase} = $&ota_uv

    * listed devices, from the integrated plot, without the CDS weight
    setplot $total_plot
    if $not_shift = 0
      set groups = ( th level icm )
    else
      set groups = ( ls cf )
    end
    foreach group $groups
      strcmp not_ls $group ls
      strcmp not_cf $group cf
      strcmp not_level $group level
      strcmp not_icm $group icm
      set devices = ( $switches_th )
      if $not_ls = 0
        set devices = ( $switches_ls )
      end
      if $not_cf = 0
        set devices = ( $switches_cf )
      end
      if $not_level = 0
        set devices = ( $switches_level )
      end
      if $not_icm = 0
        set devices = ( $devices_icm )
      end
      let group_power = 0
      foreach device $devices
        foreach source idid igig rgate
          let part = -1
          let part = onoise_total_{$device}_{$source}
          if part < 0
            echo "noise: no $source noise for $device"
            set failed = 1
          else
            let group_power = group_power + part^2
          end
        end
      end
      let group_uv = sqrt(group_power) / 1u
      set term_{$group} = $&group_uv
    end
  end

  if $failed > 0
    quit 1
  end
  let smp_uv = $event_smp
  let shift_uv = $event_shift
  let total_uv = sqrt(smp_uv^2 + shift_uv^2)
  echo "$name: total $&total_uv uV, SMP $&smp_uv (OTA $ota_smp, C_LS switch $term_ls, Cf switch $term_cf), LSH $&shift_uv (OTA $ota_shift, T/H $term_th, C_CLS switch $term_level, input CM loop $term_icm)"
  set total_{$name} = $&total_uv
  let worst_before = $worst
  if total_uv > worst_before
    set worst = $&total_uv
    set worst_name = $name
    set worst_smp = $&smp_uv
    set worst_shift = $&shift_uv
    set worst_ota_smp = $ota_smp
    set worst_ota_shift = $ota_shift
    set worst_ls = $term_ls
    set worst_cf = $term_cf
    set worst_th = $term_th
    set worst_level = $term_level
    set worst_icm = $term_icm
    set worst_beta = $beta_inverse
  end
end

let out_noise_uv = $worst
let out_noise_zero_uv = $total_zero
let out_noise_plus_uv = $total_plus
let out_noise_minus_uv = $total_minus
let smp_uv = $worst_smp
let shift_uv = $worst_shift
let ota_smp_uv = $worst_ota_smp
let ota_shift_uv = $worst_ota_shift
let ls_switch_uv = $worst_ls
let cf_switch_uv = $worst_cf
let th_switch_uv = $worst_th
let level_switch_uv = $worst_level
let icm_loop_uv = $worst_icm
let rest = out_noise_uv^2 - ota_smp_uv^2 - ota_shift_uv^2 - ls_switch_uv^2 - cf_switch_uv^2 - th_switch_uv^2 - level_switch_uv^2 - icm_loop_uv^2
let other_uv = sqrt(max(rest, 0))
let noise_factor = $noise_factor
let beta_shift = 1 / $worst_beta
echo "worst position: $worst_name"
echo "out_noise_uv = $&out_noise_uv"
echo "out_noise_zero_uv = $&out_noise_zero_uv"
echo "out_noise_plus_uv = $&out_noise_plus_uv"
echo "out_noise_minus_uv = $&out_noise_minus_uv"
echo "smp_uv = $&smp_uv"
echo "shift_uv = $&shift_uv"
echo "ota_smp_uv = $&ota_smp_uv"
echo "ota_shift_uv = $&ota_shift_uv"
echo "ls_switch_uv = $&ls_switch_uv"
echo "cf_switch_uv = $&cf_switch_uv"
echo "th_switch_uv = $&th_switch_uv"
echo "level_switch_uv = $&level_switch_uv"
echo "icm_loop_uv = $&icm_loop_uv"
echo "other_uv = $&other_uv"
echo "noise_factor = $&noise_factor"
echo "beta_shift = $&beta_shift"
.endc
.end
