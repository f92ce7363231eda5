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
     - Model unit tests against analytic Q values for a known hysteresis, offset and sigma
       (``tests/test_model.py``). Row ``eye_1e12`` (model bench).
   * - R4
     - serious
     - A +-64 mV trim with the midpoint method needs both trips in range, so 1 to 4% of dies lose a
       bit.
     - 7-bit DAC of one array for both signs, its unit a degenerated share of the bias reference
       (2.28 mV a step at tt, following the preamp's 1/gm over the corners). A trip not found ends
       by time-out with the end code kept and a flag set.
     - Block bench ``tb_rx_trimdac``. Logic case ``offset_out_of_range`` (+150 and -150 mV flagged
       with end codes 0 and 127, the other bits trained). The 50-seed offset bench
       (``make offset``) runs outside CI. At tt the first DAC lost 4 of 50 seeds out of range,
       because mismatch shrank its unit current. With the present DAC no measured seed runs out of range at
       any corner (pending row ``offset``).
   * - R5
     - serious
     - A gate enable from the word clock at any strobe phase makes a runt, and closing at a word
       boundary freezes the gated logic with stale state.
     - ``en`` is retimed by two flip-flops on the falling edge of the ungated strobe, then held by a
       latch transparent while the strobe is low. The gated logic is reset while the gate is closed.
     - Block bench ``tb_rx_gate`` sweeps the enable over a strobe period and prints the narrowest
       pulse. Logic cases ``wakes`` (100 wakes at random strobe phase) and ``idle_entry``.
   * - R6
     - serious
     - A gate setting judged by the sync word passes every opening before the preamble and needs
       trained deskew. Wake had no time-out.
     - A setting is judged by the gated strobe's edge count through rx_div2, with a 64 UI preamble
       and a wake time-out with one retry.
     - Logic cases ``training``, ``strobe_missing``, ``sideband_late`` and ``wake_timeout``.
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
     - The replica is in the lane. At ss_cold and ff_cold the model bench characterises the blocks
       at 105 C as well, wakes the logic with the cold-trained codes and prints the shift and the
       worse wake (row ``wake``).
   * - R9
     - serious
     - A transistor eye at its 0.45 UI limit leaves 0.20 to 0.23 UI at 1e-12.
     - Eye target 0.52 UI at ss, 25 GHz preamp, larger ss pulse, 3 mV residual offset.
     - Row ``eye_width`` (lane bench). Row ``eye_1e12`` waits for the model (pending).
   * - R10
     - minor
     - A 0.1 us bias settle takes most of the 64-clock wake budget.
     - Bias mirrors and common-mode references stay on in idle.
     - The cells keep their mirrors on with ``en`` low. The model bench measures one settle time
       (3.3 to 4.9 ns) and the logic uses it for training and wake (row ``wake``).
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
     - The coil fault ``coil_pitch_typed_72`` is aimed at the coil bench's row ``coil_neighbour``
       and the circuit fault ``model_hys_bit1_fins`` at the hysteresis bench's row
       ``hysteresis_ladder``, both short benches, and ``make margins`` runs the doubled-wire study
       outside CI.
   * - W1
     - serious
     - At ss the strobe code of half a UI at tt leaves passing deskew runs one UI apart. A few ps of
       skew can put bit 0 and bit 1 in different runs, so their sync words complete in different
       deserializer groups. Each aligner corrects only its own bit, and the per-bit PRBS7 checker
       cannot see it.
     - After lock, the logic delays early bits by whole words so that all eight sync words leave
       together. The logic bench must compare words across bits with bits one UI apart at all 16
       boundaries.
     - Logic case ``word_boundaries``: bits one UI apart at all 16 positions, words compared
       across bits.
   * - W2
     - serious
     - The model's 1e-12 eye leaves out the residual offset. At ff the 114 mV pulse and two 3%
       neighbours leave 15.2 mV of hold margin against a 22 mV hysteresis, which falls to 7.2 mV
       (3.6 sigma) with the 8 mV offset that the offset row allows, yet both rows would pass.
     - The statistical eye takes the offset bench's worst residual, in both signs, into its
       amplitude terms at each corner. The hysteresis is set from the ff sum of crosstalk, offset
       and noise as well as the ss pulse.
     - The model's amplitude terms carry the 8 mV residual in both signs at every corner (row
       ``eye_1e12``). The offset bench gives -2.92 to -7.72 mV over the corners, outside CI, with 4
       of 250 seeds not measured (pending row ``offset``).
       The lane's two PRBS7 neighbours cover the crosstalk part on transistors.
   * - W3
     - serious
     - Entering idle closes the gate at a word boundary, so the last words in the demux,
       deserializer and aligner are lost, and the write pointer is reset while the read pointer is
       not, so the host reads stale entries.
     - The strobe keeps running until the last word is written and read, then the gate closes and
       both pointers are reset together.
     - Logic case ``idle_entry``: PRBS7 words compared across six idle entries, both pointers at
       zero, nothing read while idle. The logic fault ``logic_fifo_read_reset`` leaves the read
       pointer out of the gate's reset and fails the logic bench.

Second round
------------

After the first lane landed, the lane was read as a designer would (netlists, decks, logs and
waveforms of a CI run at all five corners), the channel was recomputed independently, the
measurement code was mutated by hand, and a reviewer who had no part in the plan read the changed
plan. Findings S1 to S10 come from the lane, F1 to F5 from the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Every lane code came from the bench (strobe code fixed, trim from the lane's own decks, data
       code from a probe run that centred the eye on the strobe edge), so zero errors showed only
       that an oracle-centred lane works.
     - The lane is the second stage of the model script and takes every code from the logic trained
       on the model.
     - Bench ``lane`` (``benches/readpath.py lane``) with rows ``prbs``, ``eye_width`` and the
       project's own row ``centring``.
   * - S2
     - serious
     - Without mismatch the lane's trim midpoint is 64 at every corner, so the lane's trim measures
       nothing.
     - The trim search with mismatch is the ``offset`` bench.
     - The offset bench (``make offset``, outside CI), run at every corner with the present cells
       (pending row ``offset``).
   * - S3
     - serious
     - Nets between blocks in the lane deck carried no wire load, so the lane ran faster than the
       rule allows and the doubled-wire study could not move it.
     - Every net that joins two blocks in a bench deck carries 0.15 fF times the wire scale, and the
       front end's nets also the front-end scale.
     - Unit test of the lane's deck builder that finds such a capacitor on every shared net
       (``tests/test_lane.py``).
   * - S4
     - serious
     - Step collapses reran whole decks at a 1 ps cap, and the CPU of a failed attempt was not
       counted.
     - Integration method and step cap chosen on a full lane at ff_cold; no rerun path; failed
       attempts counted.
     - The lane log at every corner (no rerun); ``benchlib.run_ngspice`` counts every attempt.
   * - S5
     - serious
     - The first lane cost 7 to 8 CPU s a UI, and CI took 97 of its 120 minutes with two benches.
     - Static decode moved into the logic, the strobe's static 4:2 stage tied with its clock load
       kept, the full run split into two decks side by side, no probe run or sweep.
     - ``cpu_s_per_ui`` printed by the lane; the CI time of each landing.
   * - S6
     - serious
     - The run check accepted ``simulation(s) aborted`` in lower case with exit code 0 and never
       checked that the waveform reached the end time.
     - A run counts only if its waveform reaches the deck's end time, and markers are matched
       without regard to case.
     - ``tests/test_benchlib.py`` with constructed logs and truncated, missing, garbled and stale
       waveforms on a stand-in simulator.
   * - S7
     - minor
     - Seven of 23 hand-made mutants of the measurement code survived.
     - Tests for the energy's strobe share, the preamble offset of the PRBS window, the trim
       midpoint's rounding, the delay parser's zero-delay boundary and the gap-to-mutual mapping.
     - Each mutant was made by hand once and failed its test (``tests/test_lane.py``,
       ``tests/test_delaymeas.py``, ``tests/test_channel.py``).
   * - S8
     - minor
     - The stated neighbour coupling was the M ratio at 12 um, not the worst received pulse, and
       the lane's two-section coil ladder rang 9 to 12% low.
     - The channel prints the neighbour pulse ratio at its corner, and the ladder has five sections
       (ring within 1.2% of six at ss_cold).
     - ``tests/test_channel.py`` (known six-coil case, ladder convergence at ss_cold, with two
       sections kept as a listed miss).
   * - S9
     - minor
     - The bench plumbing was written twice and the bench driver twelve times.
     - ``benches/benchlib.py`` serves every bench script, and the block decks include
       ``benches/blocks/bench_driver.inc``.
     - ``duplicates`` on the change.
   * - S10
     - serious
     - The two current reversals of the bridge differ by about 20% in dI/dt.
     - The model carries pulse responses of both signs. A predriver skew that matches the
       reversals and cuts the common-mode kick was tried and not adopted yet (design notes).
     - Model figures ``pulse_rise_mv`` and ``pulse_fall_mv`` at every corner.
   * - F1
     - serious
     - With the hysteresis near 22 mV the ff sum of crosstalk, ring, 8 mV offset and noise exceeds
       it, so the model eye at 1e-12 is zero.
     - The model bench prints the ring share, the hysteresis of all four codes, the code in use and
       both amplitude margins. The comparator was reworked so that code 3 holds 43 to 47 mV over
       the corners, which clears both margins by 7 sigma at every corner, so code 3 is fixed as the
       register's reset value.
     - Row ``eye_1e12`` at every corner, and the lane at code 3 (rows ``prbs`` and ``centring``).
   * - F2
     - serious
     - A skew between the trim DAC's top bit and the others at the major carry sends the DAC to a
       rail and trips the comparator.
     - The DAC's switch drives are slow against code steps, and its decode is register bits, so the
       step from 63 to 64 toggles only the extra unit's enable.
     - The transient check of the offset bench at tt: with the top enables 50 ps early it first
       read trips 80 and 47 against 88 and 40, so the switches now turn on in about 200 ps and off
       at once, and both skews read 88 and 40. With the present DAC the check runs at a coil emf
       that keeps both thresholds a fifth of a code from a step, and both skews read the dc trips
       at every corner.
   * - F3
     - serious
     - The noiseless transistor eye is nearly a whole UI, so a code 0.45 UI off still gives zero
       errors.
     - The lane prints setup and hold at the logic's codes beside the model's, and a project row
       holds the centring error within 0.1 UI.
     - Row ``centring`` (lane bench).
   * - F4
     - serious
     - At 6 to 7 CPU s a UI one lane bench alone sets CI's wall time.
     - Two decks of one PRBS7 period side by side; the model and other benches start alongside.
     - The CI time of each landing.
   * - F5
     - serious
     - Nothing checked that a die trained cold wakes hot without retraining.
     - At ss_cold and ff_cold the model bench wakes at 105 C (and at ff_cold also 0.70 V) with the
       cold-trained codes.
     - Row ``wake`` at ss_cold and ff_cold, with ``sampling_shift_ui`` printed.

Third round
-----------

After the logic, the model, the corners, the offset bench, the coil drawing and the doubled-wire
study landed, a clean clone's CI run was read, and three reviewers who had no part in the work read
the model, the front-end cells with the offset bench, and the logic, each working concrete cases
with the project's own figures and mismatch draws. G1 to G5 come from the model, C1 to C5 from the
front end, L1 to L6 from the logic, and P1 to P5 from a reading of the changed plan. A part that is
not built yet is named, and its case stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - The false-flip term looked for an opposing excursion only from half a UI after the last
       edge's peak, so the ring lobes 12 to 51 ps after each pulse never entered it.
     - The opposing excursion is taken over every instant from the wanted pulse's peak to the
       onset of the next edge's pulse, over every history and both signs (``Pulses.held_window``).
     - ``tests/test_model.py``: a pulse with an opposite lobe 20, 30 and 40 ps after its peak
       lowers the flip margin by the lobe. Row ``eye_1e12`` at every corner.
   * - G2
     - serious
     - The missed-pulse term compared a dc trip with the pulse peak, so no wire load moved it, and
       the comparator was characterised at code 1 only.
     - Dynamic trips (``dynamic_trips`` in ``model/bench.py``): the condition's own received pulse,
       scaled, replayed into a receiver at every code with its loads and ``front_wire_scale``,
       each test right after a full-size pulse of the opposite sign has flipped the comparator,
       with no offset and with the 8 mV offset that opposes the pulse. A code whose comparator
       never flips on 1.2 times the pulse is not usable. The front deck and the delay fit run again
       at the code in use.
     - ``tests/test_model.py``: known flip scales in both orders, a pulse twice as large, a sweep
       that does not bracket, a flipping pulse that fails. The model bench prints each code's
       dynamic trips.
   * - G3
     - serious
     - A mutant that doubled the measured preamp gain passed every test, and several measurements
       had no known-answer test.
     - Known-answer and garbled-input tests for every measurement of the model.
     - ``tests/test_measure.py``.
   * - G4
     - serious
     - Both prediction tests set the overdrive delay to zero.
     - A prediction test with a nonzero overdrive delay whose width moves by a computed amount; the
       lane prints its transition spread beside the model's.
     - ``tests/test_predict.py``; ``transition_spread_ps`` and ``model_transition_spread_ps`` in the
       lane bench.
   * - G5
     - serious
     - The hot wake case passed with the cold codes at 1e-7 to 4e-6 on the hot bathtub, and the
       falling trip, the strobe delay table and the serializer latency were typed in or copied.
     - Both trips come from a rising and a falling staircase, the strobe line has its own table
       from the delay deck, and the model bench prints ``hot_ber_log10``, the hot model's rate at
       the cold codes and the cold hysteresis register. A transmit deck measures the latency from
       the word launch to the serializer output and to the coil current's zero at every condition,
       and the logic testbench and the lane take the serializer latency from the model.
     - Project row ``hot_wake_ber`` at ss_cold and ff_cold; ``serializer_latency_ps`` and
       ``tx_latency_ps`` in the model bench; ``tests/test_transmit.py``.
   * - C1
     - serious
     - The hysteresis tails are single instances, so the code-3 window runs 73 to 180 mV at the
       comparator input over the offset bench's seeds.
     - Every hysteresis tail, input tail, bias reference and the cross pair are built of one-fin
       instances (written with ``m``), and seed 48 at ff_cold is measured. Not built yet: a project
       row on the window spread, which P2 moves to the logic's choice of each die's code.
     - The offset bench prints each code's input-referred window, smallest and largest over the
       seeds.
   * - C2
     - serious
     - The preamp's common-mode reference puts the tail in triode on 13 of 50 seeds at ss_cold.
     - The reference is a resistor shift from the reference current into eight one-fin bias
       instances, with no mirror in the shift; no seed's tail is below saturation (see T5).
     - The offset bench prints the smallest tail headroom and the preamp gain over the seeds.
   * - C3
     - serious
     - No device carries junction areas, so every drain and source has no junction capacitance.
     - Areas and perimeters on every device from its fin count: 27 nm by 40 nm of diffusion a fin,
       and the perimeter of the merged region. Every cell was sized again with them in.
     - ``tests/test_junctions.py``, which finds them on every device of every cell; every row.
   * - C4
     - serious
     - At code 3 the latch current is nearly all that the input pair can steer, so the received
       pulse's shape alone decides the flip.
     - Not built yet: more input steering against the latch.
     - G2's dynamic trips at every code, printed by the model bench.
   * - C5
     - serious
     - The offset rows stood outside CI, at about 30 CPU minutes a corner, and the ramp windows
       ended short of two seeds' folds.
     - The bench ``offset`` trims each seed from dc decks alone: the preamp and trim DAC without
       the comparator over the codes and against the coil emf, and the comparator alone with its
       latch state forced, so that each fold is traced without a jump. The timed code steps start
       from a dc operating point a few codes short of 64. It also prints each hysteresis code's
       input-referred window (least and most over the seeds), the preamp tail's headroom and the
       least gain. It runs in CI at every corner with 50 seeds, about 200 CPU s a corner.
     - Rows ``offset`` and ``offset_seeds`` in CI, pending where a seed's comparator lies beyond the
       trim range; ``tests/test_offset.py`` for the fold, branch and node readers.
   * - L1 to L6
     - serious (L6 minor)
     - A retrain from the active state trims with data streaming; a 16-bit drain count wraps; the
       checker counts false errors at every wake; requests in other states are dropped; a retried
       wake takes about 70 word clocks; the gate keeps the later of two passing settings.
     - Not built yet: the logic's repairs, each with its logic case.
     - ``signoff/pending``.
   * - P1
     - serious
     - One preamp pole passes a 41 GHz ring at 0.52 to 0.65 of its size, so no code fits at ff_cold
       or ss_cold.
     - Not built yet: damping across the receive coil and a moved code table.
     - Row ``eye_1e12``; the model bench prints the ring share at every corner.
   * - P2
     - serious
     - A 10% bound on the hysteresis spread cannot be reached with matching alone.
     - Not built yet: the logic picks each die's code from its measured windows and pulse height.
     - ``signoff/pending``.
   * - P3
     - serious
     - More instances and the dynamic trips push the lane bench and CI past their budgets.
     - The coil fault aims at the short bench ``coil`` (own rows ``coil_mutual`` and
       ``coil_neighbour``) in place of the model bench. The model stage's runs go through a store
       shared by the benches of one build (``benches/deckcache.py``), so the lane and the model
       bench at a corner, and a cold corner's 105 C condition and the hot corner, run each deck
       once. The preamp and comparator write each group of parallel devices once with ``m``,
       which the offset bench expands into instances with their own draws, and the planted
       hysteresis fault aims at the short bench ``hysteresis`` (own row ``hysteresis_ladder``).
       The store was removed again in the fourth round (B1), and the CI budget became 75 minutes
       (V5).
     - The CI time of each landing, recorded in ``signoff/pending`` (``ci_wall_time``) and the
       design notes.
   * - P4
     - serious
     - With the passing run nearest mid-range, the data line can carry 1.5 UI more delay than the
       strobe line, and a 27.5 ps drift puts the cold codes at 1e-7 to 4e-6 when hot.
     - Deskew centring keeps the passing run whose centre is nearest the strobe delay code
       (``deskew_run`` compares the run's first and last codes added with twice the STROBE
       register), so the data line stays within about half a UI of the strobe line. Of two runs at
       the same distance the lower one is kept. A run cut off by code 0 or 127 is kept only if no
       run fails on both sides. The word aligner takes up the whole-UI slips between bits. The hot
       rate at the cold codes is held by its own row.
     - Logic case ``deskew_two_runs`` (both delay lines 30% slower, so two whole runs pass, with six
       bits on which the run nearest mid-range is the other one) and the ``deskew run`` checks of
       ``training`` and ``offset_out_of_range``. In the logic bench run on the code of commit 38ce243, the
       mid-range rule put back failed 7 checks of ``deskew_two_runs``, and the rule without the
       preference for whole runs failed the run checks of all three cases. Project row
       ``hot_wake_ber``.
   * - P5
     - serious
     - A drain that compares totals still wraps at 131,072 words.
     - Not built yet: a drain on FIFO occupancy.
     - ``signoff/pending``.

Fourth round
------------

After the model was judged from the received pulse and the offset bench entered CI, a clean
clone's CI run was read and the false-flip margins were recomputed independently from the run's
own pulses (they agree with the model to 0.01 mV at all five corners). Three reviewers who had no
part in the work read the model's dynamic replay, the benches and their inputs, and the front-end
cells with the run's own decks. T1 to T5 come from the front end, M1 to M6 from the model, B1 to B4
from the benches, and V1 to V5 from a reading of the changed plan. A part that is not built yet is
named, and its case stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The ring after a pulse is the transmitter's own current overshoot (39% after each reversal
       at ff_cold), and damping across the receive coil leaves 18 to 19 mV at the preamp input.
     - An RC of 28 Ohm and 400 fF from each coil pin to ground in tx_hbridge (56 Ohm and 200 fF
       across the coil) with the predriver's skewed crossings: the ring at the preamp input is 0.004
       to 0.035 of the pulse over the corners (model bench, schematic).
     - The model bench's ``ring_share_input`` with the row ``ring_share_input`` (at most 0.05), and
       ``bridge_overshoot_pct`` beside it.
   * - T2
     - serious
     - Both PMOS legs conduct at each reversal, so a common-mode current pulse crosses the coil's
       plate capacitance, the neighbour's pulse reaches 6 to 8% of the own pulse and the two
       polarities differ by 7 to 14%.
     - An 800 Ohm resistor in the predriver's second-stage pull-down delays each falling gate drive
       by 4.6 to 7.1 ps, so one PMOS leg is off before the other turns on. The polarities differ by
       0.9 to 2.0% and the neighbour's share is 2.1 to 3.1% (model bench, schematic).
     - The rows ``pulse_asymmetry`` (at most 5%) and ``neighbour_share`` (at most 4%).
   * - T3
     - serious
     - The comparator's latch holds 87 and 95 uA at codes 2 and 3 against the 78 uA its input
       pair can steer, so at ss_hot code 3 does not flip at 1.2 times the received pulse.
     - Input tails of 155 uA a side in one-fin instances on 1.25 kOhm loads, 1.7 to 1.8 times the
       latch at code 3 at every corner. The dynamic trip still sits 39 mV (ss_cold) and 60 mV
       (ss_hot) above the dc trip, so the eye at 1e-12 stays closed at both slow corners
       (``eye_1e12`` in ``signoff/pending`` with its attempts).
     - The dynamic trips at every code and corner (model bench), and with the wire load doubled
       (``make margins``).
   * - T4
     - serious
     - The preamp limits on every pulse, so the comparator sees 0.57 to 0.85 of a linear pulse and
       the ring share at ff_cold rises from 0.13 to 0.195.
     - Not met: the preamp at four times the current on a fifth of the load reaches 45 to 48 GHz
       with the load doubled, but with resistive loads at the comparator's common mode its gain at
       110 mV is 0.77 to 0.88 of small signal. Degeneration and a PMOS bleed were tried.
     - The row ``preamp_linearity`` (at least 0.9), pending with its attempts.
   * - T5
     - serious
     - The preamp tail has -44 to -62 mV of headroom above saturation at every corner, and ss_hot
       has the lowest gain.
     - The common-mode reference is a resistor shift from the reference current into eight one-fin
       bias instances. The least headroom over the 50 seeds is 60.6 mV at ss_hot and 77 to 98 mV at
       the other corners (offset bench, schematic).
     - The offset bench's least tail headroom at every corner (printed in CI today).
   * - M1
     - serious
     - The replay counts a flip up to 0.7 UI late and places the test pulse 1.25 UI after the
       opposite pulse.
     - Not built yet: the test pulse 1 UI after the opposite pulse, a flip counted only by the
       latest edge time that the eye allows, and the delay at the trip in the timing term.
     - Not built yet: a model test with a late flip (``model_replay`` in ``signoff/pending``).
   * - M2
     - serious
     - A code with +1 mV at the 8 mV bound is kept over one that is open for the die.
     - Not built yet: codes ranked by their rate at the bound, then for the die.
     - Not built yet: a model test with the constructed case (``model_replay``).
   * - M3
     - serious
     - A sweep that flips at 0.4 of the pulse but not at 0.8 or 1.2 reads as a pass.
     - Not built yet: every scale above the first flip must flip, or the sweep fails.
     - Not built yet: a model test with readings that are not monotone (``model_replay``).
   * - M4
     - serious
     - A failed hot wake fails no row, because ``hot_wake_ber`` reads only the rate.
     - Not built yet: the hot wake's word clocks held at 64 by a row of the project's own at
       ss_cold and ff_cold.
     - Not built yet: the project row (``model_replay``).
   * - M5
     - minor
     - The replay's PWL tolerance is compared against a current, so the pulse is up to 0.6 mV off.
     - Not built yet: a tolerance in volts.
     - Not built yet: a unit test (``model_replay``).
   * - M6
     - serious
     - Noise and offset enter the missed-pulse margin as linear millivolts, while an 8 mV offset
       moves the dynamic trip by 12 to 16 mV.
     - Not built yet: the trip replayed at two opposing offsets, its slope scaling the noise, and
       the code required to flip with 8 mV plus seven sigma opposing.
     - Not built yet: a model test with a known slope (``model_replay``).
   * - B1
     - serious
     - A store of runs in ``build/deck_cache`` was shared by the lane, model and hysteresis
       benches, outlived runs, was copied into every planted fault's copy and skipped the checks
       that admit a run on a read-back.
     - The store is gone. Every bench simulates all that it prints in its own run folder, and the
       hysteresis bench lists only the cells its decks include.
     - ``tests/test_runner_folder.py`` (a runner writes nothing outside its folder and reads no
       shared store); the clean-clone CI run of each landing.
   * - B2
     - serious
     - A pending row covers its row at every corner, so a crash at a corner where the row is met is
       hidden while the row stands pending.
     - Each pending reason names the corners it covers, and the report of each clean-clone CI run
       is read item by item against them.
     - ``signoff/pending``; ``build/signoff/gurd/report.json`` of each clean-clone CI run.
   * - B3
     - minor
     - The logic bench's strobe timing rests on a serializer latency typed from one model run
       (417.3 ps).
     - The figure's source run (the tt model bench on commit 38ce243) is named beside it in the
       parameter file.
     - The lane at every corner, which trains on the corner's own model and runs at its real
       latency.
   * - B4
     - minor
     - The circuit fault that must move a row of the model fails ``hysteresis_ladder``, a
       schematic figure of the staircase bench.
     - Not built yet: a fault aimed at ``eye_1e12`` or ``wake`` cannot catch anything while those
       rows fail at ss_hot and ss_cold without it. The hysteresis fault was made again against the
       new comparator and still aims at ``hysteresis_ladder``.
     - ``fault_model_row`` in ``signoff/pending``.
   * - V1
     - serious
     - A bridge that holds its pin current within 5% rings the transmit tank (Q of 3 to 5 near 41
       GHz) at 0.18 to 0.84 of the pulse.
     - The held figure is the ring at the preamp input, with the tank damped where it rings (a
       series RC across the transmit coil) and the bridge's edge doing the rest.
     - As T1.
   * - V2
     - serious
     - At gain 3 with 50 mV of tail headroom no preamp stays linear past about 128 to 152 mV.
     - Linear up to the top code's dynamic trip plus the ring (about 110 mV at the input); the
       replay carries the compression above it.
     - As T4.
   * - V3
     - serious
     - A pulse-height scan with the trim DAC reads the pulse less the dynamic trip, and at ff_cold
       runs past the DAC's reach.
     - Not built yet: at each code the trim is set a fixed number of steps against the pulse in
       both signs and the preamble's toggles are counted, the highest code that toggles fully
       kept.
     - Not built yet: logic cases on the ss_hot and ff_cold models with dies at 3 sigma of offset
       and window spread (``logic_repairs``).
   * - V4
     - serious
     - The hysteresis choice came last, so the gate search ran at the reset code, which does not
       flip at ss_hot, and a reset at code 0 false-flips at ff_cold.
     - Not built yet: the choice follows the trim, the strobe scanned with the gate held open
       through rx_div2, the data bits once the gate is found.
     - Not built yet: logic cases with the register reset at each end code (``logic_repairs``).
   * - V5
     - serious
     - With no store, a trained ss_hot lane, the hysteresis bench's own runs and the flow, CI sums
       to 56 to 64 minutes at perfect packing on the slower machine.
     - The budget is 75 minutes on eight cores of the slower machine, never above 90. The
       specification's 30-minute aim stays listed as unmet.
     - The wall time of each clean-clone CI run, recorded in ``ci_wall_time`` of
       ``signoff/pending``.
