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
