Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix. Figures
come from the block testbench or run named in the note.

Channel
-------

Coil too weak at 60 um
   At a 90 um pitch the 60 um three-turn coil gave M = 129 pH at the 18 um gap of the slow
   corners, under the 130 pH budget (``python3 -m channel`` at ss_hot). The coil was enlarged to
   64 um and the pitch to 96 um, which keeps 1.5 coil sizes between neighbours. M is now 159 pH at
   18 um and the worst neighbour is -2.6% at 12 um.

Inductance written as its square root
   The netlist writer reused the square roots of the self inductances that it had computed for the
   coupling coefficients as the inductances themselves. The transmit pins ramped to -150 V in
   ngspice. The FFT-versus-transient pulse test (``tests/test_channel.py``) caught it, and the
   writer now takes the diagonal of the inductance matrix.

Node lost from the nodal analysis
   The network's node list was built from resistors and capacitors only, so ``rx0n``, which only an
   inductor reaches, was missing from the S-parameter calculation. Inductor nodes are now added.

Slow inductance integral
   The first Neumann integral took 6.8 s on several threads. It is now integrated coil pair by coil
   pair, finer within a coil than between coils, with numpy held to one thread. It takes 0.9 s, and
   the result moves by less than 1e-7 between 2 um and 0.25 um steps.

Resonance near 41 GHz
   The transmit coil with its feed line and plate capacitance, and the receive coil with its own,
   resonate near 41 GHz. Driven by an ideal 10 mA, 25 ps current reversal, the pulse at tt peaks at
   178 mV and overshoots by 68 mV after the peak. A coarse frequency grid first hid this. The
   ringing is left to the H-bridge's own damping and the preamp's bandwidth, and the lane measures
   the eye height with it included.

Coil ladder too short
   Two ladder sections gave the right pulse peak but a ring 11 to 15% low against six sections. The
   ring converges slowest at ss_cold, where five sections are the fewest within 2% of six (1.2%), so
   the channel and the lane use five (``tests/test_channel.py``).

Neighbour pulse above the M ratio
   The received neighbour pulse is 0.3 to 0.4 points larger than the M ratio at every corner, -3.63%
   at ss_cold against the plan's 3% (``python3 -m channel`` at each corner). The model carries the
   neighbour pulse from a transistor deck, not M.

Common-mode current at the neighbour
   Each reversal of the bridge moves the common mode of both coil terminals and drives about 5 mA
   (tt) into the feed line and the coil's plate capacitance. A transistor deck puts 6.4 to 8.9% of
   the own pulse on a quiet neighbour's preamp input (model bench at tt, ss_hot and ff_cold), twice
   the share from the differential current alone. Driving the channel with the p-pin current alone
   overstated it (401 mV at the preamp input against 173 mV on transistors), so the model takes the
   neighbour's pulse from the transistor deck.

Two top cells in one layout
   The flow's ASAP7 DRC deck reads one top cell, and the first drawing held both dies in one GDS, so
   the deck stopped before checking anything. Each die is now written to its own file, and the
   extraction reads exactly the two files that the deck passed (``channel/layout.py``).

Strap vias too close at the corners
   Once the deck ran, it reported 216 V8.S.1-2 items on each die. At every corner of the spiral the
   strap rows at the ends of the two meeting pieces came within about 14 nm of each other. Each row
   is now set back by half a strip width plus 0.1 um from its piece's end, and both dies pass with
   0 items. The extraction does not read vias, so no channel figure moved.

Strip width not held by the deck
   The deck's M8.W.5 and M9.W.5 rules shrink a shape twice by 1 um, so they flag only strips wider
   than 4 um (3 and 4 um strips pass, 4.02 um fails). The 2 um limit on M8 and M9 strips is therefore
   held by ``load_geometry`` in ``channel/layout.py``, which refuses a wider strip.

Transmitter
-----------

Plain mirror spread
   A diode-connected mirror gave a coil current of 4.24 to 5.13 mA over corners at 55 Ohm, because
   the tail's drain swings 0.15 to 0.45 V and drain-induced threshold shift moves the current by
   about 13% over 0.3 V (``tb_tx_hbridge``). The reference device's drain is now held at the tail
   voltage by two matched followers, which gives 4.75 to 5.18 mA.

Runaway at ss_hot
   The first followers were of unequal flavour and current density, so the reference drain sat
   0.13 V below the tail. At ss_hot the reference went into triode and the current rose to 6.4 mA.
   Followers of the same flavour at the same current density keep the loop monotonic.

Tail out of saturation
   With 800 and 700-fin switches the tail sat 27 mV below saturation at ss_hot with a 55 Ohm loop.
   The switches are now 1600 and 1400 fins and the tail 850 fins, which leaves 45 mV, and the
   predriver was enlarged to match.

Tail capacitor slowed the reversal
   A 0.2 to 1 pF capacitor on the tail node held it up during the swap and slowed the reversal from
   10.5 to 14 ps at tt. It was removed, and 0.3 pF on ``iref`` with an 8-fin tail-gate switch keeps
   the tail quiet instead. The reversal is 11 to 14 ps (10 to 90%) over corners.

Slow wake and a wrong first figure
   With 1 pF on ``iref`` the bridge took about 6 ns to settle within 2% after ``en``. The first wake
   figure read 1.5 ns because it was compared with a value that had not settled. With 0.3 pF and a
   longer bench the wake is 3.2 to 4.6 ns.

Mux select late for d0
   With the select taken straight from the clock, the d0 flip-flop output changed as it was
   selected, leaving a 14 mV runt at tt. The select now follows the clock through four inverters.

Both PMOS legs on at each reversal
   The predriver's gate drives p and n crossed near 0.28 V while the bridge legs switch near 0.5 V,
   so both PMOS legs conducted at each reversal. A 2.4 to 3 mA common-mode pulse then crossed the
   coil's plate capacitance, the neighbour's pulse at a quiet receiver reached 5.4 to 5.8% of the own
   pulse and the falling pulse came out 6 to 17% smaller than the rising one (model bench at tt and
   ff_cold with junction areas, schematic). A skew made by weakening one predriver device scales
   with the gate delays, so the crossing that kept the legs apart at ff_cold sat too high at ss_hot
   and the ss_hot pulse fell from about 100 to 66 mV. An 800 Ohm resistor in the second stage's
   pull-down gives a delay nearly fixed in ps, so the falling drive lags the rising one by 4.6 to
   7.1 ps at every corner and the edge at p stays under 15 ps. The two polarities now lie within
   0.5 to 2.8% and the neighbour's share is 2.2 to 3.1% (model bench at every corner).

Ring of the transmit tank
   The coil with its feed, plate capacitance and, once junction areas were added, about 150 fF of
   leg junction on each pin, is a tank with a Q of 3 to 5, and the bridge current overshot its
   settled value by up to 42% after a reversal at ff_cold. The ring after a pulse at the preamp input
   was 0.12 of the pulse there. A 100 Ohm and 200 fF network across the coil left 0.05 at ff_cold.
   The same differential network split into an RC from each pin to ground (28 Ohm and 400 fF) also
   damps the tank's common mode and leaves a ring of at most 0.032 of the pulse at every corner, at
   no DC current.

Tail current held at 5.8 mA
   The damping takes about a fifth of the pulse, which the tail current pays back: 1,000 fins give
   5.43 to 6.03 mA over the corners. At 6.0 mA the tail sat 32 mV above saturation at ss_hot with the
   bridge testbench's load and 35 mV below it at the 55 Ohm design limit, so the current stays at
   5.8 mA. At the channel's own ss_hot loop of 75 Ohm an operating point gives 27 mV of headroom. A
   feed line in more parallel strips would recover headroom and has not been drawn.

Receiver front end
------------------

No hysteresis at first
   The cross-coupled tail of rx_hyst was too small for a loop gain above one. It is sized so that
   its current times the load is about three times the switching voltage.

Comparator never tripped
   The input pair's tail was below the latch's holding current. The pair is degenerated by 1 kOhm
   and runs 28 uA a side, so it stays linear up to the trip.

Trim DAC bits out of saturation
   Two series switches carrying the MSB currents near 0.5 V dropped 0.4 V. Each source now has one
   SLVT switch to its own tap, which also removed floating midpoints that made the operating point
   fail at some codes at ss_cold.

Trim step moved with the supply
   The step current came from a PMOS mirror whose drain followed vdd, so the step moved by 10%. It
   is now sunk by an NMOS mirror whose drain sits near the preamp common mode.

Slow or skewed comparator outputs
   A PMOS-mirror CML-to-CMOS stage skewed the rise and fall of q by 6 ps. A second resistive CML
   stage and inverters replaced it, with a strong SLVT PMOS in the first inverter because that
   stage only falls to 0.27 V.

Trim codes tripped early
   With several code bits changing at once, glitches and starved source drains tripped the
   comparator at code 72 going up. Every DAC switch gate now has an RC of about 40 ps, later slowed
   to about 200 ps (next note).

Trim trips read early with the top bit early
   The offset bench steps the nominal receiver's code with register edges, and with the top pins
   50 ps early it read trips 80 and 47 against 88 and 40 from the dc sweep at tt. At the 79 to 80
   and 48 to 47 carries the new switches conducted before the old ones stopped, so the DAC passed
   near one end of its range for long enough to flip the comparator. Each switch gate now charges
   through its 30 kOhm into 6 fF (about 200 ps) and discharges at once through a diode to its
   enable, so the old switches stop first. Both skews then read 88 and 40.

Comparator flip in dc and in gear
   When the comparator flips under slow drive, its held state stops existing and the solver must
   jump to the other one. The dc sweep's Newton iteration, with its gmin and source-stepping
   fallbacks, often loses that jump, and gear, or trap with steps above about 5 ps, collapses its
   time step at the flip. The offset bench therefore reads the comparator's thresholds from slow
   ramps in trap with a 5 ps cap (rerun at 4 and 3 ps), takes off the nominal receiver's measured
   ramp lag, and keeps dc sweeps for the code and input sweeps, where the comparator is held far
   from its thresholds by a series source. That ramp bench has since been replaced by dc decks
   that trace each fold with the latch forced (comparator folds by forcing the latch).

Offset search lost a fold on a window edge
   At ff_hot the offset bench stopped in its nominal calibration, reporting that the falling fold
   moved with the ramps. The nominal threshold lay within 0.1 mV of the start of its first slow
   window, so the comparator flipped in the settle before the ramp, and the next window was drawn to
   end exactly at that reading, so the fold fell on its edge again and flipped in the fast exit. A
   window drawn after a miss now reaches a fold window (3 mV) past the known edge.

Residual offset far over the limit
   With 10 mV sigma on every transistor the offset bench at tt first gave a raw offset sigma of
   20.7 mV against the 15 mV that the plan assumed, 4 of 50 seeds out of the DAC's range and
   in-range residuals up to -17.7 mV (``make offset`` at tt, commit 792553d). The DAC's unit current
   was the difference of two replica currents, and every mirror on its way was one instance at high
   gm/Id, so a DC check of the DAC alone over the 50 seeds found 30% sigma on its full scale and
   one die whose DAC was nearly dead. The two halves of the sign-magnitude DAC also differed in gain.

   The DAC now takes its unit as a fixed share of iref, and every source, the reference diode
   included, carries 0.2 V on its own source resistor, which cuts the current error of a threshold
   offset by about four. One array serves both signs, each bit with a switch to either tap. The same
   DC check gives 3% sigma on the full scale and 0.3% between the signs. The input-referred step now
   follows the preamp's 1/gm over the corners (2.28 mV at tt). The preamp pair and tail, the
   comparator's pairs, its split tail, its reference and its second-stage tail are built of parallel
   instances, which averages their threshold offsets.

   One die held q high whatever its input. Its reference diode and its second-stage tail differed by
   32 mV, so the second stage ran at 55% of its current and its low level (0.46 V) stayed above the
   level-shifting inverter's switching point (0.43 V). The split reference and tail and a 6-fin PMOS
   in that inverter (switching point 0.46 V) hold the low level clear of it.

   The 6-fin PMOS loads the second stage more. The comparator's delay spread over the pulse heights
   (model bench) rose from 7.4 to 12.2 ps at tt and by 5 to 7 ps at ss_hot, ss_cold and ff_hot, and
   fell by 2.6 ps at ff_cold (sweep of commit a7f122f at the nominal load against the CI run of
   commit 96c8727). The model eye at 1e-12 fell by 0.04 to 0.06 UI at those four corners, to 0.608 UI
   at the worst against the 0.25 UI limit, and rose by 0.024 UI at ff_cold. The lane's eye width at
   ss_hot rose from 0.866 to 0.945 UI (CI runs of commits 2a77116 and 96c8727).

   With these the residual at tt fell to 8.5 mV with a raw sigma of 10.7 mV, and the residual
   followed the offset at about -0.7 mV for each code that the kept code lies from 64. A receiver
   with an offset has its trips at unequal distances from code 64, and the preamp's output step
   shrinks as the trim current pulls one output down (6.9 mV a code at mid-range, 5.9 mV at 34 codes
   out), so the midpoint of the trip codes is not the zero-offset code. Splitting each side of the
   preamp pair and of the cross pair into eight instances halved the raw sigma (5.7 mV) and brought
   the worst residual at tt to 3.2 mV. A trim current that does not move the preamp's output common
   mode would remove the cause.

   At ff_cold the worst residual over 48 seeds is -7.72 mV. The comparators of two seeds did not flip
   within 0.276 V either way at the comparator input at code 64, about twice the nominal threshold,
   so the bench's search of those two wandered to codes 0 and 117 and did not end. Alone at the
   ff_cold corner with its inputs at 0.54 V, the comparator of seed 48 trips at +-247 mV against
   +-149 mV for the nominal one. Its hysteresis tails, Nhys_base and Nhys_1, are still single
   instances and carry +20 and +18 mV of threshold offset on that die, and seed 18 carries +26 mV on
   Nhys_1, so their latch currents run far above the input pair's steering. Splitting the hysteresis
   tails into parallel instances is the next repair, with the steering margin of the missed pulses
   below.

   The timed code-step check of the new DAC first read the rising trip one code early (84 against
   85). The nominal threshold lay within a fifth of a code (0.46 mV) of code 84's level, which is
   about the ramp lag that the DC reading takes off, so the check now runs at a coil emf that puts
   both nominal thresholds at least a fifth of a code from a code step, and takes the DC trips at
   that emf.

Hysteresis read high from a ramp
   A 60 mV/ns ramp overstated the trips by about 4 mV because the comparator slows near its trip.
   ``tb_rx_hyst`` now finds the trips by DC sweeps, and the lane holds each trim code for 250 ps in
   its fine sweep.

Offset folds by dc sweeps cost more than the ramps
   To bring the offset bench into CI (at most 5 CPU minutes a corner), each seed's comparator folds
   were sought by dc sweeps of the series source in place of the slow transient ramps. A trial
   version ran at tt with 2 seeds (not kept in the project) and cost 303 CPU s: 146 s for the two
   timed code-step runs alone and 66 s for the one seed measured, more than the ramp bench's 36 s a
   seed. Newton fails just past each fold and ngspice falls back to gmin stepping, 300 to 1,400
   iterations a crossing, and a seed needs at least 12 crossings. A large step past a fold left the
   comparator in the wrong state, crossings with the preamp output far from zero aborted, and the
   half-code points of the code sweep are not monotone at the carries. The nominal receiver's timed
   trip also read 85 against 84 from the dc folds. The dc fold itself agreed with a slow ramp
   (133.1 to 133.3 mV against about 133.1 mV with the ramp lag taken off). The bench stays outside
   CI until a crossing costs far less or a seed needs far fewer of them. The bench that replaced the ramps
   makes no crossing at all (comparator folds by forcing the latch, below).

Many seeds in one deck cost as much
   A second trial towards CI (at tt, not kept in the project) put ten seeds' receivers side by side
   in one transient deck, each with its own copies of the three cells and their own threshold draws,
   all following one decoded trim code. Every seed's rising and falling trip codes came out, and
   seed 0 gave 87 and 50 alone and among the ten, so the copies do not interact. The cost stays set
   by the 5 ps step cap, about 220 time points a simulated ns whatever the number of flips, and the
   cost of a point grows a little faster than the instance count: one seed took 43 CPU s for the
   67.75 ns staircase up and down at 0.25 ns a code, ten seeds 623 CPU s. At 0.25 ns a code the trim
   DAC has not settled (its switch gates charge slowly through 30 kOhm), and 8 of the 10 seeds moved
   by 1 or 2 codes at 2 ns a code, so a fast staircase reads the window too wide. Windows of five
   codes around each seed's trips at 2 ns a code cost 148 CPU s for ten seeds. Fifty seeds would
   need about 740 to 1,000 CPU s for the settled windows alone, before the placing pass and the
   residual ramp, against the 300 CPU s that CI can carry, so the offset bench stays outside CI.

Offset bench within five CPU minutes
   The offset bench cost about 2,200 CPU s a corner, mostly in transients of the whole receiver
   and their 4 ns supply settles. Each seed is now trimmed from dc decks alone: the preamp and trim
   DAC without the comparator over the codes and, at the kept code, against the coil emf, and the
   comparator alone at the preamp's output common mode. The timed code steps start from a dc
   operating point. With 50 seeds and the timed steps the bench took 209 CPU s at tt, 222 s at
   ff_cold and 198 s at ss_cold (``signoff sim``, three ngspice at a time), and 220 CPU s at tt with
   the cells written with ``m`` and two at a time, with the same figures to the last digit.

Comparator folds by forcing the latch
   A dc sweep of the comparator's input falls back to gmin stepping at every fold. The bench instead
   forces the latch's differential state (op less on) and lets a loop set the input that holds it
   there, so each stable branch is traced through its fold without a jump. The fold is the vertex of
   the parabola through the extreme input and its neighbours; points 10 mV apart put it within 1 uV
   of points 1 mV apart. The nominal folds at code 64, tt, came out at 133.15 mV against 133.12 mV
   from the ramps, and a slow ramp of the comparator alone flips 0.50 mV after the dc fold.

Forced comparator strays to inputs of 5.6 V
   With the loop closed, an operating point taken at the held end, or a gmin fallback after a failed
   Newton step, found a second solution of the forced circuit with the inputs near +-2.8 V around the
   common mode, and the sweep stayed on it. A loop gain raised with the other sign passed through a
   pole near 1e4 V/A. The loop now closes from zero gain in steps with the sign that has no pole, the
   first operating point sits at the low side's held end at 0.45 V common mode, every change of code
   or clamps is made with the loop open, where the forced latch has one solution, and points whose
   input lies past 1 V are dropped. Operating points taken afresh at each branch failed on some dies
   and cost about 12 CPU s each in ngspice's fallbacks.

Newton fails where the comparator's output stages switch
   In dc the level shifters and output inverters of rx_hyst stop Newton where they switch, even in
   2.5 mV steps of the latch state, and on some dies they switch 10 to 20 mV inside the fold. The
   folds are therefore swept with the outputs of the level shifters and of the comparator clamped to
   their rails, and q is read along a second branch with the outputs free that stops 15 mV outside
   the fold. With only the level shifters clamped, the output inverters stopped a run (tt, seed 21)
   when the clamps moved to the other side's rails.

Table corners in the offset bench's dc decks
   ngspice smooths the corners of an E-source TABLE over a tenth of its control either side. The
   earlier bench swept whole codes with pin ramps of 0.45 of a code, which left the pins about 5 mV
   off their rails at every code and moved the preamp output by up to 0.16 mV (ff_cold). Whole-code
   steps with steeper ramps fell back to gmin stepping at 16 codes at ff_cold. The code sweep now
   steps in half codes with ramps of 0.3 of a code, which leave every whole code flat, and every dc
   deck reads back the source values it actually applied.

Timed code steps from a held operating point
   The timed check stepped the nominal receiver across 91 codes a skew with a 5 ps step cap, about
   195 CPU s at tt. Each direction now starts from the dc operating point three codes short of 64,
   with the coil emf held 100 mV to the side of its starting state, and ends at its trip, so every
   run crosses 63 and 64 and its own trip. The runs flip only in their last dwell, so they run with a
   20 ps cap and a breakpoint every 10 ps through that dwell; against a 2 ps cap the preamp output
   differs by 0.64 mV at most, as with a 5 ps cap, and every dwell reads the same. The four runs cost
   43 to 52 CPU s.

Coil resistance in the offset bench
   The offset bench drew, checked and extracted the coils and built the channel network for the one
   resistance it needs, 19 CPU s. It now draws and extracts only (1.1 CPU s, 26.09 Ohm at tt as
   before).

Many seeds in one dc deck
   Five seeds' preamps and DACs in one dc deck took 3.44 CPU s against 3.56 s as five decks. A dc
   run starts in about 0.03 CPU s, and the operating point's cost grows with the devices, so the
   offset bench runs one seed a deck.

Trip codes that moved at near ties
   Against the ramp bench, seven trips moved by a code or two where the dc threshold lies within a
   fraction of a code of the preamp output: tt seeds 21 and 47, ff_cold seeds 20, 26, 33 and 37,
   ss_cold seed 8. The ramp bench took the nominal's lag off every seed; seed 26's comparator lags its
   dc fold by 0.36 mV at code 76 against 0.48 mV for the nominal (ff_cold). Seed 20's rising trip at
   ff_cold moved from 97 to 95 (its DAC steps down from 95 to 96), which took its residual from -7.72
   to -3.88 mV. Seed 18 at ff_cold, which the ramp bench did not measure, is now the worst there at
   -6.39 mV, and seed 24 at ss_cold is measured too. Seed 48 at ff_cold stays unmeasured: its
   comparator needs +418 and -437 mV, more than the preamp gives at any code.

Hysteresis shrank when hot
   The model bench found no hysteresis code whose false-flip margin cleared 7 sigma at ss_hot: code
   3 gave 32.5 mV at ss_hot against 49.4 mV at ff_cold (input-referred), and the eye at 1e-12 was
   zero there. The cross-coupled pair ran at 6.7 uA a fin with a loop gain near 3, so the current
   that holds its own steering voltage grew with temperature and ate into the trip, while the input
   pair (28 uA halves, 1 kOhm degeneration) steered fully near the code-3 trip at ff_cold. A
   low-density SLVT cross pair (16 fins), 39 uA input halves with 3 kOhm degeneration and hysteresis
   currents of 45, 53, 87 and 95 uA hold code 3 at 43 to 47 mV over the five corners (model bench).
   ss_cold (smallest pulse, 117 mV) and ff_cold (largest ring and crosstalk) set the window, so the
   ff_cold hysteresis must be at least 0.97 of the ss_cold one. Code 1 stays under 20 mV, because the
   model's front-end deck runs at code 1 with a reduced bridge current.

Missed pulses with the front-end wire load doubled (open)
   At ss_hot with ``front_wire_scale`` at 2 the lane gave 66 errors in 186 bits compared, because
   the comparator at hysteresis code 3 missed most pulses of one sign. With the offset repairs of
   commit 96c8727 it still gives 60 errors in 192 bits there. Every other corner, and ss_hot
   at the nominal load, gave 0 errors in 256 bits (``make margins`` sweep of commit a7f122f). At code
   3 the latch carries 95 uA while the input pair can steer at most 78 uA, so a 25 ps pulse flips it
   only through the latch's own regeneration, and 0.15 fF more on each internal net is enough to
   stop that. The margin is thin at the nominal load too. In copies of the model's front-end deck at
   ss_hot, set to code 3 and run by hand, the comparator flips on every pulse at 1 and 1.5 times the
   load, but not at all on the pulse of the 65% bridge current (about 92 mV, twice the 43 mV DC
   hysteresis). The model's missed-pulse term compares the DC trip with the pulse, so it reports
   35 mV of margin there. An 18-fin input tail (100 uA of steering) brought the flips back at twice
   the load but lowered code 3 to 34 mV at ss_hot, which closed the model eye at 1e-12. A 4 kOhm
   degeneration to win the hysteresis back lost the flips again. The case stays in
   ``signoff/pending`` with its repair: the model measures the missed-pulse trip of each code with
   the received pulse, so that the code in use follows the dynamic trip, and the input pair is given
   more steering than the code-3 latch current without lowering the hysteresis.

Crosstalk against the predriver crossing
   The predriver's p and n gate drives crossed near 0.28 V, while a bridge leg switches near 0.5 V
   because its NMOS sources sit at the tail node. At the crossing both PMOS were on and both NMOS off,
   so the coil common mode jumped by 100 to 150 mV. Skewing the second predriver stage so that the
   rising gate leads by 2 to 7 ps, with the last PMOS widened from 450 to 580 fins to keep the edge
   under 15 ps at ss_hot, cut the neighbour's pulse by 29 to 34% (model bench at tt, ss_hot, ff_cold
   and ff_hot) but raised the ring share at every corner (0.20 to 0.25 at ff_cold). It was tried on
   a copy of the tree and not adopted, because the comparator change above clears every corner
   without it and the two were not run together.

Comparator latch held more than its input could steer
   Codes 2 and 3 held 87 and 95 uA in the latch against the 78 uA the input pair could steer, so a
   12 ps pulse barely moved it. Doubling both currents at half the load (1.75 kOhm) put the held-low
   node near 0.2 V at ss and the second stage lost its levels. The loads are now 1.25 kOhm and the
   input tails 155 uA a side in one-fin instances, 1.6 to 1.8 times the latch at code 3 at every
   corner. With 8 dense input fins a side the tails' drains sat so low at ss that the tails lost 20 to
   30% of their current and the ratio fell to 1.08 at ss_hot, so the input pair is 16 slvt fins a
   side.

Split-tail mismatch set the offset
   A current mismatch between the two halves of the split input tail reaches the input as that
   current over the pair's transconductance. At 1.7 times the latch the ff_cold residual rose to
   -18 mV with three seeds unmeasured. One-fin tail instances halved it, and one-fin instances of the
   cross pair took it to -8.7 mV (offset bench at ff_cold, schematic). With the degeneration at
   2 kOhm and the new preamp the worst residual is 2.5 to 3.0 mV at every corner.

Dynamic trip far above the dc trip
   A pulse must carry the latch past balance, not only to its dc fold. With 4.6 kOhm between the
   split tails a pulse past the trip steers only its excess over the degeneration into the latch
   nodes, so at ss_hot the latch reached balance about 80 ps after the edge and the 8 mV opposing
   offset pulled it back. The dynamic trip sat 28 to 60 mV above the dc trip, and the model's eye at
   1e-12 was met at ff_cold only. At 2 kOhm it is met at tt, ff_cold and ff_hot, but lowering the
   degeneration scales the dc and dynamic trips down together, and the excess at ss_hot fell only
   from 59 to 49 mV. A wider cross pair, PMOS sources beside the loads, half loads at twice the
   current and a gain stage ahead of the latch (which halved the excess at ss_cold but left the
   windows under 21 mV at the slow corners and the steering at 1.3 times the latch) did not open
   ss_hot. The latch's loop gain is capped by its headroom, about 2 at ss_hot, because the swing and
   the pair's current share the 0.4 V above the held-low node.

Preamp bandwidth lost to junctions
   With drain and source junctions on every device the preamp's bandwidth fell from 58 to 27.7 GHz
   at tt (model bench, schematic), because its 4.2 kOhm loads now saw the pair's and the trim DAC
   switches' junctions. The preamp now runs four times the current (about 415 uA) into 760 Ohm, with
   twenty 4-fin instances a side, and the trim taps sit at 287 Ohm below vdd so that the DAC
   switches' drains stay out of the output pole. It gives 45 to 48 GHz with the front-end wire load
   doubled. The trim DAC unit is four times larger to hold the trim step near 2.2 mV.

Trim DAC switches out of saturation
   Doubling the DAC unit with the old switch widths ran the switches at twice the current density,
   which pushed the sources out of saturation and shortened bits 3 to 5 by up to 10%. Seeds with
   trips above code 96 kept a residual of 11.2 mV at ss_hot. With every switch widened to about
   15 uA a fin the residual fell to 5.4 mV (offset bench at ss_hot, schematic).

Common-mode reference spread the tail headroom
   The preamp's common-mode reference mirrored the bias through four single instances into a
   20 kOhm shift, and its mirror errors set the spread of the tail's headroom over the seeds (least
   -62 mV at ss_hot). The shift now comes straight from the reference current through an 8.75 kOhm
   resistor into eight one-fin bias instances, which leaves the offsets of the bias device and the
   pair. The least headroom over the 50 seeds is 60 mV at ss_hot, 77 mV at ss_cold and 98 mV at
   ff_cold (offset bench, schematic).

Output common mode bounds the linear range
   With resistive loads the rising output cannot go above vdd, only about 0.16 V above the common
   mode, and the small-signal gain is the pair's gm/Id times that same drop. Gain 3 at the fixed
   common mode therefore leaves no room for degeneration, and no current moves the gain at 110 mV
   off 0.77 to 0.88 of small signal. Source degeneration of 100 and 200 Ohm gave 0.895 and 0.922 at
   gains of 2.39 and 2.17, and a PMOS bleed of about 55% of the tail gave 0.88 to 0.94 with the
   output common mode 41 to 44 mV lower and the tail out of saturation.

Receive clocking
----------------

Clock buffer duty error
   The first rx_clkbuf fed both splitter arms from a 2-fin stage, which also carried the complement
   taper's load through the pass gate. The output fell 8 ps (tt) to 21 ps (ss_hot) later than it
   rose. A separate buffer ahead of the splitter and a P:N ratio of about 1.2 bring rise and fall
   within 0.5 ps.

Slow clock edges
   A 36-fin last stage gave 35 ps edges at the far end of the array wire. A 64/80-fin stage gives
   20 ps at tt and 27 ps at ss_hot, at 364 uA at 4 GHz.

Divider skew
   Resetting the slave of rx_div2 with a NOR in the forward path made ck2 lag ck2b by 12 ps. The
   reset moved into a clocked NAND keeper, which gives 1.9 ps of skew and 43 ps from ck to ck2.

Delay line
----------

Switches on the tap side
   Transmission-gate switches between the taps and their loads, on shared select lines, gave unit
   increments of 40 to 61 ps, because the switch channels kicked the weakly driven select lines
   depending on which edges were in flight. Each load is now an N and a P MOS capacitor whose
   bottom plate is switched to its rail.

Small binary loads came out weak
   The fixed 0.15 fF plate wire is a larger share of a small capacitor, so bit 0 gave 44% of its
   weight. The binary loads are sized above their weight and their tap has twice the drive.

Keepers and held plates
   Weak keepers on idle plates made the off-state load depend on the edge rate, so loads sharing a
   tap did not add. Plates held hard at a rail doubled each tap's load through the overlap
   capacitance, so taps did not settle within 125 ps and a rising edge after a one-UI pulse came
   24 ps early at code 127. Off-state plates now float, and the first edge after a long idle is
   covered by the preamble.

Binary tap against the next unit tap
   The low bits added 1.5 ps more with unit 7 on, because the next tap driver's sensitivity to
   edge rate grows with its load. Two fixed inverters now follow each binary tap.

Delay bench too slow for every code
   Each code costs a transient of the 222-transistor line, so all 128 codes of both lines would take
   about 45 minutes a corner, and a 16-code version hit the 10-minute limit at ss_hot. The bench
   simulates 22 codes of the deskew line and 4 of the strobe line and builds the rest from them.

Delay bench alone in the fault stage
   The planted deskew fault reruns the delay bench at both slow corners, and its single deck of 22
   codes, about 300 CPU s in one ngspice run, set the wall time of CI's fault stage at about nine
   minutes. The 22 codes now run in three decks of seven or eight codes side by side, each deck's
   first code stopping at the fixed first stop. At ss_hot the bench took 2 min 9 s of wall time and
   276 CPU s, with the same four figures as the single deck (signoff sim at ss_hot, schematic).

Idle loads heavy with junctions
   With junction areas on every device the floating plates of an idle load carried the caps' own
   drain and source junctions in series with the gate, so an idle load showed its tap most of an
   active one. The range fell to 107 ps at ff_cold and 124 ps at ff_hot, and the code-0 delay rose
   to 546 ps at ss_hot, past the 600 ps window of the model's delay deck at code 127. A transmission
   gate between the tap and each load, with the caps' plates on their rails, leaves the tap only the
   switch junctions: the range is 167 ps at ff_cold, the largest step 2.35 ps at ss_hot, and the
   code-0 delay 111 to 190 ps shorter (delay bench at every corner, schematic). The select kick that
   ruled out series switches before is 20 to 35 mV with the 4-fin select driver and moves a unit step
   by under 1%.

Binary loads that did not add
   With quarter-size switches the four binary loads on one tap did not add. A small switch behind a
   fast edge hides part of its cap, and less of it when other loads slow the edge, so the bit-0 step
   grew by half across the binary codes and the carry from 7 to 8 nearly vanished. Switches of about
   half the cap or more, on a 9-fin tap driver, make the weights add within 0.05 ps at ff_cold and
   0.26 ps at ss_hot.

Lane bench
----------

Lane too slow for CI
   The first lane deck took about 106 s per simulated ns at tt with its step capped at 1 ps, which
   would have been about 90 minutes a corner. Two settings caused most of it: a tight charge
   tolerance (``chgtol=1e-16``), which alone cost a factor of 1.8, and the 1 ps cap. The decks now
   use the default tolerances with ``reltol=1e-3`` and a 2 ps cap.

Time step collapses at larger caps
   With the step capped at 3 to 5 ps, ngspice stopped with its time step too small at a clock edge
   of the transmit flip-flops, whose stacked internal nodes dip to -0.14 V on clock feedthrough. The
   first lane reran such a deck with a 1 ps cap. The lane decks now keep a 2 ps cap under trap and
   have no rerun path.

   To cut CI's time, the first 12 ns of the tt lane deck (preamble and gate opening) were run again
   under trap with a relative tolerance of 2e-3 and a 3 ps cap. ngspice stopped with its time step
   too small at 7.37 ns on the transmit clock, so the lane keeps 1e-3 and 2 ps, and its cost falls
   only with fewer simulated UI or fewer devices.

Operating point of the whole lane
   The lane's DC operating point failed with floating switched-capacitor nodes in a first delay
   line and coupled coil loops. Every supply and bias current now ramps from zero in 300 ps, so the
   operating point is the trivial one and the lane powers up in the transient.

Trim sweep too fast for the comparator
   Near its trip the comparator regenerates slowly, so 100 ps code steps found the rising trip
   several codes late. The coarse sweep now steps 8 codes every 200 ps and the fine sweep one code
   every 250 ps. A large code jump at the start of the fine sweep tripped the comparator at ff_hot
   on its own, so the fine sweep approaches its bracket in steps of 8.

Trim decks collapsed at ff_cold
   A trim deck with its transmitters held on stopped with its time step too small at the enable
   node of a predriver, under gear with a 3 to 5 ps cap and trap with 5 ps. The trim decks now hold
   both transmitters idle (the coils see no edge either way), and every lane deck integrates with
   trap, reltol 1e-3 and a 2 ps cap. No lane deck has collapsed since, at tt or ff_cold.

Static decode cost little
   Moving the static decode of rx_deskew and rx_trimdac into the logic removed 232 instances but
   only 1% of the lane's CPU, because devices that never switch converge in one iteration. The
   strobe's tied 4:2 stage (13%) and trap in place of gear (9%) gave most of the saving, and two
   decks side by side halve the wall time. With the selects tied to the rails the deskew line is
   1.0 ps slower at code 0 and its range 1.1 ps shorter at tt.

CI over its budget again
   With the coil fault added, the clean-clone ``.ci/run`` took 50.4 minutes (commit 792553d) and then
   52.4 minutes (commit 2a77116), against 41 minutes for commit 853ba31. The ff_cold lane decks
   (about 1,400 CPU s each) started about 6 minutes in and ended the spec stage, and the faults stage
   added 11 minutes after it. The offset repairs replaced the trim DAC's 87 transistors, most of them
   static, by 38, and split the receiver pairs into parallel instances. The run of commit 96c8727 took
   38.0 minutes (spec 1743 s, faults 462 s), with the lane decks at 3.1 to 4.8 CPU s a UI. The run of
   commit ea09bb7, with the same cells and decks, took 47.4 minutes (spec 2208 s, faults 543 s), with
   the lane decks at 4.1 to 5.7 CPU s a UI, 18 to 25% more CPU for the same simulations. The
   machine's own speed therefore moves CI time about as much as the circuit changes did, and the
   budget is met with about 3 minutes to spare in the slower run. Three shorter lane decks side by
   side in place of two, and a cheaper model bench at the cold corners, whose 105 C conditions triple
   its characterisation at ff_cold, are the cuts that would widen that margin.

CI over its budget with the dynamic trips
   The clean-clone ``.ci/run`` of commit 2fb88ff took 61.8 minutes (spec 2773 s, faults 804 s). The
   model stage of each lane and model bench costs 410 to 640 CPU s a condition, against about 180
   before, because of the dynamic trips, the falling staircases and the strobe line's table. In the
   first clean-clone run with these changes the ff_cold model bench, whose three conditions then
   each replayed every code, passed its 20-minute time-out. The hot conditions now replay only the
   register trained cold, the cold corners run three ngspice at a time, and the time-outs are 40
   minutes for the model bench and 60 for the lane. The planted model fault also reruns the model
   bench at all five corners in the faults stage.

   The clean-clone run of commit 38ce243 took 57.3 minutes (spec 2636 s, faults 677 s). The delay
   bench's three decks and the logic bench's three simulations shortened those benches alone, and
   the lane's characterisation now runs four ngspice at a time, which took 8.2 minutes of wall time
   for the ff_cold lane against 13.5 before. At the start of CI, though, the four delay benches still
   took 7 minutes among about 25 ngspice processes on eight cores, so the fast-corner lanes still
   started 9 minutes in. The benches of the spec stage printed 17,460 CPU s between them, 36
   minutes of eight cores, before the channel extractions and the RTL training runs, and a lane at
   ss_hot that trains would add about 2,500 CPU s, so the budget is not reached by scheduling. The faults stage is set by the planted model fault, which
   reruns the model bench at all five corners (ff_cold with three conditions) although signoff then
   finds that it can catch nothing while wake fails at ss_hot.

The same decks run by two benches
   The lane and the model bench at one corner characterise the blocks with the same decks, and a
   cold corner's 105 C condition is the hot corner's own condition: in the clean-clone run of
   commit 28ada28 the decks of the tt lane's model stage equalled the tt model bench's line for
   line once the folder paths were set aside, and ss_cold's 105 C header differed from ss_hot's
   only in its comment line. About 4,300 of the spec stage's CPU seconds went to runs made twice.
   The fast-corner lanes also started 11 and 15 minutes in, behind the model benches of their
   corners, and then spent about 10 minutes on the characterisation those benches had just run.
   The model bench's runs now go through a store in ``build/deck_cache`` (``benches/deckcache.py``)
   keyed by the deck with every included file replaced by its own key, whole-line comments
   dropped and the output files named by their order, with the ngspice version and the device model
   library that ``.spiceinit`` loads. A run is stored only after the bench's checks of a clean run
   have passed, and a second bench that asks for the same key waits on a file lock and reads the
   stored log and tables. Each bench prints ``cpu_s_read_back`` and ``runs_read_back`` beside its
   own CPU. Run in turn, the ss_hot lane and then the ss_hot and ss_cold model benches gave every
   figure of the clean-clone run, with the ss_hot model bench reading all 21 of its runs and the
   ss_cold one reading the 16 runs of its 105 C condition. The lane also runs its decks on the
   channel that its model stage extracted, in place of a second extraction of the same corner.

   In the clean-clone CI run of commit c5d7ebb the model benches read 105 runs from the store and
   the lanes 28, and every figure equalled the run of 28ada28. The spec stage took 2693 s against
   3222 s for 28ada28, whose lane decks ran at about the same speed (5.7 to 7.6 CPU s a UI against
   5.7 to 7.8), and the whole run 59.4 minutes, still over the budget. The fast-corner lanes began
   their decks 15.5 minutes in, and the ff_cold decks, 3,432 CPU s in two ngspice, ran 28.6 minutes
   and ended the stage with only four ngspice running in its last eight minutes. The store cut the
   total; the lane decks' own cost now sets the end.

Lane deck cost: source breakpoints and tolerances
   A trial, not kept: the first 6 ns (48 UI) of the tt lane's first deck from the clean-clone CI
   run of commit c5d7ebb, run with ``rusage all`` beside the margins sweep, so that its seconds are
   loaded and its Newton iterations are the figure to compare. As committed it took 3,686 accepted
   time points (77 a UI against the 2 ps cap's floor of 62.5), 378 rejected and 14,146 iterations,
   with 84% of the time in device evaluation. Each bench stimulus written as a voltage source with a
   long PWL sets a breakpoint at every corner of every edge, and ngspice cuts its step after each.
   The eight such sources (both transmit clocks, the four word lines and the two neighbours' bit
   lines) written as behavioural sources with the same ``pwl(time, ...)`` table, which set no
   breakpoints, took 3,272 points and 12,790 iterations (-9.6%). With that change, a 2.5 ps cap
   took 12,084 iterations and a 3 ps cap 11,572 (-18%, but 595 rejected points, and a 3 ps cap
   collapsed the tt lane at 7.37 ns before); at 2 ps, ``vntol=1e-5 abstol=1e-10`` took 12,392 and
   ``vntol=1e-4 abstol=1e-9`` 11,933 (-16% against the committed deck). None of these has been run
   over a whole lane or compared with the committed lane's figures, which is the test each must pass
   before it goes in.

   The behavioural sources were then tried in the bench itself. The model's transmit deck, which
   shares the lane's clock and word sources and caps its step at 3 ps, stopped at 2.54 ns with the
   time step too small at the bench clock's node: without a breakpoint, trap has to find each
   corner of a 10 ps edge by its truncation error, and there it did not. The lane keeps its voltage
   sources with their breakpoints.

Parallel instances evaluated one by one
   Splitting the preamp's and the comparator's pairs, tails and references into parallel instances
   for matching gave the two receivers of a lane 94 more device instances, and each front-end deck
   of the model stage about 40% more, every one of them evaluated at every Newton iteration although
   its copies carry the same voltages. Each group is now one device with ``m`` (rx_preamp from 35
   instances to 12, rx_hyst from 51 to 27), which the offset bench expands into separate instances,
   each with its own threshold draw. A test deck of eight 2-fin devices against one with ``m=8``,
   gate driven through 5 kOhm and drain loaded by 2 kOhm, gave the same drain and gate waveforms
   within 3 nV. A tt lane with the ``m`` cells (``signoff sim ... lane --corner tt`` on a copy of
   commit fdb3065) gave every lane figure of the clean-clone CI run of commit c5d7ebb to the last
   printed digit and every model figure within 0.1%, except the comparator's delay spread (10.19 to
   10.07 ps). Its characterisation cost 349 CPU s against 684 in CI (the receiver's staircases and
   dynamic replays 45 to 68% less, the transmit deck, which holds no receiver, 30% less from the
   lighter load alone), and its decks 5.08 CPU s a UI against 6.03, on a machine about a third as
   loaded as CI.

Planted hysteresis fault reran the model bench
   The planted fault that drops a digit from the hysteresis tail of bit 1 was aimed at the wake row,
   so the faults stage reran the whole model bench at five corners, 690 s of the 692 s that the
   stage took in the clean-clone run of commit c5d7ebb, and signoff still found that it could catch
   nothing while wake fails at ss_hot. The fault breaks the code ladder itself: bit 1 adds about
   2 mV to the trip in place of 26 mV, so code 2's window (29.0 mV at tt) falls below code 1's
   (34.9 mV). It now aims at the row ``hysteresis_ladder`` of a short
   bench that runs only the model's staircases of the four codes and the preamp's ac run (145 CPU s
   and 65 s of wall time at tt without the store), where the clean cells give 4.40 trim steps at tt
   and the planted fault -2.64.

Planted fault lost to a collapsed staircase
   In the clean-clone CI run of commit 8580069 the planted hysteresis fault gave -2.2 to -2.8 trim
   steps at four corners, but at ff_cold the faulty comparator's code-2 staircase collapsed its time
   step under gear and again under trap with the 2 ps cap. The bench failed there, so the row was
   left without a value, and signoff does not count a failed bench as a caught fault. The same deck
   ran through with trap at a 1 or 1.5 ps cap, and gear collapsed again. A collapsed run of the model
   stage now runs again with trap and then once with its cap halved; the faulty copy at ff_cold then
   gave -3.06 steps (``signoff sim ... hysteresis --corner ff_cold`` on a patched copy).

Offset benches ahead of the lanes
   The locked rows list the offset rows second, so signoff starts the five offset benches in the
   first eight slots, beside the two slow-corner lanes and a delay bench. In the clean-clone CI run
   of commit 8580069 they took the first 290 s, the fast-corner lanes started 672 and 675 s in
   against 531 and 559 s before, and the ff_cold lane began its decks 1081 s in against 930 s. The
   spec stage took 2838 s against 2693 s, although the lane decks ran at about the same speed (tt
   6.10, ss_cold 5.62 and ff_hot 6.02 CPU s a UI, against 6.03, 5.72 and 6.36). The hysteresis
   bench there listed only its four cells, so its netlist differed from the model bench's and the
   store served none of its runs (about 110 CPU s a corner). It now lists every cell. The tests
   beside the sign-off took 543 s of wall time on their shared core, inside the spec stage. The
   faults stage took 305 s against 692 s, the deskew fault's delay benches now setting it.

   The clean-clone run of commit 260b9e5, with the hysteresis bench reading all its runs from the
   store and the collapsed staircase retried, took 55.5 minutes (spec 3040 s, faults 282 s, every
   fault caught) in an hour when the same lane decks ran 5 to 12% slower (6.28 to 8.03 CPU s a UI).
   Its fast-corner lanes started 13 minutes in and the ff_cold decks 19.6 minutes in.

Tests before the sign-off
   ``.ci/run`` ran the unit tests (171 s on one core) before the sign-off, whose first benches
   share eight cores between about 25 ngspice runs anyway. The tests now run beside the sign-off,
   their log is printed after it, and a failed test still fails the run.

Margins sweep past its time-outs
   With the offset bench added, the margins sweep at twice the wire load and the offset runs at the
   nominal load shared eight cores about three times over, and signoff stopped all five lanes and
   two offset runs at their 45-minute limits. ``make margins`` now runs four benches at a time.

Doubled wire load with the corrected model
   ``make margins`` was run with the code of commit c5d7ebb (lane, model and offset trim at every
   corner with ``front_wire_scale`` at 1 and 2, 2 h 16 min on this eight-core machine). The
   generator then stopped with 121 figures missing, because ``signoff sim`` writes no value to its
   ``values.csv`` for a row that any of its runs left without one, and the untrained ss_hot lanes
   leave every lane row and the wake and training rows so. The generator now takes such a figure
   from its run's log, and a cell without one gives the reason, so ``doc/margins.rst`` holds this
   sweep. The figures below come from the sweep's bench logs (schematic for the lane, 256 PRBS7
   bits; model for the rest), first at the nominal load, then doubled.

   The model's eye at 1e-12 at tt closes: 0.72 to 0 UI, because the missed-pulse margin at code 3
   falls from 16.9 to 12.0 mV (8.5 to 6.0 sigma) as the preamp bandwidth falls from 58 to 47 GHz.
   The lane at tt still gave 0 errors, an eye of 0.960 and 0.948 UI and a width error of 1.8 and
   2.6%. At ss_hot the model stays closed at every code and the logic does not train at either
   load; without offset the code-2 missed-pulse margin falls from 5.5 to -2.3 mV. At ss_cold the
   code-2 missed-pulse margin falls from 5.1 to 1.6 mV (eye 0 at both). At ff_cold the false-flip
   margin rises from 2.8 to 4.9 mV (eye 0 at both), and at ff_hot the eye falls from 0.68 to 0.632
   UI. The lanes at tt, ss_cold, ff_cold and ff_hot gave 0 errors in 256 bits at both loads, eye
   widths from 0.911 to 0.966 UI, centring within 0.046 UI and width errors under 5.3%. The offset
   residuals moved by less than 0.01 mV (tt 3.19, ss_hot 3.70, ss_cold 2.92, ff_cold 7.72, ff_hot
   5.64 mV); unmeasured seeds were 24 and 48 at ss_cold, 18 and 48 at ff_cold (and 32, 33 and 35
   doubled) and 48 at ff_hot, the seeds of the offset rows in ``signoff/pending``.

Strobe latency read at the first edge
   The strobe latency measured on the first preamble edge read 1.8 ns, because the receivers settle
   during the first 2 ns of the supply ramp. It is taken as the median over the second half of the
   preamble (62 ps at tt).

Tail counted in the eye height
   The serializer repeats its last word group once the streams stop, and those tail pulses counted
   as excursions in the eye height (-7 mV). Pulses, energy and eye height stop at the last window of
   the PRBS run.


Store of runs removed
   The store of characterisation runs let a bench print figures from runs made in another bench's
   folder: in the clean-clone CI run of commit 260b9e5 ``hysteresis_ladder`` passed at all five
   corners on the model benches' runs, the ss_hot model rows came from the ss_hot lane, the store
   outlived the run and went into every planted fault's copy, and a read-back skipped the checks
   that admit a run. The store is gone, and every bench simulates all that it prints in its own run
   folder. The hysteresis bench lists only the four cells its decks include (rx_preamp, rx_trimdac,
   rx_hyst and rx_gate), and the model bench takes two ngspice runs at a time (three at the cold
   corners), the lane's characterisation four. At tt, run one bench at a time with ``signoff sim``
   on this eight-core machine (the faster one, about 2.5 CPU s a UI), every lane, model and
   hysteresis figure is unchanged, and the CPU is:

   ==========  ==================================  ==================================
   bench       with the store (commit 6f31a70)     own runs only (commit 9903880)
   ==========  ==================================  ==================================
   model       197 CPU s, 98 s of wall time         191 CPU s, 115 s
   hysteresis  0 CPU s (5 runs, 42 CPU s, read)     43 CPU s, 23 s
   lane        1,155 CPU s (20 runs, 197 CPU s,     1,310 CPU s (characterisation 187,
               read), 605 s                         decks 1,123), 639 s
   ==========  ==================================  ==================================

   The store's figures are those of a sequence in which the model bench ran first, so that the
   other two read its runs, as they did in CI. The lane decks cost 2.57 and 2.50 CPU s a UI. The
   planted hysteresis fault still gives -2.64 trim steps at tt (4.40 clean).

   The clean-clone ``.ci/run`` of commit 016cea6 on the same machine, with no store and with the
   OpenROAD flow added, took 46.7 minutes (spec 2672 s, faults 126 s, 807 tests passed and one
   listed miss beside them). At tt its benches printed: lane 1,535 CPU s of decks (3.41 CPU s a UI
   among the other benches) and 272 of characterisation, model 268, hysteresis 44, offset 97, coil
   12 and logic 81 CPU s; the delay bench, which runs at the slow and fast corners only, took 205 to
   216 CPU s a corner. The flow took 6,317 CPU s and 33 minutes of wall time from about 11 minutes
   in, so it now ends the spec stage; the last lane (ff_cold) ended about 11 minutes before it.

Model
-----

No operating point at ss_cold
   At ss_cold the front end's operating point failed under Newton, gmin stepping, source stepping
   and the transient operating point, with a singular matrix at the preamp's replica node. A
   transient operating point with the supplies ramped left the coil common mode and the bridge
   reference still moving after 10 ns. The model decks now put a 1 GOhm shunt on every node, which
   converges at every corner and draws under 1 nA a node.

Trip measurement stalled
   DC sweeps of the comparator stalled at the falling fold, slow ramps stalled under both methods,
   and a current-driven input was kicked back by the flip. The model bench drives a staircase
   current into a 30 Ohm coil stand-in with a 2 ps cap, ramps slowly from -60 mV to 0 and steps up.
   It first took the falling trip as the mirror of the rising one. The same deck now ramps back to
   zero from the top and steps down, so the falling trip is measured too.

Receivers sharing one sweep
   With four hysteresis codes on one DC sweep, a solver restart at one receiver's trip reset the
   others, so codes 1 to 3 read the same trip. Each code has its own deck.

Path delays over two UI
   At the slow corners the data and strobe paths exceed 2 UI, so nearest-edge pairing read the
   wrong edge. The delay is found by lining up a data pattern with runs, and the strobe delay from
   its own edges nearest that delay.

Ring lobes outside the false-flip window
   The false-flip term looked for an opposing excursion from half a UI after each pulse's peak, so
   the ring's first opposite lobes, 10 to 50 ps after the peak, never entered it. The window now
   runs from the wanted pulse's peak to the onset of the next edge's pulse (10% of its peak).

Dc trip against a received pulse
   A dc trip cannot see how long a pulse stays past the threshold, so no wire load moved the
   missed-pulse term. The model bench now replays the corner's own received pulse, scaled, into a
   receiver at every code and takes the smallest scale that flips it. At tt the dynamic trip at
   code 3 against an opposing 8 mV offset is 81 mV referred to the preamp input, against a dc trip
   of 46 mV (model bench at tt during this work). A trip first read 20 to 40% high, because the
   scale was taken of the pulse at the preamp input rather than of the pulse at the comparator
   input referred to the preamp input, which the preamp's bandwidth does not pass whole. The eye
   holds the second, so the trip does too.

Replay started before the bias settled
   The first replay decks ramped the supply from zero and sent their first pulse 0.6 ns later, while
   the receiver's bias takes about 4 ns to settle, so the first test of every deck read wrong. A
   deck with steady supplies and a balanced input failed at its first time point instead, with the
   latch at its metastable point. The deck now starts from an operating point with the input held
   at -60 mV for 0.2 ns, which sets the latch, then ramps to the offset before the first pulse.

Trip that followed the history
   A test pulse at one scale flipped the comparator at the start of a later deck and not in the
   middle of an earlier one. A comparator that has just flipped holds harder than one that has
   rested, and the full-size pulse before a test had sometimes found the comparator at its level
   already. Each test now follows a full-size pulse of its own sign and one of the opposite sign,
   so the comparator has just flipped before every test.

Falling staircase collapsed under gear
   With the falling staircase added, gear's time step collapsed at the falling flip of code 2 at
   ff_cold. Trap ran through, and so did gear with a 1 ps cap. A characterisation run whose step
   collapses is now run once more with trap, and a run that exits with an error after a collapse is
   reported as a collapse.

Retry message read as a failed bench
   The first retry after a collapsed run logged ngspice's own error lines, and signoff took the
   bench's output for a failed run and voided every row of the ff_cold model bench, though the retry
   had run through. The retry now logs only that the step collapsed and the run is repeated.

Front end at a code that misses the smaller pulses
   At ss_hot the comparator at code 3 did not follow the chain driven at 65% of the bridge current.
   The pulses are now read from the serial edges, so they stand whatever the comparator does, and
   the delay fit takes the chains whose pulses it follows. Where it misses the full-size pulses and
   the amplitude terms already close the eye, the bench reports the closed eye without a timing
   model.

Staircase windows that hid a fault
   To save CPU, the staircases of codes 2 and 3 first started at 20 and 25 mV. With the planted fault
   that shrinks the code-3 current source, the trips of those codes fell below their windows and the
   measurement failed, so the fault ended the model bench instead of moving a row. Every staircase
   now starts at zero, and only its top follows the code.

Dynamic trips over their budget
   The first replay plan, with a receiver at no offset beside the two offsets and both test signs on
   each, cost about 380 CPU s a condition at tt. Each sign is now tested with no offset and against
   the offset that opposes it, the trip with no offset bounds the one with a helping offset, and the
   finer rounds run only the scales inside the last bracket. Without the receiver at no offset the
   cost fell to 107 CPU s, but the trained die then took the opposing offset's trip as its own, and
   at ss_cold the logic no longer trained on it, so that receiver was kept.

Transmit deck with the lane's ramped start
   The first transmit deck copied the lane's start, with the supplies and the bridge reference
   ramped from zero. The bridge current was still under 1.2 mA of its 5 mA at the end of the 4.2 ns
   deck, because the bridge reference takes about 4 ns to settle, and the deck cost 30 CPU s at tt.
   The lane hides this behind its 64 UI preamble. The deck now starts from an operating point with
   steady supplies and reference, and launches its first word group one ck2 period after the clock
   starts, at the lane's ck2 phase. With a 3 ps cap in place of the lane's 2 ps, which moved the latencies by
   under 0.5 ps, it cost 14.4 CPU s in the model bench at tt and 21.0 and 15.7 CPU s in the cold
   and 105 C conditions at ss_cold.

Coil current read at one pin
   The bridge's current into one coil pin also carries the charge of the coil's plate capacitance,
   so at tt it crossed zero three times within 10 ps of one reversal. The deck senses both pins and
   takes half their difference, which crosses once at every edge.

Strobe delay held at the testbench floor
   The logic testbench added a fixed 500 ps for the transmit stages and never let the strobe delay
   fall below it. With the measured serializer latency in its place, the tt strobe delay of 484 ps
   (417 ps serializer and 67 ps strobe latency, model bench at tt) fell under that floor, which
   would have hidden every corner's latency below 500 ps. The floor is now two UI, which is what the
   testbench's record of sent bits needs for a lane that samples one UI ahead, and the testbench
   stops a case in which a lane samples further ahead than its strobe delay allows.

Logic
-----

Aligner armed too late
   The aligner first waited for three complete words. With the gate opening 37 UI into the 64 UI
   preamble only one preamble word was captured before the sync word, so no bit locked and training
   ran into its 20 us time-out. It now arms after one word, which is safe because the sync word
   (``16'hf0b4``) matches no offset of zeros followed by preamble.

Endless wake retries
   The retry flag was cleared in the gate-closing state that a retry passes through, so attempts
   never stopped. It is cleared only when a link-up or wake begins.

Lost counter clear
   An APB write that clears an error counter lost to the count in the same clock. The count comes
   first now, so the clear wins.

Deskew run cut off at code 0
   Keeping the passing run nearest the strobe delay code, with no other condition, kept the run
   that starts at code 0 on every bit. The strobe code of 31 delays the strobe by about half a UI,
   so the eye centres fall near codes 0 and 62, and the sweep cuts the lower run off at code 0. That
   run's centre lies above its eye's centre, nearer the strobe code. On the tt model of the model
   bench run on the code of commit 38ce243 (``signoff sim signoff/gurd.toml model --corner tt``, model figures) the
   logic trained to code 13, which samples 44.4 ps after the data transition, 23 ps before the
   centre of the model's eye at 1e-12 (23 to 112 ps). The deskew run now prefers a run that fails on
   both sides and keeps a cut-off run only if no whole run passes. On the same model it trains to
   codes 63 and 64, within 1 ps of the eye's centre.

Wake time-out case on a half-nanosecond edge
   The wake_timeout case restored the strobe 130 ns after the wake request, which has to fall after
   the first attempt's time-out and early enough for the retry to lock. A sweep of that time on a
   copy passed up to 130.0 ns and failed at 130.5 ns with every bit at a shift of -1 UI, and failed
   at 130.0 ns with every bit at shift 0, so a change of the trained shifts alone could fail the
   case. The case now restores the strobe on the rising edge of the sequencer's retry flag and
   checks that the flag rose.

Logic bench near its time limit
   The nine cases ran in one Icarus simulation of about 110 s alone and 250 s beside the lanes in a
   clean-clone CI run of 5b57f04, against a 5-minute limit. In another CI run of the same commit the
   logic row failed, so the planted logic fault was judged unable to catch anything. That run's
   bench log was not seen, and a time-out is the likely cause. The cases now run in three
   simulations side by side, balanced by their measured times, and the limit is 10 minutes. Alone
   the bench takes 46 s of wall time (131 CPU s, three builds included), and the planted logic fault
   still fails six of the nine cases.

Aligner misses 2 GHz at the slow corner
   Through the stock OpenROAD flow for ASAP7 (``make flow``, both sides, slow and fast corners
   with a 5% derate), the host side misses its 2 GHz clock ck2 at the slow corner in the word
   aligner of host_capture, which decides lock, misalignment and the lock word in the same ck2
   period in which the word completes. That path runs from the completing word through the search
   for the sync word at sixteen offsets in eight bits and the AND of the eight bits' lock, about 18
   gates. It missed by 337 ps with the kit's RVT cells and by 10 ps with its SLVT cells, flip-flops
   included. The repair is in the RTL: a word completes only at every fourth ck2 edge, so the
   search can be registered and the decision taken one period later. The combinational ``tick``
   enable, which reaches about 700 flip-flops within one ck2 period, was the worst path in one
   attempt and is the next to register.

Full-adder cells in the deskew search
   The stock flow maps every full adder to the kit's full-adder cell, and the ripple carry through
   them made the deskew search in host_seq miss hclk by 110 ps at global routing. The flow leaves
   the adders to ABC (``ADDER_MAP_FILE`` empty), which took hclk to +45 ps.

Flow cost
   The flow took 5,528 CPU s and 34 minutes of wall time with three threads for host_phy and two
   for mem_phy on an idle eight-core machine (the faster one), against the 15 CPU minutes of the
   plan. The host's detailed routing is about two thirds of it, with 8 GB of peak memory: its
   first iteration leaves about 5,000 violations among 25,800 nets at 45% core utilisation, and
   four more iterations clear them. Synthesis merges the top bit of the Gray edge count with the
   binary count's, so the crossing bounds in the SDC name the synchronisers' first stages rather
   than the source registers.

Crossed corners
---------------

The specification's ranges allow three crossings that the locked corners leave out. They are slow
transistors cold at the high supply (ss, -10 C, 0.735 V, written ss_cold_hv), fast transistors hot
at the low supply (ff, 105 C, 0.665 V, written ff_hot_lv), and passives against transistors (ss
transistors with the fast channel at 0.8 times R and C and a 12 um gap, ff transistors with the slow
channel at 1.2 times and 18 um). Each block testbench was run at both supply crossings and at the
nearest locked corner, for example ``signoff sim signoff/gurd.toml tb_rx_hyst --corner ss_cold --at
vdd=0.735``. Of the block testbenches only ``tb_tx_hbridge`` uses ``rc_scale`` and none uses
``gap_um``, so the passives crossing was run on it with ``--at rc_scale=0.8`` at ss_hot and ss_cold
and ``--at rc_scale=1.2`` at ff_cold and ff_hot.

The channel reaches the receiver only in the lane, which takes about an hour a corner and was not run
at a crossing. For the passives crossing on the receive side a short front-end deck was run instead,
which is not kept in the project. It holds tx_predrv and tx_hbridge driving the channel from
``python3 -m channel`` (two ladder sections), the neighbour coils driven by two more bridges, and
rx_preamp, rx_trimdac at code 64 and rx_hyst at hysteresis code 1 on the receive coil. It sends
48 PRBS7 bits (25 edges) after a 16 UI preamble, and 127 bits at ss_cold with the fast channel and
at ff_cold. The ring is the largest excursion of each sign outside the pulses of that sign, as a
share of the smallest pulse of that sign, at the preamp output.

Every figure below comes from schematic simulation in ngspice, one run for each entry. The first
value is at the crossing and the second at the nearest locked corner (ss_cold for ss_cold_hv, ff_hot
for ff_hot_lv, and the same corner with its own channel for the passives crossing).

==========  ===============  =====================================  ===========  ===========  ======================
block       crossing         figure                                 crossing     locked       verdict
==========  ===============  =====================================  ===========  ===========  ======================
tx_div2     ss_cold_hv       ck to ck2 (ps)                         57.8         64.4         works
tx_div2     ff_hot_lv        ck to ck2 (ps)                         52.3         47.9         works
tx_mux2     ss_cold_hv       ck to q (ps), errors in 36 bits        36.8, 0      41.4, 0      works
tx_mux2     ff_hot_lv        ck to q (ps), errors in 36 bits        32.3, 0      29.3, 0      works
tx_predrv   ss_cold_hv       slowest gate edge, 10-90 (ps)          9.9          10.9         works
tx_predrv   ff_hot_lv        slowest gate edge, 10-90 (ps)          8.8          8.1          works
tx_hbridge  ss_cold_hv       current at 55 Ohm (mA), reversal (ps)  4.90, 12.4   4.75, 12.5   works
tx_hbridge  ff_hot_lv        current at 55 Ohm (mA), reversal (ps)  4.87, 13.5   5.06, 13.5   works
tx_hbridge  ss_hot, 0.8 RC   headroom at 55 Ohm (mV), current (mA)  163, 4.76    45, 4.70     works
tx_hbridge  ss_cold, 0.8 RC  headroom at 55 Ohm (mV), current (mA)  243, 4.77    199, 4.75    works
tx_hbridge  ff_cold, 1.2 RC  headroom at 55 Ohm (mV), current (mA)  297, 5.04    357, 5.12    works
tx_hbridge  ff_hot, 1.2 RC   headroom at 55 Ohm (mV), current (mA)  136, 4.95    262, 5.06    works
rx_preamp   ss_cold_hv       gain, bandwidth (GHz)                  2.98, 52.0   2.89, 52.0   works
rx_preamp   ff_hot_lv        gain, bandwidth (GHz)                  2.76, 51.2   2.86, 51.2   works
rx_trimdac  ss_cold_hv       step at code 64 (mV), range (mV)       1.97, +-112  1.77, +-101  range short, as locked
rx_trimdac  ff_hot_lv        step at code 64 (mV), range (mV)       2.14, +-103  2.35, +-114  range short, as locked
rx_hyst     ss_cold_hv       hysteresis (mV), delay spread (ps)     23.5, 7.6    21.2, 7.5    works
rx_hyst     ff_hot_lv        hysteresis (mV), delay spread (ps)     22.5, 10.2   24.2, 9.5    works
rx_gate     ss_cold_hv       runts, shortest pulse (ps)             0, 124.0     0, 123.5     works
rx_gate     ff_hot_lv        runts, shortest pulse (ps)             0, 123.7     0, 123.9     works
rx_clkbuf   ss_cold_hv       far-end edge (ps), skew (ps)           21.8, 0.61   23.3, 0.67   works
rx_clkbuf   ff_hot_lv        far-end edge (ps), skew (ps)           19.8, 0.67   18.8, 0.63   works
rx_sampler  ss_cold_hv       aperture rise, fall (ps), errors       7.2, 4.3, 0  7.9, 4.8, 0  works
rx_sampler  ff_hot_lv        aperture rise, fall (ps), errors       7.0, 5.1, 0  6.4, 4.8, 0  works
rx_div2     ss_cold_hv       ck to ck2 (ps), duty (%)               46.4, 49.7   52.0, 49.6   works
rx_div2     ff_hot_lv        ck to ck2 (ps), duty (%)               41.9, 49.6   38.4, 49.7   works
rx_demux2   ss_cold_hv       errors in 48 bits, setup, hold (ps)    0, 153, 91   0, 156, 87   works
rx_demux2   ff_hot_lv        errors in 48 bits, setup, hold (ps)    0, 151, 94   0, 149, 96   works
front end   ss_hot, fast     smallest pulse (mV), ring (%)          153, 10      147, 14      works
front end   ss_cold, fast    smallest pulse (mV), ring (%)          154, 27      129, 19      open
front end   ff_cold, slow    smallest pulse (mV), ring (%)          140, 16      176, 23      works
front end   ff_hot, slow     smallest pulse (mV), ring (%)          153, 13      169, 10      works
==========  ===============  =====================================  ===========  ===========  ======================

Every block testbench keeps its own checks at both supply crossings, and every figure lies between
the locked corners or within a few percent of the nearest one, so no cell was changed. The H-bridge
current stays within 5 mA +-10% and its reversal under 15 ps, the sampler aperture under 15 ps, the
hysteresis at code 1 between 20 and 24 mV and the preamp gain between 2.76 and 2.98. The trim DAC
range falls short of +-128 mV at every run, at the locked corners too, so that shortfall is not a
crossing effect.

At ss_cold_hv the gate passed three strobe periods instead of four at an enable phase of 90 ps in
its testbench's sweep. A scan of that phase in 2 ps steps showed that the retiming flip-flop decides a
rising and a falling enable less than a picosecond apart, so one phase caught the opening a period
late and the closing on time. No runt appeared. Because the enable is asynchronous, any corner can
show this at some phase.

Ring at the slow-cold transistors with the fast channel
   At ss_cold with the fast channel the ring at the comparator input reaches 27% of the smallest
   pulse, against 23% at ff_cold, the locked corner with the same channel, and 19% at ss_cold. The
   cold, low-resistance channel rings the most, and the ss transmitter and preamp give the smaller
   pulse beside it. The ring (77 mV at the preamp output) is above the hysteresis at ss_cold
   referred to the same point (21.2 mV times a gain of 2.89, 61 mV), yet the comparator neither
   missed a pulse nor flipped falsely in 127 PRBS7 bits (63 edges) with two aggressors, and neither
   did it at ff_cold. A ring above about a quarter of the pulse leaves no hysteresis code that
   clears both the fast-corner false flips and the slow-corner missed pulses, so this crossing must
   be included where the model bench judges the ring.

   After the comparator was reworked (see "Hysteresis shrank when hot"), the model bench was run at
   this crossing (``signoff sim signoff/gurd.toml model --corner ss_cold --at rc_scale=0.8 --at
   gap_um=12``). It gives a ring share of 0.240 at the comparator input, hysteresis code 3 at
   44.4 mV, a false-flip margin of 10.9 sigma and a missed-pulse margin of 17.9 sigma, a model eye
   of 0.64 UI at 1e-12, and a wake of 16 word clocks, so nothing fails there. The lane was not run
   at this crossing, and the rx_hyst rows of the table above come from the comparator before that
   change.
