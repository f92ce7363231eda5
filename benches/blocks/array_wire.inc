* Array wire

* 200 um at 1 Ohm/um and 0.2 fF/um, in four sections of 50 um
.subckt array_wire near far
R1 near w1 50
R2 w1 w2 50
R3 w2 w3 50
R4 w3 far 50
C0 near 0 {5f*wire_scale} $ half a section at each end
C1 w1 0 {10f*wire_scale}
C2 w2 0 {10f*wire_scale}
C3 w3 0 {10f*wire_scale}
C4 far 0 {5f*wire_scale} $ half a section at each end
.ends array_wire
