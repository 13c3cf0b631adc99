# osaline

osaline is a resistorless 5 nA current reference for SKY130. It feeds the clock
and bias blocks of an electrostatic vibration-energy-harvesting sensor node and
runs straight from the node's storage capacitor, between 1.2 V and 1.8 V and from
0 C to 70 C. A weak-inversion pair of nfet_01v8_lvt devices sets a PTAT voltage
VREF = phi_t ln(JK), and a self-cascode (SCM) pair converts it to current.
Cascoded pfet_01v8_lvt mirrors close the loop and copy the current to an NMOS
output mirror with a 4-bit trim, which sinks IOUT and a second, equal current
IOUT2. The mirror's diode is short and its output devices long and wide, so its
gain falls with temperature and cancels the core's rise as T^0.78. A clock
source on the same gate lines sources ICLK, about 5 nA and untrimmed, into the
capacitor of the node's relaxation clock. Its gain rises with temperature, so
ICLK follows VREF and the clock phase C VREF / ICLK stays flat. A leakage
start-up takes the loop out of its zero-current state and then turns itself
off. EN reaches the circuit only through a Schmitt-trigger input stage, whose
rail-level outputs ENI and ENB drive every enable device. EN low opens the
core's supply and the three outputs and leaves the injector armed, so osaline
draws a few picoamperes and restarts within microseconds. All four cells are
drawn in Magic and placed into one macro with a LEF abstract, and every bench
simulates their extractions.

```
VDD ──┬────────────────────────────────────────────────────────────────────┐
      │ startup: Schmitt input EN -> ENI, ENB; MHD switches VDDC from ENB, │
      │ MU leaks from PCAS, MS senses G4, MI pulls PG low while the loop   │
      │ is off, MHP/MHX/MIE/MUE hold it off while ENI is low               │
      └──┬── VDDC ─────────────────────────────────────────────────────────┘
         │ core: cascoded pfet_01v8_lvt bank, master diode on the M3 branch
         │   I (M3)      N.I (SCM)      J.I (M4)      I (copy)   bias A/B
         │   NMOS cascode  M2            M4 diode         │
         │   M3 ── VREF ── M1                             │ ICOPY, NCAS
         ├── PG, PCAS, G4 to startup, VREF pin   trim_mirror: 4 x 9/1.2 diode,
         │                                       per output 21 fixed + 1, 2, 4, 8
         │                                       units of 2 x 2/8, cascodes, TRIM
         │                                       switches, ENI gate ── IOUT, IOUT2
         └── PG, PCAS, VDDC, ENI   clock_source: 3 x 1.6/20 and 3 x 0.54/17 on PG,
                                   one 1.5/1 cascode on PCAS, MSW and MSWP
                                   on ENI ── ICLK
VSS ──────────────────────────────────────────────────────────────────────────
```

N = 1, J = 2 and K = 10, so VREF is near 78 mV at 27 C. Sizes and the reasons
for them are written beside the devices in the schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | storage capacitor, 1.2 V to 1.8 V |
| VSS | ground | substrate and sources |
| IOUT | output | sinks I (21 + code)/28, 5 nA at code 0111, from a load near 0.9 V |
| VREF | output | PTAT voltage of the SCM for a gate load up to 1 pF |
| TRIM3 to TRIM0 | input | static trim code at VSS or VDD level, TRIM3 the most significant bit |
| IOUT2 | output | a second sink with the same code and current as IOUT |
| EN | input | enable, active high, into a Schmitt trigger that switches near 0.65 VDD rising and 0.43 VDD falling at tt, read as low below 0.35 VDD and as high above 0.71 VDD at every corner and crossing; tied to VDD, osaline runs as it does without the pin |
| ICLK | output | sources about 5 nA, untrimmed, into the clock's capacitor on VSS, with the pin between 0 V and 0.8 V |

The subcircuit is `.subckt osaline VDD VSS IOUT VREF TRIM3 TRIM2 TRIM1 TRIM0
IOUT2 EN ICLK`. verilog/osaline.sv declares the same eleven ports, in the same
order, as an empty module for a digital top level.

## Results

Every figure in this table comes from `signoff run signoff/osaline.toml` at
commit ae0e581, in a working tree with nothing uncommitted, which simulates
all four cells as extracted by Magic (capacitance only): the core, the
start-up cell with its Schmitt input stage, the trim mirror and the clock
source. All seven configurations in signoff/ ended in SIGNOFF PASS at that
commit, with nothing pending. Corners are tt (1.5 V, 27 C), ss_cold (1.2 V,
0 C) and ff_hot (1.8 V, 70 C). Figures are taken before trim at code 0111,
with EN tied to VDD through 10 kOhm, IOUT2 loaded like IOUT and ICLK sourcing
into 0.05 V through 10 kOhm, unless the row says otherwise. ICLK has no trim.
The column "Before" gives the figure of the same row in `.ci/run` on a clean
clone of commit 20fce0f, on the three extracted cells without the clock
source, and "new" marks the rows that came with ICLK.

| Row | Limit | Worst figure | Where | Before |
|---|---|---|---|---|
| IOUT, before trim | 4.75 nA to 5.25 nA | 5.050 nA | tt | 5.050 nA |
| line sensitivity, before trim | 2 %/V at most | 0.96 %/V | ss_cold | 0.96 %/V |
| line sensitivity at code 1111 | 2 %/V at most | 0.98 %/V | ss_cold | 0.98 %/V |
| line sensitivity of IOUT2 | 2 %/V at most | 0.96 %/V | ss_cold | 0.96 %/V |
| start-up of 20 mismatch samples | all | 20 of 20 | ss_cold | 20 of 20 |
| samples within 25 % of the mismatch-free IOUT, before trim | 19 of 20 | 20 of 20 (-13.1 % to +15.5 %, sigma/mean 8.6 %) | ss_cold | 20 of 20 (-13.1 % to +15.5 %, sigma/mean 8.6 %) |
| samples within 5 % of 5 nA at their best code, after trim | 19 of 20 | 20 of 20 (worst 2.0 %) | tt | 20 of 20 (worst 2.0 %) |
| distance from 5 nA at the best code, after trim | 5 % at most | 1.36 % | ff_hot | 1.36 % |
| t90 after a 10 us ramp | 5 ms at most | 0.037 ms | ss_cold, 1.2 V | 0.052 ms |
| ripple over the last millisecond | 1 % at most | 2.3e-6 % | ss_cold, 1.8 V | 1.7e-6 % |
| supply power at 1.8 V | 90 nW at most | 65.2 nW, with ICLK into the running timing element | tt | 56.0 nW, without ICLK |
| model against transistors, 1.2 V to 1.8 V | 3 % at most | 0.020 % | tt | 0.022 % (ss_cold) |
| temperature coefficient, after trim at 27 C (stretch) | 500 ppm/C at most | 303 ppm/C (218 at tt, 183 at ss_cold) | ff_hot | 303 ppm/C |
| model against transistors at 35 C, exponent fitted at 0 C and 70 C | 3 % at most | 1.77 % | ff_hot | 1.77 % |
| line slope fitted by the model bench | 2 %/V at most | 0.95 %/V | ss_cold | 0.95 %/V |
| model noise density at 1 Hz and 1 kHz against the transistors' | 20 % at most | 7.4 % | ss_cold | 6.8 % |
| VREF against phi_t ln(JK) | within 3 % | +1.36 % | ss_cold | +1.36 % |
| IOUT(1111)/IOUT(0000) | 36/21 within 3 % | 1.7216 | ss_cold | 1.7215 |
| IOUT2/IOUT at codes 0000, 0111 and 1111, no mismatch | within 2 % | 0.0026 % | ss_cold | 0.0026 % |
| IOUT2/IOUT at those codes, each of 20 mismatch samples | within 5 % | 2.04 % (sample 17) | tt | 2.04 % (sample 17) |
| VDD current 20 ms after EN falls | 0.1 nA at most | 0.0078 nA | ff_hot, 1.8 V | 0.0078 nA |
| IOUT and IOUT2 20 ms after EN falls | 10 pA at most | 1.71 pA | ff_hot, 1.8 V | 1.71 pA |
| t90 after EN rises, after 1 ms and after 100 ms of EN low | 5 ms at most | 0.0081 ms and 0.0161 ms | ss_cold, 1.2 V | 0.0081 ms and 0.0175 ms |
| IOUT after EN rises, against EN tied high | within 1 % | -0.0006 % | ss_cold, 1.2 V | 0.0005 % |
| restarts in ten EN cycles of 1 ms low and 4 ms high | ten | ten | every corner and supply | ten |
| EN held low through a 10 us and a 100 ms ramp, then raised | stays off, then starts | 0.030 % of the running IOUT, then t90 of 0.020 ms | ff_hot, 1.8 V and ss_cold, 1.2 V | 0.030 % and 0.022 ms |
| EN raised over 10 ms | within 1 % | -2.0e-5 % | ss_cold, 1.8 V | -2.0e-5 % |
| whole supply current while EN sweeps between the rails, outside 1 ms after each switching point | 1 uA at most | 0.50 uA | ff_hot, 1.8 V | 0.50 uA |
| IOUT and IOUT2 during that sweep, against their running values | within 1 % or 10 pA | 0.086 % (IOUT and IOUT2) | tt, 1.8 V | 0.078 % (IOUT) and 0.062 % (IOUT2) |
| hysteresis of the EN input | 0.1 VDD at least | 0.168 VDD | ff_hot, 1.2 V | 0.166 VDD |
| EN thresholds | 0.2 VDD to 0.8 VDD | rising 0.631 to 0.666 VDD, falling 0.379 to 0.498 VDD | every corner | rising 0.629 to 0.665 VDD, falling 0.377 to 0.498 VDD |
| current that the start-up cell draws from PG, at its ports | 20 pA at most | 1.71 pA | ff_hot | 1.71 pA |
| change of that current from 1.2 V to 1.8 V | 2.5 pA at most | 0.18 pA | ff_hot | 0.18 pA |
| start-up cell supply current, at its ports | 0.5 nA at most | 0.016 nA | ff_hot | 0.016 nA |
| current the start-up cell pulls from PG at rest | 1 nA at least | 7079 nA | ss_cold | 7079 nA |
| peak of the VDD current above its mean over the second half of 20 ms | 20 pA at most | 0.01 pA | ss_cold | 0.01 pA (tt and ss_cold) |
| start-up after a 100 ms ramp, a collapse to 0.4 V, from the rail state and from rest | all start | all start | every corner | all start |
| ICLK into 0.05 V at 1.5 V, untrimmed | 4.5 nA to 5.5 nA | 5.075 nA | tt | new |
| ICLK with its pin from 0 V to 0.8 V, against its value at 0.05 V | within 1 % | -0.26 % (at 0.8 V) | ss_cold, 1.2 V | new |
| box coefficient of the clock phase t = C VREF / ICLK, 0 C to 70 C | 250 ppm/C at most | 94 ppm/C (59 at tt, 43 at ff_hot) | ss_cold | new |
| line sensitivity of t, 1.2 V to 1.8 V | 2 %/V at most | 0.68 %/V | ss_cold | new |
| ICLK 20 ms after EN falls | 10 pA at most | -1.58 pA (into the pin) | ff_hot, 1.2 V | new |
| t90 of ICLK after EN rises, after 1 ms and after 100 ms of EN low | 5 ms at most | 0.0028 ms and 0.0048 ms | ss_cold, 1.2 V | new |
| samples within 25 % of the mismatch-free ICLK | 19 of 20 | 20 of 20 (-12.3 % to +13.8 %, sigma/mean 8.3 %) | ss_cold | new |
| ICLK of the clock source alone, its ports on sources at the loop's running voltages | 3.69 nA to 7.0 nA | 3.86 nA (6.81 nA at ff_hot) | ss_cold | new |
| model against transistors on ICLK, 1.2 V to 1.8 V | 3 % at most | 0.012 % | ss_cold | new |

With the clock source in place, these figures moved by more than their
rounding:

- The supply power rose from 56.0 nW to 65.2 nW, because the power bench now
  loads ICLK with the running timing element. ICLK draws 5.09 nA and 9.15 nW
  of it (14.0 %), and the rest is 56.0 nW, as before.
- The start-up after a 10 us ramp changed. At ss_cold, 1.2 V, t90 fell from
  0.052 ms to 0.037 ms, and the ripple over the last millisecond at ss_cold,
  1.8 V rose from 1.7e-6 % to 2.3e-6 %. The datasheet gives the new settling
  times and peaks.
- The t90 after 100 ms of EN low fell from 0.0175 ms to 0.0161 ms, and after
  the held-off ramps from 0.022 ms to 0.020 ms, both at ss_cold, 1.2 V.
- The EN thresholds moved by up to 0.002 VDD, and IOUT and IOUT2 during the
  EN sweep now stay within 0.086 %.
- The model's noise against the transistors' moved from 6.8 % to 7.4 %, and
  its largest error against supply from 0.022 % at ss_cold to 0.020 % at tt.
- IOUT(1111)/IOUT(0000) at ss_cold moved from 1.7215 to 1.7216, and IOUT
  after EN rises from 0.0005 % to -0.0006 % of its value with EN tied high.

The other rows read as before to the digits given. The clock source hangs
only gates on PG and PCAS and draws its mismatch last, so the running IOUT,
VREF and the mismatch samples' IOUT are unchanged.

The nine planted faults are each caught. In osaline.toml: one unit of M3
lost in the schematic and the drawing (IOUT 4.55 nA), the bit 3 switch gate
on VSS in the schematic and the drawing (IOUT(1111)/IOUT(0000) of 1.335), the
injector drain open in the schematic and the drawing (no start after the
100 ms ramp at tt), the gate of the NMOS cascode MNC3 tied to VDD in the
schematic and the drawing (a fitted line slope of 11.3 %/V to 16.8 %/V), the
gate of the IOUT output switch's pfet MSP moved from ENB to ENI in the
schematic and the drawing (31.2 pA at IOUT 20 ms after EN falls at ff_hot,
1.8 V), and PG and PCAS exchanged in the clock source's port list, which
hangs both stacks on PCAS and the cascode on PG (ICLK 8.04 nA at tt). In
core.toml a via dropped between the output copy stack and its cascode, in
trim_mirror.toml the source of IOUT2's fixed cascode drawn on IOUT's fixed
units, and in macro.toml the NCAS strap stopping 0.9 um short of the trim
mirror's pin, each found by LVS. `signoff/pending` is empty, and `make test`
prints it.

The datasheet, doc/datasheet.rst, gives the electrical characteristics over
the corners, the curves, the trim procedure, the use of EN, clocking from
ICLK, the integration of the macro and the model.

### EN input

EN reaches the circuit only through the Schmitt-trigger input stage in the
start-up cell. Its thresholds and hysteresis, from the EN level bench in the
same run (EN swept from VSS to VDD and back over 50 ms each way, code 1111),
are these, as fractions of VDD, with the crossings of `signoff run
signoff/crossed.toml` after them:

| Corner | VDD | Rising | Falling | Hysteresis | Supply peak |
|---|---|---|---|---|---|
| tt | 1.2 V | 0.661 (0.794 V) | 0.464 (0.557 V) | 0.197 | 0.091 uA |
| tt | 1.8 V | 0.636 (1.145 V) | 0.402 (0.724 V) | 0.234 | 0.477 uA |
| ss_cold | 1.2 V | 0.652 (0.783 V) | 0.414 (0.497 V) | 0.238 | 0.060 uA |
| ss_cold | 1.8 V | 0.636 (1.144 V) | 0.379 (0.682 V) | 0.257 | 0.420 uA |
| ff_hot | 1.2 V | 0.666 (0.799 V) | 0.498 (0.597 V) | 0.168 | 0.124 uA |
| ff_hot | 1.8 V | 0.631 (1.136 V) | 0.422 (0.760 V) | 0.209 | 0.500 uA |
| crossings | 1.2 V | 0.621 to 0.699 | 0.383 to 0.540 | 0.155 to 0.240 | 0.066 to 0.124 uA |
| crossings | 1.8 V | 0.614 to 0.656 | 0.355 to 0.447 | 0.200 to 0.262 | 0.360 to 0.611 uA |

The lowest falling threshold is at sf, 0 C, 1.8 V, the highest rising one at
fs, 0 C, 1.2 V, and the smallest hysteresis at fs, 70 C, 1.2 V. The supply
peak includes the running loop's own current.

### Crossed corners

`signoff run signoff/crossed.toml` at commit ae0e581 runs the line, settle,
startup, start-up cell, enable, EN level and clock line benches on the four
extracted cells at sf and fs at 0 C and 70 C, ss at 70 C, and ff at 0 C and
at 70 C with a 1.2 V start, each with the opposite res and cap corner. Every
row holds. The worst figures are 1.09 %/V of line sensitivity (sf, 0 C),
3.2 pA drawn from PG by the start-up cell and 0.38 pA of change of that
current (sf, 70 C), +2.4 % of VREF against phi_t ln(JK) (ff, 0 C), 0.032 ms
of t90 (sf, 0 C), a lowest running current of 4.52 nA (ss, 70 C), 0.0083 nA
of VDD current (ss, 70 C, 1.8 V) and 3.1 pA at IOUT (sf, 70 C, 1.8 V) 20 ms
after EN falls, 0.017 ms of t90 after 100 ms of EN low (sf, 0 C, 1.2 V),
0.61 uA of supply while EN sweeps (ff, 0 C, 1.8 V), and 0.10 % of IOUT error
in that sweep (sf, 0 C, 1.2 V). Before, in the run at 20fce0f, they were
1.09 %/V, 3.2 pA, 0.38 pA, +2.4 %, 0.039 ms, 4.52 nA, 0.0083 nA, 3.1 pA,
0.019 ms, 0.61 uA and 0.058 % (sf, 70 C, 1.2 V). The new rows give 0.81 %/V
of line sensitivity of the clock phase (sf, 0 C), -1.58 pA of ICLK 20 ms
after EN falls (ff, 70 C, 1.2 V), and a t90 of ICLK of 0.0032 ms after 1 ms
and 0.0055 ms after 100 ms of EN low (ss, 70 C, 1.2 V).

### Mismatch

`make sweep` ran 300 fixed-seed mismatch samples of the whole circuit on the
three extracted cells at commit 20fce0f, before the clock source, and
doc/sweep.rst records them with the commands and the CPU time. At ss, 1.2 V,
0 C all 300 samples start, the spread of IOUT before trim is 6.6 %
(sigma/mean) and every sample lies within 25 % of the mismatch-free 4.52 nA
(the worst at -18.1 %). Every sample trims to within 5 % of 5 nA at tt, 27 C
(the worst at -2.0 %) and at ss, 0 C (the worst at -4.8 %, at code 1111).
Before, on the schematic start-up and trim mirror at commit 2cc7f5d, the
figures were 6.8 %, -18.1 %, -2.0 % and -4.7 %. The clock source draws its
mismatch after the other cells, and the 20 samples of the run at ae0e581 give
the same IOUT as before.

### Temperature

The core's current follows T to the power 0.78. The trim mirror cancels it:
its diode is four short nfet_01v8_lvt devices of 9/1.2, whose threshold lies
above that of the long 2/8 output devices, so the mirror's gain falls with
temperature. With outputs 2 um wide the gain moves by less than 2 % between
the corners at 27 C, so the untrimmed current stays inside the trim's reach.
After trim at 27 C the box coefficient of IOUT from 0 C to 70 C is 218, 183
and 303 ppm/C at tt, ss_cold and ff_hot (run above). It spreads with
mismatch, because VREF's offset moves the core's law and trim at one
temperature does not correct it. `make sweep_temperature` at commit 20fce0f
gives 231 to 570 ppm/C over the first 20 fixed-seed mismatch samples at tt
(mean 369, 2 of 20 above 500 ppm/C) and 212 to 547 ppm/C at ss_cold (mean
366, 2 of 20 above 500 ppm/C), each trimmed at 27 C, on the three extracted
cells. The stretch row is held at the locked corners without mismatch. The
cancellation rests on the kit's binned models of short and wide devices.

A clock whose period is C VREF/IOUT would slow by about 3000 ppm/C, because
VREF stays PTAT while IOUT is flat. ICLK is meant for the clock instead. Its
box coefficient lies within 80 ppm/C of VREF's, and the clock phase
t = C VREF / ICLK of the timing element moves by 59, 94 and 43 ppm/C at tt,
ss_cold and ff_hot (run above). The datasheet gives the coefficients of t,
ICLK and VREF.

### Layout

All four cells are drawn by Magic Tcl scripts with the kit's device
generator and pass DRC and LVS in their own configurations. `layout/osaline.tcl`
places them into the macro osaline, joins them with straps on metal2 and
metal3, adds a VDD and a VSS ring and labels the eleven pins at the macro's
edge. It writes the macro's GDS and its LEF abstract, lef/osaline.lef.
`signoff run signoff/macro.toml` at commit 752c31f, after `make netlist
layout macro` (run P), extracts the whole macro, straps and rings included,
and finds zero DRC errors, an LVS match of 280 devices and 11 ports, and a
LEF of 11 pins that is true of the layout and equal to the one just built.

| Cell | Size | Area | Wiring capacitance | LVS |
|---|---|---|---|---|
| core | 188 um by 54 um | 10125 um2 | 865 fF | 73 devices, 8 ports |
| startup | 64.4 um by 14.4 um | 928 um2 | 162 fF | 25 devices, 9 ports |
| trim_mirror | 202 um by 102 um | 20569 um2 | 1355 fF | 171 devices, 11 ports |
| clock_source | 87.8 um by 7.0 um | 615 um2 | 131 fF | 11 devices, 6 ports |
| osaline macro | 281 um by 175 um | 49175 um2 | 2830 fF | 280 devices, 11 ports |

The cells' figures come from `signoff run` on core.toml, startup.toml,
trim_mirror.toml and clock_source.toml at commit ae0e581, each drawn cell
alone, and the macro's from run P. The straps and rings add 316 fF to the
2514 fF of the four cells. The macro's line sensitivity at code 0111 is
0.80 %/V at tt, 0.96 %/V at ss_cold and 0.63 %/V at ff_hot before trim
(run P), within 4e-5 %/V of the figures on the four cells extracted alone in
the results above. The pictures are made from the built GDS by `make plots`.

![osaline macro](doc/plots/osaline_layout.png)

The trim mirror fills the lower part of the macro. The core sits above it,
and the start-up cell beside the core's west end, with its G4, PG and PCAS
pins facing the west end of the core's routing channel. G4 runs straight into
its track, and PG and PCAS step down to theirs in the gap between the two
cells. ICOPY leaves the same channel end and drops straight onto the trim
mirror's ICOPY pin. NCAS leaves the channel at its east end, beside the
core's VSS riser, and runs under the core to the trim mirror's NCAS pin.
VREF climbs from the top of the SCM array and runs along the top of the
macro to the east edge. VDDC climbs over the start-up cell and comes back
under it to the west side of the core's PMOS ring, because its pin sits
above PG and PCAS on the start-up cell's edge while the ring lies below the
channel. This keeps VDDC off the other gate lines, but it crosses ICOPY once,
and VSS straps run on both sides of ICOPY over that stretch. EN runs only
from the west edge into the input stage. Inside the core's channel the
extensions of PG and PCAS pass under the VREF riser on metal4, and ICOPY
passes over the SG and G4 risers, with no VSS between them.

The clock source fills the south-west corner below the TRIM lines. It is
turned and mirrored, so that its row runs north to south from its VDDC end
at y = 100 um to its ICLK end at y = 12.2 um, between x = 11 um and 18 um.
PG and PCAS branch off their steps in the gap between the start-up cell and
the core, run west below the start-up cell and down the corner's west side
to the cell, side by side between two VSS guards. On the way they cross G4,
ENB, ENI, VDDC and the TRIM lines once each, at right angles, and PCAS
crosses PG once in the gap. VDDC drops from the core's VDDC strap, ENI
continues down past the trim mirror's ENI pin, and the cell's substrate ring
joins the west VSS ring. ICLK runs down to y = 5 um and east along the bottom
of the macro to its pin on the east edge, between the VSS ring and a VSS
guard that keeps its swing off the trim mirror's lowest channel.

| Pin | Side | Layer | Position, um |
|---|---|---|---|
| VDD | west | metal2 | y = 154.375 (153.925 to 154.825), on the VDD ring |
| VSS | west | metal3 | y = 140.875 (140.675 to 141.075) |
| EN | west | metal3 | y = 147.40 (147.20 to 147.60) |
| TRIM3 | west | metal3 | y = 102.40 (102.25 to 102.55) |
| TRIM2 | west | metal3 | y = 103.10 (102.95 to 103.25) |
| TRIM1 | west | metal3 | y = 103.80 (103.65 to 103.95) |
| TRIM0 | west | metal3 | y = 104.50 (104.35 to 104.65) |
| IOUT2 | east | metal3 | y = 97.60 (97.45 to 97.75) |
| IOUT | east | metal3 | y = 98.30 (98.15 to 98.45) |
| VREF | east | metal3 | y = 169.00 (168.85 to 169.15) |
| ICLK | east | metal3 | y = 5.00 (4.85 to 5.15) |

Positions are from the macro's lower-left corner. West pins start at x = 0,
east pins end at x = 281.

![osaline core](doc/plots/core_layout.png)

The core is drawn by `layout/core.tcl` in Magic with the kit's device
generator. The PMOS bank (bottom left) holds the five matched stacks of five
1.5/8 units as a Latin square, so every stack has one unit in each row and
column and its centroid at the centre of the array, with a dummy at each end
of every row, the cascode row above and the two bias stacks to the right. The
PTAT pair (bottom right) places M4 at the centre of M3's ten units in one row,
with a dummy at each end, beside the cascode MNC3. The SCM pair (top) holds the
nine units each of M1 and M2 in a checkerboard of two rows, with the NCAS and
PCAS bias pair below them. Each array sits in its own guard ring, and a
channel of metal3 tracks joins them. `signoff run signoff/core.toml` finds
zero DRC errors, an LVS match, a core of 10125 um2 and 865 fF of extracted
wiring capacitance, and holds the extracted core's VREF within +0.93 % to
+1.20 % of phi_t ln(JK) at the three corners. A planted fault there drops the
via between the output copy stack and its cascode, and LVS finds the open.
The picture is made from the built GDS by `make plots`.

![osaline start-up cell](doc/plots/startup_layout.png)

The start-up cell is drawn by `layout/startup.tcl` in the same way. Its nfets
sit in one substrate ring along the bottom of the cell and its pfets in one
n-well ring above them. The Schmitt stacks run west to east as rows of two
0.42/15 units on shared diffusion, with EN entering on the west edge: MIP1,
MFP and MIP2 above, MIN2, MFN and MIN1 below, so that each feedback row lies
between the two input rows of its type and no two stacks that are off
together lie side by side. The buffers follow, and the injector, the holds
and the sense stack sit at the east end, next to the core. MU and MHD are
turned so that their 10 um strips run along the top of the well, where MHD
joins the VDD strap over the ring and a VDDC strap leads to the east edge.
VDD and EN are on the west edge, VDDC, PCAS, PG and G4 on the east edge, ENI
and ENB on the south edge, and VSS on the substrate ring. `signoff run
signoff/startup.toml` finds zero DRC errors, an LVS match of 25 devices and
9 ports, a cell of 64.4 um by 14.4 um and 162 fF of extracted wiring
capacitance, and holds the PG current of the drawn cell between 0.007 pA and
1.71 pA at the three corners.

![osaline trim mirror](doc/plots/trim_mirror_layout.png)

The trim mirror is drawn by `layout/trim_mirror.tcl` in the same way. Its 144
output devices of 2/8 form one array of eight rows of 18, with a dummy at each
end of every row. The units of IOUT and IOUT2 alternate along each row in ABBA
order, and the two devices of every unit lie point-symmetric about the array's
centre, so every bit group of both outputs has its centroid there. The
diode's four 9/1.2 devices form a row of their own through the middle of the
array. The cascodes, the trim switches and the output gates sit in rows above
it, and each output gate's pfet has its own n-well tapped to its output. A p+
tap ring on VSS surrounds the cell, and tap strips under the routing channels
keep every n-diffusion within 15 um of a tap. `signoff run
signoff/trim_mirror.toml` finds zero DRC errors, an LVS match of 171 devices,
a cell of 20569 um2 and 1355 fF of extracted wiring capacitance. With the
schematic core and start-up around it and no mismatch, the extracted cell
holds IOUT2/IOUT within 0.0026 % of 1 at codes 0000, 0111 and 1111 at the
three corners. A planted fault there puts the source of IOUT2's fixed cascode
on IOUT's fixed units, and LVS finds it.

![osaline clock source](doc/plots/clock_source_layout.png)

The clock source is drawn by `layout/clock_source.tcl` in the same way. Its
two stacks lie in one n-well as two rows, the three 1.6/20 units above the
three 0.54/17 units, with PG along both rows' gate contacts and PCAS under
them. Each row lies between dummies as wide as its units but 4 um long, so
that the cell fits the macro's corner while each end unit still sees a poly
edge at the row's pitch. The cascode, MSWP and the inverter's pfet MIP sit at
the east end of the well, and MSW and MIN in a substrate ring of their own
beyond it. PG and PCAS enter at the west end of the north edge, VDDC and ENI
on the south edge, and ICLK leaves at the east end. `signoff run
signoff/clock_source.toml` finds zero DRC errors, an LVS match of 11 devices
and 6 ports, a cell of 87.8 um by 7.0 um and 131 fF of extracted wiring
capacitance. With its ports on sources at the running voltages of the
schematic core, start-up and trim mirror at 1.2 V and 1.8 V, the drawn cell
sources 3.86 nA to 6.81 nA into 0.05 V at the three corners.

## Use

```
make            # netlists, layout, then the dc bench at tt: IOUT, ICLK, VREF and supply power
make test       # tcltest suite, then signoff run on every configuration in signoff/
make unit       # the tcltest suite alone
make layout     # build/layout/core.gds, startup.gds, trim_mirror.gds and clock_source.gds from the scripts in layout/
make macro      # build/layout/osaline.gds and osaline.lef, and the macro's extraction in build/extracted/
make branches   # branch currents inside the core, from the schematic at each locked corner
make model      # build/model/osaline.osdi, the Verilog-A model compiled with OpenVAF
make characterise  # supply, compliance, temperature, VREF load and noise benches at each corner
make sweep      # 300 mismatch samples, written to doc/sweep.rst
make sweep_temperature  # temperature coefficient of 20 mismatch samples at tt and ss_cold, into doc/sweep.rst
make plots      # doc/plots/*.png, the datasheet's curves and the pictures of the cells and the macro (needs make sweep first)
```

The project needs the `signoff` command of this machine, ngspice, xschem,
Magic, Netgen, OpenVAF, tclsh, Icarus Verilog (iverilog, which parses the
integration view in the tests) and the sky130A kit under `PDK_ROOT`, and gnuplot
(Debian's gnuplot-nox) for `make plots`. `signoff run` ends with its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

`.ci/run` installs the system packages it needs and runs `make test`. Its last
line counts the project's own tests as `N passed, N failed`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (core, startup, trim_mirror, clock_source) and osaline.sym, the top level's symbol |
| spice/ | osaline.spice, the top level |
| layout/ | core.tcl, startup.tcl, trim_mirror.tcl and clock_source.tcl, the Magic scripts that draw the four cells, osaline.tcl, which places them into the macro, and draw.tcl, the drawing procedures they share |
| lef/ | osaline.lef, the macro's abstract as written by layout/osaline.tcl |
| verilog/ | osaline.sv, the macro's integration view, an empty module with its eleven ports |
| model/ | osaline.va, the Verilog-A model, and fit.tcl, the model bench that fits and compares it |
| benches/ | ngspice decks, one bench a file, timing_element.spi with the clock's capacitor and reset switch, and benches/model/ with the model bench's deck templates |
| scripts/ | Tcl measurements that turn simulator output into figures, the check of the integration view against the LEF, the sweep, the plots and the layout picture |
| signoff/ | osaline.toml, the locked osaline.limits.toml, core.toml, startup.toml, trim_mirror.toml, clock_source.toml, macro.toml, crossed.toml, pending |
| tests/ | tcltest files, tests/cases/ with their tables, tests/faults/ with the planted faults |
| doc/ | datasheet.rst, design_review.rst, failures.rst, sweep.rst, plots/ |
