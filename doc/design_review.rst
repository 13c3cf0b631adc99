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
       current at both supply ends. RESULT_R1
   * - R2
     - At 10 um2 a device the spread before trim is 11 % to 20 % (1 sigma),
       because the pfet_01v8_lvt constant is 10.89 mV um.
     - serious
     - PMOS mirror stacks of 60 um2, M1, M2 and each PTAT unit 40 um2 or
       more, VREF near 77 mV. The core schematic carries the mismatch
       table.
     - spread_mismatch and startup_mismatch (20 samples, ss_cold), and the
       300-sample `make sweep`. RESULT_R2
   * - R3
     - Cascode biases fed by loop current sit at their rails in the
       zero-current state and hold every cascode off, so an injector on
       the gate line finds no path.
     - serious
     - Both bias branches start from an uncascoded half copy of the gate
       line. The start-up senses the M4 diode, which conducts only when
       the whole loop does.
     - startup bench from the rail initial state at every corner, printing
       both biases and the M4 branch current. RESULT_R3
   * - R4
     - A start-up that relies on coupling passes every 10 us ramp and
       fails on a 100 ms ramp or after a collapse.
     - serious
     - The pull-up works by leakage, not coupling, and the startup bench
       adds a 100 ms ramp and a collapse to 0.4 V. mc_start uses a 10 ms
       ramp.
     - startup bench at every corner, and the injector_open fault, which
       must leave the loop off on the slow ramp. RESULT_R4
   * - R5
     - An injector stuck at 1 nA at ff, 70 C, or one that fires again,
       passes every other row.
     - serious
     - Own rows hold the injector current and its peak over the second
       half of a 20 ms run to 20 pA, and the start-up supply current to
       0.5 nA.
     - startup bench at every corner. RESULT_R5
   * - R6
     - Restarting the loop for each of 16 codes makes about 540 runs and
       breaks the CPU budget.
     - serious
     - One start-up, then 16 codes stepped by PWL in the same transient.
     - trim bench, and the CPU time of the whole signoff run. RESULT_R6
   * - R7
     - With (20 + code)/28 a sample at -25 % can't be trimmed.
     - minor
     - (21 + code)/28 with 0111 nominal, a reach of -26 % to +40 %.
     - trim bench prints each sample's untrimmed ratio and best code.
       RESULT_R7
   * - R8
     - The bias branches were under-counted in the current budget.
     - minor
     - Two branches, the output cascode sharing NCAS, each listed.
     - power row. RESULT_R8
   * - R9
     - A 20 pA injector leak is 0.4 % of 5 nA against a 0.1 % line share.
     - minor
     - Its change from 1.2 V to 1.8 V is bounded to 2.5 pA.
     - line_injector_change row at every corner. RESULT_R9
   * - R10
     - A trim search passes at tt even if the TRIM sources never move.
     - minor
     - IOUT(1111)/IOUT(0000) must be 36/21 within 3 %.
     - trim_span row, and the trim3_gate_grounded fault. RESULT_R10
   * - R11
     - The same 20 samples depend on instance order.
     - minor
     - mc_start and trim share one fixture with osaline first.
     - both decks at ss_cold with 2 samples and one seed. RESULT_R11
   * - R12
     - TRIM high held at 1.2 V never applies the switch swing that the
       output cascode exists for.
     - minor
     - TRIM high comes from the bench's own VDD node through 10 kOhm.
     - line bench at code 1111 as well as 0111, and the
       line_sensitivity_1111 row. RESULT_R12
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
       RESULT_R14
   * - S1
     - A loop that never starts after the 10 us ramp settles at pA and
       passes settle_time and stability, which are relative.
     - serious
     - t90 is taken to the last entry into the 90 % band, and the own row
       settle_running holds the final IOUT to 3.69 nA or more, the least
       current the trim can bring to 5 nA.
     - settle bench at every corner and both supplies. RESULT_S1
   * - S2
     - The VREF pin has no limit, so a top level that wires it to the
       M3/M4 gate net (near 0.3 V) passes every row.
     - serious
     - The own row vref_ptat holds the VREF pin to phi_t ln(JK) within
       3 % at both supply ends.
     - line bench at every corner. RESULT_S2
   * - S3
     - A model bench that fits at one temperature can't tell I0 from the
       exponent a, so (T0/T)^a passes model_agreement.
     - serious
     - The model bench must fit a from transistor runs at 0 C and 70 C in
       each process corner, and an own row must compare the model with the
       transistors at a third temperature within 3 %.
     - not built yet: the model is not written, and the rule stands in
       signoff/pending.
