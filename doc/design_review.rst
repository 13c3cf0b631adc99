Design review
=============

The plan of osaline was reviewed before design work began, against the
specification and the plan alone. Each finding below is a failing case worked
through the plan, with its severity, the fix made to the plan or the design,
and the test or run that covers it. A second reading of the plan and the
specification later added cases S1 to S3. Results name the bench, corner and
netlist of the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Line-sensitivity shares of 0.3 % each, added as if independent,
       reach 2.5 %/V to 3 %/V because supply-driven errors share a sign
       and ratio errors in J or M3/M4 weigh 0.75 to 1.5.
     - serious
     - Shares are IOUT changes that add linearly to 0.55 %, a target of
       1 %/V.
     - line bench at every corner, which prints VREF and every branch
       current at both supply ends. Met: 0.81, 0.97 and 0.68 %/V at tt, ss_cold and ff_hot, schematic, signoff run. The branch currents move 0.4 % to 0.6 % from 1.2 V to 1.8 V and VREF 0.1 mV.
   * - R2
     - At 10 um2 a device the spread before trim is 11 % to 20 % (1 sigma),
       because the pfet_01v8_lvt constant is 10.89 mV um.
     - serious
     - PMOS mirror stacks of 60 um2, M1, M2 and each PTAT unit 40 um2 or
       more, VREF near 77 mV. The core schematic carries the mismatch
       table.
     - spread_mismatch and startup_mismatch (20 samples, ss_cold), and the
       300-sample `make sweep`. Met: 20 of 20 samples start and lie within 25 %, sigma/mean 6.2 % at ss_cold and 5.4 % at tt, schematic, signoff run. The 300-sample sweep is not built and is listed in signoff/pending.
   * - R3
     - Cascode biases fed by loop current sit at their rails in the
       zero-current state and hold every cascode off, so an injector on
       the gate line finds no path.
     - serious
     - Both bias branches start from an uncascoded half copy of the gate
       line. The start-up senses the M4 diode, which conducts only when
       the whole loop does.
     - startup bench from the rail initial state at every corner, printing
       both biases and the M4 branch current. Met: the loop starts at every corner, PCAS and NCAS settle at 0.56 V and 0.49 V at ss_cold and M4 carries 8.0 nA, schematic, startup bench.
   * - R4
     - A start-up that relies on coupling passes every 10 us ramp and
       fails on a 100 ms ramp or after a collapse.
     - serious
     - The pull-up works by leakage, not coupling, and the startup bench
       adds a 100 ms ramp and a collapse to 0.4 V. mc_start uses a 10 ms
       ramp.
     - startup bench at every corner, and the injector_open fault, which
       must leave the loop off on the slow ramp. Met: every corner starts after the 100 ms ramp, the collapse and from rest, schematic, signoff run. The injector_open fault fails startup_slow_ramp. At 0.4 V the loop keeps running in weak inversion (83 pA at ss_cold), so the collapse case shows recovery and the rest case shows a DC start.
   * - R5
     - An injector stuck at 1 nA at ff, 70 C, or one that fires again,
       passes every other row.
     - serious
     - Own rows hold the injector current and its peak over the second
       half of a 20 ms run to 20 pA, and the start-up supply current to
       0.5 nA.
     - startup bench at every corner. Met: 5.1 pA injector current, the same peak, and 7.5 pA of supply current at ff_hot, schematic, signoff run.
   * - R6
     - Restarting the loop for each of 16 codes makes about 540 runs and
       breaks the CPU budget.
     - serious
     - One start-up, then 16 codes stepped by PWL in the same transient.
     - trim bench, and the CPU time of the whole signoff run. Met: one trim run takes about 4 s, and the whole signoff run took 5.1 CPU-minutes.
   * - R7
     - With (20 + code)/28 a sample at -25 % can't be trimmed.
     - minor
     - (21 + code)/28 with 0111 nominal, a reach of -26 % to +40 %.
     - trim bench prints each sample's untrimmed ratio and best code.
       Met: 20 samples at tt had untrimmed ratios of 0.86 to 1.10 and best codes 4 to 12, schematic, signoff run.
   * - R8
     - The bias branches were under-counted in the current budget.
     - minor
     - Two branches, the output cascode sharing NCAS, each listed.
     - power row. Met: 55.9 nW at tt, 1.8 V. The two bias branches draw 6.0 nA together at tt against 5 nA in the plan, schematic, line bench.
   * - R9
     - A 20 pA injector leak is 0.4 % of 5 nA against a 0.1 % line share.
     - minor
     - Its change from 1.2 V to 1.8 V is bounded to 2.5 pA.
     - line_injector_change row at every corner. Met: 1.49 pA at ff_hot, schematic, signoff run.
   * - R10
     - A trim search passes at tt even if the TRIM sources never move.
     - minor
     - IOUT(1111)/IOUT(0000) must be 36/21 within 3 %.
     - trim_span row, and the trim3_gate_grounded fault. Met: 1.712 to 1.713 at the three corners, and the fault reads 1.33 and fails the row, schematic, signoff run.
   * - R11
     - The same 20 samples depend on instance order.
     - minor
     - mc_start and trim share one fixture with osaline first.
     - both decks at ss_cold with 2 samples and one seed. Met: with 2 samples at ss_cold, 0 C the trim and mc_start decks gave untrimmed IOUT of 4.13543 nA against 4.13545 nA and 3.79586 nA against 3.79589 nA, schematic, signoff sim.
   * - R12
     - TRIM high held at 1.2 V never applies the switch swing that the
       output cascode exists for.
     - minor
     - TRIM high comes from the bench's own VDD node through 10 kOhm.
     - line bench at code 1111 as well as 0111, and the
       line_sensitivity_1111 row. Met: 0.82, 0.99 and 0.69 %/V at code 1111, schematic, signoff run.
   * - R13
     - A cascode fault with the gate tied to the SCM gate may not move the
       line figure.
     - minor
     - The planted fault ties the NMOS cascode gate to VDD.
     - not built yet: the fault comes with the model, whose slope it must
       move, and is listed in signoff/pending.
   * - R14
     - The headroom figures were low.
     - minor
     - The headroom table was rewritten, 0.93 V for the tallest stack.
     - line bench at ss_cold prints the master branch's node voltages.
       Met: at ss_cold, 1.2 V the master branch leaves 200 mV across the PMOS stack, 430 mV across the NMOS cascode and 98 mV across M3, schematic, line bench.
   * - S1
     - A loop that never starts after the 10 us ramp settles at pA and
       passes settle_time and stability, which are relative.
     - serious
     - t90 is taken to the last entry into the 90 % band, and the own row
       settle_running holds the final IOUT to 3.69 nA or more, the least
       current the trim can bring to 5 nA.
     - settle bench at every corner and both supplies. Met: the final IOUT is 4.02 nA to 6.28 nA, so the row holds with margin, schematic, signoff run.
   * - S2
     - The VREF pin has no limit, so a top level that wires it to the
       M3/M4 gate net (near 0.3 V) passes every row.
     - serious
     - The own row vref_ptat holds the VREF pin to phi_t ln(JK) within
       3 % at both supply ends.
     - line bench at every corner. Met: +0.8 % to +1.4 % at the three corners and both supplies, schematic, signoff run.
   * - S3
     - A model bench that fits at one temperature can't tell I0 from the
       exponent a, so (T0/T)^a passes model_agreement.
     - serious
     - The model bench must fit a from transistor runs at 0 C and 70 C in
       each process corner, and an own row must compare the model with the
       transistors at a third temperature within 3 %.
     - not built yet: the model is not written, and the rule stands in
       signoff/pending.
