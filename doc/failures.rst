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

Start-up by coupling only
-------------------------

The first start-up pulled its injector gate up with an off pfet_01v8 from VDD.
During a 100 ms ramp at ss, 0 C the gate followed about 0.6 VDD through the
pull-up's drain junction and overlap capacitance, so the loop started by
coupling. From rest at full supply the gate was still at 12 mV after 50 ms and
IOUT at 0.3 pA. A leakage pull-up from VDD can't be sized either, because the
off current of pfet_01v8_lvt runs from 9.4 pA per um at ss, 0 C to 244 nA per
um at ff, 70 C (L = 0.35 um). The pull-up MU was made to leak from PG, with
its gate on VDD. While the loop is off PG sits at VDD and MU leaks 1.8 pA at
ss, 0 C. Once the loop runs PG falls 0.34 V to 0.6 V below VDD, which cuts MU
by three to four decades at the locked corners (see the next entries for the
crossings).

Start-up pull-up too weak
-------------------------

With MU at 10/1 the injector gate stalled at 0.25 V at ss, 0 C, because the
injector's own pull on PG cut MU first, and the start from rest took over
50 ms. MU became 10/0.5, which gives seven times the current for the same
junction capacitance, and the start from rest takes 10 ms.

Low-VT injector leakage
-----------------------

An nfet_01v8_lvt injector drew 7.1 pA from PG at ff, 70 C once off, with
1.6 pA of change between 1.2 V and 1.8 V. The injector is a standard-VT
nfet_01v8, and the start-up now takes 3.6 pA to 5.1 pA from PG at ff, 70 C.

Slow ramp stalled by abstol
---------------------------

With the default abstol the 100 ms ramp of the startup bench spent 41,358
time points around VDD = 2 mV, about five minutes of CPU. The bench sets
`abstol=1e-15`, which takes 1,231 points. Options set with `option` inside
`.control` were lost at `reset`, so the bench sets them on a `.option` card.

Start-up pull-up on PG at fs, 70 C
----------------------------------

At fs, 70 C the pfet_01v8_lvt is the fastest of the kit's corners (a 10/0.5
device passes 177 nA at VGS = 0) and PG sits only 0.27 V below VDD. MU, with
its source on PG, then leaked 62 pA out of PG at 1.2 V and 87 pA at 1.8 V.
That current joined the master's, so the loop ran 2 % high and the change
with supply read 1.92 %/V of line sensitivity (schematic, line bench).
Shrinking MU was no fix, because its leakage with PG at VDD is also what
starts the loop from rest, and at sf, 0 C the 10/0.5 device gives only
0.34 pA. The source of MU moved from PG to PCAS, which sits a PMOS diode drop
(0.31 V at fs, 70 C to 0.70 V at sf, 0 C) below VDD once the loop runs and at
VDD while it is off. MU's leakage no longer reaches the loop. It takes 19 pA
to 23 pA from PCAS at fs, 70 C, which the 3 nA PCAS branch absorbs with under
1 mV of change, and the line sensitivity at fs, 70 C fell to 0.59 %/V. The
start from rest still works at sf, 0 C and fs, 0 C with gmin set to 1e-15.

Longer cascodes for the master's headroom
-----------------------------------------

At fs, 70 C, 1.2 V the master's cascode MPMC has 49 mV of VSD, under the
4 phi_t (118 mV) of weak-inversion saturation, because the master's VSG is
only 0.27 V there and the master itself takes 0.22 V. Two ways of moving
that split were tried on the schematic and dropped:

- All four PMOS cascodes lengthened from 1 um to 4, 5 and 6 um. MPMC reached
  116 mV to 139 mV at fs, 70 C, but the master and every copy fell to 109 mV
  to 132 mV of VSD at ss, 0 C, where the copies' current follows their drain
  voltage more. Line sensitivity at ss, 0 C rose from 0.97 %/V to 1.29 %/V
  (4 um) and 1.71 %/V (6 um), and to 1.5 %/V to 1.7 %/V at the cold
  crossings.
- MPMC alone lengthened to 5 um. That lifts the master's drain above the
  copies' cascode sources, so the master ran at 120 mV of VSD and the copies
  at 200 mV. Through the output conductance of the pfet_01v8_lvt stacks the
  copies then carried 3.5 % more than the master at tt, and IOUT rose to
  5.31 nA.

The cascodes stay at 1.5/1 (3/1 for MP4C). In triode MPMC needs a few mV more
of VSG than the saturated copy cascodes, which moves the copies by +0.28 % at
fs, 70 C, 1.2 V against +0.07 % at tt (schematic, branch currents), and the
line sensitivity at fs, 70 C is 0.59 %/V.


Gear integration lost at reset
------------------------------

A VREF load bench that ran three loads in one deck, each after `reset`, showed
IOUT alternating between 3.77 nA and 4.28 nA from one time step to the next at
ss_cold, a peak-to-peak ripple of 16 % (extracted core, signoff sim). The same
deck with one load and no `reset` was flat to 1e-17 A. ngspice's `reset`
returns the options set by `option` in the control block to their defaults,
so the later runs used the trapezoidal rule, which rings on the IOUT node.
The mismatch-free run of the mc_start bench had the same flaw. Its mean over
the last millisecond was right to 0.01 %, because the ringing is symmetric,
and its figures did not move once the bench chose gear again. Every deck that
calls `reset` now sets `option method=gear` again after it, or sets it with
`.option` in the netlist, as the startup bench does.

Off-state leakage of the PMOS bank
----------------------------------

The first enable held PG at VDD, opened the injector's source and held the
injector gate at VDD, as the plan's Enable section gives it. At ff, 70 C,
1.8 V the supply still carried 0.176 nA 20 ms after EN fell and IOUT sank
28.6 pA, and at fs, 70 C, 1.8 V 0.569 nA and 66 pA (enable bench, extracted
core, schematic start-up and trim mirror, signoff sim). An operating point of
the schematic with EN low showed where it goes. Each five-unit
pfet_01v8_lvt copy passes 17 pA (ff, 70 C) to 64 pA (fs, 70 C) at VSG = 0.
The current of the two M4 copies lifts G4 to 30 mV to 113 mV, and the ten
units of M3 then draw 72 pA to 191 pA from PG, which the hold device
supplies. IOUT is the MPO copy's leakage mirrored by the trim diode, plus the
output units' own leakage. Ideal sources holding G4, NCAS and ICOPY at VSS
in the same operating point still left 0.11 nA at ff, 70 C and 0.27 nA to
0.32 nA at fs, 70 C, so no clamp on a net of the loop can reach 0.1 nA.

The start-up cell now switches the core's supply. MHD, a pfet_01v8 driven
from an inverter of EN, feeds VDDC, which is the core's VDD, and the PG hold
device MHP sits on VDDC. MUE opens MU's source while EN is low, because MU's
leakage from the held injector gate would otherwise feed the collapsed core
through PCAS. At fs, 70 C, 1.8 V the supply then carries 4.2 pA 20 ms after
EN falls (enable bench, signoff sim). A first MHD of 1/0.5 dropped 0.3 mV to
0.9 mV while the loop ran at 1.2 V and 1.8 V, but 150 mV at 0.85 V at ss,
0 C, where its gate drive sits at the threshold, so the lowest supply that
holds IOUT within 1 % rose from 0.80 V to 0.90 V there (supply bench). MHD is
now 10/0.5. It drops 0.1 mV at 1.2 V and 14 mV at 0.85 V, passes 2 pA with
EN low at fs, 70 C, 1.8 V (startup_cell bench), and the lowest supply at
ss_cold is 0.85 V. IOUT still sank 13.5 pA
at ff, 70 C, 1.8 V, which was the leakage of the 28 output units at
VGS = 0 behind their cascodes. The trim mirror now puts a switch in each
output (next entry), which leaves 1.7 pA there with the final units.

Output switch of one nfet
-------------------------

The first output switch was one nfet_01v8_lvt of 1/4 between the summing
node of the output groups and IOUT, with EN on its gate. It cut the off-state
IOUT at ff, 70 C, 1.8 V from 13.5 pA to 3.1 pA, but line sensitivity at
ss_cold rose from 0.97 %/V to 1.08 %/V (line bench, signoff sim). At 1.2 V
the switch has 0.3 V of gate drive above the 0.9 V load, so it runs in weak
inversion, and its source follows the supply by about 0.15 V, which reaches
the units through the output cascodes. The switch became a transmission gate:
a pfet_01v8 of 1/0.5 with ENB on its gate carries the output near 0.9 V, and
an nfet_01v8 of 0.42/1 with EN on its gate carries it near VSS. Line
sensitivity at ss_cold is 0.92 %/V with it.

Output switch well on VDD
-------------------------

With the pfet of the output switch in a well on VDD, the settle bench read a
peak IOUT of 5.8 uA at ss_cold, 1.2 V and 8.8 uA at tt, 1.8 V, and the model
bench's enable run saw IOUT flowing before EN rose, which stopped its fit. The
load holds IOUT at 0.9 V while the supply ramps from 0 V, so the pfet's drain
junction is forward biased into VDD for the first microseconds. The pfet's
well now sits on IOUT, its own source while it conducts. The peak is 4.5 nA
at ss_cold, 1.2 V and 153 nA at tt, 1.8 V (settle bench, signoff sim).

Enable windows that end at the edge
-----------------------------------

With the output switch, IOUT falls within microseconds of EN falling. The
enable bench's t90 search then failed ("signal ends below") because its
window ended at the falling edge, and the IOUT held before a rise read 21 pA
instead of 1.3 pA because its window ended at the rising edge, where IOUT
already climbs. Both windows now stop 10 us short of the edge.

False junction leakage from gmin
--------------------------------

The first enable runs read 15.8 pA at IOUT 20 ms after EN fell at tt, 27 C,
1.2 V. With gmin lowered from its default of 1e-12 to 1e-15 the same run read
2.8 pA. The default puts 1 pS across every junction, and with 0.9 V on IOUT
the junctions on that net alone add about 13 pA. The enable and start-up cell
benches set gmin to 1e-15. Loop currents move by 0.36 % with it, so the other
benches keep the default.

Restart under way at the EN threshold
-------------------------------------

At 1.8 V the enable bench counted no restarts in ten EN cycles, although IOUT
reached its running value in under 2 us after every rise. MIE conducts from
EN near 0.5 V, well below the half-supply threshold of 0.9 V at which the
bench times the edge, so IOUT was already rising at the crossing and the
check that the loop had been off failed. The check now reads IOUT 10 us
before the crossing.

EN read high on a collapsed supply
----------------------------------

While the supply was collapsed to 0 V the enable bench found EN above half
the supply, because a few microvolts exceed half of nothing, and counted one
EN stretch too many. The threshold never falls below 0.25 V.

Threshold-offset trim mirror with narrow outputs
------------------------------------------------

The first attempt at the temperature coefficient replaced the 28-unit trim
diode with one short nfet_01v8_lvt of 8/1.25 under the diode cascode, and made
each output unit five 0.5/20 devices in parallel. The short diode has the
higher threshold, so the mirror gain falls with temperature. Figures come from
`signoff sim` of the tempco, trim, line and dc benches at each corner with no
mismatch, on the extracted core, with a SPICE copy of the trim mirror in place
of its schematic. The copies were written by a script for these runs, before
the second output and the enable, and are not kept in the repository. The coefficient is after trim at 27 C, the trim
error after trim at the corner's temperature.

=========  ===================  ==============  ====================  ==========
Corner     ppm/C after trim     Trim error      IOUT at 0111          Line
=========  ===================  ==============  ====================  ==========
tt         816                  1.30 %          4.896 nA              0.78 %/V
ss_cold    1161                 10.44 %         3.485 nA              0.94 %/V
ff_hot     553                  1.21 %          6.746 nA              0.62 %/V
=========  ===================  ==============  ====================  ==========

The mirror's own gain at 27 C moved by -16 % at ss and +18 % at ff against
tt, and the core adds -13 % and +14 %. At ss_cold the untrimmed output fell
below the 3.69 nA that code 1111 can bring to 4.75 nA, so trim_corners failed,
and the coefficient stayed above 500 ppm/C at every corner. Single-device
sweeps showed that the spread comes from the 0.5 um width of the outputs.
The variant was dropped.

Partial threshold-offset path
-----------------------------

To pull the ss_cold output back into the trim's reach, half of the output at
code 0111 was taken from a plain copy. The diode became two 8/1.25 devices,
one more 8/1.25 device on the fixed output carries half the diode current in
place of 14 units, and the remaining 7 fixed units and the binary units are
each ten 0.5/20 devices. Runs as above.

=========  ===================  ==============  ====================  ==========
Corner     ppm/C after trim     Trim error      IOUT at 0111          Line
=========  ===================  ==============  ====================  ==========
tt         1811                 0.14 %          4.993 nA              0.79 %/V
ss_cold    1888                 3.68 %          3.799 nA              0.95 %/V
ff_hot     1829                 1.93 %          6.657 nA              0.62 %/V
=========  ===================  ==============  ====================  ==========

trim_corners, current_typical and the line rows held, but the coefficient only
fell to about the mean of the two paths. Both paths rise with temperature at
ss_cold, so any mix of them lies between 1161 and 2629 ppm/C there and no
share of the narrow-output path can meet the row. IOUT(1111)/IOUT(0000) also
moved to 1.684 (ss_cold) and 1.761 (ff_hot) against 36/21, because the plain
device and the units no longer track. The variant was dropped.

Standard-VT stealer beside the trim diode
-----------------------------------------

Two nfet_01v8 devices of 3/3.4 were placed in parallel with the trim diode,
which was cut to 23 units of 0.5/20 to keep the gain. They share the diode's
gate and have the higher threshold, so their share of ICOPY grows with
temperature and takes current from the outputs. In single-device sweeps at tt
the share is 13 %, 19 % and 28 % at 0 C, 27 C and 70 C. Runs as above.

=========  ===================  ==============  ====================  ==========
Corner     ppm/C after trim     Trim error      IOUT at 0111          Line
=========  ===================  ==============  ====================  ==========
tt         176                  1.71 %          4.912 nA              0.82 %/V
ss_cold    569                  1.06 %          4.044 nA              0.97 %/V
ff_hot     306                  0.67 %          5.870 nA              0.65 %/V
=========  ===================  ==============  ====================  ==========

The threshold difference between the two device types changes with the
corner, and so does the stolen share (24 % at ss and 15 % at ff at 27 C in
the same sweeps). At ss_cold the output fell by 3.2 % from 27 C to 70 C,
while at ff_hot it still rose by 0.6 %, so the coefficient missed 500 ppm/C at
ss_cold. Other stealer sizes move the miss to another corner. With the full
28-unit diode beside the same stealer, single-device sweeps give 229 and
231 ppm/C at tt and ss but 609 ppm/C at ff. The variant was dropped.

Diode cascode in triode with wide outputs
-----------------------------------------

A short diode (8.75/1.2) into output units of 2/8 cancelled the coefficient,
but the wide units lowered the gate line ICOPY by 85 mV to 120 mV. At ff_hot
ICOPY sat at 128 mV with four diode devices, and the 14/8 diode cascode MCD
had 5 mV across it. The diode's drain then followed ICOPY instead of the
output drains, and the coefficient came to 345, 291 and 434 ppm/C at tt,
ss_cold and ff_hot (tempco bench, runs as above, after trim at 27 C). Removing
MCD made it worse, 710 to 770 ppm/C. MCD was narrowed to 5/8, which holds the
diode drain 30 mV to 70 mV below the output drains at every corner, and the
diode devices were widened from 8.75 um to 9 um to centre IOUT. That circuit
is the trim mirror as built, with 217, 179 and 306 ppm/C in these runs.

Schmitt input with short stacks
-------------------------------

The first cut of the enable's input stage was a six-transistor Schmitt
trigger of single 0.42/4 devices, with 0.42/1 buffers. It was run alone as a
schematic in ngspice (runs not kept) on a 1.2 V and a 1.8 V supply with EN
swept over 50 ms each way, at the locked corners and the crossings. Its
thresholds lay between 0.35 VDD and 0.71 VDD with 0.15 VDD to 0.26 VDD of
hysteresis, but the supply peaked at 12 uA at tt, 1.8 V and 14 uA at ff,
70 C, 1.8 V. Near each threshold the current flows from VDD through the
feedback nfet or pfet and the input devices, which are all in strong
inversion there. Each of the six devices became a stack of four 0.42/15
units, and the buffers became 0.42/4. In the same runs the supply then
peaked at 0.7 uA outside the first millisecond after each switching, and the
thresholds moved by 25 mV or less.

Schmitt stacks that slowed every bench
--------------------------------------

With four-unit stacks every loop bench ran two to four times longer than
before the input stage. The enable bench at ff_hot, 1.8 V took 117 s against
27 s (signoff sim, one job), and a whole `.ci/run` took 41 min and 189
CPU-minutes. Each unit of a stack that is off leaves a node between two
leaking devices, whose voltage Newton's method finds only in about ten
iterations a time step where the rest of the circuit needs four. Neither
gmin, abstol, itl4 nor a shunt conductance changed the count. The stacks
became two 0.42/15 units each. The enable bench then took 37 s, while the
supply during the EN sweep peaks at 0.61 uA instead of 0.30 uA (ff, 0 C,
1.8 V), and the thresholds and hysteresis moved by under 0.01 VDD
(enable_level bench, signoff sim).

Schmitt units longer than the model bins
----------------------------------------

Single 0.42/20 units failed the transient's operating point at ss (singular
matrix at the lower input nfet), and an nfet_01v8 or pfet_01v8 longer than
20 um has no model at all ("Error on line" in the model file). The stacks use
0.42/15 units, which run at every corner.

Output coupling at the EN switching point
-----------------------------------------

The EN level bench first opened its 1 ms window where ENI crosses half the
supply. ENI's edge takes about a microsecond, and the output gates couple its
start into IOUT, so at fs, 0 C, 1.8 V IOUT read -14 pA half a microsecond
before the crossing (a -100 % state error), and at ff, 70 C, 1.8 V it read
+0.8 % with ENI still within 1 % of the supply. The window now opens where
ENI moves 0.1 % of the supply off its rail, which is the start of the edge.
In the same runs the largest error outside the windows fell to 0.12 %.

ENI undefined during the supply ramp
------------------------------------

At sf and ff, 0 C, ENI rose to half of a 0.5 V supply for a few microseconds
of the 10 us ramp, with EN held low, because every device of the input stage
is off at that supply. The EN level bench read it as a second switching and
failed. The loop does not start there (the enable bench's held-off case stays
under 0.03 % of the running current), so the bench reads ENI's switching only
after the 1 ms window that follows the supply ramp.

Model state lingering past its threshold
----------------------------------------

The model's Schmitt input is a state node whose own value moves its
threshold. Run with the 10 us steps of the model bench's other transients,
the state stayed on for 30 us after EN fell through its threshold and IOUT
even rose by 1.4 % before it snapped off, so the model's falling threshold
read 5.5 mV low against the transistors at tt. The EN run now takes steps of
1 us, and the model's tanh softness was cut from 1 mV to 0.1 mV, which
leaves both thresholds within 2 mV of the transistors' (model bench, tt).

Integer widths in the trim mirror's drawing
-------------------------------------------

The first drawing placed MC1, MC1_2 and MCD 0.5 um above their row, and their
drain wiring came within 0.14 um of their gate contacts, four metal1 spacing
errors. Tcl's `$w / 2` is an integer division when the width is written as 1
or 5. The script divides by 2.0.

N-diffusion far from a substrate tap
------------------------------------

The first drawing of the trim mirror tapped the substrate only in its outer
ring, about 180 um across, and signoff's full Magic rules found 252 n-diffusion
regions more than 15 um from a p+ tap (LU.2), which Magic's default check in
the build does not run. A p+ tap strip on local interconnect now runs under
every routing channel, tied to the ring.

A layout fault that also broke DRC
----------------------------------

The first layout fault planted in the trim mirror renamed one of IOUT2's bit
nets in the script's net map. It emptied that net's metal3 spine down to a
single via whose pad lies under the minimum area, so the faulted drawing
failed DRC as well as LVS. The fault now moves the source of IOUT2's fixed
cascode onto IOUT's fixed units, which fails LVS alone.

Generator offsets in the start-up cell
--------------------------------------

The start-up cell shares diffusion between the units of each stack, so every
unit's strip positions had to be exact. The pfet's drain strip lies l + 0.615 um
from its box edge, not l + 0.645 um as first assumed, and the diffusion moves
by 0.19 um (pfet) or 0.31 um (nfet) with the side of the gate contact. Both
were read from a generated device dumped with KLayout before anything was
drawn, and the script's placement holds them. Magic's p+ implant also reaches
0.125 um past the substrate ring, which left the pins inside the outline until
the ring was drawn 0.125 um in from the edge.

Coupled midpoints of two stacks that are off together
-----------------------------------------------------

With two-unit stacks the first drawing of the start-up cell placed the
Schmitt rows as MIP1, MIP2 and MFP above and MFN, MIN2 and MIN1 below. The
shared midpoint strips of MIP1 and MIP2, both off while EN is high, lay side
by side and coupled through 3.4 aF, and so did those of MIN2 and MIN1. With
that cap between two floating nodes, ngspice needed about 26 Newton
iterations a time step after the supply step of the start-up cell bench at
ss, 70 C, and the run had not finished after 30 minutes in `.ci/run`. The
schematic, or the extraction with only those few caps removed, ran in 26 s to
38 s. Each feedback row now sits between the two input rows of its type. The
feedback stack conducts whenever the input stacks beside it are off, so no
two neighbouring midpoints float together, and the same run takes 25 s
(signoff sim, crossed ss_hot).

Notch at the VDD pin strap
--------------------------

The first macro script started the VDD strap on metal3 at x = 0.8 um, inside
the ring, while the via2 pads that tie it to the ring sat at 0.55 um and
1.05 um. The pad at 0.55 um ended 0.05 um short of the strap, and Magic
counted six errors on it (met3.2 spacing, met3.6 area). The
strap now starts at 0.3 um, so it covers both pads, and the macro has no
DRC error.

Clock phase drift of the plain copy
-----------------------------------

The first clock source was a plain copy of the core's PMOS unit, five 1.5/8
pfet_01v8_lvt in series on PG under a 1.5/1 cascode on PCAS. ICLK then
followed the core's current, whose box coefficient from 0 C to 70 C is about
2550 ppm/C, while VREF moves about 3060 ppm/C. The clock phase
t = C VREF / ICLK therefore rose by 3.3 % to 3.7 % over the range, and the
clock_temperature bench read a box coefficient of t of 514 ppm/C at tt,
478 ppm/C at ss_cold and 527 ppm/C at ff_hot, against the 250 ppm/C of the
clock_tempco row. ICLK was 4.96 nA at tt (dc bench), and the line
sensitivity of t was 0.52 %/V, 0.59 %/V and 0.44 %/V. These runs were
`signoff sim signoff/osaline.toml BENCH --corner CORNER` at commit 8b20992,
on the schematic of clock_source with the other cells extracted. The fix is
the compensated copy described below.

Output switch without gate drive at the top of the pin range
------------------------------------------------------------

The plain copy's output switch MSW was an nfet_01v8 of 1/0.5 with its gate
on ENI. At ss, 0 C, 1.2 V a pin at 0.6 V to 0.8 V leaves it 0.4 V to 0.6 V
of gate drive with its source raised above the substrate, so it passes a few
nanoamperes only with its drain pulled up into the cascode. The
iclk_compliance bench read -2.0 % at 0.6 V and 0.11 nA at 0.7 V, an error of
-99.95 % (commit 8b20992, ss_cold). In scratch runs at the same corner a
10/0.15 nfet_01v8 held up to 0.6 V and a 1/0.5 nfet_01v8_lvt up to 0.7 V,
while the cascode alone, with the switch shorted, held within 0.14 % up to
0.8 V. A pfet_01v8 of 1/0.5 (MSWP) now sits in parallel with MSW. Its gate is
driven by an inverter of ENI on VDDC inside the cell, so the cell keeps its
six ports, and it has about 0.85 V of gate drive where MSW gives out. ICLK
now holds within 0.26 % from 0 V to 0.8 V (commit 677a20e, ss_cold). With EN
low for 20 ms and the pin at 0.05 V the pin takes 1.3 pA at ff, 70 C, 1.8 V
and 0.38 pA at fs, 70 C, 1.2 V, both flowing into the cell (scratch run of
the whole circuit with EN falling at 2 ms).

Series count, not a threshold step, in the kit's model
------------------------------------------------------

The compensation was first planned as an output unit whose threshold sits
5 mV to 10 mV above the master's. Before any whole-cell attempt the gain of
candidate stacks was measured against the plain copy on the running loop, in
scratch decks with the extracted cells, each stack under its own 1.5/1
cascode into 0.05 V, at 0, 23, 47 and 70 C and each process at its corner's
supply. The table gives the least-squares slope of the logarithm of that
gain, in ppm/C. The plain copy's t needs about +460 ppm/C to +540 ppm/C.

.. list-table::
   :header-rows: 1

   * - Stack
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 2 x (4 x 1.5/20) in parallel
     - 54
     - 46
     - 61
     - 37
     - 69
   * - 3 x 1.5/20
     - 124
     - 124
     - 122
     - 116
     - 129
   * - 2 x 1.5/20
     - 231
     - 248
     - 213
     - 238
     - 221
   * - 1 x 1.5/20
     - 423
     - 478
     - 369
     - 464
     - 381
   * - 3 x 2.0/20
     - 144
     - 115
     - 169
     - 91
     - 193
   * - 3 x 0.6/20
     - 1074
     - 1484
     - 713
     - 1339
     - 811
   * - 3 x 0.54/20
     - 1216
     - 1073
     - 1235
     - 1528
     - 907

In the model a stack with fewer units in series than the master's five gains
with temperature by much the same amount at every corner, whatever its unit
length from 10 um to 20 um and width from 1.05 um to 2.9 um. Tying each
unit's well to its source added only about 50 ppm/C, so the body effect is
not the cause. A single unit would nearly be enough, but a 1.5/20 unit
carries 9.1 nA in 30 um2, and 20 um is the longest unit the model bins.
Units narrower than 1 um gain far more, but the kit scales its corner
threshold shift by 1/W. In the 0.55 um to 1 um bin this doubles the effect at
ss against ff, and a mix of such units with a two-unit stack left at best
about 200 ppm/C of t at ss_cold and ff_hot. Units of the 0.42 um to 0.55 um
bin keep their effect at tt, ss and ff, though it moves at sf and fs. The
gains of stacks in parallel add by their currents, so mixes were chosen from
these runs, and the whole cell later agreed with its mix within 5 ppm/C.

Compensated clock source
------------------------

The kept clock source (commit 677a20e) has two stacks on PG under the one
1.5/1 cascode. Three 1.6/20 units carry about two thirds of ICLK, and three
0.54/17 units of the narrow bin carry the rest. The stacks hold 123.5 um2
of gate, against 60 um2 for the plain copy. It was the first whole-cell
attempt, and every row held, so no second one was run. The figures come from
`signoff sim signoff/osaline.toml BENCH --corner CORNER` (crossings from
signoff/crossed.toml), schematic of clock_source, other cells extracted,
before any trim.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - t at 0 C and 70 C, us
     - 15.66, 15.68
     - 21.03, 21.14
     - 11.79, 11.79
     - 17.31, 17.43
     - 14.09, 13.99
   * - box coefficient of t, ppm/C
     - 59
     - 94
     - 42
     - 125
     - 104
   * - ICLK at 0 C and 70 C, nA
     - 4.61, 5.70
     - 3.83, 4.73
     - 5.44, 6.74
     - 4.67, 5.75
     - 4.52, 5.64
   * - line sensitivity of t, %/V
     - 0.59
     - 0.68
     - 0.50
     - 0.43
     - 0.81

ICLK is 5.07 nA at tt (dc bench), and it holds within 0.26 % from 0 V to
0.8 V at ss_cold, 1.2 V. With the settling time doubled to 1.2 ms before the
phases, and the 1.8 V plateau lengthened by 1 ms, the coefficient of t moved
by at most 3.5 ppm/C and the line sensitivity of t by at most 0.034 %/V.
The settle bench at ss_cold, the startup bench at tt, the line bench at
ss_cold and the startup_cell bench at ff_hot gave the same rows as with the
plain copy, apart from t90 at ss_cold (0.037 ms against 0.043 ms). Four
fixed-seed mismatch samples at tt gave a coefficient of t of 125 ppm/C to
261 ppm/C (`--samples 4`), so mismatch between the stacks and the master
moves it by more than the compensation's spread over the corners.

ICLK beside the trim mirror's ICOPY track
----------------------------------------

ICLK first ran from the clock source along the bottom of the macro with only
the VSS ring beside it. The extracted macro (`signoff run
signoff/macro.toml` at commit ae0e581) coupled it by 1.4 fF to ICOPY, the
gate line of the trim mirror, whose lowest routing channel lies 1.85 um
above it, and by 0.48 fF to the trim mirror's uf and uf2 lines. The
capacitor's sawtooth of about 0.19 V would then kick the trim diode's gate
at every reset. A VSS guard on metal3 now runs between ICLK and the trim
mirror, tied to the trim mirror's three VSS drops and to the east ring. The
first guard sat 0.6 um above ICLK, where its via pads came 0.25 um from ICLK
and Magic counted eight metal3 spacing errors, so it moved to 0.7 um. ICLK
now couples 0.02 fF to ICOPY and 0.11 fF to uf2 (run at commit 752c31f), and
the macro has no DRC error.
