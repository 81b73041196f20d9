# Design notes

Failures met while building the readout, each with its cause and the fix that stands now.

## Sequencer RTL unknown after time zero in d_cosim

The chain bench first held EN low from time zero. Icarus starts every register at X, and the flops clear only on a falling EN, so the RTL in d_cosim kept PD_B and the phases unknown (read as high by the bridge) for the whole run. The transistor-level gates have no such state, since their flops power up to a level and EN low clears them. The chain bench now holds EN high for the first nanosecond and then drops it, which resets the RTL exactly as a power-up with EN low resets the gates.

## Icarus picked the kit's primitives as top modules

Compiling the RTL together with the kit's cell models for the instantiated AND2 made Icarus elaborate every unused cell primitive as a root, which failed on the cells' user-defined primitives. The build names the top module with `-s hubcap_seq`.

## xschem netlists and still exits with code 10

xschem wrote a correct netlist of the track-and-hold and still exited with 10, which stopped make. The symbol declared every pin as inout while the schematic used input and output pins, and xschem counts that mismatch as an error. The symbols now carry the same directions as the schematic pins.

## Moving sensor capacitance as a behavioural source

A first sensor model set the stator charge with a behavioural source, Q = C(position) x V, differentiated in time. The derivative of a stepped position made the transient stop with a time step too small. The bench model now switches 0.125 pF units between the rotor and the stators with bench switches, and positions change only during RST, when the stators sit at VICM.

## Gate-level sequencer is slow in transient

The 58 sg13g2_stdcell cells of the sequencer took 4.5 minutes of one core for 1.6 us at ff_85C_1v32 (scratch run of the generated netlist alone, plain ngspice, 0.1 ns maximum step). Only the power and pdown benches simulate the gates, as the plan intends. The same run gave 0.53 uA of logic current in power-down with CLK running and 29 uA active.

## Reference current twice its design value

The first beta multiplier gave 23 uA instead of 10 uA, and the OTA drew 1 mA, because the rppd resistor was 16 um long. At 31 um (about 8 kohm) the reference gives 10.3 uA at tt_27C_1v20.

## Cascode bias diodes out of range

VBPC sat at 0.06 V and VBNC at 0.75 V in the first operating point. The weak diodes that set them were sized by rule of thumb and were far too weak (pMOS) and too strong (nMOS). They were resized from an operating point, so that M9 and M3 keep about 170 and 180 mV.

## Open-loop bench servo ran away

The common-mode servo of the OTA's open-loop bench was first an ideal integrator. With no DC path it ran to -5800 V in the operating point, and the gate current of the PSP model then set the outputs. The servo is now a proportional source clamped to the rails.

## VCMB replica at old lengths

After M3d moved to L = 2 um and the cascodes to 0.8 um for gain, the replica that makes VCMB still had the old lengths, and the OTA needed VCMFB 38 mV below VCMB. The replica now has the same lengths and current density, and the difference is 7 mV at tt_27C_1v20. Through the gate capacitance of M3d/M4d (about 3 pF on VCMFB) even 7 mV becomes about 37 mV of output common-mode error right after INIT, which the switched-capacitor CMFB removes by two thirds each frame.

## Latch fault too weak at n = 1.5

A planted fault with the cross-coupled pair at n = 1.5 did not latch in the nominal run, because the M5b/M6b cascodes limit the difference between the diode nodes to about 86 mV, below the 100 mV that the startup bench calls latched. The fault patch uses n = 3, which latches by about 230 mV in every mismatch sample.

## CMFB injection moved the output common mode

The first share switches of the CMFB injected about 3 fC onto VCMFB and moved the output common mode by 8 mV. Small switches with half-size dummies on the VCMFB side cut the step between RST and SMP to 0.4 mV.

## CMFB preset left the outputs at the rail

With INIT tying only VCMFB to VCMB, the outputs sat at 0.18 V after the start count. The common-mode loop is open during INIT and its gain is large, so the sense capacitors charged to the railed outputs. During INIT the sense switches now open and the output plates of Cc and Cs go to VOCM, so both start at their nominal charge.

## Slow common-mode recovery after INIT

With Cs = 0.1 pF the output common mode recovered only a quarter of its error each frame. Cs is now 0.5 pF, which removes two thirds each frame.

## Cref edge ahead of the rotor

With equal drivers the Cref edge outran the rotor's RC line, and the summing-node common mode dipped from 305 mV to 42 mV at XFER, which could reach below VSS at a fast corner. The rotor and Cref drivers are now deliberately weak (the Cref driver weaker), which keeps the summing nodes within -27 to +45 mV of their level across the corners.

## Two ports on one net

xschem cannot join two ports of a schematic on one net. It exited with code 10 and left the second port floating. The stator pins now reach the summing nodes through a small rppd resistor (about 50 ohm), which stands for the stator wire.

## Operating point of the loop benches

With the phases held at their levels, the summing nodes, the differential output and VCMFB have no DC path, and every operating point of the loop, cm_loop and noise benches fell back to a transient start with the outputs 70 mV apart. The benches now hold VCMFB through a large inductor from a servo, reach each summing node from the opposite output through 100 Mohm and a level shift, and set a shunt of 1e12 ohm for the remaining floating plates. Every operating point then converges directly.

## OTA noise injected at the wrong node

The noise bench first referred the OTA noise to its input. Above 100 MHz that source reached the summing nodes through the gate capacitance and counted more than the event total. The OTA noise is now injected as a current at its outputs.

## Summing-node common mode scaled the transfer

The first full chain met its rows at tt_27C_1v20 but was 2.2 % off at ss_0C_1v08 and 3.9 % off at ff_0C_1v32. Cref is cap_cmim and moves with the capacitor corner, while the sensor's 1 pF rest capacitance does not, so up to a tenth of the rest charge was left on the summing nodes at XFER. Their common mode moved by 30 to 40 mV, and the sensor charge VDD (C1 - C2) became (VDD - dVs)(C1 - C2). An input common-mode loop in the CDS network now holds the mean of SP and SN through SMP and XFER, with a trim capacitor of 0.5 pF per side, and dVs stays below 0.6 mV at every corner (scratch frame bench, d = +-0.25 pF). Its offset only shifts the level it holds, so it drops out of the transfer. The chain bench, whose post script takes the move over its whole position sweep, gives 0.65 to 1.42 mV in the CI run of the results table, so the project's 0.6 mV bound from the scratch figure is missed and listed; at most 0.13 % of the transfer comes from it.

## Input common-mode loop too slow and out of range

The loop's first cut settled with a 55 ns time constant and was still moving when the T/H sampled, and at ff_0C_1v32 the trim node fell to 0.12 V, where the second stage loses its gain. A smaller Miller capacitor (0.25 pF), L = 2 um in the mirror and second stage, and Cref raised to 1.03 pF fixed both. The reference node then followed the input pair's tail through the gate capacitance by 18 %, which a 0.5 pF hold capacitor with a dummy on its switch removed. At ss_0C_1v08 the nMOS switch that parks the second stage in RST barely conducted with both ends near 0.5 V, so it became a transmission gate.

## OTA noise above the limit at the fast hot corner

The first OTA gave 436 uV of output noise at ff_85C_1v32 (367 at tt_27C_1v20), an effective noise factor of 18.7. The M1a path multiplies the noise of its devices, and the input pairs were short (L = 0.13 um class) and carried little current. The input pairs now have L = 0.45 um and 96 uA at gm/Id 16, the M1a pair is half of M1 (k = 2) and the tail carries 287 uA. With the cross-coupled pair first at n = 0.05 the noise fell to 376 uV at ff_85C_1v32 and 318 uV at tt_27C_1v20, but the DC gain fell to 57.9 dB and the held samples were 0.85 % off at tt_27C_1v20. The sizes that stand take n = 0.3 again, with L = 1 um in the nMOS mirrors and 1.6 um in their cascodes: 63.2 dB, 0.53 % at tt_27C_1v20, and 398 uV at ff_85C_1v32, just inside the limit (runs of `signoff sim ... -j 1 --samples 0` on the working tree of 25 December 2026; the CI run's figures are in the results table).

## Wire loads slowed the bias start

With the estimated wire loads on the bias lines (20 to 40 fF each, cap_cpara), the bias came up in 0.20 us instead of 0.04 us at tt_27C_1v20. That is well inside the 24-cycle start count, so nothing was changed; the startup bench reports it as bias_start_us.

## Gain at the output peak at 85 C

At the peak swing of 0.2778 VDD per side, the output stack keeps about 0.29 V for its two devices at ff_85C_1v32 and 0.24 V at ss_85C_1v08, while the 4 Ut + 20 mV rule asks 143 mV for each at 85 C. The differential gain at the peak falls to 39 to 41 dB there, against 62 dB at the centre, and the held sample at +FS is 1.6 % low at ff_85C_1v32. An operating point at the peak (ff_85C_1v32, scratch run) gave gm ro of 2.5 for the nMOS cascode M5 at 128 mV, 3.9 for the pMOS cascode M8 at 115 mV and 5.0 for the sink M3 at 164 mV. Three attempts, each a scratch ota_dc run at tt, ss and ff at 0 and 85 C, did not move the peak gain at ff_85C_1v32 by more than 1.5 dB:

1. Balancing the stack by the weak diodes that set VBNC and VBPC (nMOS diode 1 to 3 um wide, pMOS diode 3 to 6 um): peak 40.0 to 40.9 dB, centre gain down to 55 to 58 dB as the fold node fell.
2. Twice the width in the CMFB sinks M3d/M4d, the nMOS cascodes and the pMOS cascodes: peak 41.5 dB, centre 62.8 dB, with the fold node 50 mV higher.
3. The nMOS mirror family M3/M3a/M3b/M3c twice as wide as well, with the cascode bias retuned: peak 38.7 to 42.1 dB, centre 58 to 59 dB.

The cause is the low intrinsic gain of the short sg13_lv devices at 120 to 160 mV of vds when hot, not the split of the headroom. The transfer_error row stays open with its best figure; a fix needs more gain in the output branch than a plain cascode gives at this headroom.

## Held-phase benches lost their operating point

After the input common-mode loop and the wire loads went in, the noise bench's first operating point at tt_27C_1v20 failed (gmin and source stepping and the transient start all gave up), and the bench went on with the last plot and printed 27 mV of output noise instead of stopping. Its phases started all low, a state the frame never holds, in which the loop's second stage and the summing nodes have no defined level. The cm_loop bench failed the same way in SMP at ff_0C_1v32, and the loop, cm_loop and noise benches reached their SMP operating points at the 0 C corners only through ngspice's transient fallback. The three benches now start in RST, where every node has a DC path, check each operating point they take (the plot must be new, and the outputs and summing nodes inside the rails) and quit with an error where one fails. Their shunt to ground on otherwise floating plates is 10 Gohm in place of 1e12 ohm, which draws 0.1 nA at 1 V; with it every operating point of the three benches converges directly at all five corners (`signoff sim signoff/hubcap.toml BENCH -j 5 --samples 0` for loop, cm_loop and noise, working tree of 25 December 2026). A DC path for the loop's hold node and its trim node, tried first in a scratch run of the loop bench at ss_0C_1v08, did not help. The chain and slew benches still start from the transient fallback at ss_0C_1v08, which signoff reports as a note: both start in power-down, as the part does, where the summing nodes, the CMFB's capacitors and the T/H hold nodes float by design, and a shunt there would also load the held samples.

## Latch fault held by the cascodes

The planted fault that makes the cross-coupled pair strong (n = 3) stopped failing no_latch_startup once the OTA was resized: the diode nodes came up equal at every corner. The fault widened M3b/M4b alone, and their cascodes M5b/M6b, sized for n = 0.3, then carried three times their design current and held the cross-coupled current down, so the loop gain of the pair stayed below one. The fault now widens the cascodes with the pair, and the patched copy latches at tt_27C_1v20, ss_0C_1v08 and ff_85C_1v32 (startup bench, `signoff sim` on a patched copy). The startup bench also gives the inputs a 20 mV differential kick of 50 ns after enable, because a simulation that starts exactly balanced can sit on the unstable balance of a latching load; the OTA as designed returns to balance after it at all five corners (`signoff sim signoff/hubcap.toml startup -j 3 --samples 0`, working tree of 25 December 2026).

## Goals on bench figures never ran

The first goals of the second reading bounded chain.summing_shift_mv, chain.ready_unsettled and th.tau_ns directly. A goal reads only the run's row figures, so all three failed with "this run measured no figure", and the th bench was not run at all because no row used it. Each case now has a stretch row of its own that measures it at every corner, and the goal bounds that row's figure (spec.summing_shift, spec.ready_unsettled, spec.th_pole); the bounds are the same as before. The output-stack headroom rule got a stretch row too, so that the ota_dc bench runs in CI.

## Level shifting: operating point of the chain at ss_0C_1v08

With C_CLS and its switches in the CDS network, the chain's first operating point at ss_0C_1v08 failed outright: gmin stepping, source stepping and the transient start all gave up, where the first cut had still reached a point through the transient start. The chain starts in power-down, where the summing nodes, the Cf far plates and the T/H hold plates float by design. The chain and slew benches now ramp the supply from zero in 20 ns with EN low, as at power-on, so the first point is the trivial one at zero supply and every node then follows its own charge. The first frame comes 200 ns later, so the ramp costs nothing. The bottom plates of C_O are switched to VSS outside XFER rather than only during CFV, so that they do not float either.

## Slew with level shifting

The first cut with level shifting gave 56 V/us at tt_27C_1v20 on the slew bench. In the estimate phase the OTA drives the T/H (2 pF hold and the 1.5 pF next stage behind its switch), Cf in series with the summing node, C_CLS to VOCM, the CMFB and the wiring, about 6 pF a side. The input pair is only partly steered by the 0.13 V step at the summing nodes, so the slope is set partly by slewing and partly by the loop's bandwidth. Four changes raised it, each run on the slew bench of the working tree of 25 December 2026:

| Change | tt_27C_1v20 | Slowest corner |
|---|---|---|
| first cut with level shifting | 56.2 | |
| every OTA branch scaled by 1.25 at the same density, tail 360 uA | 66.5 | 41.0 (ss_0C_1v08, beta multiplier) |
| C_CLS from 1.0 to 0.5 pF | 72.7 | 45.2 (ss_0C_1v08, beta multiplier) |
| T/H hold capacitor from 2 to 1 pF, constant-current bias | 82.2 | 56.7 (ss_85C_1v08) |
| T/H hold capacitor 0.5 pF | | 62.2 (ss_85C_1v08) |

The hold capacitor was kept at 2 pF in the first plan because it band-limits the OTA's noise in the transfer. With level shifting the output noise stood at 312 uV at ff_85C_1v32 with 2 pF, and it is 338 uV with 0.5 pF, so the trade is affordable. The T/H pedestal grows with it (0.82 mV at ff_85C_1v32 in the th bench), and the held samples stay 0.06% FS from the ideal transfer there. A larger tail was not an option, because the active current is already 0.775 mA against 0.8 mA.

## Input common-mode loop railed in the held-phase benches

In the loop, cm_loop and noise benches the input common-mode loop sat at a rail in SMP and XFER. Its reference node is sampled on a capacitor in RST and floats afterwards, so the 10 Gohm shunt pulled it to ground at DC, and the trim capacitors close the loop only by charge, so at DC the loop was open. Its noise term read 3.5 uV instead of 37 uV at tt_27C_1v20. The benches now give the reference node a 10 Mohm path to VICM, add a tenth of the trim node's move from its RST park level to the summing nodes' DC paths (about the share of C_trim in the summing node), and check that the trim node is inside the rails in every operating point.

## Summing-node leakage with the extracted OTA

Once the OTA was extracted, the operating point of SMP in the loop bench put the summing nodes 130 mV below the level of their DC path and the trim node at the rail. About 1.3 nA of gate and junction leakage flowed from the summing nodes, which a 100 Mohm path cannot carry. The DC paths of the held-phase benches are now 10 Mohm; with the summing nodes' 4.5 pF they still fade above about 4 kHz, far below every crossover and inside the CDS weight of the noise bench.

## Loop gain of the input common-mode loop read low

The first icm_loop runs gave a loop gain of -10 dB at 1 kHz rising to 34 dB at 100 kHz. The bench's DC path from the trim node to the summing nodes read the trim node on the driver side of the break, so it stayed closed while the capacitive path was opened, and at low frequency the measurement saw the loop through that path alone. The DC path now reads the load side of the break, and the loop gain is 37.5 dB at 1 kHz with a crossover of 6 to 7.5 MHz.

## Layout patterns and the scaled OTA

The layout script places each input pair in two rows, the second the mirror of the first, so each pair needs an even unit count, and only one couple of the interdigitated mirror row may have an odd finger count. Scaling the OTA by 1.25 gave 34 and 17 pair units and 10, 5 and 5 mirror fingers, which the script refused. The pairs are 32 and 16 units of 5 um, and the mirrors keep 8, 4 and 4 fingers of 4.375 um.

## Drawing the OTA and CMFB

Four faults were met while the layout script took shape, each found by the kit's DRC deck, LVS or the extracted netlist.

1. Magic's `load -force` read the previous run's cells from the build folder, so every device appeared twice. Each script now empties its own build folder first.
2. The kit's MOS generator with `botc 0` and a guard ring puts the ring's implant too close to the gate (pSD.i, pSD.j). The script uses `botc 1 viagate 0` and draws the gate pad metal and via itself.
3. On short fingers the gate via sat too close to the Metal2 of the source and drain strips. The strip vias now cover 80% of the finger (50% at 1 um), and at 0.5 um the script places its own via below the middle.
4. The generator turns every other finger, and with one dummy at each end of the pair rows the drains of M1 and M2 faced each other, which put 55 fF between the fold nodes. Two dummies at each end let each drain face its own device, and the coupling fell to 2.3 fF (loop phase margin at ff_85C_1v32 from 62.0 to 63.5 degrees, scratch runs on the extracted OTA before its rescale).

## Summing-node move from the far-plate switches

With level shifting the chain still shows 1.1 to 1.4 mV of summing-node common-mode move at most corners, against the project's 0.6 mV bound. The input common-mode loop leaves less than 0.2 mV of the Cref residue at the hold. The rest is a step of about 0.9 mV at tt_27C_1v20 when the far-plate VOCM switches open at the start of cycle 7: their channel charge lands on the floating far plates and reaches both summing nodes through Cf, and the chain takes the move from cycle 7.5, while the loop is still removing that step. Half-size dummies on the far plates (2.5 um nMOS, 7.5 um pMOS, opposite phase) cut the figure to 0.20 mV at tt_27C_1v20 but raised it from 0.33 to 1.37 mV at ff_85C_1v32, because the step changes sign between the corners as the balance of the nMOS and pMOS channel charges moves with the thresholds (chain runs of the working tree of 25 December 2026). No dummy size serves both, so the dummies were taken out again, and the bound stays open. The move costs at most 0.12% of the transfer, inside the transfer error that the chain reports.

## Start-up bench and a latched load

With the latch fault planted, the start-up bench at tt_27C_1v20 stopped with a failed measure instead of reporting a latched load, because the output-branch current collapsed after the kick and never crossed its 2% band before it, which the `meas ... cross=LAST` of the settling time needs. The settling instant is now the last time step outside the band before the kick, taken from the waveform, and a quantity still outside its band at the kick counts as settled at the kick. The fault now gives latched = 1 and a 350 mV split at tt_27C_1v20.

## Constant-current bias

The beta multiplier gave a tail of 198 to 438 uA over the corners in the bias bench. Its replacement forces the gate-source voltage of MN1 (0.5/3 um at 1 uA, near the density where its threshold and mobility drifts cancel) across R1 (rppd, 41 kohm). A first try with an rsil and rppd mix in a beta multiplier still spread 7.0 to 13.1 uA, because that current goes as 1/R^2 and rsil moves 14% between its corners. With rppd alone the slow corner raises MN1's threshold and the sheet resistance together, and the tail stays within -4% and +3% of typical (bias bench, five corners). This leans on the lock's pairing of ss with res wcs; a crossing of ss with res bcs would raise the current by about 20%, which `make crossings` covers. Faults met on the way:

1. The loop oscillated at about 50 MHz with 6 degrees of margin, because its loop node had no dominant pole. A long loop device (MN2, 5/8 um) and 0.6 pF of cap_cmim on that node give 70 to 79 degrees.
2. The loop had a second stable state with the reference node at VDD. MP4, a cascode whose gate is on the reference node, cuts off MP3 in that state.
3. The loop node ramped at 1 uA into 0.6 pF, a slow start. MN8 now drives that node as a source follower from VDD while the start-up kick is high.
4. VICM overshot by about 67 mV, because the floating summing nodes dump charge into it when RST first closes. A quarter-resistance string is switched in for about 0.3 us after PD_B, and draws nothing once it ends. Its switches were first too narrow and held VICM 5% high at ss_0C_1v08.
5. VICM still settles 0.51 to 0.62 us after PD_B at the slow corners, against the plan's 0.5 us (the row's limit is 1 us). About 1 uA keeps flowing from the CDS into VICM for 0.5 us after RST, and the divider's 18.75 kohm makes that more than 2%. A stiffer divider has about 9 uA of budget left.
6. The bias bench's servo for the OTA's common mode rang in transient at a gain of 300. It runs at a gain of 1 behind 1 kohm.

## Gate-level benches and power-down after work

Each clock edge rings the 1 nH supply wire against a few hundred fF on chip at about 7 GHz, and at the default truncation tolerance those rings set most time steps of the benches with transistor-level gates. `trtol=100` with 2 ns steps cut a 0.7 us scratch run from 570 s to 179 s and moved the supply current by 0.06%. The power and pdown benches, and the chain, run that way; two chain runs of the same tree at tt_27C_1v20 gave a transfer error of 0.1077% with it and 0.1078% at the default with 0.2 ns steps.

After a conversion and EN low at ff_85C_1v32, the analog current falls from about 2 uA to 0.95 uA within 0.8 us and then drifts by 0.4% per 100 ns; from a power-down at time zero it is 0.88 uA. The node that sets the slow tail has not been found. The pdown bench averages a late window and requires its two halves to agree within 1%.

## Corner crossings and mismatch

`make crossings` ran the loop, cm_loop, icm_loop, ota_dc, slew and th benches and the chain at five crossings (ss at 0 C and 1.08 V with fast passives, sf and fs at 27 C, ff at 85 C and 1.08 V with fast passives, ss at 85 C and 1.08 V with fast passives) on commit 7ed4606, with the OTA and CMFB extracted. Every row that the sign-off holds was met there; the table is in doc/crossings.md. The swing crossing (ss, 1.08 V, cap bcs), where Cf is smallest and each side of Y swings 0.30 V, gave 0.018% FS of transfer error at 85 C and 0.047% at 0 C; the worst crossing was sf_27C_1v20 at 0.15%. The project's headroom rule for the output stack at the peak swing is missed at every crossing, as at the corners (-86 mV at ss_85C_1v08_bcs). With level shifting that peak is held only in the estimate phase.

`make mismatch` ran the chain with 10 fixed-seed mismatch samples at tt_27C_1v20 on the same commit. The transfer error spread from 0.11 to 0.31% FS (sigma 0.068%), against 0.108% for the nominal run, so mismatch takes up to 0.2% of the 0.5% budget. The OTA output after the last level shift sat 19 to 26 mV from VOCM at +FS.

## Power bench stopped on a time step

The CI run of 586d6e4 lost the active-current row: the power bench, with the gate-level sequencer at trtol=100 and steps of up to 2 ns, stopped at 680 ns with a time step too small on the supply wire, once the constant-current bias and the 0.5 pF hold capacitors were in. The same bench with steps of at most 0.5 ns ran through at tt_27C_1v20 (0.774 mA, held sample 0.067% FS from the ideal transfer) in 11 minutes, and the power bench now keeps its steps under 0.5 ns.

## Sequencer bench: the enable's first clock pulse

When EN rises while CLK is high, the clock gate passes a shortened first pulse to the synchroniser. The RTL counts that pulse as its first edge and the gate netlist does not, because in the kit's flop model the reset releases after the clock edge arrives (157 of the 157 such windows of the bench). In silicon this is the metastable case that the second synchroniser flop absorbs, so the bench reads from PD_B's rise which count a netlist follows and accepts either. One consequence is that the RTL used in the chain can start frame 0 between 625 and 637.5 ns after EN, a little before the plan's 650 ns, and its first RDY up to 25 ns before 1.80 us; the ready_unsettled row judges whether that sample has settled.

## Sequencer flow

The stock flow hung at its final report, because the clock tree's dummy load had an open output and the report's layout images stopped on it (GUI-0111) without closing. The tree is built with `-dont_use_dummy_load`. Marking the clock gate's instance dont_touch made `global_connect` skip it (ODB-0383), so the AND2 had no supply pins in the DEF; only the CLK net is marked dont_touch now, and the report script fails on any unconnected supply pin. The flow's `make lvs` runs no LVS on this platform (it exits 0 after writing 'LVS not supported on this platform'), so it is left out.

## Model: feedback factor in LSH

The model's first run read the feedback factors from the loop bench at 100 kHz. In LSH that gave 0.032, where the capacitive path alone gives 0.017 to 0.019 from 300 kHz to 1 MHz: below about 300 kHz the bench's 10 Mohm DC paths from the outputs to the summing nodes add to the small capacitive path. The loop bench reads them at 1 MHz now.

## Model: the summing nodes' common-mode move

The first cut of the model (finite gain through the estimate and the level shift, settling with slewing, the T/H's pedestal and droop, the injection at zero) came within 0.067% FS of the short chain at tt_27C_1v20, 0.076% at ss_85C_1v08 and 0.090% at ff_85C_1v32, and left a gain error of about +0.06% that it did not explain. A run with Y, O and S saved showed it: the estimate ended 3.3 mV short of the ideal at +FS, as the gain curve says, but the level shift ended 0.18 mV above it. The summing nodes keep their charge from the fall of SMP on, and their common mode moves by about -1.1 mV by the hold. That move takes C1 dS and C2 dS from the two sides, which the rotor's step turns into a gain error of -dS / VDD. The offset bench now measures the move from just before SMP falls to the hold, and the model carries it as a term.

## Model: the charge of the join switches at LSH

With the summing nodes' move in, the model still put the held +FS sample 0.2 mV below the chain at tt_27C_1v20. A chain run with S, O and Y saved showed that the estimate ended 3.3 mV short of the ideal, while the level shift ended 0.19 mV above it, with the OTA's output 21 mV on the far side of VOCM. When LSH starts, the Y-O join and the C_CLS plate switches change over and leave charge on Y, about +6 mV of Y at +FS in that run, more than the estimate's shortfall, so the level shift corrects the difference of the two and overshoots by it over 1 + A beta_shift. The new join bench (the CDS network with the real T/H, its outputs driven from sources behind 200 ohm that return to VOCM once LSH has started) measures that charge at nine levels, 9.4 mV of Y at +FS at tt_27C_1v20, and the model carries it. A first version of the bench held O at its level through LSH and read what was left against the share k of the plate's step; the result swung by several mV with 1% of k, so the bench now brings O back to VOCM, as the loop does, and reads Y alone.

## Model: the summing nodes' move against position

With the join's charge in, the model came within 0.03% FS of the chain at four corners but 0.092% at ff_85C_1v32, where the chain's held samples also drift by 0.1 mV from frame to frame. There the summing nodes' common mode moved by 0.74 mV from the offset sample to the hold at d = 0 and by 1.32 mV at +FS (offset bench, both runs), so a move read at zero alone misplaced the +FS sample by 0.33 mV. The model bench now runs the offset bench at +FS too and takes the move as even in d between the two. Its source at the hot fast corner is not found yet; the chain's summing-node row (summing_shift) is the project's and stays listed.

## Offset bench at the slow cold corner

The model bench runs the offset bench at every corner, where CI had run it only at tt_27C_1v20 with its mismatch samples. At ss_0C_1v08 its DC operating point failed, with the summing nodes and hold plates floating, as the chain's had. The offset bench now ramps its supply in 20 ns from zero with every phase low, as the chain does.

## Planted T/H fault named a check that cannot catch it

The first CI run with the model (b0c917f) passed every row and then failed its fault check: the planted T/H dummy named the goal on the T/H's pedestal at zero input, and the goals check cannot catch a fault. The row th_zero_pedestal now gates by itself (it was a stretch row with a goal), and the fault names it.

## Sign-off cost: time steps by figure

CI took 12,866 CPU seconds for the last landed tree, most of it in decks that stepped finer than their figures need. The offset and slew decks stepped at 0.1 ns for their whole run, and the start-up deck at 1 ns. Each deck now steps as its figure needs, and each change was run side by side with the old deck (scratch copy of 78f95d7, one ngspice thread a run, fixed seeds). A figure may move by a tenth of its margin at most.

The offset deck takes the chain's setting (`option trtol=100`, 2 ns at most). Its nominal offset is near zero by symmetry, so we compared five fixed mismatch seeds at tt_27C_1v20 and the three figures the model takes from the deck at ff_85C_1v32.

| Run | Old deck | New deck | Change |
|---|---|---|---|
| offset_mv, seed 1, tt_27C_1v20 | 0.456482 mV | 0.456559 mV | +0.08 uV |
| offset_mv, seed 2 | -0.06207 mV | -0.06165 mV | +0.42 uV |
| offset_mv, seed 3 | -0.62048 mV | -0.61912 mV | +1.36 uV |
| offset_mv, seed 4 | -0.10979 mV | -0.10877 mV | +1.02 uV |
| offset_mv, seed 5 | 0.05362 mV | 0.05356 mV | -0.06 uV |
| injection (offset_mv), ff_85C_1v32 | 6.84 uV | 6.52 uV | -0.33 uV |
| CMFB residue (cm_residual_mv), ff_85C_1v32 | -4.340 mV | -4.238 mV | +0.10 mV |
| summing-node move (summing_shift_mv), ff_85C_1v32 | 0.7351 mV | 0.7379 mV | +2.8 uV |
| CPU, five samples at tt_27C_1v20 | 786 s | 111 s | |
| CPU, nominal at ff_85C_1v32 | 141 s | 23 s | |

Every sample moves by less than 1.4 uV against the 17 uV allowed a sample. The CMFB residue moves by 0.1 mV of the output common mode, which reaches the differential sample only through mismatch.

The slew deck steps at 0.5 ns at most. It gave 88.38 against 88.71 V/us at tt_27C_1v20 and 62.47 against 62.54 V/us at ss_85C_1v08, where the row has 2.5 V/us of margin, in 48 and 53 s instead of 137 and 129 s. A 2 ns step took 2.2% off the slew, too much for that margin.

The start-up deck steps at 2 ns at most. On the nominal run and the first three mismatch samples at tt_27C_1v20 and ss_0C_1v08, bias_start_us moved by 5 ns at most (0.5487 to 0.5538 us at ss_0C_1v08 nominal, against a 1 us row), the kick and the split by under 0.05 mV, and no run latched. The 31 runs at ss_0C_1v08 took 500 instead of 718 CPU s on a loaded machine.

The power and power-down benches run the gate-level sequencer, where no step change of the analog decks helps. The power bench must average a frame after the bias has settled (within 2% only 0.52 to 0.58 us after EN), so its start count stays at 40 MHz and its frame at 705 ns. A run with the start count at 80 MHz put the frame at 380 ns, before the bias had settled, and moved the first held error from 0.067 to 0.090% FS, so it was dropped. Its steps went from 0.5 to 1 ns at most instead: at tt_27C_1v20 the active current moved from 0.77355 to 0.77357 mA and the held error from 0.0666 to 0.0669% FS, in 265 CPU s. The power-down bench measures the current after EN falls, which the first frames only have to reach, so its start count runs at 80 MHz, EN falls at 1.165 us in the second frame, and the run ends at 2.175 us. At ff_85C_1v32 it gave 1.6313 uA against 1.6304 uA in the landed run of 290a235, in 437 CPU s against 808 s of wall time there.

The additions of the same work were costed before they landed. The input common-mode loop's frame adds about 20 CPU s a corner to icm_loop. The model's stress runs first sat in one bench, which took 602 CPU s at ff_85C_1v32 in the CI run of d42fcfa, past the ten minutes one run may take. The fast-clock stress is now a bench of its own, model_settling, with a nominal chain cut to +-FS for its reference, which costs about 550 CPU s more over the two stress corners and keeps every run under 460 s. The CI run of e5c563b took 7,613 CPU s and 21.5 minutes on 8 cores (12,866 s and 39 minutes before), and its longest runs were model_settling at ff_85C_1v32 (452 s) and pdown (444 s). That leaves about 390 CPU s under the 8,000 s budget, less than the drawn CDS network is expected to add (about a third more devices in every chain-level bench), so its landing must cut further, for example the model bench's own copies of ota_dc, th, loop and slew, which repeat the stand-alone benches at the same corners (about 85 s a corner).

## Drawn core: supply wiring and differential symmetry

The drawn OTA's supply trunks were single 0.8 um Metal4 wires and its tail 0.6 um, and an RC extraction lowered the closed-loop crossover by 2.7%. The VDD and VSS trunks and channel tracks are now 3 um wide, each trunk is strapped in Metal5 along its length, and the via2 of a wide track runs across it so that every finger sees several cuts. The tail is 1.2 um and the fold nodes 0.8 um. The fold width mattered: with the fold nodes at 0.3 um the RC run still moved the crossover by -1.17 to -1.38%. `make amp-rc`, outside CI, compares amp_loop with and without wire resistance at every corner and gave -0.73 to -0.81% (doc/amp_rc.md, commit da5482c).

The differential wiring was not mirror-symmetric (INP/INN 68.9/83.8 fF, fold_n/fold_p 160.0/143.8 fF) because the channel order put the halves of a pair at opposite ends and the trunks went in alphabetical order. The trunks of each pair are now mirror images about the cell's axis and the channel order nests the halves. M3b and M4b carry a dummy on their outer sides and face each other across the axis. M9/M10 have 16 fingers and M9b/M10b 8, all 6.6 um, so the sources array is built of whole ABBA quads and every centroid sits on the axis (M9b/M10b were AABB, with centroids 0.33 pitch either side). The layout script extracts the cell as sign-off does and prints each pair's wiring capacitance, and `make build` fails past 5%: the 14 pairs are within 4.2% (casc_n/casc_p 61.6/59.2 fF, INP/INN 79.7/81.3 fF).

Balancing first put the two halves of several pairs on neighbouring tracks across full-width rows. That raised the INP-INN coupling from 7 to 23 fF and diode_n-diode_p from 3 to 23.5 fF, and with the wider fold nodes the loop's phase margin fell by about 0.6 degrees (62.34 to 61.75 at ss_85C_1v08). Neighbouring tracks of a pair's halves now get 1 um more space, which gives back all but 0.13 degrees (62.21 at ss_85C_1v08, 61.37 at ff_85C_1v32, single runs with `--samples 0`). A 2 um gap gained only 0.02 degrees and took casc_n/casc_p to 4.9% apart, so 1 um stays. The drawn core's own margin (amp_loop) is 0.2 degrees lower than before at every corner, 56.63 degrees at ff_85C_1v32.

## Model: stress runs

The model is judged on two short stress chains beside the nominal one, at ss_85C_1v08 and ff_85C_1v32, where its OTA terms are largest: LSH held low, so the estimate alone sets the held sample, and a 10 ns clock, where the estimate, the level shift and the input common-mode loop are cut short. Each must move the held sample by at least 0.3% FS, and the model must predict that move within 10%. The figures below are from single runs of `signoff sim signoff/hubcap.toml model` at each corner on commit cec8ad2, before the T/H, trim node and C_O changes. The CI run of the datasheet gives the current ones.

| Corner | Stress | Position | Chain moves | Model | Of it, whole-core terms | Off |
|---|---|---|---|---|---|---|
| ss_85C_1v08 | LSH held low | +FS | -0.7710 % FS | -0.8774 % FS | +0.0107 % FS | 13.8% |
| ss_85C_1v08 | LSH held low | -FS | +0.8013 % FS | +0.8781 % FS | -0.0099 % FS | 9.6% |
| ss_85C_1v08 | 10 ns clock | +FS | +1.0335 % FS | +0.7791 % FS | +0.5240 % FS | 24.6% |
| ss_85C_1v08 | 10 ns clock | -FS | -0.9658 % FS | -0.8051 % FS | -0.5500 % FS | 16.6% |
| ff_85C_1v32 | LSH held low | +FS | -0.9835 % FS | -1.0162 % FS | +0.0742 % FS | 3.3% |
| ff_85C_1v32 | LSH held low | -FS | +1.0144 % FS | +1.0169 % FS | -0.0737 % FS | 0.2% |
| ff_85C_1v32 | 10 ns clock | +FS | -0.1456 % FS | +0.2996 % FS | -0.1767 % FS | 306% |
| ff_85C_1v32 | 10 ns clock | -FS | +0.2940 % FS | -0.2982 % FS | +0.1780 % FS | 201% |

With LSH held low the model puts the held +FS sample 0.64 mV below the chain at ss_85C_1v08. The offset deck run with Y, O and S saved shows why: the OTA input moves by 0.764 mV from just before XFER to the hold, which the ota_dc curve at the chain's output common mode reproduces (0.763 mV), but the summing nodes' differential steps by -47 uV between the offset sample and XFER at +FS. Only 0.719 mV of input then counts against the charge, 4.77 mV of shortfall on Y against the model's 5.18 mV. Carrying that position-dependent step as a term from a block bench would remove most of it. That is not done yet.

The 10 ns clock shows three effects the model does not have. The rotor's edge takes about 8 ns, and the summing nodes' common mode is still 30 mV low and rising at the start of LSH, so Y stands 14 mV above its estimate level. At the start of LSH, O falls 182 mV in 2 ns by charge sharing with C_CLS, faster than the slew, so the level shift does not start from the full estimate as the model's two-pole return assumes. At ff_85C_1v32 the clock is a poor stress as well: the held +FS sample of the offset deck moves by -1.07, -0.37 and +1.60 mV at 10, 8 and 7 ns, because the summing-node move and the OTA's settling pull opposite ways. A stress that slows the OTA alone (a load on O, with the loop and slew benches run at that load) would judge the settling terms better. The rows stay open with their figures in the pending list.

The fast clock first ran in the nominal chain after its frames, at 2 ns steps. At a 10 ns cycle those steps moved the held +FS sample of the offset deck by 0.29 mV at ff_85C_1v32, while 0.8 ns came within 15 uV of 0.4 ns. The fast clock now has a short chain of its own with steps of 2 ns times the cycle over 25 ns, because the whole chain at 0.8 ns would cost twice as much. The join deck steps at 0.5 ns instead of 0.05 ns: every level stays within 12 uV of Y of the finer step at tt_27C_1v20 and ff_85C_1v32, under 1 uV of held output, in a third of the time.

The model misses O's level at the end of LSH by 2.6 to 39 mV (23.7 mV at tt_27C_1v20). In the offset deck at tt the join leaves 6.1 mV on Y at +FS against 9.38 mV from the join bench, which drives O from sources behind 200 ohm where the core has the OTA inside its loop. In the held output the difference is divided by 1 + A beta_shift (25.7 there), to 0.13 mV, which is the size of the model's miss at +-FS/2. Putting the OTA in the join bench's loop would fix it; that is open.

The model takes three terms from whole-core runs of the analog core with the sensor (tb/offset.spice): the injection and the CMFB residue at d = 0, and the summing nodes' common-mode move at d = 0 and +FS, each at the nominal timing and at each stress run's timing. The model is judged at those positions too, so its agreement at 0 and +FS is partly by construction; the chain's other five positions are not. Each stress line prints the share of the predicted change that those terms carry.

## T/H dummies switched before their main device opened

The T/H's pMOS dummies switched on `track`, one inverter delay before `track_b` opened the main pMOS, so they drew their charge from Y through a switch that was still closed. The pedestal then followed the signal (0.67 mV at +FS at tt_27C_1v20, 1.21 mV at ff_85C_1v32 in the chain) while the zero-input row saw nothing, because the two halves cancel there. The pMOS dummies now switch on `track_late`, one more inverter a side, after the main pMOS opens. The th bench prints the worst pedestal over its input range, which a gating row bounds at 0.06 mV: single nominal runs on commit ee2c5db gave 0.010 to 0.016 mV at the five corners and at most 0.022 mV at the crossings (ff_0C_1v32_wcs). The zero-input pedestal fell to 0.4 to 0.7 uV, more than a hundred times under its bound, which signoff takes for a figure in the wrong unit, so the th bench lists it as printed. The planted dummy of the wrong size still gives 3.0 mV at tt_27C_1v20 and 4.0 mV at ff_85C_1v32.

## Input common-mode loop out of range at the fast capacitor corner

Cref was 1.03 pF, 3% above the sensor's rest capacitance at typical and about 7% below it at the fast capacitor corner, and the diode-connected second stage parked the trim node near 0.45 V. At ff_85C_1v32 the trim node sat at 0.18 to 0.20 V, under the 0.24 V its driver needs, so the loop left 1.5 mV of a 13 mV disturbance and Y ended 0.94 mV low, which happened to cancel part of the T/H pedestal. Cref is now 1.0 pF, a transmission gate holds the trim node at VOCM through RST, and a second gate cuts the diode-connected stage off from it, so no current flows into VOCM. The trim node's move at XFER then scales with the supply as VOCM does, and it goes about as far down at the fast capacitor corner as up at the slow one. The trim capacitors stay 0.5 pF, so beta, the slew and the icm loop's margin keep their values. Over one frame the trim node stays between 0.313 and 0.906 V at the five corners and seven crossings, with 36 mV of least margin at ss_0C_1v08 (single nominal runs on ee2c5db). The chain's transfer error at ff_85C_1v32 went from 0.139% with the T/H fixed alone to 0.027%, and the summing-node move from 1.48 to 0.50 mV.

icm_loop runs one frame at +d ahead of its operating points and prints the trim node's level at the end of each phase. The CMFB's switched capacitors start from the operating point rather than from their state after many frames, and without help the output common mode wandered by 15 mV with the time step, and the trim node by twice that. During the frame the CMFB servo is therefore joined through 10k, and the levels then agree within 1 mV from 0.05 to 1 ns steps. The frame comes before the operating points, because after an `op` the transient's own operating point failed at ss_0C_1v08. The half output for the estimate and LSH operating points had never been set, because its value came from the previous .ac plot, which ngspice cannot `alter` with. It now comes from the RST operating point, and the margins moved by less than 0.2 degrees. The frame costs about 20 CPU s a corner.

## C_O's bottom plate below VSS

C_O's bottom plates were switched to VSS by nMOS switches that opened for the transfer. In the estimate at +FS a floating plate followed O to -0.31 V, where the switch conducted through a forward-biased junction and C_O stayed partly on O while the OTA slewed. The bottom plates are now tied to VSS, and a transmission gate a side, with its own buffer, takes the top plate off O for the transfer. The gates stay closed outside XFER, so no plate floats in power-down. Slew at ss_85C_1v08 is 62.9 V/us in a single nominal run on ee2c5db.

## Crossings after the trim node's re-centring

`make crossings` on 08ed0c7, and again on e5c563b with the icm_loop fix below, ran the bias, slew, noise, start-up, loop, T/H, icm_loop and chain benches at the seven crossings (doc/crossings.md, from the run on e5c563b, has every row at every crossing). Every row of the specification holds there, and the trim node keeps at least 72 mV of margin. The least margin is the transfer error at ss_85C_1v08_bcs, 0.46% against 0.5% (0.28% at ff_85C_1v08_bcs), where it was at most 0.15% before the trim node's park moved to VOCM. At those slow-passive crossings Cref is below the sensor's rest capacitance, the trim node falls from VOCM to about 0.32 V at XFER, and the summing nodes' common mode moves by 4.3 mV by the hold, growing over the first frames, so the trim stage has little gain left at that level at 85 C. At the five sign-off corners the transfer error is 0.004 to 0.09%. The OTA's tail runs from 254 uA at ff_85C_1v32_wcs to 441 uA at ss_0C_1v08_bcs, outside the project's bound of 306 to 414 uA, which holds at the five corners only; that is listed in the pending list with its figures.

In that run the icm_loop frame stopped on its first time step at ss_0C_1v08_bcs and fs_27C_1v20: gmin stepping had left the frame's starting point too loose. The frame now starts from source stepping and the operating points after it go back to gmin stepping. At ss_0C_1v08 the phase margin moved from 74.93 to 74.94 degrees and the trim node's margin from 35.9 to 36.7 mV; at ss_0C_1v08_bcs the bench gives 75.8 degrees and 78.1 mV.

## Noise operating point at ss_0C_1v08

The first CI run after the T/H, trim node, C_O and layout changes (d42fcfa) stopped on the noise bench at ss_0C_1v08: the operating point of the LSH event at +FS did not converge, through gmin stepping, source stepping and ngspice's transient start alike. Each change alone had run there (277.5 and 281.1 uV). A DC sweep of the held output showed the bench's DC paths put the trim node at 0.79 V in that phase, 10 mV from the top of its range, where its driver has little gain left. A nodeset at VDD - 0.3 V on the trim node and its driver lets the operating point converge (278.5 uV at ss_0C_1v08) and leaves the figures at tt_27C_1v20 and ff_85C_1v32 as they were (299.507 and 335.484 uV).
