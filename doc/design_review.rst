Design review
=============

The plan of the readout was reviewed before any circuit was designed, by reading and hand arithmetic, and later read a second time against the specification. Each finding below gives its failing case, its severity, the fix that the design carries or the reason for none, and the bench or run that covers it. Findings whose covering part comes later stay open, and the open ones are also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - nMOS switches at output level, and minimum-length transmission gates near VOCM, lose conduction at ss_0C_1v08, where VDD minus the nMOS threshold is below VOCM.
     - blocking
     - nMOS switches only at VICM nodes. Every switch at output level is a transmission gate with L = 0.25 um, sized by an on-resistance sweep over VOCM +- 0.37 V.
     - ``th`` bench (``ron_kohm`` over the input range) at every corner; chain at ss_0C_1v08 in CI.
   * - R2
     - The OTA noise lines assumed a folded cascode, while the M1a path multiplies the noise of its devices. The total reached 415 to 510 uV against 400 uV.
     - blocking
     - Cross-coupled ratio n = 0.3, input pairs at L = 0.45 um with the M1a pair half of M1 (k = 2), the XFER event band-limited by the T/H and the SMP event by C_O, the Cf far-plate kT/C counted. The output noise is within the limit at every corner, with little margin at ff_85C_1v32.
     - ``noise`` bench at every corner, printing each event.
   * - R3
     - The held-sample error had no line for the T/H pedestal, which reached 0.36 to 0.52% FS with a plain transmission gate.
     - serious
     - Half-size dummies on the T/H. Transfer error read on held samples.
     - ``th`` bench (``pedestal_mv``) and ``chain`` (``transfer_error_pct`` on held samples) at every corner.
   * - R4
     - Stability was checked only in XFER with a lumped load. SMP and the common-mode loop in RST cross over higher.
     - serious
     - Fixed C_O = 1.5 pF per side, C_LS of 0.5 pF, the real T/H in the loop bench.
     - ``loop`` (lower of SMP and XFER) and ``cm_loop`` (lowest of RST, SMP and XFER) at every corner.
   * - R5
     - A free-running clock in power-down reaches the synchroniser and any latch clock gate, and an inferred clock gate is mapped to a wire by the flow.
     - serious
     - One instantiated sg13g2_and2_1 of CLK and EN ahead of every flop, every flop cleared by EN low.
     - ``pdown`` at ff_85C_1v32 with separate logic and analog supplies. The EN sweep of the sequencer bench and the fan-out check of the flow are open, because those parts come later.
   * - R6
     - At 85 C no output device can keep 50 mV over its saturation voltage at the peak swing, and a small-signal gain then says nothing about the error at the peak.
     - blocking
     - Headroom rule of 4 Ut + 20 mV, gain taken against output level up to the peak.
     - ``ota_dc`` (gain at the peak and headroom) at every corner; ``chain`` at +-FS.
   * - R7
     - The ratiometric output spans 0.49 to 0.73 V over supply and the capacitor corner, while the budgets used 0.6 V.
     - serious
     - Swing and gain taken at 0.2778 VDD per side, the ideal transfer computed with the rotor step and Cf measured in the same run.
     - ``chain`` and ``ota_dc`` at both supply ends in CI. The runs at the crossings are open, because they come once the corners close.
   * - R8
     - A model with one centre-point gain is 0.14% FS off at +FS.
     - serious
     - The model reads the gain against output level and the measured injection and pedestal terms.
     - ``model`` at every corner (the locked agreement row and the stress rows of G7), ``tests/test_model.py``.
   * - R9
     - A whole-chain transient with the sequencer as transistors takes 20 to 37 minutes a corner.
     - serious
     - The chain runs the sequencer's RTL in d_cosim; the gates run only in ``power`` and ``pdown``.
     - The wall time of each bench's runs, recorded in HUBCAP (the project's front page), section Building and checking, from the CI run of its results table; the datasheet will carry it too.
   * - R10
     - SMP had no consumer and the ends of the offset sample were unordered.
     - minor
     - SMP connects the free plates of C_LS to the summing nodes and opens one cycle before CFV.
     - The sequencer bench ``seq_bench`` (RTL and gate netlist side by side), which fails unless SMP rises as RST falls and every phase follows the frame, and the chain.
   * - R11
     - The output was given per side and the position sweep could not yield a settling time.
     - minor
     - Each output moves by VDD (C1 - C2) / (2 Cf). The chain holds +FS for four frames, then steps to -FS, 0, +FS/2 and +FS.
     - ``chain`` bench.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - Cref is cap_cmim and moves with the capacitor corner, while the sensor's 1 pF rest capacitance does not. At ff_85C_1v32 with cap bcs the common-mode charge left at XFER lifts both summing nodes by about 31 mV, and the transfer gain falls by that share of VDD, 2.8% FS at +FS.
     - serious
     - Fixed: an input common-mode loop in the CDS network drives the far plates of two 0.5 pF trim capacitors on the summing nodes, beside Cref, and holds the mean of the summing nodes at VICM through XFER. It needs the bias line VBP, a port the CDS block has beyond the plan's table. In the CI run of the results table (commit e2d91dd) the summing nodes still move by 0.58 to 1.38 mV, above the project's 0.6 mV bound and listed (P4); it costs at most 0.12 % of the transfer, and the transfer error is 0.06 to 0.17 % FS with level shifting (F1).
     - ``chain`` at every corner: ``summing_shift_mv``, the summing nodes' common-mode move at XFER, in the project's row ``summing_shift`` and its goal, and ``transfer_error_pct``.
   * - S2
     - A 10 to 15 ns T/H pole limits the slope at the T/H output to 33 to 49 V/us, below the 60 V/us of the specification, and a slew bench reading the OTA outputs would hide it.
     - serious
     - Fixed for the pole and the measuring node: the T/H time constant is 1.7 to 4.6 ns across the corners in that run, and the slew bench reads the T/H output on a held -FS to +FS step. The slew row is met since the changes of F4 (62.5 V/us at ss_85C_1v08 in the CI run of e2d91dd).
     - ``th`` (``tau_ns``) at every corner in the project's row ``th_pole`` and its goal (at most 7 ns), and ``slew`` at every corner.
   * - S3
     - RDY marked the first two samples after enable, before the chain is required to have settled.
     - serious
     - RDY is held low in the first two frames after each enable, and the settling time is taken at the first sample that RDY marks.
     - ``chain`` at every corner: ``settle_us``, and ``ready_unsettled`` in the project's row of that name and its goal, and ``seq_bench``, which fails on RDY in the frames after enable that it must leave out.

Review at the first landing
---------------------------

The first chain, with all five blocks as transistors and the sequencer's RTL in d_cosim, was read as netlists, benches and waveforms, with scratch runs of its own benches. The architecture changed after it (correlated level shifting, a constant-current bias, C_O switched out of the transfer), and the changed plan was read once more (P1 to P4 below).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - Held samples 0.37 to 1.60% FS off against 0.5%, 90 to 97% of it static: the loop gain fell from 45 dB at the centre to 26 dB at the peak, where the output cascodes leave saturation.
     - blocking
     - Correlated level shifting. C_CLS (0.5 pF a side) sits between the OTA output O and the load node Y, with a join switch (half-size dummy on its Y side) and two bottom-plate switches a side, and a new sequencer phase LSH in cycles 11 to 14. The CDS block makes the estimate phase as the break-before-make complement of LSH. The OTA ends each transfer near VOCM, and the estimate's error is divided by 1 + k A beta.
     - ``chain`` (``transfer_error_pct``, ``ota_level_mv``) at every corner on the extracted OTA, ``loop`` in SMP, the estimate and LSH, and ``make crossings``.
   * - F2
     - ngspice opens a ``sw`` switch in .ac and .noise, so the loop, cm_loop and noise benches simulated 0.75 pF stators.
     - blocking
     - The held-phase benches use ``hubcap_sensor_fixed``, fixed capacitors for each position, and the noise bench runs d = 0 and +-FS and takes the worst.
     - ``noise`` (``out_noise_zero_uv``, ``out_noise_plus_uv``, ``out_noise_minus_uv``), ``loop``, ``cm_loop``, ``icm_loop`` at every corner.
   * - F3
     - The bias was a beta multiplier, whose output-branch current spread from 50 to 114 uA over the corners.
     - serious
     - A constant-current reference whose resistor's temperature coefficient cancels the mobility's, with every branch current held within +-15% of typical.
     - ``bias`` bench at every corner, in the project's row ``bias_tail`` and its goal.
   * - F4
     - 37 V/us at ss_0C_1v08: about 150 uA a side into 6.9 pF, and the bench's 20 to 80% window fell on the T/H's charge-sharing jump at TRK.
     - serious
     - C_O is switched out for the transfer, C_CLS is 0.5 pF and the T/H hold capacitor 0.5 pF, the OTA is scaled to a 360 uA tail, and the bias no longer falls at the slow corners. The slew bench reads the part of the step that the OTA drives, from zero to +FS, and stops unless the held -FS and +FS are within 10% of the ideal transfer.
     - ``slew`` at every corner on the extracted OTA.
   * - F5
     - The input common-mode loop had no stability row and its noise was not counted.
     - serious
     - Its own bench, which opens the loop at the trim node, with a project row of at least 55 degrees; its noise is a printed term of the noise bench. Its loop gain is 37.5 dB. Most of the summing-node move that the chain reports is the far-plate VOCM switches' kick at the start of cycle 7, which the loop is still removing when the move is taken (P4). The project's 0.6 mV bound on that move stays open and listed.
     - ``icm_loop`` at every corner (project row ``icm_phase_margin`` and its goal), ``noise`` (``icm_loop_uv``), ``chain`` (``summing_shift_mv``, listed).
   * - F6
     - settle_us compared the first RDY sample with the next frame only, so it equalled the first RDY time by construction.
     - serious
     - Settling is judged against the last +FS sample of the run, and every later +FS sample must stay within 0.1%.
     - Tests of the chain post script (a 0.4% FS tail decaying with 2 us gives 3.805 us), ``chain``.
   * - F7
     - The start-up bench ran without the CMFB and bias loads, and called the load latched only above 100 mV, while a latched load can sit at 86 mV.
     - serious
     - The bench runs hubcap_core from zero state with every bias line loaded, and calls the load latched above a threshold set between the healthy and the latched split, in the nominal and the 30 mismatch runs.
     - ``startup`` at every corner and with 30 mismatch samples (``latched``, ``split_mv``); the planted fault ``cross_coupled_strong``.
   * - F8
     - chain_post passed a chain.dat cut at 2.7 us, and its tests passed with the read instant moved.
     - serious
     - Every held sample of the sweep is required in order and one frame apart. The synthetic waves slope during tracking and step at the TRK fall, so a read instant or reference moved by a cycle fails a test.
     - Tests of the chain post script (cut, garbled and renamed files in ``tests/cases``).
   * - F9
     - Power-down was measured only from a DC point with EN low from time zero.
     - serious
     - The pdown bench converts two frames, drops EN with CLK running and averages a late window whose two halves must agree within 1%.
     - ``pdown`` at ff_85C_1v32.
   * - F10
     - The gate-level sequencer never ran a conversion that was judged.
     - minor
     - The power bench, cut to one frame after the start count, judges its held sample with the chain post script.
     - ``power`` (project row ``gate_level_transfer``).
   * - F11
     - The top level had no wire loads between blocks.
     - minor
     - ``hubcap_wires`` in spice/hubcap_top.spice loads the OTA outputs, the load nodes, VBP, VICM, VOCM and the phase lines; the OTA and CMFB carry their extracted wiring.
     - ``chain``, ``loop`` and every bench that builds hubcap_core.
   * - F12
     - A 50 ohm rppd joins SENP to SP because xschem cannot join two ports on one net.
     - minor
     - Accepted as the stator wire's stand-in, said so beside it in the CDS sheet.
     - Netlist read.
   * - F13
     - The offset row printed sigma only.
     - minor
     - Mean and 3 sigma rows beside the sigma row, on the same 30 samples.
     - ``offset`` (project rows ``offset_mean`` and ``offset_3sigma``).
   * - F14
     - The schematics are typed out as grids of labelled devices, hard to read as circuits.
     - minor
     - Allowed with the writer committed beside them; drawing the sheets in signal order is not done yet.
     - Read.
   * - F15
     - The design notes gave the pMOS cascodes L = 0.8 um while the netlist has 0.4 um.
     - minor
     - The notes and the device table follow the netlist (sizes in scripts/schematic/sizes.py).
     - Read.

Second reading of the revised plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - The level shift divides the estimate's error by 1 + k A beta, not by a second A beta, and O ends e/k from VOCM.
     - serious
     - C_CLS sized from k and the estimate's load. The held samples are 0.07 to 0.12% FS off at the five corners, and O sits 18 mV from VOCM after the last level shift at +FS at tt_27C_1v20.
     - ``chain`` (``transfer_error_pct``, ``ota_level_mv``), ``loop`` in LSH.
   * - P2
     - The Y-O join switch leaves half its channel charge on Y when it opens.
     - serious
     - A half-size dummy on the join's Y side.
     - ``chain`` at +-FS at ff_85C_1v32.
   * - P3
     - The slew stays below 60 V/us with the landed OTA even with a constant bias.
     - blocking
     - As F4. The T/H hold capacitor was cut after all, to 0.5 pF: with level shifting the noise stood at 312 uV at ff_85C_1v32 with 2 pF, and it is 338 uV with 0.5 pF.
     - ``slew`` at every corner, ``noise``.
   * - P4
     - The input common-mode loop draws 50 uA and still left 1.42 mV of summing-node move.
     - minor
     - Its current is kept. The source of the residue is known: the far-plate VOCM switches kick the summing nodes' common mode by about 0.9 mV at tt_27C_1v20 when they open at the start of cycle 7, and the move is taken from cycle 7.5. Half-size dummies on those switches cut it to 0.20 mV there but raised it to 1.37 mV at ff_85C_1v32, where the kick has the other sign, so they were not kept. Still open (listed).
     - ``chain`` (``summing_shift_mv``, listed), ``icm_loop``.

Review at the landing of the corners, the drawn core and the model
------------------------------------------------------------------

The tree with level shifting, the constant-current bias, the drawn OTA and CMFB, the model and the sequencer's benches was read as netlists, layout scripts and code, and its benches were run again at single corners with internal nodes saved (G1 to G13). The fixes were then read against the specification by hand arithmetic before the work began (H1 to H5). Figures are from the CI run of e5c563b, whose tables HUBCAP (the project's front page) carries in its section Results, unless a single run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - G1
     - Sign-off cost 12,866 CPU seconds and 39 minutes on 8 cores, too much for a 2-core machine within a CI run's two hours.
     - blocking
     - Each deck steps as its figure needs, each change compared side by side in the design notes (section Sign-off cost: time steps by figure): the offset deck at the chain's setting, the slew deck at 0.5 ns, the start-up deck at 2 ns, power at 1 ns, power-down with an 80 MHz start count and a shorter run. The model bench runs only the decks its terms need, the join deck at 0.5 ns. The model's fast-clock stress runs as a bench of its own (model_settling) so that no run takes ten minutes. The CI run of e5c563b took 7,613 CPU seconds and 21.5 minutes on 8 cores, its longest run 452 s (model_settling at ff_85C_1v32).
     - The README's bench-time table and the CPU time of the whole ``.ci/run``, written by ``doc/datasheet.py`` from that run.
   * - G2
     - The T/H's pMOS dummies switched on ``track``, before their main device opened, so the pedestal followed the signal (1.21 mV at ff_85C_1v32 in the chain).
     - serious
     - The pMOS dummies switch on ``track_late``, one inverter after the main pMOS opens. The th bench prints the worst pedestal over its input range. The worst pedestal is 0.010 to 0.016 mV at the five corners (CI run of e5c563b) and at most 0.022 mV at the crossings, against a bound of 0.06 mV; the zero-input pedestal fell to under 1 uV, so the th bench takes it as printed. The planted full-size dummy still gives 3.0 mV at tt_27C_1v20.
     - ``th`` at every corner, project row ``th_pedestal`` (gating); the planted fault ``th_dummy_full_size`` against ``th_zero_pedestal``; ``chain``.
   * - G3
     - The trim node of the input common-mode loop sat at 0.175 to 0.198 V at ff_85C_1v32, under the range the device list claims, and its residue cancelled the T/H pedestal of G2.
     - serious
     - Cref re-centred at the sensor's 1.0 pF rest capacitance, and the trim node parked at VOCM through RST by a transmission gate, with the second stage cut off from it; the trim capacitors stay 0.5 pF, so beta, the slew and the icm loop's margin keep their values (H5). The trim node stays between 0.31 and 0.91 V at the five corners and the seven crossings, with 36.7 mV of least margin at ss_0C_1v08 (CI run of e5c563b). The transfer error at ff_85C_1v32 went from 0.139% with the T/H fixed alone to 0.027% (single runs before the layout merge) and is 0.11% in the CI run with the new drawn core.
     - ``icm_loop`` at every corner (``trim_margin_mv``, project row ``icm_trim_range`` and its goal), ``make crossings``, ``chain``.
   * - G4
     - The summing-node row read S at cycle 7.5, inside the step of the far-plate switches, which does not scale the transfer.
     - serious
     - The move is read from 7.9 cycles before the hold, after SMP opens, to the hold; chain_post's tests place a known step at each instant. Still open: 0.05 to 0.33 mV at four corners and 0.84 mV at ff_85C_1v32 against the project's 0.6 mV, a gain error of 0.064% FS at most that the model carries; the pending reason is rewritten from that run.
     - ``chain`` (``summing_shift_mv``, project row ``summing_shift``), tests of the chain post script.
   * - G5
     - The bias holds its tail only where the corners pair the resistor with the threshold: +25% and -29% at the crossings, which tb/crossings.toml did not run.
     - serious
     - The kit resistor stays (H1, H2). The crossings of fast transistors with slow passives and the reverse, at 0 and 85 C, run the bias, slew, noise, start-up and chain benches. Every specification row holds at the crossings (doc/crossings.md); the least margin is the transfer error at ss_85C_1v08_bcs, 0.46% against 0.5%. The tail runs from 254 to 441 uA there, outside the project's bound, which is listed in the pending list with its figures.
     - ``make crossings`` (doc/crossings.md, every row at every crossing, the tail beside its bound); ``bias_tail`` and its goal at the five corners.
   * - G6
     - C_O's bottom plate followed O below VSS in the estimate, where its nMOS switch and drain junction conducted.
     - minor
     - C_O's top plate is switched off O by a transmission gate for the transfer, and its bottom plate is tied to VSS. Slew at ss_85C_1v08 is 63.9 V/us in the CI run of e5c563b, and the bottom plate is VSS itself.
     - ``chain`` and ``slew`` at every corner.
   * - G7
     - The model row would pass a model that leaves out the OTA: its terms are smaller than the model's own error.
     - serious
     - Two stress chains at ss_85C_1v08 and ff_85C_1v32, LSH held low and a 10 ns clock, with the offset deck rerun at each condition; the model must predict each move within 10%, and each must move the held sample by 0.3% FS. O's level at the end of LSH is judged, and the ideal-only error is printed beside error_pct_fs. Both stresses move the held sample by more than 0.3% FS, but the model misses the moves by 28 to 146%, and O's level by up to 32 mV: the rows stay open in the pending list with their figures, and the design notes give the causes (the summing nodes' differential step, the late common mode at a fast clock, the join charge with the OTA in its loop).
     - ``model`` and ``model_settling`` (project rows ``model_estimate_move``, ``model_estimate_change``, ``model_settling_move``, ``model_settling_change``, ``model_ota_level`` and their goals; the locked ``model_agreement``).
   * - G8
     - Three model terms came from whole-core runs at the positions where the model is judged, and four positions could not show which term had the wrong shape.
     - serious
     - The short chain is judged at +-FS, +-3FS/4, +-FS/2 and 0. No block bench for the summing-node move was built: the model, the README and the datasheet say which terms are whole-core figures, and each stress line prints the share they carry.
     - ``model``; design notes, section Model: stress runs.
   * - G9
     - Non-finite figures passed as zero, and seven of eight one-line mutations of the model passed its tests.
     - serious
     - Non-finite or garbled figures fail with one line in the deck runner and the model bench. Known-answer tests for every term. In a run of 17 one-line mutations of the model on a scratch copy (the hypot in Loop.roots dropped, the common-mode shift ignored, the slew hand-over doubled, the sign of the lag or droop flipped and others), each failed at least one test.
     - ``tests/test_model.py``, ``tests/test_model_bench.py`` (canned logs of runs of ``model`` at tt_27C_1v20 and ss_85C_1v08 and of ``model_settling`` at ss_85C_1v08).
   * - G10
     - The model's noise record dropped other_uv.
     - minor
     - Every event of the noise bench is carried: 302.28 uV against the bench's 302.22 uV at +FS at tt_27C_1v20.
     - ``tests/test_model.py``; ``make model-records``.
   * - G11
     - The README and the datasheet disagreed on a two-sided row, 1.805 us printed as 1.8 us, every bench was stamped as extracting the OTA, R8 said the model came later, and the sequencer's KLayout DRC named no run.
     - minor
     - Both tables are written by one function of ``doc/datasheet.py`` from the same run, the worst of a row is the one with the least margin, figures print to four digits, and each row names the blocks its bench extracts. R8, R10 and S3 name their benches, and the README names the DRC run.
     - ``tests/test_datasheet.py``; read.
   * - G12
     - The drawn OTA's rails were 0.8 um and its tail 0.6 um, and RC extraction lowered the crossover by 2.7%.
     - serious
     - 3 um rails strapped in Metal5, a 1.2 um tail and 0.8 um fold nodes. ``make amp-rc`` gives a crossover shift of -0.73 to -0.81% at the five corners (doc/amp_rc.md, commit da5482c).
     - ``make amp-rc``, outside CI, which fails past 1%.
   * - G13
     - The differential wiring was not mirror-symmetric, M3b/M4b had no dummies and M9b/M10b were AABB.
     - serious
     - Mirrored trunks with nested channel order, a 1 um gap between neighbouring halves, dummies beside M3b/M4b, and whole ABBA quads for M9/M10/M9b/M10b. The 14 pairs are within 4.2%.
     - ``make layout-balance`` (part of ``make build``, fails past 5%); LVS and DRC in ``signoff/hubcap_amp.toml``; the layout fault ``m2a_drain_wrong_net``.
   * - H1
     - A switched-capacitor bias resistor has no DC operating point in the decks that take one.
     - blocking
     - The kit resistor stays (G5).
     - ``bias`` at every corner, ``make crossings``.
   * - H2
     - A switched-capacitor reference's current would follow Vgs times C, out of the 15% bound at the locked corners.
     - serious
     - As H1.
     - As H1.
   * - H3
     - The named cuts alone left about 7,500 CPU s, and the additions would take it to about 9,700.
     - serious
     - Each addition was costed (design notes, section Sign-off cost). The cuts brought the readout to about 6,700 CPU s before the model split, which added about 550 s; 7,613 s for the whole CI run leaves about 390 s for the drawn CDS network.
     - As G1.
   * - H4
     - A tenth of the chain's deviation cannot discriminate, and a 40 MHz bench cannot feed an 80 MHz stress.
     - serious
     - As G7: the predicted change within 10% of the chain's, a move of at least 0.3% FS, and the offset deck rerun at each stress condition.
     - As G7.
   * - H5
     - Larger trim capacitors lower beta by 6.6 to 8.8% and cost slew and the icm loop's margin.
     - serious
     - Not needed: Cref and the park level were re-centred and the trim capacitors stay 0.5 pF (G3).
     - ``slew``, ``icm_loop`` at every corner.
   * - I1
     - EN high while VDD rises leaves the flops in any state, so the first RDY can come before the bias has settled.
     - serious
     - The README and datasheet require EN low while VDD rises.
     - Read.
