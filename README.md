# osaline

osaline is a resistorless 5 nA current reference for SKY130. It feeds the clock
and bias blocks of an electrostatic vibration-energy-harvesting sensor node and
runs straight from the node's storage capacitor, between 1.2 V and 1.8 V and from
0 C to 70 C. A weak-inversion pair of nfet_01v8_lvt devices sets a PTAT voltage
VREF = phi_t ln(JK), and a self-cascode (SCM) pair converts it to current.
Cascoded pfet_01v8_lvt mirrors close the loop and copy the current to an NMOS
output mirror with a 4-bit trim, which sinks IOUT and a second, equal current
IOUT2. The mirror's diode is short and its output devices long and wide, so its
gain falls with temperature and cancels the core's rise as T^0.78. A leakage
start-up takes the loop out of its zero-current state and then turns itself
off. EN low opens the core's supply and both outputs and leaves the injector
armed, so osaline draws a few picoamperes and restarts within microseconds.

```
VDD ──┬──────────────────────────────────────────────────────────────────┐
      │ startup: MHD switches VDDC from ENB, MU leaks from PCAS, MS senses │
      │ G4, MI pulls PG low while the loop is off, MHP/MHX/MIE/MUE for EN  │
      └──┬── VDDC ─────────────────────────────────────────────────────────┘
         │ core: cascoded pfet_01v8_lvt bank, master diode on the M3 branch
         │   I (M3)      N.I (SCM)      J.I (M4)      I (copy)   bias A/B
         │   NMOS cascode  M2            M4 diode         │
         │   M3 ── VREF ── M1                             │ ICOPY, NCAS
         └── PG, PCAS, G4 to startup, VREF pin    trim_mirror: 4 x 9/1.2 diode,
                                                 per output 21 fixed + 1, 2, 4, 8
                                                 units of 2 x 2/8, cascodes, TRIM
                                                 switches, EN gate ── IOUT, IOUT2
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
| EN | input | enable at VSS or VDD level, active high; tied to VDD, osaline runs as it does without the pin |

The subcircuit is `.subckt osaline VDD VSS IOUT VREF TRIM3 TRIM2 TRIM1 TRIM0
IOUT2 EN`.

## Results

Every figure in this table comes from `signoff run signoff/osaline.toml` in
`.ci/run` on a clean clone of commit 17c98af, which simulates the extracted
core (capacitance only) with the schematic netlists of startup and trim_mirror
and their estimated wire loads. All three configurations ended in SIGNOFF PASS
there, and the whole `.ci/run` took 4 min 22 s on 8 cores and 25 CPU-minutes. Corners are tt (1.5 V,
27 C), ss_cold (1.2 V, 0 C) and ff_hot (1.8 V, 70 C). Figures are taken before
trim at code 0111 unless the row says after trim.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| IOUT, before trim | 4.75 nA to 5.25 nA | 4.976 nA | tt |
| line sensitivity, before trim | 2 %/V at most | 0.97 %/V | ss_cold |
| line sensitivity at code 1111 | 2 %/V at most | 0.99 %/V | ss_cold |
| start-up of 20 mismatch samples | all | 20 of 20 | ss_cold |
| samples within 25 % of the mismatch-free IOUT, before trim | 19 of 20 | 20 of 20 (sigma/mean 8.1 %) | ss_cold |
| samples within 5 % of 5 nA at their best code, after trim | 19 of 20 | 20 of 20 (worst 1.9 %) | tt |
| distance from 5 nA at the best code, after trim | 5 % at most | 1.19 % | ff_hot |
| t90 after a 10 us ramp | 5 ms at most | 0.123 ms | ss_cold, 1.2 V |
| ripple over the last millisecond | 1 % at most | 8e-7 % | tt, 1.2 V |
| supply power at 1.8 V | 90 nW at most | 56.0 nW | tt |
| model against transistors, 1.2 V to 1.8 V | 3 % at most | 0.026 % | ss_cold |
| model against transistors at 35 C, exponent fitted at 0 C and 70 C | 3 % at most | 0.50 % | ff_hot |
| line slope fitted by the model bench | 2 %/V at most | 0.96 %/V | ss_cold |
| temperature coefficient, after trim (stretch) | 500 ppm/C at most | 2629 ppm/C, unmet | ss_cold |
| VREF against phi_t ln(JK) | within 3 % | +1.36 % | ss_cold |
| IOUT(1111)/IOUT(0000) | 36/21 within 3 % | 1.712 | ff_hot |
| current that the start-up draws from PG once off | 20 pA at most | 3.2 pA | ff_hot |
| change of that current from 1.2 V to 1.8 V | 2.5 pA at most | 0.78 pA | ff_hot |
| start-up supply current | 0.5 nA at most | 0.0059 nA | ff_hot |
| start-up after a 100 ms ramp, a collapse to 0.4 V, from the rail state and from rest | all start | all start | every corner |

The four planted faults each fail their row: one unit of M3 lost in the
schematic and the drawing, the bit 3 switch gate on VSS, the injector drain
open, and the gate of the NMOS cascode MNC3 tied to VDD in the schematic and
the drawing, which raises the model's fitted line slope to 11 %/V or more.
Only the stretch row on the temperature coefficient is unmet, and it stands
in `signoff/pending`, which `make test` prints.

The datasheet, doc/datasheet.rst, gives the electrical characteristics over
the corners, the curves, the trim procedure and the use of the model.

### Crossed corners

`signoff run signoff/crossed.toml` runs the line, settle and startup benches on
the extracted core at sf and fs at 0 C and 70 C, ss at 70 C, and ff at 0 C and
at 70 C with a 1.2 V start, each with the opposite res and cap corner. Every
row holds. The worst figures are 1.09 %/V of line sensitivity (sf, 0 C),
4.5 pA drawn from PG once off (sf, 70 C, 1.8 V), 0.98 pA of change of that
current (sf, 70 C), +2.4 % of VREF against phi_t ln(JK) (ff, 0 C), 0.033 ms
of t90 (sf, 0 C) and a lowest running current of 4.59 nA (fs, 0 C).

### Mismatch

`make sweep` ran 300 fixed-seed mismatch samples of the whole circuit on the
extracted core, and doc/sweep.rst records them with the commands, the commit
and the CPU time. At ss, 1.2 V, 0 C all 300 samples start, the spread of IOUT
before trim is 6.1 % (sigma/mean) and every sample lies within 25 % of the
mismatch-free 4.03 nA (the worst at -16.7 %). At tt, 27 C every sample trims to
within 5 % of 5 nA (the worst at +2.0 %). At ss, 0 C only 271 of 300 samples
(90.3 %) do, because the mismatch-free current there is 4.03 nA and the lowest
samples lie below the 3.69 nA that code 1111 lifts to 4.75 nA. The
specification's trim row is taken at typical, 27 C, where it holds.

### Layout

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

## Use

```
make            # netlists, layout, then the dc bench at tt: IOUT, VREF and supply power
make test       # tcltest suite, then signoff run on every configuration in signoff/
make layout     # build/layout/core.gds from layout/core.tcl
make branches   # branch currents inside the core, from the schematic at each locked corner
make model      # build/model/osaline.osdi, the Verilog-A model compiled with OpenVAF
make characterise  # supply, compliance, temperature, VREF load and noise benches at each corner
make sweep      # 300 mismatch samples, written to doc/sweep.rst (about 25 minutes on 8 cores)
make plots      # doc/plots/*.png, the datasheet's curves and the layout picture (needs make sweep first)
```

The project needs the `signoff` command of this machine, ngspice, xschem,
Magic, Netgen, OpenVAF, tclsh and the sky130A kit under `PDK_ROOT`, and gnuplot
(Debian's gnuplot-nox) for `make plots`. `signoff run` ends with its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

`.ci/run` installs the system packages it needs and runs `make test`. Its last
line counts the project's own tests as `N passed, N failed`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (core, startup, trim_mirror) and osaline.sym, the top level's symbol |
| spice/ | osaline.spice, the top level |
| layout/ | core.tcl, the Magic script that draws the core |
| model/ | osaline.va, the Verilog-A model, and fit.tcl, the model bench that fits and compares it |
| benches/ | ngspice decks, one bench a file, and benches/model/ with the model bench's deck templates |
| scripts/ | Tcl measurements that turn simulator output into figures, the sweep, the plots and the layout picture |
| signoff/ | osaline.toml, the locked osaline.limits.toml, core.toml, crossed.toml, pending |
| tests/ | tcltest files, tests/cases/ with their tables, tests/faults/ with the planted faults |
| doc/ | datasheet.rst, design_review.rst, failures.rst, sweep.rst, plots/ |
