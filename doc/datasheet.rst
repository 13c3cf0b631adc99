osaline
=======

osaline is a resistorless 5 nA current reference for SKY130. It biases the
clock and bias blocks of an energy-harvesting sensor node and runs directly
from the node's storage capacitor, from 1.2 V to 1.8 V and from 0 C to 70 C.
A weak-inversion pair of nfet_01v8_lvt devices sets a PTAT voltage
VREF = phi_t ln(JK), and a self-cascode (SCM) pair converts it to a current.
Cascoded pfet_01v8_lvt mirrors close the loop and copy the current into an
NMOS output mirror with a 4-bit trim, which sinks IOUT and an equal second
current IOUT2. The mirror's diode is a short device and its outputs are long
and wide, so its gain falls with temperature and cancels the core's rise. A
leakage start-up takes the loop out of its zero-current state and then turns
itself off. With EN low the start-up cell opens the core's supply and the
trim mirror opens both outputs.

Only 1.8 V devices are used. The core is drawn in Magic. Every figure below
comes from the capacitance extraction of the core with the schematic netlists
of the start-up and the trim mirror, unless it says otherwise.

Block diagram
-------------

::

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

N = 1, J = 2 and K = 10, so JK = 20 and VREF is near 78 mV at 27 C. IOUT and
IOUT2 are each G I (21 + code)/28, where G is the gain of the trim mirror's
diode against one output unit, near 1.02 at tt, 27 C, so code 0111 gives about I.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - storage capacitor, 1.2 V to 1.8 V
   * - VSS
     - ground
     - substrate and sources
   * - IOUT
     - output
     - sinks I (21 + code)/28, 5 nA at code 0111 at typical
   * - VREF
     - output
     - PTAT voltage of the SCM, for a gate load of up to 1 pF and no DC
       current
   * - TRIM3 to TRIM0
     - input
     - static trim code at VSS or VDD level, TRIM3 the most significant bit
   * - IOUT2
     - output
     - sinks the same current as IOUT, for a second block, from a load near
       0.9 V
   * - EN
     - input
     - enable at VSS or VDD level, active high. Tied to VDD, osaline runs
       as if the pin did not exist

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - supply VDD
     - 1.2
     - 1.8
     - V
   * - temperature
     - 0
     - 70
     - C
   * - IOUT and IOUT2 node voltage, for the current within 1 % of its
       value at 0.9 V
     - 0.20
     - VDD
     - V
   * - capacitance on VREF
     -
     - 1
     - pF
   * - DC current drawn from VREF
     -
     - none
     -
   * - TRIM and EN pin low level, high level
     - VSS
     - VDD
     - V

Runs
----

Every figure below names the run that produced it with one of these labels.
The corners are tt (1.5 V, 27 C), ss_cold (1.2 V, 0 C, high R and C) and
ff_hot (1.8 V, 70 C, low R and C). The crossed corners are sf and fs at 0 C
and 70 C, ss at 70 C and ff at 0 C, each with the opposite R and C corner,
and ff at 70 C started at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Label
     - Command
     - Netlist
   * - S
     - ``signoff run signoff/osaline.toml``, run by ``make test`` in
       ``.ci/run`` on a clean clone of commit 17c98af
     - extracted core, schematic start-up and trim mirror
   * - X
     - ``signoff run signoff/crossed.toml`` in the same ``.ci/run``
     - extracted core, schematic start-up and trim mirror
   * - C
     - ``make characterise``, which runs ``signoff sim signoff/osaline.toml
       BENCH --corner C`` for the supply, compliance, temperature, vref_load
       and noise benches at tt, ss_cold and ff_hot, on the circuit of
       commit 17c98af
     - extracted core, schematic start-up and trim mirror
   * - M
     - ``make sweep`` at commit 6b85dc5, whose circuit is the same,
       300 fixed-seed mismatch samples recorded in the mismatch sweep page
     - extracted core, schematic start-up and trim mirror
   * - L
     - ``signoff run signoff/core.toml`` in the same ``.ci/run``
     - extracted core alone

Electrical characteristics
--------------------------

Figures are taken at code 0111 and before trim unless the row says after
trim. Min and max are the extremes over the three corners, and the crossed
column gives the extreme over the crossed corners where run X measures it.

.. list-table::
   :header-rows: 1
   :widths: 28 22 9 9 9 11 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Crossed
     - Run
   * - IOUT
     - corner's own supply and temperature
     - 4.03
     - 4.98
     - 6.28
     - 4.59 to 6.28
     - S and X, nA
   * - IOUT after trim, distance from 5 nA
     - best code, no mismatch
     - 0.49
     - 0.49
     - 1.19
     -
     - S, %
   * - line sensitivity
     - endpoint slope, 1.2 V to 1.8 V, over the mean
     - 0.64
     - 0.81
     - 0.97
     - 1.09 max
     - S and X, %/V
   * - line sensitivity at code 1111
     - TRIM3 high from the swept supply
     - 0.65
     - 0.82
     - 0.99
     - 1.10 max
     - S and X, %/V
   * - lowest supply for IOUT within 1 % of its 1.2 V value
     - supply stepped down from a running loop, 50 mV steps
     - 0.70
     - 0.75
     - 0.80
     -
     - C, V
   * - output compliance, low end
     - IOUT within 1 % of its value at 0.9 V, 50 mV steps
     -
     - 0.20
     - 0.20
     -
     - C, V
   * - output conductance
     - IOUT node from 0.35 V to VDD
     - 14
     - 16
     - 19
     -
     - C, pA/V
   * - temperature coefficient, after trim
     - box method, 0 C to 70 C, trimmed at 27 C
     - 2534
     - 2560
     - 2620
     -
     - C, ppm/C
   * - VREF
     - corner's own supply and temperature
     - 71.4
     - 78.3
     - 89.4
     -
     - C, mV
   * - VREF against phi_t ln(20)
     - both supply ends
     - +0.8
     -
     - +1.4
     - +0.04 to +2.4
     - S and X, %
   * - IOUT change per 10 pA drawn from VREF
     - DC sink on VREF, 1 pF on VREF
     - +0.17
     - +0.22
     - +0.28
     -
     - C, %
   * - supply current
     - IOUT sinking from 0.9 V, not included
     - 24.7
     - 31.0
     - 39.5
     -
     - S, nA
   * - supply power
     - tt, 1.8 V
     -
     - 56.0
     -
     -
     - S, nW
   * - t90 after a 10 us ramp
     - ramp to 1.2 V
     - 0.012
     - 0.033
     - 0.123
     - 0.033 max
     - S and X, ms
   * - ripple over the last millisecond
     - start-up run, 1.2 V and 1.8 V
     -
     -
     - 8e-7
     -
     - S, %
   * - current drawn by the start-up, once off
     - all current from VDD, PG and PCAS
     - 0.0018
     - 0.0026
     - 0.0059
     - 0.029 max
     - S and X, nA
   * - output noise density at 1 Hz
     - IOUT at 0.9 V
     - 622
     - 686
     - 756
     -
     - C, fA/rtHz
   * - output noise density at 1 kHz
     - IOUT at 0.9 V
     - 113
     - 124
     - 138
     -
     - C, fA/rtHz
   * - output noise, 0.1 Hz to 1 kHz
     - integrated
     - 3.97
     - 4.36
     - 4.80
     -
     - C, pA rms

The output conductance is the slope of IOUT from 0.35 V to VDD, so IOUT rises
by about 0.3 % for each volt on the IOUT node. The line sensitivity is taken
with the IOUT node held at 0.9 V.

The noise figures are estimates. ngspice has no periodic noise analysis and
its devices are silent in transient, so the noise bench first runs a
transient to steady state, uses its node voltages as the operating point and
then runs .noise. The operating point agrees with the transient's IOUT within
1e-5 %. Flicker noise dominates below a corner of about 30 Hz, above which
the density flattens near 125 fA/rtHz at tt (run C).

The supply current comes from the transistor runs of the model bench at each
corner's temperature and 1.5 V (run S).

Trim
----

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Run
   * - IOUT(0000)/IOUT(0111)
     - 21/28 (-25 %)
     - by design
   * - IOUT(1111)/IOUT(0111)
     - 36/28 (+28.6 %)
     - by design
   * - step
     - 1/28 of IOUT(0111), 3.57 %
     - by design
   * - IOUT(1111)/IOUT(0000), against 36/21 = 1.714
     - 1.712
     - S, every corner
   * - untrimmed IOUT that trims to within 5 % of 5 nA
     - 3.69 nA to 7.0 nA
     - by design
   * - best code with no mismatch
     - 0111 at tt, 1011 at ss_cold, 0100 at ff_hot
     - C, each corner at 27 C

Mismatch
--------

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Figure
     - Value
     - Run
   * - samples that start at ss, 1.2 V, 0 C
     - 20 of 20, and 300 of 300
     - S and M
   * - sigma/mean of IOUT before trim at ss, 1.2 V, 0 C
     - 8.1 % (20 samples), 6.1 % (300 samples)
     - S and M
   * - samples within 25 % of the mismatch-free IOUT, before trim
     - 20 of 20, and 300 of 300 (worst -16.7 %)
     - S and M
   * - sigma of VREF at ss, 1.2 V, 0 C
     - 1.34 mV, 1.9 % of the mean 71.5 mV (20 samples)
     - S
   * - samples within 5 % of 5 nA at tt after trim
     - 20 of 20 (worst 1.9 %), and 300 of 300 (worst +2.0 %)
     - S and M
   * - samples within 5 % of 5 nA at ss, 0 C after trim
     - 271 of 300 (worst -13.6 % at code 1111)
     - M

At ss, 0 C the mismatch-free current is 4.03 nA, so a sample more than about
8 % below it can't reach 4.75 nA at code 1111. Parts tested at a slow, cold
corner must be trimmed at 27 C, where the specification's trim limit holds.

Typical performance curves
--------------------------

Every curve is drawn by ``make plots`` (scripts/plots.tcl) from the runs that
its footer names, on the extracted core with the schematic start-up and trim
mirror.

.. figure:: plots/iout_supply.png

   IOUT against supply at each corner, before trim (run C, supply bench).
   The slow, cold corner holds IOUT within 1 % of its 1.2 V value down to
   0.8 V. Below that the cascoded branches run out of headroom.

.. figure:: plots/iout_temperature.png

   IOUT against temperature at each corner, before trim and after trim at
   27 C (run C, temperature bench). IOUT rises by about 20 % from 0 C to
   70 C, as T to the power 0.77 to 0.80 (model fit, run S).

.. figure:: plots/iout_code.png

   IOUT against trim code at each corner, with no mismatch (trim bench, on
   the circuit of run S).

.. figure:: plots/iout_output_voltage.png

   IOUT against the voltage of the IOUT node, before trim (run C, compliance
   bench). IOUT falls by more than 1 % below 0.2 V, where the output
   cascode and its units run out of headroom.

.. figure:: plots/startup.png

   Start-up after a 10 us supply ramp to 1.2 V, before trim (settle bench).
   IOUT reaches 90 % of its final value within 0.123 ms at the slow, cold
   corner (run S).

.. figure:: plots/iout_histogram.png

   IOUT of 300 mismatch samples at ss, 1.2 V, 0 C, before trim (run M).

.. figure:: plots/model.png

   The Verilog-A model against the transistors, IOUT against supply, before
   trim (model bench). The model agrees within 0.03 % from 1.2 V to 1.8 V
   (run S).

.. figure:: plots/core_layout.png

   The core as drawn in Magic, 188 um by 54 um (10125 um2, with 865 fF of
   extracted wiring capacitance, run L). PMOS bank at the bottom left, PTAT
   pair at the bottom right, SCM pair at the top.

Application
-----------

Trim at test
~~~~~~~~~~~~

Trim each part at 27 C and at a supply between 1.2 V and 1.8 V, with IOUT
sinking from about 0.9 V:

1. Set code 0111 and measure IOUT after the reference has run for at least
   1 ms.
2. Compute code = round(28 x 5 nA / IOUT(0111)) - 21 and clip it to 0 to 15.
3. Program the code into TRIM3 to TRIM0 and check that IOUT lies within 5 %
   of 5 nA.

A part within reach then lies within half a step (1.8 %) of 5 nA, plus the
mirror's own error. In run S the 20 mismatch samples at tt trimmed to within
1.9 %.

TRIM pins are static. They are driven at VSS or VDD level, for example from
fuses or a register on the same supply. A pin that sits between the rails
leaves its switch partly on, so IOUT takes an unknown share of that group.

Loading VREF
~~~~~~~~~~~~

VREF is the source node of M3 inside the loop, not a buffered output. It may
drive gates only, up to 1 pF. Every picoampere drawn from it adds to the SCM
current and raises IOUT, by 0.17 % to 0.28 % for each 10 pA (run C,
vref_load bench), so a leaky load or a diode-connected device on VREF is not
allowed. With 1 pF on VREF the ripple of IOUT over the last millisecond of a
10 ms run stays below 1e-6 % at every corner (run C, vref_load bench).

Simulating with the model
~~~~~~~~~~~~~~~~~~~~~~~~~

model/osaline.va is a behavioural model of IOUT against supply, temperature
and code, and of VREF. It reads::

   IOUT = i0 (T/t0)^temp_exponent (1 + line_slope (VDD - 1.5)) (21 + code)/28 h(VDD) c(V(IOUT))

with t0 = 300.15 K, h a logistic in VDD around headroom_knee and c a tanh
of the IOUT node voltage over saturation_voltage. VREF is $vt ln(jk) +
vref_offset, and VDD draws quiescent_current. The parameter defaults are the
fit at tt. The model bench fits the same parameters at every corner from
transistor runs and writes them to model.param in its run folder, for example
build/signoff/osaline/spec/model/ss_cold/model.param after ``make test``.

The fit at each corner, before trim, on the extracted core (run S):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - i0, nA
     - 4.975
     - 4.356
     - 5.655
   * - temp_exponent
     - 0.784
     - 0.803
     - 0.773
   * - line_slope, %/V
     - 0.80
     - 0.96
     - 0.63
   * - largest error, 1.2 V to 1.8 V, %
     - 0.020
     - 0.026
     - 0.013
   * - error at 35 C, %
     - 0.03
     - 0.43
     - 0.50

The error at 35 C checks the temperature law, because the exponent is fitted
from 0 C and 70 C runs of the same process and 35 C is used by neither.

``make model`` compiles the model with OpenVAF into
build/model/osaline.osdi. In ngspice the compiled model is loaded before the
circuit and instantiated with an N element:

::

   .control
   pre_osdi build/model/osaline.osdi
   .endc

   .model osaline_ss osaline i0=4.356e-9 temp_exponent=0.803 line_slope=0.00957
   nref vdd 0 iout vref trim3 trim2 trim1 trim0 osaline_ss

The model holds from 1.2 V to 1.8 V and 0 C to 70 C. Below 1.2 V it follows
the fall of IOUT only roughly, with errors of up to 24 % at 0.5 V at the slow
corner. It has no start-up and no noise, and its code is taken from the TRIM
pins' voltages against VDD/2.

xschem/osaline.sym places osaline in a user's schematic. It netlists an
instance of the osaline subcircuit and includes spice/osaline.spice. The
leaf cells' netlists (build/netlist/core.spice, startup.spice and
trim_mirror.spice, from ``make netlist``) must be included as well for a
transistor-level simulation.

Verification
------------

``make test`` runs the project's tcltest suite and then ``signoff run`` on
signoff/osaline.toml, signoff/crossed.toml and signoff/core.toml. The first
holds every row of the specification at tt, ss_cold and ff_hot on the
extracted core, the second adds the crossed corners and the third checks the
drawing (DRC, LVS and extraction). Four planted faults must each fail their
row: one unit of M3 lost, the bit 3 switch gate on VSS, the injector drain
open and the NMOS cascode gate tied to VDD. The last moves the model's fitted
line slope from under 1 %/V to 11 %/V or more. The temperature coefficient
after trim, about 2600 ppm/C, misses the specification's stretch goal of
500 ppm/C, which would need a compensated reference.
