HUBCAP join: charge that the Y-O join and the C_CLS plate switches leave on Y when LSH starts

.include spice/hubcap_top.spice
.include tb/sensor.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n

* phases from the bench, RST at the operating point
* RST falls at 10 ns, CFV at 20 ns, XFER, TRK and EXC rise at 30 ns and LSH at 100 ns.
Vpower power_source 0 {vdd}
Rpower power_source pd_b 50
Vreset reset_source 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
Rreset reset_source rst 50
Vsample sample_source 0 0
Rsample sample_source smp 50
Vfar far_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
Rfar far_source cfv 50
Vtransfer transfer_source 0 pwl(0 0 30n 0 30.5n {vdd})
Rtransfer transfer_source xfer 50
Vshift shift_source 0 pwl(0 0 100n 0 100.5n {vdd})
Rshift shift_source lsh 50
Vtrack track_source 0 pwl(0 0 30n 0 30.5n {vdd})
Rtrack track_source trk 50
Vexcite excite_source 0 pwl(0 0 30n 0 30.5n {vdd})
Rexcite excite_source exc 50

* bias, CDS network with the real T/H and next stage, sensor at rest
* The OTA's outputs are bench sources behind 200 ohm, its output impedance as the T/H bench takes it.
* Without the OTA the summing nodes miss its input capacitance, a few percent of Y's load through Cf.
x_bias vdd 0 pd_b vbp vbpc vbnc vcmb vicm vocm hubcap_bias
x_cds vdd 0 senp senn rot sp sn aoutp aoutn loadp loadn vicm vocm vbp rst smp cfv xfer lsh exc hubcap_cds
x_th vdd 0 loadp loadn outp outn trk hubcap_th
x_wires vdd 0 aoutp aoutn loadp loadn vbp vicm vocm rst smp xfer lsh hubcap_wires
x_sensor rot senp senn 0 hubcap_sensor_fixed d=0
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* OTA outputs: the estimate's level from 40 ns, and back at VOCM from 110 ns, as the loop takes
* O back in LSH. The C_CLS plate then ends where it started, so Y keeps only what the switches left.
Vestimate estimate_level 0 0
Vstep step 0 pwl(0 0 40n 0 45n 1 110n 1 115n 0)
Edrivep drivep 0 value={v(vocm) + v(step) * v(estimate_level) / 2}
Rdrivep drivep aoutp 200
Edriven driven 0 value={v(vocm) - v(step) * v(estimate_level) / 2}
Rdriven driven aoutn 200

* The hold node of the input common-mode loop's reference follows VICM at DC, as sampled in RST.
Rdc_hold vicm x_cds.hold 10meg noisy=0
.option rshunt=1e10

.save v(loadp) v(loadn) v(aoutp) v(aoutn) v(vdd)

.control
set num_threads=1
set failed = 0
op
let swing = 2 * 0.2778 * v(vdd)
set swing = $&swing

* Each level is a run: Y_d before LSH, and once O is back at VOCM
* Steps of 0.5 ns at most leave every level within 12 uV of Y of 0.05 ns steps at tt_27C_1v20 and
* ff_85C_1v32, under 1 uV once the level shift divides it, at a third of the time.
set runs = 0
foreach level -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  let target = $level * $swing
  set target = $&target
  alter @Vestimate[dc] = $target
  tran 0.5n 160n
  let ydiff = v(loadp) - v(loadn)
  let before = -10
  let after = -10
  meas tran before find ydiff at=99n
  meas tran after find ydiff at=155n
  if before < -9 or after < -9
    set failed = 1
  else
    let left = after - before
    echo "level $level: estimate $&before left $&left"
    let count = $runs + 1
    set runs = $&count
  end
end

if $failed > 0 or $runs < 9
  echo "join: a measure failed"
  quit 1
end
.endc
.end
