# osaline

osaline is a resistorless 5 nA current reference for SKY130. It feeds the clock
and bias blocks of an electrostatic vibration-energy-harvesting sensor node and
runs straight from the node's storage capacitor, between 1.2 V and 1.8 V and from
0 C to 70 C. A weak-inversion pair of nfet_01v8_lvt devices sets a PTAT voltage
VREF = phi_t ln(JK), and a self-cascode (SCM) pair converts it to current.
Cascoded pfet_01v8_lvt mirrors close the loop and copy the current to an NMOS
output mirror with a 4-bit trim, which sinks IOUT. A leakage start-up takes the
loop out of its zero-current state and then turns itself off.

```
VDD ──┬───────────────────────────────────────────────────────────────┐
      │ core: cascoded pfet_01v8_lvt bank, master diode on the M3 branch│
      │   I (M3)      N.I (SCM)      J.I (M4)      I (copy)   bias A/B  │
      │   NMOS cascode  M2            M4 diode         │                │
      │   M3 ── VREF ── M1                             │                │
      └───┬─────────┬───────┬──────────────────────────┼────────────────┘
          │ PG      │ G4    └── VREF pin               │ ICOPY, NCAS
   startup: MU leaks from PG, MS senses G4,     trim_mirror: 28-unit diode,
   MI pulls PG low while the loop is off         21 fixed + 1, 2, 4, 8 units,
                                                 cascodes, TRIM switches ── IOUT
VSS ──────────────────────────────────────────────────────────────────────
```

N = 1, J = 2 and K = 10, so VREF is near 77 mV at 27 C. Sizes and the reasons
for them are written beside the devices in the schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | storage capacitor, 1.2 V to 1.8 V |
| VSS | ground | substrate and sources |
| IOUT | output | sinks I (21 + code)/28, 5 nA at code 0111, from a load near 0.9 V |
| VREF | output | PTAT voltage of the SCM for a gate load up to 1 pF |
| TRIM3 to TRIM0 | input | static trim code at VSS or VDD level, TRIM3 the most significant bit |

## Results

Every figure below comes from `signoff run signoff/osaline.toml` on the schematic
netlists of core, startup and trim_mirror with estimated wire loads. The core is
not drawn yet, so no figure comes from an extracted layout. Corners are tt
(1.5 V, 27 C), ss_cold (1.2 V, 0 C) and ff_hot (1.8 V, 70 C). Figures are taken
before trim at code 0111 unless the row says after trim.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| IOUT, before trim | 4.75 nA to 5.25 nA | 4.970 nA | tt |
| line sensitivity, before trim | 2 %/V at most | 0.97 %/V | ss_cold |
| line sensitivity at code 1111 | 2 %/V at most | 0.99 %/V | ss_cold |
| start-up of 20 mismatch samples | all | 20 of 20 | ss_cold |
| samples within 25 % of the mismatch-free IOUT, before trim | 19 of 20 | 20 of 20 (sigma/mean 6.2 %) | ss_cold |
| samples within 5 % of 5 nA at their best code, after trim | 19 of 20 | 20 of 20 (worst 1.6 %) | tt |
| distance from 5 nA at the best code, after trim | 5 % at most | 1.23 % | ff_hot |
| t90 after a 10 us ramp | 5 ms at most | 0.116 ms | ss_cold, 1.2 V |
| ripple over the last millisecond | 1 % at most | 7e-7 % | ss_cold, 1.2 V |
| supply power at 1.8 V | 90 nW at most | 55.9 nW | tt |
| model against transistors | 3 % at most | no model yet | pending |
| temperature coefficient, after trim (stretch) | 500 ppm/C at most | 2631 ppm/C, unmet | ss_cold |
| VREF against phi_t ln(JK) | within 3 % | +1.35 % | ss_cold |
| IOUT(1111)/IOUT(0000) | 36/21 within 3 % | 1.712 | ff_hot |
| start-up injector current once off | 20 pA at most | 5.1 pA | ff_hot |
| start-up supply current | 0.5 nA at most | 0.0075 nA | ff_hot |
| start-up after a 100 ms ramp, a collapse to 0.4 V, from the rail state and from rest | all start | all start | every corner |

What is not met or not built stands in `signoff/pending`, which `make test`
prints.

## Use

```
make        # netlists, then the dc bench at tt: IOUT, VREF and supply power
make test   # tcltest suite, then signoff run on every configuration in signoff/
```

The project needs the `signoff` command of this machine, ngspice, xschem, tclsh
and the sky130A kit under `PDK_ROOT`. `signoff run` ends with its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

`.ci/run` installs the system packages it needs and runs `make test`. Its last
line counts the project's own tests as `N passed, N failed`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: core, startup, trim_mirror |
| spice/ | osaline.spice, the top level |
| benches/ | ngspice decks, one bench a file |
| scripts/ | Tcl measurements that turn simulator output into figures |
| signoff/ | osaline.toml, the locked osaline.limits.toml, pending |
| tests/ | tcltest files, tests/faults/ with the planted faults |
| doc/ | design_review.rst, failures.rst |
