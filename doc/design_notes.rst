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
