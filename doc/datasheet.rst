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
itself off. EN enters through a Schmitt-trigger input stage; with EN low the
start-up cell opens the core's supply and the trim mirror opens both outputs.

Only 1.8 V devices are used. All three cells, the core, the start-up and the
trim mirror, are drawn in Magic and placed into one macro with a LEF
abstract. Every figure below comes from the capacitance extraction of all
three cells, unless it says otherwise.

Block diagram
-------------

::

   VDD ──┬──────────────────────────────────────────────────────────────────┐
         │ startup: Schmitt input EN -> ENI, ENB; MHD switches VDDC from ENB, │
         │ MU leaks from PCAS, MS senses G4, MI pulls PG low while the loop   │
         │ is off, MHP/MHX/MIE/MUE hold it off while ENI is low               │
         └──┬── VDDC ─────────────────────────────────────────────────────────┘
            │ core: cascoded pfet_01v8_lvt bank, master diode on the M3 branch
            │   I (M3)      N.I (SCM)      J.I (M4)      I (copy)   bias A/B
            │   NMOS cascode  M2            M4 diode         │
            │   M3 ── VREF ── M1                             │ ICOPY, NCAS
            └── PG, PCAS, G4 to startup, VREF pin    trim_mirror: 4 x 9/1.2 diode,
                                                    per output 21 fixed + 1, 2, 4, 8
                                                    units of 2 x 2/8, cascodes, TRIM
                                                    switches, ENI gate ── IOUT, IOUT2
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
     - enable, active high, into a Schmitt-trigger input stage; low below
       0.35 VDD, high above 0.71 VDD, with 0.15 VDD of hysteresis or more.
       Tied to VDD, osaline runs as if the pin did not exist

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
   * - TRIM pin low level, high level
     - VSS
     - VDD
     - V
   * - EN pin level read as low, at every corner and crossing
     - VSS
     - 0.35 VDD
     - V
   * - EN pin level read as high, at every corner and crossing
     - 0.71 VDD
     - VDD
     - V

Runs
----

Every figure below names the run that produced it with one of these labels.
The corners are tt (1.5 V, 27 C), ss_cold (1.2 V, 0 C, high R and C) and
ff_hot (1.8 V, 70 C, low R and C). The crossed corners are sf and fs at 0 C
and 70 C, ss at 70 C and ff at 0 C, each with the opposite R and C corner,
and ff at 70 C started at 1.2 V. Every bench ties EN to its own VDD node
through 10 kOhm and loads IOUT and IOUT2 alike, unless it drives EN itself.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Label
     - Command
     - Netlist
   * - S
     - ``signoff run signoff/osaline.toml``, run by ``make test`` in
       ``.ci/run`` on a clean clone of commit 20fce0f
     - extracted core, start-up and trim mirror
   * - X
     - ``signoff run signoff/crossed.toml`` in the same ``.ci/run``
     - extracted core, start-up and trim mirror
   * - C
     - ``make characterise``, which runs ``signoff sim signoff/osaline.toml
       BENCH --corner C`` for the supply, compliance, temperature, vref_load
       and noise benches at tt, ss_cold and ff_hot, at commit 20fce0f
     - extracted core, start-up and trim mirror
   * - M
     - ``make sweep`` at commit 20fce0f, 300 fixed-seed mismatch samples
       recorded in the mismatch sweep page
     - extracted core, start-up and trim mirror
   * - T
     - ``make sweep_temperature`` at commit 20fce0f, the temperature bench
       on the first 20 fixed-seed mismatch samples at tt and ss_cold,
       recorded in the same page
     - extracted core, start-up and trim mirror
   * - L
     - ``signoff run signoff/core.toml``, ``signoff/startup.toml`` and
       ``signoff/trim_mirror.toml`` in the same ``.ci/run``
     - each drawn cell alone
   * - P
     - ``make netlist layout macro`` and ``signoff run signoff/macro.toml``
       on a clean clone of commit 46a1e2f
     - extracted macro, the three cells with their straps and rings

Electrical characteristics
--------------------------

Figures are taken at code 0111 and before trim unless the row says after
trim. Min and max are the extremes over the three corners, typ is tt, and
the crossed column gives the extreme over the crossed corners where run X
measures it.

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
     - 4.52
     - 5.05
     - 5.75
     - 4.52 to 5.75
     - S and X, nA
   * - IOUT2/IOUT
     - codes 0000, 0111 and 1111, no mismatch
     - 1.000
     - 1.000
     - 1.000
     -
     - S
   * - IOUT after trim, distance from 5 nA
     - best code, no mismatch
     - 0.02
     - 1.00
     - 1.36
     -
     - S, %
   * - line sensitivity
     - endpoint slope, 1.2 V to 1.8 V, over the mean
     - 0.63
     - 0.80
     - 0.96
     - 1.09 max
     - S and X, %/V
   * - line sensitivity at code 1111
     - TRIM3 high from the swept supply
     - 0.64
     - 0.82
     - 0.98
     - 1.10 max
     - S and X, %/V
   * - line sensitivity of IOUT2
     - as for IOUT
     - 0.63
     - 0.80
     - 0.96
     -
     - S, %/V
   * - lowest supply for IOUT within 1 % of its 1.2 V value
     - supply stepped down from a running loop, 50 mV steps
     - 0.75
     - 0.80
     - 0.85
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
     - 17
     - 18
     - 20
     -
     - C, pA/V
   * - temperature coefficient of IOUT, after trim
     - box method over 0 C, 27 C and 70 C, trimmed at 27 C
     - 183
     - 218
     - 303
     -
     - S, ppm/C
   * - temperature coefficient of IOUT, after trim
     - box method over nine temperatures from 0 C to 70 C
     - 215
     - 240
     - 312
     -
     - C, ppm/C
   * - temperature coefficient of VREF
     - box method over nine temperatures, rising
     - 3051
     - 3070
     - 3093
     -
     - C, ppm/C
   * - temperature coefficient of IOUT/VREF, after trim
     - box method over nine temperatures, falling
     - 2953
     - 3058
     - 3137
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
     - +1.0
     - +1.4
     - +0.03 to +2.4
     - S and X, %
   * - IOUT change per 10 pA drawn from VREF
     - DC sink on VREF, 1 pF on VREF
     - +0.17
     - +0.22
     - +0.28
     -
     - C, %
   * - supply current
     - 1.5 V, IOUT and IOUT2 sinking from 0.9 V, not included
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
     - 0.015
     - 0.025
     - 0.052
     - 0.039 max
     - S and X, ms
   * - t90 after a 10 us ramp
     - ramp to 1.8 V
     - 0.010
     - 0.012
     - 0.013
     -
     - S, ms
   * - settling within 1 % after a 10 us ramp
     - ramp to 1.2 V
     - 0.29
     - 0.31
     - 0.33
     -
     - S, ms
   * - settling within 1 % after a 10 us ramp
     - ramp to 1.8 V
     - 0.28
     - 0.30
     - 0.33
     -
     - S, ms
   * - peak IOUT during the start-up
     - ramp to 1.2 V
     - 34
     - 46
     - 94
     -
     - S, nA
   * - peak IOUT during the start-up
     - ramp to 1.8 V
     - 108
     - 144
     - 250
     -
     - S, nA
   * - ripple over the last millisecond
     - start-up run, 1.2 V and 1.8 V
     -
     -
     - 1.7e-6
     -
     - S, %
   * - current drawn by the start-up cell
     - EN high, all current from VDD, VDDC, PG, PCAS and G4
     - 0.00004
     - 0.0016
     - 0.016
     - 0.063 max
     - S and X, nA
   * - output noise density at 1 Hz
     - IOUT at 0.9 V
     - 721
     - 728
     - 728
     -
     - C, fA/rtHz
   * - output noise density at 1 kHz
     - IOUT at 0.9 V
     - 124.8
     - 126.8
     - 127.2
     -
     - C, fA/rtHz
   * - output noise, 0.1 Hz to 1 kHz
     - integrated
     - 4.54
     - 4.57
     - 4.57
     -
     - C, pA rms

The output conductance is the slope of IOUT from 0.35 V to VDD,
so IOUT rises by about 0.35 % for each volt on the IOUT node. The line
sensitivity is taken with the IOUT node held at 0.9 V.

The peak IOUT is the start-up's overshoot just after the ramp, while the
injector still pulls PG down. At tt, 1.8 V it lies above 10 nA from 12 us to
69 us after the ramp begins, after short spikes from 6 us to 11 us while the
supply still ramps and the input stage switches (run S).

The noise figures are estimates. ngspice has no periodic noise analysis and
its devices are silent in transient, so the noise bench first runs a
transient to steady state, uses its node voltages as the operating point and
then runs .noise. The operating point agrees with the transient's IOUT within
1e-5 %. Flicker noise dominates below a corner of about 30 Hz, above which
the density flattens near 127 fA/rtHz (run C).

The supply current comes from the transistor runs of the model bench at each
corner's temperature and 1.5 V (run S).

Enable
------

EN reaches the circuit only through a Schmitt-trigger input stage in the
start-up cell: two input stages of two 0.42/15 units each on either side,
low-VT pfets and standard-VT nfets, with a feedback stack of the same size
from the middle node of each side to the opposite rail, and two inverters of
0.42/4 that give ENI and its complement ENB at rail level.
ENI and ENB drive every enable device. ENI low opens the core's supply with
the switch MHD, holds the PMOS gate line PG at the switched supply, opens the
injector's source and holds its gate at VDD, so the injector is armed for
the next rise. Each output of the trim mirror passes through a transmission
gate on ENI and ENB, which opens with them. The core then collapses to VSS,
and the current left is the leakage of the switches.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure, 20 ms after EN falls unless stated
     - ss_cold
     - tt
     - ff_hot
     - crossed
     - Run
   * - VDD current, 1.2 V
     - 0.0013
     - 0.0014
     - 0.0043
     -
     - S, nA
   * - VDD current, 1.8 V
     - 0.0059
     - 0.0041
     - 0.0078
     - 0.0083 max
     - S and X, nA
   * - IOUT and IOUT2, 1.2 V
     - 0.011
     - 0.089
     - 1.64
     -
     - S, pA
   * - IOUT and IOUT2, 1.8 V
     - 0.082
     - 0.16
     - 1.71
     - 3.1 max
     - S and X, pA
   * - IOUT 1 ms after EN falls, 1.8 V
     - 0.083
     - 0.17
     - 1.97
     -
     - S, pA
   * - t90 after EN rises, 1.2 V, after 1 ms and 100 ms of EN low
     - 0.0081, 0.0175
     - 0.0071, 0.0124
     - 0.0066, 0.0080
     - 0.0088, 0.0193 max
     - S and X, ms
   * - t90 after EN rises, 1.8 V, after 1 ms and 100 ms of EN low
     - 0.0029, 0.0043
     - 0.0028, 0.0039
     - 0.0026, 0.0028
     -
     - S, ms
   * - supply charge above the running current in the first 1 ms after EN
       rises, 1.2 V, after 1 ms and 100 ms of EN low
     - 12.1, 12.6
     - 13.3, 13.9
     - 14.8, 15.2
     - 10.9 to 16.1
     - S and X, pC
   * - the same, 1.8 V
     - 21.0, 21.8
     - 22.5, 22.9
     - 24.2, 24.5
     - 20.0 to 25.6
     - S and X, pC
   * - peak IOUT in that millisecond, 1.2 V, after 1 ms and 100 ms of EN low
     - 271, 151
     - 251, 226
     - 614, 613
     - 130 to 884
     - S and X, nA
   * - the same, 1.8 V
     - 1073, 815
     - 1105, 894
     - 1068, 1027
     - 776 to 1296
     - S and X, nA

After EN falls, IOUT drops to its off level within microseconds, because the
output switches open. The trim diode's gate line still discharges through the
diode over milliseconds, but no output sees it. After EN rises, IOUT settles
within 0.001 % of its value with EN tied high (run S), ten EN cycles of 1 ms
low and 4 ms high restart the loop ten times at every corner and crossing,
and EN held low through a 10 us or a 100 ms supply ramp keeps IOUT under
0.07 % of its running value until EN rises (runs S and X). A restart costs
the supply 11 pC to 26 pC above its running current, 0.36 ms to 0.88 ms
of it, and IOUT overshoots to as much as 1.3 uA for a few microseconds while
the injector pulls PG down. A power manager that cycles EN should count that
charge.

The input stage switches at these levels, as fractions of VDD, with EN swept
from VSS to VDD and back over 50 ms each way at code 1111 (EN level bench,
runs S and X). The supply peak is the whole supply current during the sweep,
running loop included, outside the first 1 ms after each switching point.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 14 20

   * - Corner
     - VDD
     - Rising
     - Falling
     - Hysteresis
     - Supply peak, uA
   * - tt
     - 1.2 V
     - 0.661 (0.794 V)
     - 0.464 (0.557 V)
     - 0.197
     - 0.091
   * - tt
     - 1.8 V
     - 0.636 (1.145 V)
     - 0.402 (0.724 V)
     - 0.234
     - 0.477
   * - ss_cold
     - 1.2 V
     - 0.652 (0.783 V)
     - 0.414 (0.497 V)
     - 0.238
     - 0.060
   * - ss_cold
     - 1.8 V
     - 0.635 (1.143 V)
     - 0.377 (0.679 V)
     - 0.258
     - 0.414
   * - ff_hot
     - 1.2 V
     - 0.665 (0.798 V)
     - 0.498 (0.598 V)
     - 0.166
     - 0.122
   * - ff_hot
     - 1.8 V
     - 0.629 (1.132 V)
     - 0.422 (0.760 V)
     - 0.207
     - 0.499
   * - crossed
     - 1.2 V
     - 0.621 to 0.700
     - 0.383 to 0.540
     - 0.155 to 0.240
     - 0.066 to 0.123
   * - crossed
     - 1.8 V
     - 0.614 to 0.657
     - 0.355 to 0.447
     - 0.202 to 0.262
     - 0.357 to 0.607

Throughout the sweep IOUT and IOUT2 stay within 0.08 % of their running
values while the input stage is on, and under 10 pA while it is off, at
every corner and crossing (runs S and X). The lowest falling threshold is at
sf, 0 C, 1.8 V and the highest rising one at fs, 0 C, 1.2 V, so EN is safely
low below 0.35 VDD and high above 0.71 VDD. Before the input stage, an EN
level between the rails held the injector partly on and the supply drew up
to 8.7 uA at ff_hot (make characterise at 2cc7f5d). A rise over 10 ms starts
the loop cleanly (runs S and X). EN tied to VDD leaves every figure of the
tables above as it is.

Temperature
-----------

The core's current follows T to the power 0.78, because VREF is PTAT and the
SCM's current is mu phi_t squared times a constant. The trim mirror cancels
it. Its diode is four nfet_01v8_lvt devices of 9/1.2 under a 5/8 cascode and
each output unit is two devices of 2/8. The short diode has a higher
threshold than the long outputs, so the mirror's gain falls with temperature
by about the rise of the core. With output devices 2 um wide, the gain moves
by less than 2 % between the corners at 27 C, where 0.5 um outputs move it
by -16 % and +18 %, so the untrimmed current stays inside the trim's reach.
The design failures record the attempts that led there. The cancellation
rests on the kit's binned models of short and wide devices, so silicon may
leave a larger coefficient, which trim at 27 C does not correct.

The coefficient also spreads with mismatch, because VREF's offset (sigma
1.35 mV on 71.5 mV at ss, 0 C, run S) moves the core's temperature law,
which trim at one temperature does not correct. Over the first 20
fixed-seed mismatch samples, each trimmed at 27 C (run T):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - lowest, ppm/C
     - highest, ppm/C
     - mean, ppm/C
     - above the 500 ppm/C of the stretch row
   * - tt, 1.5 V
     - 231
     - 570
     - 369
     - 2 of 20
   * - ss_cold, 1.2 V
     - 212
     - 547
     - 366
     - 2 of 20

The stretch row itself is judged at the locked corners without mismatch,
where it holds (run S).

A relaxation clock whose period is C VREF/IOUT sees the ratio, not IOUT
alone. With IOUT flat and VREF PTAT, IOUT/VREF falls by about 3000 ppm/C
(run C), so the frequency of such a clock falls by about 20 % from 0 C to
70 C. An output that tracked VREF, such as the uncompensated current, would
hold it within 4 % to 5 %: IOUT/VREF then moves by about -700 ppm/C by the
T^0.78 law and by about -500 ppm/C over the measured box.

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
     - 1.713 to 1.717
     - S, every corner
   * - untrimmed IOUT that trims to within 5 % of 5 nA
     - 3.69 nA to 7.0 nA
     - by design
   * - best code with no mismatch at 27 C
     - 0111 at tt, 1010 at ss_cold, 0100 at ff_hot
     - C

IOUT and IOUT2 share the trim code.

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
     - 8.6 % (20 samples), 6.6 % (300 samples)
     - S and M
   * - samples within 25 % of the mismatch-free IOUT, before trim
     - 20 of 20 (-13.1 % to +15.5 %), and 300 of 300 (worst -18.1 %)
     - S and M
   * - sigma of VREF at ss, 1.2 V, 0 C
     - 1.35 mV, 1.9 % of the mean 71.5 mV (20 samples)
     - S
   * - samples within 5 % of 5 nA at tt after trim
     - 20 of 20 (worst 2.0 %), and 300 of 300 (worst -2.0 %)
     - S and M
   * - samples within 5 % of 5 nA at ss, 0 C after trim
     - 300 of 300 (worst -4.8 % at code 1111)
     - M
   * - sigma of IOUT2/IOUT at tt
     - 0.77 % at code 0000, 0.79 % at code 0111, 0.74 % at code 1111
       (20 samples)
     - S
   * - largest distance of IOUT2/IOUT from 1 at tt
     - 2.0 % over codes 0000, 0111 and 1111 (20 samples)
     - S

The short trim diode has 43 um2 of gate, so its threshold spread adds about
2.5 % (1 sigma) to IOUT and IOUT2 alike. IOUT2/IOUT depends only on the two
output sets, whose units have 32 um2 each.

Typical performance curves
--------------------------

Every curve is drawn by ``make plots`` (scripts/plots.tcl) from the runs that
its footer names, on the three extracted cells, at commit 09ac930, whose
circuit and drawings are those of 20fce0f.

.. figure:: plots/iout_supply.png

   IOUT against supply at each corner, before trim (supply bench). The slow,
   cold corner holds IOUT within 1 % of its 1.2 V value down to 0.85 V. Below
   that the cascoded branches and the supply switch run out of headroom.

.. figure:: plots/iout_temperature.png

   IOUT against temperature at each corner, before trim and after trim at
   27 C (temperature bench). IOUT moves by less than 2.2 % from 0 C to 70 C
   after trim, with a shallow minimum near 35 C.

.. figure:: plots/iout_code.png

   IOUT against trim code at each corner, with no mismatch (trim bench).

.. figure:: plots/iout_output_voltage.png

   IOUT against the voltage of the IOUT node, before trim (compliance
   bench). IOUT falls by more than 1 % below 0.2 V, where the output
   cascode and its units run out of headroom.

.. figure:: plots/startup.png

   Start-up after a 10 us supply ramp to 1.2 V, before trim (settle bench).
   IOUT reaches 90 % of its final value within 0.052 ms at the slow, cold
   corner (run S). The Schmitt input holds the injector armed until the ramp
   passes about 0.9 V, so it fires at nearly full supply and IOUT overshoots
   to 34 nA there before it settles.

.. figure:: plots/iout_histogram.png

   IOUT of 300 mismatch samples at ss, 1.2 V, 0 C, before trim (run M).

.. figure:: plots/model.png

   The Verilog-A model against the transistors, IOUT against supply, before
   trim (model bench). The model agrees within 0.022 % from 1.2 V to 1.8 V
   (run S).

.. figure:: plots/osaline_layout.png

   The macro as placed and strapped in Magic, 281 um by 175 um (49175 um2,
   with 2610 fF of extracted wiring capacitance, run P). Trim mirror below,
   core above it, start-up cell beside the core's west end, VDD and VSS
   rings around.

.. figure:: plots/core_layout.png

   The core as drawn in Magic, 188 um by 54 um (10125 um2, with 865 fF of
   extracted wiring capacitance, run L). PMOS bank at the bottom left, PTAT
   pair at the bottom right, SCM pair at the top.

.. figure:: plots/startup_layout.png

   The start-up cell as drawn in Magic, 64.4 um by 14.4 um (928 um2, with
   162 fF of extracted wiring capacitance, run L). Schmitt stacks at the west
   end, nfets below and pfets above, then the buffers, and the injector, the
   holds, the sense stack and the supply switch MHD at the east end.

.. figure:: plots/trim_mirror_layout.png

   The trim mirror as drawn in Magic, 202 um by 102 um (20569 um2, with
   1355 fF of extracted wiring capacitance, run L). The array of 144 output
   devices with the diode row through its middle, and the cascodes, trim
   switches and output gates in rows above it.

The three cells and their areas, each from its own configuration in run L,
where each has zero DRC errors and an LVS match:

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 20 18

   * - Cell
     - Size
     - Area, um2
     - Wiring capacitance, fF
     - Devices matched
   * - core
     - 188 um by 54 um
     - 10125
     - 865
     - 73
   * - startup
     - 64.4 um by 14.4 um
     - 928
     - 162
     - 25
   * - trim_mirror
     - 202 um by 102 um
     - 20569
     - 1355
     - 171
   * - all three
     -
     - 31621
     - 2382
     -
   * - osaline macro (run P)
     - 281 um by 175 um
     - 49175
     - 2610
     - 269

The macro's straps and rings add 228 fF of wiring capacitance to the three
cells. The macro has zero DRC errors and an LVS match of 269 devices and
10 ports in run P.

Integration
-----------

osaline is delivered as the macro osaline: the GDS built by ``make macro``
from layout/osaline.tcl and the three cell scripts, and its abstract
lef/osaline.lef (CLASS BLOCK, 281 um by 175 um, origin at the lower-left
corner). The abstract gives each pin with its direction and use, and
obstructions on nwell, li1 and metal1 over the three cells, on metal2 and
metal3 over the whole macro outside the pins, and on metal4 over the core's
two metal4 risers and the area between them (x = 138.35 um to 211.55 um,
y = 141.55 um to 165.55 um). Supplies and inputs are on the west edge, the
outputs on the east edge.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Side
     - Layer
     - Position, um from the lower-left corner
   * - VDD
     - west
     - metal2
     - x = 0 to 1.6, y = 153.925 to 154.825, on the VDD ring
   * - VSS
     - west
     - metal3
     - x = 0 to 3.06, y = 140.675 to 141.075
   * - EN
     - west
     - metal3
     - x = 0 to 7.26, y = 147.20 to 147.60
   * - TRIM3
     - west
     - metal3
     - x = 0 to 73.86, y = 102.25 to 102.55
   * - TRIM2
     - west
     - metal3
     - x = 0 to 74.66, y = 102.95 to 103.25
   * - TRIM1
     - west
     - metal3
     - x = 0 to 73.86, y = 103.65 to 103.95
   * - TRIM0
     - west
     - metal3
     - x = 0 to 74.66, y = 104.35 to 104.65
   * - IOUT2
     - east
     - metal3
     - x = 274.69 to 281, y = 97.45 to 97.75
   * - IOUT
     - east
     - metal3
     - x = 275.19 to 281, y = 98.15 to 98.45
   * - VREF
     - east
     - metal3
     - x = 138.45 to 281, y = 168.85 to 169.15

The VDD ring runs outside the VSS ring, 1.6 um wide each, on metal2 along the
west and east edges and on metal3 along the south and north edges. The
abstract covers both rings with its obstructions, so the node connects VDD
and VSS at their pins.

PG, PCAS, NCAS and ICOPY are gate lines that carry a few nanoamperes, and G4
is one as well. Their wiring runs in these regions of the macro:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Region, um
     - Gate lines
   * - x = 70 to 79, y = 140 to 151
     - G4, PG, PCAS and ICOPY between the start-up cell and the core
   * - x = 78 to 267, y = 140 to 149
     - the core's routing channel, with all five
   * - x = 74 to 77, y = 106 to 141
     - ICOPY down to the trim mirror, with VSS on both sides
   * - x = 175 to 269, y = 109 to 111, and x = 263 to 269, y = 109 to 147
     - NCAS from the core's east end to the trim mirror
   * - x = 175 to 177, y = 106 to 111
     - NCAS onto the trim mirror

Keep other signals off metal4 and metal5 over these regions at least, and
preferably over the whole macro, since the cells' own gate wiring lies
under it too. The abstract leaves metal4 open there and metal5 open
everywhere, so a router that only honours the abstract needs a routing
blockage. A switching signal over a gate line couples into the loop, and a
supply over it brings its ripple. Inside the macro the straps add 7.5 fF to
PG, 10.0 fF to PCAS, 12.4 fF to NCAS, 12.3 fF to ICOPY and 4.4 fF to G4
(run P, against the three cells extracted alone in run L). EN couples to
none of them, and the straps add less than 0.07 fF between ENI or ENB and
any of them. ICOPY crosses VDDC once, below the gap between the start-up
cell and the core, with VSS on both sides over 0.4 um2 of overlap, and the straps add 2.0 fF between ICOPY
and VDDC in all.

Wire the pins as follows.

* VDD and VSS go to the node's storage capacitor and ground at their pins.
  osaline draws 56 nW at tt (run S), so the supply wiring needs no width
  beyond the kit's minimum.
* EN enters on metal3 and drives only the gates of the four input stacks of
  the Schmitt-trigger stage, 50.4 um2 of gate area. Drive it from logic on the
  same supply or tie it to VDD at the pin (see Using EN).
* TRIM3 to TRIM0 run on metal3 from the west edge to the trim mirror's
  switch gates, 3.36 um2 of gate area each, and must sit at VSS or VDD
  level (see Trim at test).
* IOUT and IOUT2 leave on metal3 from the output gates' drains. Each must
  see a node between 0.2 V and VDD, such as the diode or cascode of the
  block that it biases.
* VREF leaves on metal3 along the north edge. It drives gates only, up to
  1 pF, and no DC load (see Loading VREF).

On the extracted macro, straps and rings included, the line sensitivity of
IOUT at code 0111 before trim is 0.804 %/V at tt, 0.959 %/V at ss_cold and
0.633 %/V at ff_hot (run P), against 0.804, 0.959 and 0.633 %/V on the three
cells extracted alone (run S). IOUT at 1.2 V and 1.8 V is 5.036 nA and 5.060
nA at tt, 4.521 nA and 4.547 nA at ss_cold, and 5.729 nA and 5.750 nA at
ff_hot, and IOUT2 is the same within 0.001 % (run P).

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
2.0 %. IOUT2 follows the same code.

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
10 ms run stays below 1e-6 % at every corner (run C, vref_load bench). With
EN low VREF falls to VSS.

Using EN
~~~~~~~~

Drive EN from a signal on the same supply, or tie it to VDD. The input stage
reads EN as low below 0.35 VDD and as high above 0.71 VDD, with at least
0.15 VDD of hysteresis, so a slow edge from a supervisor or an RC delay
switches osaline once; while EN dwells between the rails the supply stays
under 0.61 uA (runs S and X). IOUT reaches 90 % of its final value within
0.022 ms of EN rising at every corner and crossing, and lies within 0.001 %
of its value with EN tied high over the last millisecond of a 4 ms high
stretch (runs S and X). Each rise costs 11 pC to 26 pC of supply charge above
the running current. The outputs sink no more than a few picoamperes while
EN is low, so a load that needs a defined node voltage then must hold it
itself.

Simulating with the model
~~~~~~~~~~~~~~~~~~~~~~~~~

model/osaline.va is a behavioural model of IOUT and IOUT2 against supply,
temperature, code and EN, of their noise, of VREF, and of the clock current
ICLK. It reads::

   I = i0 (T/t0)^temp_exponent (1 + line_slope (VDD - 1.5)) (21 + code)/28 h(VDD) e(EN)
   IOUT = I c(V(IOUT)),  IOUT2 = second_ratio I c(V(IOUT2))
   ICLK = clock_current (T/t0)^clock_temp_exponent (1 + clock_line_slope (VDD - 1.5)) h(VDD) e(EN) d(VDD - V(ICLK))

with t0 = 300.15 K, h a logistic in VDD around headroom_knee, e the state
of the enable's Schmitt input and c a tanh of the output node voltage over
saturation_voltage. The state e is an internal node that settles within
enable_delay on a logistic of EN against its own threshold, VDD
(enable_rising - (enable_rising - enable_falling) e), so it turns on as EN
rises past enable_rising VDD and off as EN falls past enable_falling VDD. Each output carries white noise of power
(white_noise_density I)^2 and flicker noise of power
(flicker_noise_density I)^2 / f^flicker_exponent, and the two outputs' noise
is uncorrelated. VREF is ($vt ln(jk) + vref_offset) e(EN). ICLK is sourced
from VDD into its pin, and d is a logistic in the pin's distance from VDD
that halves ICLK at clock_dropout, with clock_dropout_softness as its scale.
The output switch sets d, because its gate sits at VDD and it turns off once
the pin comes within about one nfet threshold of VDD. VDD draws
quiescent_current h(VDD) e(EN) plus ICLK. ICLK carries no noise in the
model. The parameter defaults are a fit at tt. The model bench fits the same
parameters at every corner from transistor runs and writes them to
model.param in its run folder, for example
build/signoff/osaline/spec/model/ss_cold/model.param after ``make test``.
clock_current and clock_line_slope are fitted to ICLK into 0.05 V on the
supply plateaus from 1.2 V to 1.8 V, clock_temp_exponent to the 0 C and
70 C runs, and d to a ramp of the pin from 0.05 V to VDD over 10 ms at the
corner's supply and temperature. quiescent_current is the supply current at
1.5 V less ICLK.

The fit at each corner, before trim, on the three extracted cells (run S):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - i0, nA
     - 5.049
     - 4.534
     - 5.709
   * - temp_exponent
     - 0.012
     - -0.001
     - 0.040
   * - line_slope, %/V
     - 0.79
     - 0.95
     - 0.63
   * - largest error, 1.2 V to 1.8 V, %
     - 0.014
     - 0.022
     - 0.013
   * - error at 35 C, %
     - 0.15
     - 1.42
     - 1.77
   * - second_ratio
     - 1.000
     - 1.000
     - 1.000
   * - enable_rising, fraction of VDD
     - 0.651
     - 0.665
     - 0.632
   * - enable_falling, fraction of VDD
     - 0.424
     - 0.406
     - 0.421
   * - model's EN thresholds against the transistors', largest, mV
     - 0.79
     - 0.68
     - 0.72
   * - white noise, fA/rtHz
     - 132.8
     - 132.7
     - 131.7
   * - flicker noise at 1 Hz, fA/rtHz
     - 718.7
     - 714.9
     - 711.3
   * - flicker_exponent
     - 1.18
     - 1.18
     - 1.18
   * - noise density against the transistors, worst of 1 Hz and 1 kHz, %
     - 5.2
     - 6.8
     - 4.0

The clock current's fit at each corner comes from ``signoff sim
signoff/osaline.toml model --corner C`` at commit 52686fe, on the three
extracted cells and the clock source's schematic. ICLK has no trim. The
defaults of the ICLK parameters in model/osaline.va are the tt column.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter or figure
     - tt
     - ss_cold
     - ff_hot
   * - clock_current, nA
     - 4.965
     - 4.346
     - 5.641
   * - clock_temp_exponent
     - 0.783
     - 0.801
     - 0.771
   * - clock_line_slope, %/V
     - 0.75
     - 0.88
     - 0.61
   * - clock_dropout, V
     - 0.576
     - 0.574
     - 0.561
   * - clock_dropout_softness, mV
     - 21.0
     - 19.1
     - 24.1
   * - largest ICLK error, 1.2 V to 1.8 V, %
     - 0.010
     - 0.012
     - 0.008
   * - ICLK error at 35 C, %
     - 0.03
     - 0.39
     - 0.47
   * - model's clock_dropout read from its own pin sweep, V
     - 0.576
     - 0.574
     - 0.562

The error at 35 C checks the temperature law, because the exponent is fitted
from 0 C and 70 C runs of the same process and 35 C is used by neither. With
the compensated mirror IOUT has a shallow minimum near 35 C, which the power
law can't follow, so that error is larger than the error against supply.
The noise is fitted from 0.1 Hz to 1 kHz. Above about 3 kHz the transistors'
density falls, because the loop's gate lines filter the core's noise, and the
model stays white.

``make model`` compiles the model with OpenVAF into
build/model/osaline.osdi. In ngspice the compiled model is loaded before the
circuit and instantiated with an N element:

::

   .control
   pre_osdi build/model/osaline.osdi
   .endc

   .model osaline_ss osaline i0=4.534e-9 temp_exponent=-0.0006 line_slope=0.0095
   + clock_current=4.346e-9 clock_temp_exponent=0.801 clock_line_slope=0.0088
   nref vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline_ss

The eleven nodes follow the top level's pins, ICLK last.

The model holds from 1.2 V to 1.8 V and 0 C to 70 C. Below 1.2 V it follows
the fall of IOUT only roughly, with errors of up to 90 % at 0.5 V at the slow
corner, where the supply switch cuts the core off more sharply than the
logistic. The dropout of ICLK is fitted at the corner's supply only. It has no start-up and no restart time after EN rises, and its
code is taken from the TRIM pins' voltages against VDD/2. The enable state
regenerates within microseconds, so a transient that must place its switching
within a millivolt of EN needs time steps of about 1 us there.

xschem/osaline.sym places osaline in a user's schematic. It netlists an
instance of the osaline subcircuit and includes spice/osaline.spice. The
leaf cells' netlists (build/netlist/core.spice, startup.spice and
trim_mirror.spice, from ``make netlist``) must be included as well for a
transistor-level simulation.

Verification
------------

``make test`` runs the project's tcltest suite and then ``signoff run`` on
signoff/osaline.toml, signoff/crossed.toml, signoff/core.toml,
signoff/startup.toml, signoff/trim_mirror.toml and signoff/macro.toml. The
first holds every row of the specification and the project's own rows on the
second output, the enable, the EN input stage, the start-up cell's port
currents and the model at tt, ss_cold and ff_hot on the three extracted
cells, and the second adds the crossed corners. The next three check each
drawn cell on its own (DRC, LVS and extraction) with one row on its
extraction: VREF against phi_t ln(JK) for the core, the current drawn from PG
for the start-up cell, and IOUT2/IOUT at three codes for the trim mirror.
The last checks the macro as a whole (DRC, LVS, extraction, and the LEF
against the layout and against the copy just built) with one row, the line
sensitivity of the extracted macro. Eight planted faults must each fail their
row or check: one unit of M3 lost (IOUT 4.55 nA), the bit 3 switch gate on
VSS, the injector drain open, the NMOS cascode gate tied to VDD, which moves
the model's fitted line slope from under 1 %/V to 11 %/V or more, and the
gate of the IOUT output switch's pfet on ENI instead of ENB, which leaves
30 pA at IOUT with EN low at ff_hot, in osaline.toml; a via dropped in the
core's drawing, the source of IOUT2's fixed cascode drawn on IOUT's fixed
units in the trim mirror, and the NCAS strap stopping 0.9 um short of the
trim mirror's pin in the macro, each found by LVS. Every row holds in runs
S, X, L and P, the stretch row on the temperature coefficient included, and
signoff/pending is empty.
