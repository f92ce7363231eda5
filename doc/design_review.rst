Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone. They worked concrete cases through the design by hand and reported
only faults they could show. A second reading of the plan added three cases (W1 to W3). The table
keeps each fault, its fix and the test or run that covers it. A part that is not built yet is named,
and its case stands in ``signoff/pending`` until it is.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A voltage-mode H-bridge with a 175 Ohm loop loses current at ss_hot (wires x1.57, switches
       x1.3), and the pulse falls to 25 to 37 mV against the 40 mV row.
     - The H-bridge has a tail current source (5 mA), the passive loop is at most 55 Ohm at tt in
       parallel strips, and the coil is 60 um with three turns.
     - Row ``pulse`` at ss_hot and ss_cold (lane bench). The lane prints the steady bridge current
       of each lane at every corner. The extractor's Biot-Savart code is tested against Maxwell's
       formula for coaxial loops (``tests/test_channel.py``).
   * - R2
     - serious
     - A fixed 15 mV hysteresis with unregulated current: two 5% neighbours put 9 mV on a quiet
       victim at ff, and an offset above 5.5 mV flips it.
     - Regulated current, neighbours under 3% at 12 um, hysteresis of 22 mV input-referred with a
       2-bit setting, 25 GHz preamp.
     - Row ``prbs`` at every corner with two PRBS7 neighbours in the lane. Row ``eye_1e12`` waits
       for the model (pending).
   * - R3
     - serious
     - An eye at 1e-12 taken as the UI less the transition spread cannot see a false flip or a
       missed pulse of a hysteresis receiver.
     - The model's bathtub adds both amplitude terms and reads zero when they alone exceed 1e-12.
     - Not built: the model bench and its unit test against analytic Q values (pending).
   * - R4
     - serious
     - A +-64 mV trim with the midpoint method needs both trips in range, so 1 to 4% of dies lose a
       bit.
     - 7-bit DAC, +-128 mV in 2 mV steps, unit current from a replica of the preamp pair. A trip not
       found ends by time-out with the end code kept and a flag set.
     - Block bench ``tb_rx_trimdac``. The 50-seed ``offset`` bench and the logic case with an offset
       out of range are not built (pending).
   * - R5
     - serious
     - A gate enable from the word clock at any strobe phase makes a runt, and closing at a word
       boundary freezes the gated logic with stale state.
     - ``en`` is retimed by two flip-flops on the falling edge of the ungated strobe, then held by a
       latch transparent while the strobe is low. The gated logic is reset while the gate is closed.
     - Block bench ``tb_rx_gate`` sweeps the enable over a strobe period and prints the narrowest
       pulse. The logic bench with repeated wakes is not built (pending).
   * - R6
     - serious
     - A gate setting judged by the sync word passes every opening before the preamble and needs
       trained deskew. Wake had no time-out.
     - A setting is judged by the gated strobe's edge count through rx_div2, with a 64 UI preamble
       and a wake time-out with one retry.
     - Not built: logic cases for the gate search, a missing strobe and a late sideband (pending).
   * - R7
     - serious
     - rx_div2 and the rising-edge sampler launch on the same edge, leaving 3 to 5 ps at the demux.
     - qr passes a latch transparent while the strobe is low, so both streams launch on the falling
       edge. The host captures the demux on the opposite ck2 edge.
     - Rows ``prbs_typical`` and ``prbs`` (lane bench). Block bench ``tb_rx_demux2`` prints the
       demux setup and hold margins.
   * - R8
     - serious
     - Only the strobe path has the gate, the clock buffer and the array wire, so training cold and
       waking hot moves the sampling point by 0.15 to 0.2 UI.
     - The data path carries unloaded copies of rx_gate and rx_clkbuf. Centring keeps the passing
       run nearest mid-range.
     - The replica is in the lane. The model case that trains at -10 C and wakes at 105 C is not
       built (pending).
   * - R9
     - serious
     - A transistor eye at its 0.45 UI limit leaves 0.20 to 0.23 UI at 1e-12.
     - Eye target 0.52 UI at ss, 25 GHz preamp, larger ss pulse, 3 mV residual offset.
     - Row ``eye_width`` (lane bench). Row ``eye_1e12`` waits for the model (pending).
   * - R10
     - minor
     - A 0.1 us bias settle takes most of the 64-clock wake budget.
     - Bias mirrors and common-mode references stay on in idle.
     - The cells keep their mirrors on with ``en`` low. Row ``wake`` waits for the model (pending).
   * - R11
     - minor
     - The smallest pulse over the run includes the half-size first step from zero current.
     - The pulse is measured after the preamble.
     - The lane passes only the edges after the preamble. Unit test of the pulse measurement
       (``tests/test_lanemeas.py``).
   * - R12
     - minor
     - A binary delay code needs its MSB matched to 0.5% at ss.
     - The top three bits of rx_deskew are thermometer-coded.
     - Rows ``deskew_step`` and ``strobe_step`` (delay bench), and the planted deskew fault.
   * - R13
     - minor
     - A coil-layout fault judged through the lane reruns the lane at five corners.
     - The coil fault is aimed at the model bench, and the doubled-wire study is a make target.
     - Not built: the model bench, the coil fault and the doubled-wire target (pending).
   * - W1
     - serious
     - At ss the strobe code of half a UI at tt leaves passing deskew runs one UI apart. A few ps of
       skew can put bit 0 and bit 1 in different runs, so their sync words complete in different
       deserializer groups. Each aligner corrects only its own bit, and the per-bit PRBS7 checker
       cannot see it.
     - After lock, the logic delays early bits by whole words so that all eight sync words leave
       together. The logic bench must compare words across bits with bits one UI apart at all 16
       boundaries.
     - Not built: the logic and its bench (pending, ``case_word_alignment``).
   * - W2
     - serious
     - The model's 1e-12 eye leaves out the residual offset. At ff the 114 mV pulse and two 3%
       neighbours leave 15.2 mV of hold margin against a 22 mV hysteresis, which falls to 7.2 mV
       (3.6 sigma) with the 8 mV offset that the offset row allows, yet both rows would pass.
     - The statistical eye takes the offset bench's worst residual, in both signs, into its
       amplitude terms at each corner. The hysteresis is set from the ff sum of crosstalk, offset
       and noise as well as the ss pulse.
     - Not built: the model and the offset bench (pending, ``case_offset_in_eye``). The lane's
       two PRBS7 neighbours at ff cover the crosstalk part on transistors.
   * - W3
     - serious
     - Entering idle closes the gate at a word boundary, so the last words in the demux,
       deserializer and aligner are lost, and the write pointer is reset while the read pointer is
       not, so the host reads stale entries.
     - The strobe keeps running until the last word is written and read, then the gate closes and
       both pointers are reset together.
     - Not built: the logic and a bench that compares the whole word sequence across idle entry
       (pending, ``case_idle_entry``).
