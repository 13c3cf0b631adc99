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
clock source copies the core's current from the same gate lines and sources
ICLK, about 5 nA and untrimmed, into the capacitor of the node's relaxation
clock. Its gain rises with temperature, so ICLK follows VREF and the clock
phase C VREF / ICLK stays flat. A leakage start-up takes the loop out of its
zero-current state and then turns itself off. EN enters through a
Schmitt-trigger input stage. With EN low the start-up cell opens the core's
supply, which stops the clock source too, and the trim mirror and the clock
source open their outputs.

Only 1.8 V devices are used. All four cells, the core, the start-up, the
trim mirror and the clock source, are drawn in Magic and placed into one
macro with a LEF abstract. Every figure below comes from the capacitance
extraction of the cells, unless it says otherwise.

Block diagram
-------------

::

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
   * - ICLK
     - output
     - sources about 5 nA, untrimmed, into the clock's capacitor on VSS.
       Its box coefficient over temperature is close to VREF's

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
   * - ICLK node voltage, for ICLK within 1 % of its value at 0.05 V
     - 0
     - 0.8
     - V

The ICLK range was run at ss_cold, 1.2 V, where the stacks, their cascode
and the transmission gate have the least headroom (iclk_compliance bench,
run S). At each of the three corners the model bench's ramp of the pin from
0.05 V to VDD halves ICLK only once the pin comes within 0.036 V to 0.050 V
of VDD (run S).

Runs
----

Every figure below names the run that produced it with one of these labels.
The corners are tt (1.5 V, 27 C), ss_cold (1.2 V, 0 C, high R and C) and
ff_hot (1.8 V, 70 C, low R and C). The crossed corners are sf and fs at 0 C
and 70 C, ss at 70 C and ff at 0 C, each with the opposite R and C corner,
and ff at 70 C started at 1.2 V. Every bench ties EN to its own VDD node
through 10 kOhm, loads IOUT and IOUT2 alike and sources ICLK into 0.05 V
through 10 kOhm, unless it drives EN itself or loads ICLK with the clock's
timing element.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Label
     - Command
     - Netlist
   * - S
     - ``signoff run signoff/osaline.toml`` at commit ae0e581, in a working
       tree with nothing uncommitted
     - extracted core, start-up, trim mirror and clock source
   * - X
     - ``signoff run signoff/crossed.toml`` at commit ae0e581
     - extracted core, start-up, trim mirror and clock source
   * - L
     - ``signoff run`` on signoff/core.toml, signoff/startup.toml,
       signoff/trim_mirror.toml and signoff/clock_source.toml at commit
       ae0e581
     - each drawn cell alone
   * - P
     - ``make netlist layout macro`` and ``signoff run signoff/macro.toml``
       at commit 752c31f
     - extracted macro, the four cells with their straps and rings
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

Every configuration ended in SIGNOFF PASS in runs S, X, L and P, with
signoff/pending empty. Runs C, M and T predate the clock source. It hangs
only gates on PG and PCAS and draws its mismatch after the other cells, and
run S gives the same running IOUT and VREF at every corner, the same line
sensitivities and the same IOUT in every mismatch sample as the run at
20fce0f, to the digits given. The figures of C, M and T therefore still
describe IOUT and VREF.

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
   * - ICLK
     - into 0.05 V, untrimmed, 1.2 V and 1.8 V at the corner's temperature
     - 3.86
     - 5.08
     - 6.81
     - 4.57 to 6.81
     - S and X, nA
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
     - 1.5 V, without ICLK, IOUT and IOUT2 sinking from 0.9 V, not included
     - 24.8
     - 31.0
     - 39.5
     -
     - S, nA
   * - supply power
     - tt, 1.8 V, ICLK into the running timing element
     -
     - 65.2
     -
     -
     - S, nW
   * - of which ICLK
     - the same
     -
     - 9.15
     -
     -
     - S, nW
   * - t90 after a 10 us ramp
     - ramp to 1.2 V
     - 0.015
     - 0.022
     - 0.037
     - 0.032 max
     - S and X, ms
   * - t90 after a 10 us ramp
     - ramp to 1.8 V
     - 0.010
     - 0.011
     - 0.012
     -
     - S, ms
   * - settling within 1 % after a 10 us ramp
     - ramp to 1.2 V
     - 0.32
     - 0.35
     - 0.38
     -
     - S, ms
   * - settling within 1 % after a 10 us ramp
     - ramp to 1.8 V
     - 0.31
     - 0.34
     - 0.37
     -
     - S, ms
   * - peak IOUT during the start-up
     - ramp to 1.2 V
     - 34
     - 46
     - 127
     -
     - S, nA
   * - peak IOUT during the start-up
     - ramp to 1.8 V
     - 214
     - 262
     - 373
     -
     - S, nA
   * - ripple over the last millisecond
     - start-up run, 1.2 V and 1.8 V
     -
     -
     - 2.3e-6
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
sensitivity is taken with the IOUT node held at 0.9 V. The typical ICLK is
the dc bench's at 1.5 V, and its extremes come from the enable bench's run
with EN tied high. The clock source's own figures are in Clocking from ICLK.

The peak IOUT is the start-up's overshoot just after the ramp, while the
injector still pulls PG down. At tt, 1.8 V it lies above 10 nA from 11.5 us
to 77 us after the ramp begins, after short spikes from 6 us to 11 us while
the supply still ramps and the input stage switches (run S). The clock
source's stacks hang 123.5 um2 of gate on PG, and with them in place the
settling and the peaks differ from the run at 20fce0f, whose t90 at ss_cold,
1.2 V was 0.052 ms.

The noise figures are estimates. ngspice has no periodic noise analysis and
its devices are silent in transient, so the noise bench first runs a
transient to steady state, uses its node voltages as the operating point and
then runs .noise. The operating point agrees with the transient's IOUT within
1e-5 %. Flicker noise dominates below a corner of about 30 Hz, above which
the density flattens near 127 fA/rtHz (run C).

The supply current comes from the transistor runs of the model bench at each
corner's temperature and 1.5 V, less ICLK (run S). The supply power is
averaged over 25 whole clock cycles, with ICLK charging the timing element,
and Clocking from ICLK gives its split.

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
gate on ENI and ENB, which opens with them. The clock source's stacks hang
from the same switched supply, so they carry nothing, and its own
transmission gate on ENI opens ICLK. The core then collapses to VSS, and the
current left is the leakage of the switches. The off state and restart of
ICLK are given in Clocking from ICLK.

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
     - 0.0054
     - 0.0040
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
     - 1.85
     -
     - S, pA
   * - t90 after EN rises, 1.2 V, after 1 ms and 100 ms of EN low
     - 0.0081, 0.0161
     - 0.0071, 0.0118
     - 0.0067, 0.0077
     - 0.0088, 0.0174 max
     - S and X, ms
   * - t90 after EN rises, 1.8 V, after 1 ms and 100 ms of EN low
     - 0.0029, 0.0043
     - 0.0029, 0.0038
     - 0.0026, 0.0029
     -
     - S, ms
   * - supply charge above the running current in the first 1 ms after EN
       rises, 1.2 V, after 1 ms and 100 ms of EN low
     - 16.4, 16.9
     - 18.7, 19.3
     - 21.5, 21.9
     - 14.6 to 23.5
     - S and X, pC
   * - the same, 1.8 V
     - 29.8, 30.7
     - 32.3, 33.0
     - 35.7, 36.1
     - 28.3 to 37.6
     - S and X, pC
   * - peak IOUT in that millisecond, 1.2 V, after 1 ms and 100 ms of EN low
     - 238, 140
     - 267, 224
     - 636, 623
     - 119 to 898
     - S and X, nA
   * - the same, 1.8 V
     - 889, 772
     - 1005, 813
     - 1075, 949
     - 704 to 1155
     - S and X, nA

After EN falls, IOUT drops to its off level within microseconds, because the
output switches open. The trim diode's gate line still discharges through the
diode over milliseconds, but no output sees it. After EN rises, IOUT settles
within 0.001 % of its value with EN tied high (run S), ten EN cycles of 1 ms
low and 4 ms high restart the loop ten times at every corner and crossing,
and EN held low through a 10 us or a 100 ms supply ramp keeps IOUT under
0.07 % of its running value until EN rises (runs S and X). A restart costs
the supply 15 pC to 38 pC above its running current, 0.43 ms to 1.07 ms
of it, and IOUT overshoots to as much as 1.2 uA for a few microseconds while
the injector pulls PG down. The charge includes ICLK's own restart burst
into its 0.05 V load. A power manager that cycles EN should count that
charge. Before the clock source, in the run at 20fce0f, a restart cost 11 pC
to 26 pC.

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
     - 0.636 (1.144 V)
     - 0.379 (0.682 V)
     - 0.257
     - 0.420
   * - ff_hot
     - 1.2 V
     - 0.666 (0.799 V)
     - 0.498 (0.597 V)
     - 0.168
     - 0.124
   * - ff_hot
     - 1.8 V
     - 0.631 (1.136 V)
     - 0.422 (0.760 V)
     - 0.209
     - 0.500
   * - crossed
     - 1.2 V
     - 0.621 to 0.699
     - 0.383 to 0.540
     - 0.155 to 0.240
     - 0.066 to 0.124
   * - crossed
     - 1.8 V
     - 0.614 to 0.656
     - 0.355 to 0.447
     - 0.200 to 0.262
     - 0.360 to 0.611

Throughout the sweep IOUT and IOUT2 stay within 0.11 % of their running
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
(run C), so the frequency of such a clock would fall by about 20 % from 0 C
to 70 C. The clock is meant to run from ICLK instead, whose box coefficient
lies within 80 ppm/C of VREF's (see Clocking from ICLK).

Clocking from ICLK
------------------

The relaxation clock that ICLK serves charges a capacitor from ICLK and
resets it when its voltage reaches VREF, so each phase lasts
t = C VREF / ICLK plus the comparator's delay (A. Žujović, "Ultra-low power
electronics for energy harvesting node", MSc thesis, 2016, section 3.7). VREF
is PTAT, so ICLK must rise with temperature as VREF does.

ICLK comes from the clock source, a leaf cell on the core's PG and PCAS gate
lines, supplied from VDDC. Two stacks of pfet_01v8_lvt units on PG share one
1.5/1 cascode on PCAS. Three 1.6/20 units in series carry about two thirds of
ICLK, and three 0.54/17 units of the narrow width bin carry the rest, with
123.5 um2 of gate in all against the master's 60 um2. In the kit's model the
gain of a stack with fewer units in series than the master's five rises
with temperature, by much the same amount at every process corner, and that
of units of the 0.42 um to 0.55 um bin rises much more. The two stacks
together make ICLK follow VREF, so t stays flat. The design failures
record the plain copy that came first and the stacks that were measured. Like
the trim mirror's compensation, this rests on the kit's binned models. ICLK
has no trim, because the clock trims its own capacitor or count.

The output passes a transmission gate. MSW, an nfet_01v8 of 1/0.5 whose gate
is ENI, passes the pin from 0 V to about 0.5 V, and MSWP, a pfet_01v8 of
1/0.5, passes it from there to 0.8 V at ss, 0 C, 1.2 V. MSWP's gate is driven
by an inverter of ENI on VDDC inside the cell (MIP and MIN, 0.42/1), so the
cell keeps its six ports VDDC, VSS, PG, PCAS, ENI and ICLK. EN low opens
VDDC, so the stacks carry nothing, and the transmission gate isolates the
pin.

Timing element
~~~~~~~~~~~~~~

The clock benches load ICLK with the clock's timing element
(benches/timing_element.spi). It is a 1 pF sky130_fd_pr__cap_mim_m3_1 of
22.2 um by 22.2 um from ICLK to VSS, 0.89 pF to 1.12 pF over the cap corners,
shorted by a 0.42/0.5 nfet_01v8 whose gate is driven through 10 kOhm. The
reset lasts 2 us in every 40 us, with 100 ns edges. t runs from the instant
the falling reset drive crosses half its swing to the instant the capacitor
crosses VREF, and each t is the mean of five phases. VREF carries the
comparator's input gate, a 12/10 nfet_01v8_lvt, as in every bench. Before
each reset the capacitor reaches 0.19 V at tt, 1.8 V (power bench, run S),
well inside ICLK's range. The kit's MIM model has no temperature
coefficient, so t follows VREF/ICLK and the reset switch's leakage only.
Between corners t also moves with the cap corner, high at ss_cold and low at
ff_hot.

Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~

At each corner's supply, with t, ICLK and VREF averaged over the phases at
0, 23, 47 and 70 C (clock_temperature bench, run S):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 1.5 V
     - ss_cold, 1.2 V
     - ff_hot, 1.8 V
   * - t at 0 C and 70 C, us
     - 15.63, 15.66
     - 21.00, 21.11
     - 11.77, 11.76
   * - box coefficient of t, ppm/C
     - 59
     - 94
     - 43
   * - ICLK at 0 C and 70 C, nA
     - 4.62, 5.71
     - 3.83, 4.73
     - 5.45, 6.75
   * - box coefficient of ICLK, ppm/C
     - 3035
     - 3009
     - 3040
   * - VREF at 0 C and 70 C, mV
     - 71.8, 89.0
     - 71.4, 88.6
     - 72.2, 89.4
   * - box coefficient of VREF, ppm/C
     - 3061
     - 3084
     - 3042

t peaks between 40 C and 60 C and falls towards both ends, and it moves by
at most 0.7 % over the range at the three corners. The row on the
coefficient of t allows 250 ppm/C at the locked corners. It was not run at
the crossings.

With the supply held at 1.2 V and then at 1.8 V at each corner's temperature
(clock_line bench, runs S and X), t falls slightly with VDD, because ICLK
rises by more than VREF:

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 19 19

   * - Corner
     - t at 1.2 V, us
     - t at 1.8 V, us
     - line sensitivity of t, %/V
     - line slope of ICLK, %/V
   * - tt
     - 15.71
     - 15.65
     - 0.60
     - 0.81
   * - ss_cold
     - 21.00
     - 20.91
     - 0.68
     - 0.97
   * - ff_hot
     - 11.80
     - 11.76
     - 0.50
     - 0.66
   * - sf, 0 C
     - 14.06
     - 13.99
     - 0.81
     - 1.11
   * - sf, 70 C
     - 17.72
     - 17.67
     - 0.53
     - 0.73
   * - fs, 0 C
     - 13.61
     - 13.56
     - 0.63
     - 0.85
   * - fs, 70 C
     - 17.40
     - 17.36
     - 0.43
     - 0.59
   * - ss, 70 C
     - 16.62
     - 16.58
     - 0.47
     - 0.65
   * - ff, 0 C
     - 14.95
     - 14.89
     - 0.70
     - 0.96
   * - ff, 70 C, high R and C
     - 14.94
     - 14.89
     - 0.48
     - 0.66

The line sensitivity is the endpoint slope over the mean, and the row allows
2 %/V at every corner and crossing.

.. figure:: plots/clock_temperature.png

   t against temperature every 10 C at the three corners, each against its
   own mean, untrimmed (clock_curve bench). The 10 C grid finds the peak
   between 47 C and 70 C, so ss_cold reads 97.8 ppm/C here against
   94.4 ppm/C on the four temperatures of run S. The curve runs at a
   tighter reltol of 1e-4, which moves t by about 0.08 %.

.. figure:: plots/clock_supply.png

   t against supply from 1.2 V to 1.8 V in 0.1 V steps at the three corners,
   each against its own mean, untrimmed (clock_supply bench). The slopes are
   -0.60 %/V, -0.70 %/V and -0.46 %/V at tt, ss_cold and ff_hot.

Both curves come from ``signoff sim signoff/osaline.toml clock_curve
--corner C`` and ``signoff sim signoff/osaline.toml clock_supply --corner C``
at commit e84799e, on the four extracted cells.

Output range
~~~~~~~~~~~~

With the pin driven through 10 kOhm at ss_cold, 1.2 V (iclk_compliance bench,
run S), against 3.8721 nA at 0.05 V:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25

   * - Pin, V
     - ICLK, nA
     - against 0.05 V, %
   * - 0
     - 3.8726
     - +0.012
   * - 0.1
     - 3.8716
     - -0.013
   * - 0.2
     - 3.8706
     - -0.038
   * - 0.3
     - 3.8696
     - -0.065
   * - 0.4
     - 3.8685
     - -0.093
   * - 0.5
     - 3.8674
     - -0.122
   * - 0.6
     - 3.8643
     - -0.203
   * - 0.7
     - 3.8625
     - -0.249
   * - 0.8
     - 3.8622
     - -0.257

The capacitor of the timing element swings to about 0.2 V, a quarter of the
range.

Off state and restart
~~~~~~~~~~~~~~~~~~~~~

With the pin held at 0.05 V through 10 kOhm (enable bench, runs S and X).
Negative currents flow into the pin.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - ss_cold
     - tt
     - ff_hot
     - crossed
     - Run
   * - ICLK 1 ms, 5 ms and 20 ms after EN falls, 1.2 V
     - -0.32, -0.021, -0.0027
     - -0.14, -0.020, +0.0081
     - +0.25, -0.94, -1.58
     - -1.58 to +0.30 at 20 ms
     - S and X, pA
   * - the same, 1.8 V
     - -0.41, -0.075, -0.015
     - -0.49, -0.099, -0.0031
     - -1.34, -0.58, -1.51
     - -1.51 to +0.36 at 20 ms
     - S and X, pA
   * - t90 of ICLK after EN rises, 1.2 V, after 1 ms and 100 ms of EN low
     - 0.0028, 0.0048
     - 0.0027, 0.0045
     - 0.0028, 0.0028
     - 0.0032, 0.0055 max
     - S and X, ms
   * - the same, 1.8 V
     - 0.0014, 0.0019
     - 0.0014, 0.0018
     - 0.0014, 0.0014
     - 0.0017, 0.0023 max
     - S and X, ms
   * - peak ICLK in the first 1 ms after EN rises, 1.2 V, after 1 ms and
       100 ms of EN low
     - 380, 403
     - 517, 544
     - 654, 662
     - 341 to 695
     - S and X, nA
   * - the same, 1.8 V
     - 1616, 1776
     - 1903, 2054
     - 2053, 2087
     - 1459 to 2585
     - S and X, nA
   * - charge of ICLK above its running value in that millisecond, 1.2 V,
       after 1 ms and 100 ms of EN low
     - 2.34, 2.40
     - 2.76, 2.78
     - 3.23, 3.25
     - 2.04 to 3.56
     - S and X, pC
   * - the same, 1.8 V
     - 4.32, 4.44
     - 4.79, 4.84
     - 5.37, 5.38
     - 4.05 to 5.67
     - S and X, pC

The row on ICLK after EN falls allows 10 pA, and the rows on its restart
5 ms, at the enable bench's corners and every crossing. Each of ten rises
after 1 ms of EN low restarts ICLK from under 10 % to within 10 % of its
value with EN tied high.

After EN rises ICLK overshoots to hundreds of nanoamperes or a few
microamperes for a few microseconds, while the injector pulls PG down. Its
excess charge of 2.0 pC to 5.7 pC would take a 1 pF capacitor far beyond
VREF and cut the first phase short. The clock should therefore hold
its capacitor in reset after EN rises and start timing only once ICLK has
settled. The runs give ICLK's t90 of at most 5.5 us, not its settling to a
finer tolerance.

Spread over mismatch
~~~~~~~~~~~~~~~~~~~~

At ss, 1.2 V, 0 C all 20 fixed-seed mismatch samples of the start-up run
source an ICLK within 25 % of the mismatch-free 3.87 nA (run S), from -12.3 %
to +13.8 %, with a spread of 8.3 % (sigma/mean). The row allows one sample
of 20 outside 25 %. The coefficient of t spreads with mismatch as well.
Four fixed-seed mismatch samples at tt gave 125 ppm/C to 261 ppm/C, one of
them above 250 ppm/C, and t of 14.7 us to 17.1 us (``signoff sim
signoff/osaline.toml clock_temperature --corner tt --samples 4`` at commit
677a20e, on the clock source's schematic with the same devices and a 5 fF
wire estimate, the other cells extracted). Mismatch between the stacks and the master moves the coefficient
by more than the compensation's spread over the corners. The row on the
coefficient of t is judged without mismatch.

Power
~~~~~

At tt, 1.8 V, with ICLK charging the running timing element, osaline draws
65.2 nW averaged over 25 whole clock cycles. The clock source draws nothing
from VDDC but ICLK, so its share is VDD times ICLK, 9.15 nW of 5.09 nA
(14.0 %). The core, the trim copy and the start-up cell take the other
56.0 nW (power bench, run S).

Cell alone and model
~~~~~~~~~~~~~~~~~~~~

With its ports on sources at the loop's running voltages at 1.2 V and 1.8 V,
the clock source alone sources 3.86 nA to 6.81 nA into 0.05 V over the three
corners (clock_cell bench, run S, and within 0.1 % of that in run L). The row
allows 3.69 nA to 7.0 nA, the span that a trim of osaline's own reach,
-26 % to +40 %, would bring to 5 nA. The Verilog-A model gives ICLK against
supply, temperature, EN and its pin's voltage (see Simulating with the
model), and holds within 0.012 % of the transistors from 1.2 V to 1.8 V
(run S).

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
     - 1.715 to 1.722
     - S, every corner
   * - untrimmed IOUT that trims to within 5 % of 5 nA
     - 3.69 nA to 7.0 nA
     - by design
   * - best code with no mismatch at 27 C
     - 0111 at tt, 1010 at ss_cold, 0100 at ff_hot
     - S and C

IOUT and IOUT2 share the trim code. ICLK has no trim, and the code does not
change it.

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
   * - samples within 25 % of the mismatch-free ICLK at ss, 1.2 V, 0 C
     - 20 of 20 (-12.3 % to +13.8 %, sigma/mean 8.3 %)
     - S

The short trim diode has 43 um2 of gate, so its threshold spread adds about
2.5 % (1 sigma) to IOUT and IOUT2 alike. IOUT2/IOUT depends only on the two
output sets, whose units have 32 um2 each.

Typical performance curves
--------------------------

Every curve is drawn by ``make plots`` (scripts/plots.tcl) from the runs that
its footer names. The IOUT curves below were drawn at commit 09ac930, whose
circuit and drawings are those of 20fce0f, on the three extracted cells
before the clock source. Run S reproduces their steady IOUT figures. The two
clock curves are in Clocking from ICLK and come from the four extracted
cells at commit e84799e.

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

   Start-up after a 10 us supply ramp to 1.2 V, before trim (settle bench),
   on the three cells before the clock source. IOUT reaches 90 % of its
   final value within 0.052 ms at the slow, cold corner there, and within
   0.037 ms with the clock source in place (run S). The Schmitt input holds
   the injector armed until the ramp passes about 0.9 V, so it fires at
   nearly full supply and IOUT overshoots to 34 nA there before it settles.

.. figure:: plots/iout_histogram.png

   IOUT of 300 mismatch samples at ss, 1.2 V, 0 C, before trim (run M).

.. figure:: plots/model.png

   The Verilog-A model against the transistors, IOUT against supply, before
   trim (model bench), on the three cells before the clock source. The model
   agrees within 0.022 % from 1.2 V to 1.8 V there, and within 0.020 % with
   the clock source in place (run S).

.. figure:: plots/osaline_layout.png

   The macro as placed and strapped in Magic, 281 um by 175 um (49175 um2,
   with 2830 fF of extracted wiring capacitance, run P). Trim mirror below,
   core above it, start-up cell beside the core's west end, clock source
   upright in the south-west corner, VDD and VSS rings around.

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

.. figure:: plots/clock_source_layout.png

   The clock source as drawn in Magic, 87.8 um by 7.0 um (615 um2, with
   131 fF of extracted wiring capacitance, run L). The 1.6/20 stack above
   the 0.54/17 stack in one n-well, each row between 4 um dummies, then the
   cascode, MSWP and MIP at the east end of the well, and MSW and MIN in
   their own substrate ring.

The four cells and their areas, each from its own configuration in run L,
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
   * - clock_source
     - 87.8 um by 7.0 um
     - 615
     - 131
     - 11
   * - all four
     -
     - 32236
     - 2514
     -
   * - osaline macro (run P)
     - 281 um by 175 um
     - 49175
     - 2830
     - 280

The macro's straps and rings add 316 fF of wiring capacitance to the four
cells. The macro has zero DRC errors and an LVS match of 280 devices and
11 ports in run P.

Integration
-----------

osaline is delivered as the macro osaline: the GDS built by ``make macro``
from layout/osaline.tcl and the four cell scripts, and its abstract
lef/osaline.lef (CLASS BLOCK, 281 um by 175 um, origin at the lower-left
corner). The abstract gives each pin with its direction and use, and
obstructions on nwell, li1 and metal1 over the four cells, on metal2 and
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
   * - ICLK
     - east
     - metal3
     - x = 14.19 to 281, y = 4.85 to 5.15, along the south edge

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
   * - x = 72 to 75, y = 136 to 148
     - PG and PCAS branching off their steps in the gap towards the clock
       source
   * - x = 3 to 75, y = 135 to 139
     - PG and PCAS west below the start-up cell, side by side between VSS
       guards
   * - x = 6.5 to 11.5, y = 88 to 139
     - PG and PCAS down the south-west corner's west side, side by side
       between VSS guards
   * - x = 11 to 18, y = 12 to 100
     - the clock source, PG along both rows of its stacks and PCAS beside
       them

Keep other signals off metal4 and metal5 over these regions at least, and
preferably over the whole macro, since the cells' own gate wiring lies
under it too. The abstract leaves metal4 open there and metal5 open
everywhere, so a router that only honours the abstract needs a routing
blockage. A switching signal over a gate line couples into the loop, and a
supply over it brings its ripple. Inside the macro the straps add 27.5 fF
to PG, 29.7 fF to PCAS, 12.4 fF to NCAS, 13.1 fF to ICOPY and 4.6 fF to G4
(the extraction of run P, against the four cells extracted alone). Most of
the growth on PG and PCAS comes from their run to the clock source, and
11.7 fF of it lies between PG and PCAS themselves, which run side by side
there. EN couples 0.009 fF to PG and 0.006 fF to PCAS, and the straps add
less than 0.07 fF between ENI or ENB and any gate line. ICOPY crosses VDDC
once, below the gap between the start-up cell and the core, with VSS on both
sides over 0.4 um2 of overlap, and the straps add 2.0 fF between ICOPY and
VDDC in all.

Wire the pins as follows.

* VDD and VSS go to the node's storage capacitor and ground at their pins.
  osaline draws 65.2 nW at tt, 1.8 V with ICLK running (run S), so the
  supply wiring needs no width beyond the kit's minimum.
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
* ICLK leaves on metal3 along the south edge, from x = 14 um to the east
  edge. It charges the clock's capacitor to VSS, whose reset switch shorts
  it, and its node must stay between 0 V and 0.8 V. The comparator that
  ends each phase compares the capacitor with VREF and hangs only its input
  gate on VREF, within VREF's 1 pF. Inside the macro the ICLK line adds
  42 fF to the node, nearly all of it to VSS, in parallel with the clock's
  capacitor. It runs between the VSS ring and a VSS guard under the trim
  mirror, so it couples 0.02 fF to ICOPY, the gate line of the trim mirror,
  and 0.30 fF to VDD. No run drives the extracted macro's ICLK with the
  running timing element.

verilog/osaline.sv is the macro's integration view for a digital top level,
a SystemVerilog module osaline marked as a black box, with no body. Its
eleven ports follow the subcircuit's order, and their directions are the
LEF's: VDD and VSS inout, TRIM3 to TRIM0 and EN input, IOUT, VREF, IOUT2 and
ICLK output. A tcltest holds its ports and directions to the LEF's pins and
its order to the top level, and Icarus Verilog parses it in the tests.

On the extracted macro, straps and rings included, the line sensitivity of
IOUT at code 0111 before trim is 0.804 %/V at tt, 0.959 %/V at ss_cold and
0.633 %/V at ff_hot (run P), against 0.804, 0.959 and 0.633 %/V on the four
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
switches osaline once. While EN dwells between the rails the supply stays
at or below 0.61 uA (runs S and X). IOUT reaches 90 % of its final value
within 0.020 ms of EN rising at every corner and crossing, and lies within
0.001 % of its value with EN tied high over the last millisecond of a 4 ms
high stretch (runs S and X). ICLK reaches 90 % within 5.5 us, after a burst
that the clock must keep out of its first phase (see Off state and restart).
Each rise costs 15 pC to 38 pC of supply charge above the running current.
The outputs carry no more than a few picoamperes while EN is low, so a load
that needs a defined node voltage then must hold it itself.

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
The stacks and their cascode set d, because the transmission gate passes the
pin up to VDD and ICLK falls only once the stacks run out of drain voltage,
within a few tens of millivolts of VDD. VDD draws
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

The fit at each corner, before trim, on the four extracted cells (run S):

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
     - 0.020
     - 0.019
     - 0.013
   * - error at 35 C, %
     - 0.15
     - 1.41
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
     - 1.23
     - 0.86
     - 0.61
   * - white noise, fA/rtHz
     - 132.5
     - 131.8
     - 131.5
   * - flicker noise at 1 Hz, fA/rtHz
     - 719.0
     - 715.8
     - 711.6
   * - flicker_exponent
     - 1.18
     - 1.17
     - 1.18
   * - noise density against the transistors, worst of 1 Hz and 1 kHz, %
     - 6.0
     - 7.4
     - 4.7

The clock current's fit at each corner comes from the same model bench runs
on the four extracted cells (run S). ICLK has no trim. The defaults of the
ICLK parameters in model/osaline.va are the tt column, rounded.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter or figure
     - tt
     - ss_cold
     - ff_hot
   * - clock_current, nA
     - 5.075
     - 4.238
     - 6.017
   * - clock_temp_exponent
     - 0.933
     - 0.925
     - 0.935
   * - clock_line_slope, %/V
     - 0.81
     - 0.96
     - 0.65
   * - clock_dropout, V
     - 0.041
     - 0.036
     - 0.050
   * - clock_dropout_softness, mV
     - 27.1
     - 24.6
     - 31.1
   * - largest ICLK error, 1.2 V to 1.8 V, %
     - 0.011
     - 0.012
     - 0.008
   * - ICLK error at 35 C, %
     - 0.03
     - 0.44
     - 0.50
   * - model's clock_dropout read from its own pin sweep, V
     - 0.041
     - 0.036
     - 0.050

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
   + clock_current=4.238e-9 clock_temp_exponent=0.925 clock_line_slope=0.0096
   nref vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline_ss

The eleven nodes follow the top level's pins, ICLK last.

The model holds from 1.2 V to 1.8 V and 0 C to 70 C. Below 1.2 V it follows
the fall of IOUT only roughly, with errors of up to 144 % at 0.65 V at tt and
86 % at 0.5 V at ss_cold (run S), where the supply switch cuts the core off
more sharply than the logistic. The dropout of ICLK is fitted at the
corner's supply only. The model has no start-up, no restart time after EN
rises and no restart burst of ICLK, and its
code is taken from the TRIM pins' voltages against VDD/2. The enable state
regenerates within microseconds, so a transient that must place its switching
within a millivolt of EN needs time steps of about 1 us there.

xschem/osaline.sym places osaline in a user's schematic. It netlists an
instance of the osaline subcircuit and includes spice/osaline.spice. The
leaf cells' netlists (build/netlist/core.spice, startup.spice,
trim_mirror.spice and clock_source.spice, from ``make netlist``) must be
included as well for a transistor-level simulation.

Verification
------------

``make test`` runs the project's tcltest suite and then ``signoff run`` on
signoff/osaline.toml, signoff/crossed.toml, signoff/core.toml,
signoff/startup.toml, signoff/trim_mirror.toml, signoff/clock_source.toml
and signoff/macro.toml. The first holds every row of the specification and
the project's own rows on the second output, the enable, the EN input stage,
the start-up cell's port currents, ICLK and the clock phase, and the model
at tt, ss_cold and ff_hot on the four extracted cells, and the second adds
the crossed corners. The next four check each drawn cell on its own (DRC,
LVS and extraction) with one row on its extraction: VREF against
phi_t ln(JK) for the core, the current drawn from PG for the start-up cell,
IOUT2/IOUT at three codes for the trim mirror, and ICLK into 0.05 V with its
ports on sources for the clock source. The last checks the macro as a whole
(DRC, LVS, extraction, and the LEF against the layout and against the copy
just built) with one row, the line sensitivity of the extracted macro. The
tcltest suite also holds the integration view's ports and directions to the
LEF's pins and its order to the top level.

The rows that came with ICLK are these, each on the four extracted cells:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Limit
     - Corners
   * - iclk_typical
     - ICLK into 0.05 V at 1.5 V, untrimmed, 4.5 nA to 5.5 nA
     - tt
   * - iclk_compliance
     - ICLK with its pin from 0 V to 0.8 V within 1 % of its value at
       0.05 V
     - ss_cold at 1.2 V
   * - clock_tempco
     - box coefficient of t over 0, 23, 47 and 70 C, at most 250 ppm/C
     - tt, ss_cold, ff_hot
   * - clock_line_sensitivity
     - line sensitivity of t from 1.2 V to 1.8 V, at most 2 %/V
     - tt, ss_cold, ff_hot and every crossing
   * - enable_off_iclk
     - ICLK 20 ms after EN falls, at most 10 pA either way
     - the enable bench's corners and crossings, 1.2 V and 1.8 V
   * - enable_restart_iclk_short and enable_restart_iclk_long
     - t90 of ICLK after EN rises, after 1 ms and 100 ms of EN low, at
       most 5 ms
     - the same
   * - iclk_spread_mismatch
     - 19 of 20 mismatch samples within 25 % of the mismatch-free ICLK
     - ss_cold at 1.2 V
   * - model_iclk
     - model against transistors on ICLK from 1.2 V to 1.8 V, within 3 %
     - tt, ss_cold, ff_hot
   * - clock_cell_iclk
     - ICLK of the clock source alone, its ports on sources, 3.69 nA to
       7.0 nA
     - tt, ss_cold, ff_hot, in osaline.toml and clock_source.toml

Nine planted faults must each fail their row or check. In osaline.toml they
are one unit of M3 lost (IOUT 4.55 nA), the bit 3 switch gate on VSS, the
injector drain open, the NMOS cascode gate tied to VDD, which moves the
model's fitted line slope from under 1 %/V to 11 %/V or more, the gate of
the IOUT output switch's pfet on ENI instead of ENB, which leaves 31 pA at
IOUT with EN low at ff_hot, and PG and PCAS exchanged in the clock source's
port list, which hangs both stacks on PCAS and the cascode on PG and raises
ICLK to 8.04 nA at tt, outside the row iclk_typical. A via dropped in the
core's drawing, the source of IOUT2's fixed cascode drawn on IOUT's fixed
units in the trim mirror, and the NCAS strap stopping 0.9 um short of the
trim mirror's pin in the macro are each found by LVS. Every row holds in
runs S, X, L and P, the stretch row on the temperature coefficient included,
and signoff/pending is empty.
