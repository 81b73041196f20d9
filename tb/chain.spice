HUBCAP chain: wake, convert and hold over a position sweep

.include spice/hubcap_top.spice
.include spice/hubcap_seq_rtl.spice
.include tb/sensor.spice

* supply and clocks
* The supply ramps up in 20 ns with EN low, as at power-on. A DC operating point of the
* powered-down part, where the summing nodes and hold plates float, fails at ss_0C_1v08.
Vsupply vdd_source 0 pwl(0 0 20n {vdd})
Rsupply vdd_source vdd_wire 1
Lsupply vdd_wire vdd 1n
Vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 12n 25n)
Rclock clock_source clk 50
* EN starts high for 1 ns: the RTL's registers are unknown at time zero, and
* only a falling EN resets them, as the power-up state does in the gates.
Venable enable_source 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 200n 0 200.5n {vdd})
Renable enable_source en 50

* sequencer RTL, analog chain and sensor
x_seq vdd 0 clk en pd_b init rst smp cfv xfer lsh trk exc rdy hubcap_seq_rtl
x_core vdd 0 senp senn rot outp outn pd_b init rst smp cfv xfer lsh trk exc hubcap_core
x_sensor rot senp senn pos 0 hubcap_sensor
Cloadp outp 0 1.5p
Cloadn outn 0 1.5p

* position sweep: +FS for four frames, then -FS, 0, +FS/2, +FS
* Each step falls in RST of its frame (frames start 855 ns + 400 ns k).
Vposition pos 0 pwl(0 4 2490n 4 2495n 0 2890n 0 2895n 2 3290n 2 3295n 3 3690n 3 3695n 4)

* copy of the feedback capacitor, ramped at 1 V/us to measure its value
Vcf_ramp cf_copy 0 pwl(0 0 10u 10)
Xcf_copy cf_copy 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn) v(rdy) v(trk) v(en) v(x_sensor.rotor) v(pos) i(Vcf_ramp) v(x_core.sp) v(x_core.sn)
+ v(x_core.aoutp) v(x_core.aoutn) v(rst) v(smp) v(cfv) v(xfer) v(lsh)

.control
set num_threads=1
* Each clock edge rings the 1 nH supply wire at about 7 GHz, and at the default truncation
* tolerance those rings set most time steps. trtol=100 with 2 ns steps moved no held sample by
* more than 10 uV against the default in a scratch run at tt_27C_1v20, at a third of the time.
option trtol=100
tran 2n 4.03u
if length(time) < 10
  quit 1
end
meas tran cf_current avg i(Vcf_ramp) from=1u to=4u
let cf_value = -cf_current / 1e6
let vout = v(outp) - v(outn)
let cf_column = 0 * time + cf_value
let rotor = v(x_sensor.rotor)
let scm = (v(x_core.sp) + v(x_core.sn)) / 2
set wr_singlescale
set wr_vecnames
wrdata chain.dat vout v(rdy) v(trk) v(en) rotor v(pos) cf_column scm v(rst) v(smp) v(cfv) v(xfer) v(lsh)
let cf_pf = cf_value * 1e12
echo "cf_pf = $&cf_pf"

* OTA output at the end of the last level shift, at +FS: what the estimate left, over k
let ota_out = v(x_core.aoutp) - v(x_core.aoutn)
let ota_level = -10
meas tran ota_level find ota_out at=4u
if ota_level < -9
  echo "chain: OTA output level not measured"
  quit 1
end
let ota_level_mv = ota_level * 1e3
echo "ota_level_mv = $&ota_level_mv"
.endc
.end
