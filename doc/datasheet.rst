Gurd read path datasheet
========================

Gurd carries eight data bits and a forwarded half-rate strobe at 8 Gb/s per bit from a DRAM die to
the processor die below it, through pairs of on-chip coils 15 um apart. It is designed on the ASAP7
predictive FinFET kit at 0.7 V. Every figure below says whether it comes from the model, from the
schematic (transistors with estimated wire loads in ngspice) or from the drawn coil layout, and names
the run that made it. The lane and corner results of the last clean-clone CI run are in the README.

Coil layout
-----------

The coil pair is the one drawn structure. ``channel/layout.py`` draws the transmit coils of the
memory die with their 250 um feed lines and the receive coils of the host die, the victim in the
middle and one neighbour at the 96 um array pitch on each side. Each coil is 64 um across with three
turns of two 2 um strips on M8 strapped to M9 by rows of V8 cuts. The inner tail leaves on M9 alone
where it crosses the turns.

.. image:: img/coil_layout.png

Each die is written to its own GDS file in the run folder, and the flow's KLayout DRC deck for ASAP7
(``$FLOW_HOME/platforms/asap7/drc/asap7.lydrc``) checks both files before the extraction reads them,
so the channel of every model and lane run comes from a drawing with 0 DRC items. The deck's maximum
width rules on M8 and M9 flag only shapes wider than 4 um, so the 2 um strip limit is held by the
geometry check in ``channel/layout.py``. You can draw and check the layout alone with
``python3 -m channel.layout``, which writes into ``build/channel/layout``.

Pins are drawn on M9.PIN (90/251) with labels on 90/2 at every strip end of each terminal.

============  ===========  =============================================================
pin           die          description
============  ===========  =============================================================
tx0_p, tx0_n  memory       victim transmit coil, at the coil tails and at the feed's far end
tx1_*, tx2_*  memory       neighbour transmit coils, the same way
rx0_p, rx0_n  host         victim receive coil, to the preamp inputs
rx1_*, rx2_*  host         neighbour receive coils
============  ===========  =============================================================

Offset trim
-----------

The receive coil shorts the preamp inputs at dc, so a quiet channel is an exact zero-volt input and
the trim needs no input switch. The logic steps each receiver's trim code up from 0 until the
comparator output rises, then down until it falls, and keeps the midpoint of the two trip codes,
rounded up. The offset bench (``benches/offset.py``, ``make offset CORNER=tt``) repeats that search on
the preamp, trim DAC and comparator behind the coil's dc resistance, with a threshold offset of
10 mV sigma on every transistor of the three cells and 50 fixed seeds. It reads the comparator's
thresholds from slow transient ramps and the preamp's output against code and input from dc sweeps,
because ngspice cannot follow the comparator's flip in a dc sweep. It then reports the input-referred
centre of the hysteresis window at the kept code. The same bench steps the nominal receiver's code
with register edges across 63 to 64 and both trips, with the top enables 50 ps early and late, and
requires the trip codes of the dc sweep.

The bench costs about 38 CPU minutes a corner, so CI does not run it and the offset rows stand in
``signoff/pending``. Its one full run, at tt on the schematic with 50 seeds and the circuits of commit
792553d, misses the limit:

=======================================  ===============  ===================
figure                                   at tt            limit
=======================================  ===============  ===================
worst residual offset                    81.7 mV          at most 8 mV
worst residual of the seeds in range     -17.7 mV         at most 8 mV
seeds out of the DAC's range             4 of 50
seeds measured                           45 of 50         at least 50
raw offset, sigma over the seeds         20.7 mV
trim step                                1.955 mV
nominal receiver, trip codes and kept    88, 40 and 64
timed code steps against the dc trips    0 codes
=======================================  ===============  ===================

The causes and the repairs to try are in ``doc/design_notes.rst`` (residual offset far over the
limit). The ss_hot, ss_cold, ff_cold and ff_hot corners have not been run.

Parasitics
----------

The preamp and the hysteresis comparator are the blocks most exposed to parasitics. Every net inside
rx_preamp and rx_hyst, and every net between them and their neighbours (coil to preamp, preamp to
comparator with the trim taps, comparator to the gate and deskew), carries 0.15 fF times the corner
parameters ``wire_scale`` and ``front_wire_scale``. ``make margins`` runs the lane and model benches at
every corner with ``front_wire_scale`` at 1 and at 2 and writes the table below with
``benches/margins.py``. A margin is the distance of a figure from its limit, positive when the row
is met.

Doubling the front-end wire load lowers the preamp bandwidth by about 20% at every corner and
raises the comparator's delay spread by 2 to 11 ps. Every row stays met at every corner except at
ss_hot, where the comparator at hysteresis code 3 misses received pulses: the lane there gave 66
errors in 186 bits compared, and the model's width error rose to 46.7%. That case is listed in
``signoff/pending`` with its repair, and ``doc/design_notes.rst`` gives its cause (missed pulses with
the front-end wire load doubled). The model misses it because its missed-pulse term uses the
comparator's dc trips. The offset rows were not run in this sweep, because the offset bench runs
outside CI.

.. include:: margins.rst
