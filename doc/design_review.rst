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
     - Open: the model comes later.
   * - R9
     - A whole-chain transient with the sequencer as transistors takes 20 to 37 minutes a corner.
     - serious
     - The chain runs the sequencer's RTL in d_cosim; the gates run only in ``power`` and ``pdown``.
     - The wall time of each bench's runs, recorded in HUBCAP (the project's front page), section Building and checking, from the CI run of its results table; the datasheet will carry it too.
   * - R10
     - SMP had no consumer and the ends of the offset sample were unordered.
     - minor
     - SMP connects the free plates of C_LS to the summing nodes and opens one cycle before CFV.
     - The frame of the sequencer RTL, checked in the chain. The sequencer bench that checks the order comes later.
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
     - Fixed: an input common-mode loop in the CDS network drives the far plates of two 0.5 pF trim capacitors on the summing nodes, beside Cref, and holds the mean of the summing nodes at VICM through XFER. It needs the bias line VBP, a port the CDS block has beyond the plan's table. In the CI run of the results table the loop leaves 0.65 to 1.42 mV of common-mode move, above the project's 0.6 mV bound and listed; it costs at most 0.13 % of the transfer. What remains of the transfer error is mostly the OTA's gain at the peak swing, worst at 85 C, listed as unmet with the ``transfer_error`` row.
     - ``chain`` at every corner: ``summing_shift_mv``, the summing nodes' common-mode move at XFER, in the project's row ``summing_shift`` and its goal, and ``transfer_error_pct``.
   * - S2
     - A 10 to 15 ns T/H pole limits the slope at the T/H output to 33 to 49 V/us, below the 60 V/us of the specification, and a slew bench reading the OTA outputs would hide it.
     - serious
     - Fixed for the pole and the measuring node: the T/H time constant is 1.7 to 4.6 ns across the corners in that run, and the slew bench reads the T/H output on a held -FS to +FS step. The slew row itself is still unmet (37 V/us at ss_0C_1v08); the OTA's slewing sets it, and it is listed.
     - ``th`` (``tau_ns``) at every corner in the project's row ``th_pole`` and its goal (at most 7 ns), and ``slew`` at every corner.
   * - S3
     - RDY marked the first two samples after enable, before the chain is required to have settled.
     - serious
     - RDY is held low in the first two frames after each enable, and the settling time is taken at the first sample that RDY marks.
     - ``chain`` at every corner: ``settle_us``, and ``ready_unsettled`` in the project's row of that name and its goal. The sequencer bench's check of it comes later and is listed.
