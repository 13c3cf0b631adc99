Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures come from the
schematic netlists.

M3 drain without headroom
-------------------------

In the first core netlist the NCAS diode was a single nfet_01v8_lvt of 0.5/10
and the M3 cascode was 4/1. At tt, 27 C, M3's drain sat only 32 mV above
VREF, well inside its triode region, and VREF followed the cascode's drift.
The NCAS diode became a stack of two 0.42/20 units, which raises NCAS to
0.45 V, and the cascode was widened to 10/1. M3 now has 98 mV of VDS at ss,
0 C, 1.2 V and 108 mV at tt.

SCM current above target
------------------------

The ACM equations with a specific current of 106 nA a square gave S2 = 1/212
for 5 nA. With nine 0.45/10 units (S = 1/200) the schematic carried 6.2 nA at
tt, 27 C, because the kit's device runs about 17 % above the ACM at that size.
The units were lengthened to 0.45/12.5 (S = 1/250), which gives 4.95 nA.

Trapezoidal ringing on IOUT
---------------------------

With ngspice's default trapezoidal integration the current in the 0.9 V load
source alternated from step to step (between 17.6 nA and -7.7 nA in the trim
bench, 3.3 nA and 4.6 nA in the line bench) around a true value near 4 nA.
The IOUT node, driven by cascodes into a 10 kOhm source, is not damped by the
trapezoidal rule. Every bench sets `option method=gear`. A 1 ms average hid
the ringing in the dc bench, whose figure did not change.

Trim copy gain error
--------------------

In the first trim mirror the 28-unit diode sat at VDS = VGS (0.14 V at ff,
70 C and 0.26 V at ss, 0 C) while the cascoded output units sat near 0.2 V.
With 2/5 units IOUT(0111) over the copy current was 0.978 at ss, 0 C and
1.028 at ff, 70 C. The diode was given its own cascode (MCD, gate NCAS) and
the units became 0.5/20, which raises VGS and leaves the cascodes headroom.
The gain is now 1.002 to 1.003 at the three corners.

Trim switch leakage
-------------------

The first switches (nfet_01v8_lvt 1/0.5) leaked 13 pA each at ff, 70 C when
off. Each bit step came out 1 % to 5 % short and IOUT(1111)/IOUT(0000) fell
to 1.696 against 36/21 = 1.714. The switches became 0.42/4, which leak
1.5 pA, and the ratio is now 1.712.

NaN read as a number
--------------------

Tcl's `string is double` accepts `nan`, so a NaN in a wrdata table would have
been averaged into a figure. `measure::read_table` now checks each value
against a strict number pattern and fails on anything else.

Code windows biased by the next edge
------------------------------------

In the tempco bench's code-stepping run each code's averaging window picked
up the coupling spike of the following TRIM edge, which moved the per-code
means by about 1 %. The window now ends 10 us before each edge.
