Design review
=============

The plan of osaline was reviewed before design work began, against the
specification and the plan alone. Each finding below is a failing case worked
through the plan, with its severity, the fix made to the plan or the design,
and the test or run that covers it. A second reading of the plan and the
specification later added cases S1 to S3, and the review of the first whole
circuit, with runs at crossed corners, added L1 to L5. The review of the
built specification and of the plan beyond it added N1 to N3 and B1 to B4,
and the work on them added E1, E2, T1 and M1. The review of the enable and
second output as built, and of the plan to draw the rest, added P1 to P9.
The review of the drawn macro and of the plan beyond it added Q1 to Q5.
Results name the bench, corner and netlist of the run that gave them.
"Signoff run" is `signoff run` in `.ci/run` on a clean clone of commit
ebc64a1, with the extracted core and the schematic start-up and trim mirror.
"Drawn run" is `signoff run` of osaline.toml and crossed.toml in `.ci/run` on
a clean clone of commit 20fce0f, with all three cells extracted. "Clock run"
is `signoff run` of every configuration at commit ae0e581, with all four
cells extracted, the clock source among them; the README's results table
gives every row's figure from it. The figures marked
"make branches" come from an earlier schematic run of the same core, before
the enable and the second output.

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
       current at both supply ends. Met: 0.80, 0.96 and 0.63 %/V at tt, ss_cold and ff_hot, extracted core, signoff run. The branch currents move 0.4 % to 0.6 % from 1.2 V to 1.8 V (schematic, make branches) and VREF 0.1 mV.
   * - R2
     - At 10 um2 a device the spread before trim is 11 % to 20 % (1 sigma),
       because the pfet_01v8_lvt constant is 10.89 mV um.
     - serious
     - PMOS mirror stacks of 60 um2, M1, M2 and each PTAT unit 40 um2 or
       more, VREF near 77 mV. The core schematic carries the mismatch
       table.
     - spread_mismatch and startup_mismatch (20 samples, ss_cold), and the
       300-sample `make sweep`. Met: 20 of 20 samples start and lie within 25 %, sigma/mean 9.3 % at ss_cold and 8.2 % at tt, extracted core, signoff run. The 300-sample sweep at ss, 0 C starts every sample and gives a sigma/mean of 6.8 % with all 300 within 25 %, extracted core, make sweep at 2cc7f5d.
   * - R3
     - Cascode biases fed by loop current sit at their rails in the
       zero-current state and hold every cascode off, so an injector on
       the gate line finds no path.
     - serious
     - Both bias branches start from an uncascoded half copy of the gate
       line. The start-up senses the M4 diode, which conducts only when
       the whole loop does.
     - startup bench from the rail initial state at every corner, printing
       both biases and the M4 branch current. Met: the loop starts at every corner, PCAS and NCAS settle at 0.56 V and 0.49 V and G4 at 0.33 V at ss_cold, extracted core, startup bench; M4 then carries 8.0 nA (schematic, make branches).
   * - R4
     - A start-up that relies on coupling passes every 10 us ramp and
       fails on a 100 ms ramp or after a collapse.
     - serious
     - The pull-up works by leakage, not coupling, and the startup bench
       adds a 100 ms ramp and a collapse to 0.4 V. mc_start uses a 10 ms
       ramp.
     - startup bench at every corner, and the injector_open fault, which
       must leave the loop off on the slow ramp. Met: every corner and every crossing starts after the 100 ms ramp, the collapse and from rest, extracted core, signoff run. The injector_open fault fails startup_slow_ramp. At 0.4 V the loop keeps running in weak inversion (83 pA at ss_cold), so the collapse case shows recovery and the rest case shows a DC start.
   * - R5
     - An injector stuck at 1 nA at ff, 70 C, or one that fires again,
       passes every other row.
     - serious
     - Own rows hold the injector current and its peak over the second
       half of a 20 ms run to 20 pA, and the start-up supply current to
       0.5 nA.
     - startup bench at every corner, whose VDD current over the second
       half of a 20 ms run peaks at most 20 pA above its mean, and the
       startup_cell bench, which reads the cell's own currents at its ports.
       Met: the peak is at most 0.01 pA above the mean at every corner and
       crossing, and the cell draws at most 1.7 pA from PG at the locked
       corners, 3.2 pA at the crossings (sf, 70 C) and 0.028 nA in all
       (fs, 70 C), extracted core, signoff run.
   * - R6
     - Restarting the loop for each of 16 codes makes about 540 runs and
       breaks the CPU budget.
     - serious
     - One start-up, then 16 codes stepped by PWL in the same transient.
     - trim bench, and the CPU time of the whole signoff run. Met: one trim run takes about 8 CPU seconds on the extracted core (300 runs in 2432 CPU seconds at tt, make sweep at 2cc7f5d). The whole .ci/run, with the model bench, the enable and start-up cell benches at every corner and crossing and five faults, takes 28.8 CPU-minutes (5 min 13 s on 8 cores).
   * - R7
     - With (20 + code)/28 a sample at -25 % can't be trimmed.
     - minor
     - (21 + code)/28 with 0111 nominal, a reach of -26 % to +40 %.
     - trim bench prints each sample's untrimmed ratio and best code.
       Met: 20 samples at tt had untrimmed ratios of 0.88 to 1.16 and best codes 3 to 11, extracted core, signoff run.
   * - R8
     - The bias branches were under-counted in the current budget.
     - minor
     - Two branches, the output cascode sharing NCAS, each listed.
     - power row. Met: 56.0 nW at tt, 1.8 V, extracted core, signoff run. The two bias branches draw 6.0 nA together at tt, 1.2 V against 5 nA in the plan, schematic, make branches.
   * - R9
     - A 20 pA injector leak is 0.4 % of 5 nA against a 0.1 % line share.
     - minor
     - Its change from 1.2 V to 1.8 V is bounded to 2.5 pA.
     - startup_pg_change row of the startup_cell bench at every corner and
       crossing. Met: 0.18 pA at ff_hot and 0.38 pA at the worst crossing
       (sf_hot), extracted core, signoff sim.
   * - R10
     - A trim search passes at tt even if the TRIM sources never move.
     - minor
     - IOUT(1111)/IOUT(0000) must be 36/21 within 3 %.
     - trim_span row, and the trim3_gate_grounded fault. Met: 1.713 to 1.717 at the three corners, extracted core, signoff run, and the fault fails the row at 1.333.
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
       line_sensitivity_1111 row. Met: 0.82, 0.98 and 0.64 %/V at code 1111, extracted core, signoff run.
   * - R13
     - A cascode fault with the gate tied to the SCM gate may not move the
       line figure.
     - minor
     - The planted fault ties the NMOS cascode gate to VDD.
     - the cascode_gate_on_vdd fault, which patches the schematic and the
       drawing and is aimed at the own row model_slope (2 %/V at most).
       Caught: the model bench fits 11.3 %/V to 16.8 %/V under it against
       0.63 %/V to 0.95 %/V without it, extracted core, signoff run. The line
       bench reads 16.8 %/V at ss_cold under it, with D3 moving from 0.59 V
       to 1.18 V, extracted core, signoff sim. The other candidate, the output
       copy's cascode MPOC shorted, reads 2.007 %/V at ss_cold, 1.70 %/V at
       tt and 1.36 %/V at ff_hot (schematic core, line bench), so it misses
       line_sensitivity only at one corner and by 0.007 %/V, and was not
       planted.
   * - R14
     - The headroom figures were low.
     - minor
     - The headroom table was rewritten, 0.93 V for the tallest stack.
     - line bench at ss_cold prints the master branch's node voltages.
       Met: at ss_cold, 1.2 V the master branch leaves 200 mV across the PMOS stack, 429 mV across the NMOS cascode and 98 mV across M3, extracted core, line bench.
   * - S1
     - A loop that never starts after the 10 us ramp settles at pA and
       passes settle_time and stability, which are relative.
     - serious
     - t90 is taken to the last entry into the 90 % band, and the own row
       settle_running holds the final IOUT to 3.69 nA or more, the least
       current the trim can bring to 5 nA.
     - settle bench at every corner and both supplies. Met: the final IOUT is 4.52 nA to 5.75 nA at the locked corners and at least 4.52 nA at the crossings, extracted core, signoff run.
   * - S2
     - The VREF pin has no limit, so a top level that wires it to the
       M3/M4 gate net (near 0.3 V) passes every row.
     - serious
     - The own row vref_ptat holds the VREF pin to phi_t ln(JK) within
       3 % at both supply ends.
     - line bench at every corner. Met: +0.8 % to +1.4 % at the three corners and both supplies and at most +2.4 % at the crossings (ff, 0 C), extracted core, signoff run. The core configuration holds the extracted core's VREF to +0.9 % to +1.2 %.
   * - S3
     - A model bench that fits at one temperature can't tell I0 from the
       exponent a, so (T0/T)^a passes model_agreement.
     - serious
     - The model bench must fit a from transistor runs at 0 C and 70 C in
       each process corner, and an own row must compare the model with the
       transistors at a third temperature within 3 %.
     - the model bench at every corner, which fits the exponent from 0 C
       and 70 C runs of the corner's process, and the own row
       model_temperature_law at 35 C. Met: the model is within 0.15 %,
       1.42 % and 1.77 % of the transistors at 35 C at tt, ss_cold and
       ff_hot, extracted core, signoff run. The fitted exponents are -0.001
       to 0.040 now that the trim mirror cancels the core's T^0.78, and the
       error at 35 C is the bow of IOUT, which has a shallow minimum there.
   * - L1
     - At fs, 70 C the start-up takes 64 pA from PG at 1.2 V and 88 pA at
       1.8 V, and line sensitivity reads 1.92 %/V.
     - serious
     - The pull-up MU, whose source sat on PG, leaked through its reverse
       gate drive of only 0.27 V. Its source moved to PCAS, a PMOS diode drop
       below VDD, so its leakage no longer joins the loop current.
     - signoff/crossed.toml with the own injector and line rows at every
       crossing. Met: at fs, 70 C the start-up cell takes 0.37 pA from PG at
       1.2 V and 0.42 pA at 1.8 V, MU takes 21 pA to 25 pA from PCAS, and line
       sensitivity is 0.58 %/V, extracted core, signoff run. The worst
       crossing reads 1.09 %/V (sf, 0 C).
   * - L2
     - The master's cascode MPMC has 50 mV of VSD at fs, 70 C, 1.2 V and
       109 mV at ff, 70 C, under the 4 phi_t of weak-inversion saturation.
     - minor
     - No change of sizes. Longer cascodes raised line sensitivity at the
       cold corners to 1.3 %/V to 1.7 %/V, and a longer MPMC alone shifted
       the copies by 3.5 % (Design failures, "Longer cascodes for the master's headroom"). The triode MPMC moves the copies
       by +0.28 % at fs, 70 C against +0.07 % at tt.
     - line bench at every crossing, which prints master_vsd and
       cascode_vsd, and make branches. Met: MPMC has 49 mV at fs, 70 C and
       109 mV at ff, 70 C, 1.2 V, the master 217 mV and 226 mV, and line
       sensitivity there is 0.58 %/V and 0.63 %/V, extracted core, signoff
       run.
   * - L3
     - Device probes and inner net names of the core void every run once
       the core is extracted.
     - serious
     - The benches read only ports, the labelled nets am and D3 of the
       drawn core and devices of startup, which stays a schematic. The
       branch currents moved to the branches bench, which make branches
       runs with --schematic and no row reads.
     - signoff run with the core's layout key. Met: every bench runs on the
       extracted core in signoff/osaline.toml and signoff/crossed.toml.
   * - L4
     - Mismatch-free IOUT is 4.02 nA at ss_cold, so a low sample trims only
       to about -10 % there.
     - minor
     - None at first. The temperature compensation of T1 later lifted the
       mismatch-free IOUT at ss_cold to 4.52 nA.
     - make sweep, which trims 300 samples at tt and at ss, 0 C. Recorded:
       271 of 300 trimmed to within 5 % at ss, 0 C before T1. Now 300 of
       300 trim to within 5 % at tt (worst -2.0 %) and at ss, 0 C (worst
       -4.7 % at code 1111), extracted core, make sweep at 2cc7f5d.
   * - L5
     - Every connection in the schematics is a net label.
     - minor
     - core, startup and trim_mirror were redrawn with each branch joined by
       wires. Labels stay for ports, gate lines and the joints inside
       series stacks.
     - none; read. The netlists written from the redrawn sheets hold the
       same devices and connections as before, apart from the start-up fix
       of L1 and the core's wire capacitors, which extraction now gives.
   * - N1
     - t90 counts the first entry into the 90 % band, but IOUT overshoots
       during the 10 us ramp and settles within 1 % only 0.18 ms to
       0.29 ms later, and neither figure is stated.
     - minor
     - The settle bench prints the time to settle within 1 % and the peak
       IOUT, and the datasheet gives both at every corner and both supply
       ends.
     - settle bench at every corner, 1.2 V and 1.8 V. Recorded: t90 of 0.015 ms to 0.40 ms at 1.2 V and 0.010 ms to
       0.016 ms at 1.8 V, settling within 1 % after 0.27 ms to 0.53 ms, and a
       peak IOUT of 4.5 nA to 94 nA at 1.2 V and 89 nA to 239 nA at 1.8 V,
       extracted core, signoff run. The datasheet gives each corner.
   * - N2
     - The later oscillator's period is C VREF/I, so the coefficient of IOUT
       alone does not describe it.
     - minor
     - The temperature bench prints the box coefficient of VREF and of the
       trimmed IOUT over VREF, and the datasheet gives them beside IOUT's.
     - temperature bench at every corner. Recorded: IOUT after trim 207 to 314 ppm/C, VREF 3051 to
       3093 ppm/C rising, IOUT/VREF 2947 to 3126 ppm/C falling, extracted
       core, make characterise at 2cc7f5d. With IOUT compensated (T1), a
       clock whose period is C VREF/IOUT moves as 1/T, where it moved as
       T^-0.22 before. The datasheet states both.
   * - N3
     - The model has no noise and no enable, so a clock simulated with it
       sees a noiseless current that never stops.
     - minor
     - osaline.va carries EN, IOUT2 and white and flicker output noise. The
       model bench runs .noise on the transistors, at an operating point
       taken from a transient, and on the model, and fits the noise, the
       EN threshold and IOUT2/IOUT at every corner.
     - own row model_noise, the model's density at 1 Hz and 1 kHz within
       20 % of the transistors'. Met: 4.7 %, 6.2 % and 3.6 % at tt, ss_cold and ff_hot, with a
       white floor near 132 fA/rtHz, 711 to 719 fA/rtHz of flicker noise at
       1 Hz and an exponent of 1.18, extracted core, signoff run. The model's
       EN threshold is 0.376 VDD to 0.384 VDD.
   * - B1
     - With EN low, an injector gate held at VSS lets MU drain PCAS, about
       0.3 nA at fs, 70 C, three times the 0.1 nA off-state limit.
     - serious
     - EN low holds the injector gate at VDD (MHX) and opens the injector's
       source (MIE) and MU's source (MUE), so MU has VDD on one side and an
       open switch on the other.
     - enable bench at every corner and crossing, VDD current 20 ms after
       EN falls, at 1.2 V and 1.8 V. Met: at most 0.0075 nA at the locked corners (ff_hot,
       1.8 V) and 0.0087 nA at the crossings (sf, 70 C, 1.8 V), extracted
       core, signoff run, once E1 was fixed.
   * - B2
     - After a long EN low nothing restarts the loop.
     - serious
     - The arrangement of B1 leaves the injector gate at VDD, so it fires
       at every EN rise.
     - enable bench, t90 after 100 ms and after 1 ms of EN low, at 1.2 V and
       1.8 V, at every corner and crossing. Met: t90 after 100 ms of EN low at most 0.013 ms (ss_cold,
       1.2 V) and 0.014 ms at the crossings (sf, 0 C, 1.2 V), after 1 ms low
       at most 0.0066 ms and 0.0073 ms, and ten restarts in ten cycles
       everywhere, extracted core, signoff run.
   * - B3
     - The start-up's budget is read from device probes, which leave out
       an enable device on PG and void the runs once startup is drawn.
     - serious
     - The startup_cell bench drives a lone start-up cell at the loop's
       port voltages and reads its port currents. Loop benches probe
       nothing inside startup. The PG hold device is a standard-VT
       pfet_01v8 of 0.42/2.
     - startup_pg_current, startup_pg_change, startup_supply and
       startup_rest_pull at every corner and crossing, and
       startup_supply_peak at the loop. Met: at most 1.7 pA from PG at the locked corners and
       3.2 pA at the crossings (sf, 70 C), 0.18 pA and 0.38 pA of change,
       0.0042 nA and 0.028 nA in all, at least 6.1 uA pulled from PG at rest,
       and a VDD peak of 0.01 pA above its mean, extracted core, signoff
       run.
   * - B4
     - The trim gate line discharges only through its diode, so IOUT is
       still near 70 pA 1 ms after EN falls.
     - minor
     - The off-state figures are taken 20 ms after EN falls, and the
       enable bench prints the decay. The output switches of E1 now cut
       IOUT at the falling edge.
     - enable bench. Met: IOUT 1 ms, 5 ms and 20 ms after EN falls is 1.88,
       1.76 and 1.71 pA at ff_hot, 1.8 V and under 0.2 pA at tt, so the
       10 pA limit holds from the first millisecond, extracted core, signoff
       run.
   * - E1
     - The off-state budget of B1 left out the core. Each pfet_01v8_lvt
       copy passes 17 pA (ff, 70 C) to 64 pA (fs, 70 C) with its gate at
       VDD, and M3 then draws up to 191 pA from the held PG, so the supply
       carried 0.18 nA at ff_hot and 0.57 nA at fs, 70 C, 1.8 V, and IOUT
       sank 29 pA and 66 pA, 20 ms after EN fell (enable bench, signoff sim).
     - serious
     - The start-up cell switches the core's supply VDDC with a pfet_01v8
       (MHD) driven by an inverter of EN, and holds PG at VDDC. Each output
       of the trim mirror has a transmission gate on EN and ENB, whose pfet
       sits in a well on the output. The core is not changed (Design
       failures, "Off-state leakage of the PMOS bank", "Output switch of
       one nfet", "Output switch well on VDD").
     - enable_off_supply, enable_off_iout and enable_off_iout2 at every
       corner and crossing, and the output_switch_gate_swapped fault. Met:
       0.0075 nA and 1.71 pA at the locked corners
       (ff_hot, 1.8 V), 0.0087 nA and 3.1 pA at the crossings (sf, 70 C,
       1.8 V), and the fault leaves 30.6 pA at IOUT at ff_hot, 1.8 V,
       extracted core, signoff run. The supply switch raises the lowest
       working supply at ss_cold from 0.80 V to 0.85 V (make characterise).
   * - E2
     - IOUT2 doubles the gate load of the trim diode, which the review
       called small for the start-up time.
     - minor
     - None needed. The wide output devices of T1 raise the load again.
     - settle_time at every corner. Met: t90 at ss_cold, 1.2 V rose from
       0.123 ms to 0.237 ms with IOUT2 and to 0.40 ms with the wide
       outputs, against 5 ms.
   * - T1
     - The plan found that a threshold-offset mirror spreads the untrimmed
       current past the trim's reach, so the stretch row could not be met.
     - stretch
     - Single-device sweeps showed that the spread comes from the width of
       the output devices. With 0.5 um outputs the mirror gain moves -16 %
       and +18 % over the corners, with 2 um outputs less than 2 %. The trim
       mirror has a diode of four 9/1.2 devices under a 5/8 cascode and
       output units of two 2/8 devices (Design failures, from "Threshold-offset
       trim mirror with narrow outputs" to "Diode cascode in triode with wide
       outputs"). The cancellation rests on the kit's binned models of short
       and wide nfet_01v8_lvt devices, which silicon may not follow.
     - tempco at tt, ss_cold and ff_hot, with trim_corners, current_typical
       and line_sensitivity. Met: 218, 178 and 306 ppm/C after trim at 27 C at
       tt, ss_cold and ff_hot, trim_corners at most 1.36 %, current_typical
       5.050 nA and line sensitivity at most 0.96 %/V, and every other row
       holds, extracted core, signoff run. Three attempts were dropped first.
   * - M1
     - The short diode has 43 um2 of gate, against 280 um2 before, so its
       threshold spread adds about 2.5 % (1 sigma) to IOUT and IOUT2 alike.
     - minor
     - None. The output units grow from 10 um2 to 32 um2, which narrows
       IOUT2/IOUT, and the spread stays inside the rows.
     - spread_mismatch, trim_mismatch and iout2_ratio_mismatch (20 samples),
       and make sweep. Recorded: sigma/mean of IOUT before trim at ss, 0 C
       of 6.8 % over 300 samples (6.1 % before), all 300 trimmed to within
       5 % at tt and at ss, 0 C (make sweep at 2cc7f5d), and IOUT2/IOUT
       within 2.6 % in all 20 samples at tt (signoff run).
   * - P1
     - An EN level between the rails overdrives the loop: MHX, MIE and the
       enable inverter saw the EN pin directly, so the injector's gate was
       pulled up while its path was partly on, and the supply drew up to
       2.6 uA at tt and 8.7 uA at ff_hot (enable_level bench, make
       characterise at 2cc7f5d).
     - serious
     - EN drives only the gates of a Schmitt-trigger input stage in the
       start-up cell, two stacks of two 0.42/15 units a side with their
       feedback devices, and two inverters of 0.42/4 that give ENI and ENB
       at rail level. ENI and ENB drive every enable device (Design
       failures, from "Schmitt input with short stacks" to "Coupled
       midpoints of two stacks that are off together").
     - enable_level_supply, enable_level_iout, enable_level_iout2,
       enable_hysteresis, enable_threshold_rising and
       enable_threshold_falling at 1.2 V and 1.8 V, at every corner and
       crossing. Met: the whole supply peaks at 0.50 uA at the locked
       corners (ff_hot, 1.8 V) and 0.61 uA at the crossings (ff, 0 C,
       1.8 V), against 8.7 uA before. IOUT and IOUT2 stay within 0.08 % of
       their running values, the hysteresis is at least 0.17 VDD (0.15 VDD
       at fs, 70 C, 1.2 V), and the thresholds lie between 0.355 VDD and
       0.701 VDD, three extracted cells, drawn run.
   * - P2
     - The temperature coefficient after trim spreads with mismatch,
       because VREF's offset moves the core's temperature law, which trim
       at one temperature does not correct.
     - minor, stretch
     - None in the circuit. ``make sweep_temperature`` runs the temperature
       bench on the 20 fixed-seed mismatch samples at tt and ss_cold, and
       the datasheet states the spread. The stretch row stays at the locked
       corners without mismatch.
     - make sweep_temperature. Recorded: after trim at 27 C, the box coefficient of the 20
       samples is 231 to 570 ppm/C at tt (mean 369, 2 of 20 above 500) and
       212 to 547 ppm/C at ss_cold (mean 366, 2 of 20 above 500), three
       extracted cells, make sweep_temperature at 20fce0f. The stretch row
       holds at the locked corners without mismatch (218, 183 and 303 ppm/C,
       drawn run).
   * - P3
     - A restart costs running charge: the supply takes well over its
       running current in the first millisecond after EN rises, which a
       power manager that cycles EN needs to know.
     - minor
     - None in the circuit. The enable bench prints the supply charge
       above the running current and the peak IOUT in the first 1 ms after
       EN rises, after 1 ms and after 100 ms of EN low.
     - enable bench at every corner. Recorded: 12.1 pC to 24.5 pC of charge above the running
       current at the locked corners (ss_cold, 1.2 V to ff_hot, 1.8 V) and
       10.9 pC to 25.6 pC at the crossings, with an IOUT peak of 151 nA to
       1.10 uA (tt, 1.8 V) and up to 1.30 uA at the crossings (fs, 0 C,
       1.8 V), three extracted cells, drawn run. The datasheet's enable
       section gives them at each corner.
   * - P4
     - The output gates stayed on the raw EN pin, so a slow falling EN
       could cut MSN off while the Schmitt still ran the loop, and IOUT
       would sag through MSP alone.
     - serious
     - The start-up cell exports ENI, and the top level ties the trim
       mirror's enable port to ENI and ENB. The EN pin reaches the input
       stage alone.
     - enable_level_iout and enable_level_iout2 at code 1111, at 1.2 V,
       ss_cold and the crossings at 0 C among them. Met: IOUT within 0.08 % and IOUT2 within 0.01 % of their
       running values at ss_cold, 1.2 V, and both within 0.013 % at sf and
       fs, 0 C, 1.2 V, three extracted cells, drawn run.
   * - P5
     - A standard-VT Schmitt switches in weak inversion at ss, 0 C, 1.2 V,
       where its lower threshold would fall near 0.21 VDD (about 0.18 VDD
       at fs, 0 C).
     - minor
     - The input pfets MIP1 and MIP2 are pfet_01v8_lvt. Every device at
       zero gate-source voltage while EN is low (the feedback devices, the
       buffers' off halves and every enable device) stays standard VT.
     - enable_threshold_rising and enable_threshold_falling at every
       corner and crossing. Met: the falling threshold is at least 0.377 VDD at the
       locked corners (ss_cold, 1.8 V) and 0.355 VDD at the crossings (sf,
       0 C, 1.8 V), and the rising threshold at most 0.665 VDD and 0.700 VDD
       (fs, 0 C, 1.2 V), against 0.2 VDD and 0.8 VDD, three extracted
       cells, drawn run.
   * - P6
     - The plan limited the input stage's crowbar and the whole supply
       during the sweep to 1 uA each, yet the running loop adds 25 nA to
       35 nA.
     - minor
     - One limit, on the whole supply during the sweep, outside the first
       1 ms after each switching point.
     - enable_level_supply. Met: at most 0.50 uA at the locked corners and 0.61 uA
       at the crossings, running loop included, three extracted cells,
       drawn run.
   * - P7
     - The plan still said that IOUT stays near 70 pA 1 ms after EN falls,
       which the sweep row's 1 ms window could not accept.
     - minor
     - The plan says that the output gates open with EN. The sweep rows
       read the outputs from 1 ms after each switching point.
     - enable_level_iout and enable_level_iout2. Met: from 1 ms after each switching point IOUT and IOUT2
       stay within 0.08 % of their running values while EN is high, and
       under 10 pA while it is low, at every corner and crossing, three
       extracted cells, drawn run.
   * - P8
     - Dropping the wire estimates leaves the schematic-only runs without
       wire loads.
     - minor, not taken
     - None. The estimates left each schematic when its cell was drawn, as
       they did for the core. LVS refuses an ideal capacitor in a
       schematic, and every bench that carries a row simulates the three
       extracted cells. The only schematic-only run, make branches, has no
       row.
     - Every run of osaline.toml and crossed.toml names the three cells as
       extracted. Met: the cells.spice of every bench of both runs
       carries core, startup and trim_mirror as extracted by Magic, drawn
       run.
   * - P9
     - The note on a clock whose period is C VREF/IOUT understated the
       drift of an uncompensated output: IOUT/VREF moves by about
       -700 ppm/C by the T^0.78 law and about -500 ppm/C by the measured
       box, 4 % to 5 % over the range, not 4 %.
     - minor
     - The datasheet's temperature section gives 4 % to 5 %.
     - None until the clock's own specification arrives.
   * - Q1
     - A pfet output switch whose gate is ENB conducts only with its source
       one VSG above VSS, about 0.89 V at ss, 0 C, 1.2 V, which leaves the
       clock copy's cascode about 13 mV, so ICLK sags at the low supply end.
     - serious
     - The plan's fix, an nfet_01v8 switch on ENI, passed the pin only to
       about 0.6 V there (-99.95 % at 0.8 V on the plain copy), because its
       gate drive falls as the pin rises. MSWP, a pfet_01v8 of 1/0.5, now
       sits beside it as a transmission gate, its gate driven by an
       inverter of ENI on VDDC inside the clock source. The nfet passes the
       pin from 0 V to about 0.5 V and the pfet above that. The timing
       capacitor reaches about 0.19 V before each reset.
     - iclk_compliance at ss_cold, 1.2 V, and enable_off_iclk. Met: ICLK
       within -0.26 % of its value at 0.05 V from 0 V to 0.8 V at ss_cold,
       1.2 V, and at most 1.58 pA into the pin 20 ms after EN falls (ff_hot,
       1.2 V, and ff, 70 C at the crossings), four extracted cells, clock
       run. The timing capacitor peaks at 191 mV at tt, 1.8 V (power bench,
       clock run).
   * - Q2
     - The spread budget left out M1 against M2 and the trim diode, whose
       shares leave a floor near 3.5 %, so the core's 4.5 % target needs
       more area than the macro's free corner holds.
     - serious
     - The target is 5.0 % of sigma/mean, with the budget kept
       contributor by contributor, for the core for margin, which is not
       built yet. The clock source draws its mismatch after the other cells
       and hangs only gates on PG and PCAS, so IOUT's spread is unchanged.
     - make sweep on each kept variant of the core for margin. Not run yet.
       The 20-sample rows hold: every sample starts and lies within 25 %,
       and 20 of 20 trim to within 5 % (mismatch bench, clock run).
   * - Q3
     - A leaner bias at a lower core current leaves PCAS only 0.23 V below
       VDD at fs, 70 C, where MU's leak outruns what MS can sink, and M3
       about 75 mV of drain voltage at ss, 0 C, 1.2 V.
     - serious
     - MPB and MNA scale with their current, and MS is sized from M4's new
       current, when the core is resized. The bias is unchanged here. The
       clock source adds gates to PG and PCAS and no DC path.
     - startup_pg_current and line_sensitivity at every crossing, on each
       variant of the core for margin. Not run yet. On this circuit the
       start-up cell draws at most 3.16 pA from PG (sf, 70 C, clock run,
       crossed) and 1.71 pA at the locked corners. The clock source's
       ports PG and PCAS read 0 pA (clock_cell bench, clock run), because
       the kit's model gives its gates no current.
   * - Q4
     - Rows on the 300-sample sweeps and the 20-sample temperature runs would
       bring CI to about 246 CPU-minutes.
     - serious
     - The mismatch and temperature sweeps stay make targets whose results,
       failures too, go into the mismatch sweep page. Only per-corner
       figures become rows. The clock current added no sweep row; its
       spread is the 20-sample iclk_spread_mismatch row of the mismatch
       bench, which CI already runs.
     - The CPU time of `.ci/run`. Recorded in the closing figures of the run
       that lands this step; make sweep and make sweep_temperature were not
       run on the four-cell circuit.
   * - Q5
     - The planned threshold step between the clock copy's units and the
       master assumed weak inversion, so a 7 mV step would give a gain of
       0.90 and T^0.11, and a unit sized from it about 5.6 nA at tt.
     - minor
     - The units were sized from runs of the loop, not from the formula.
       In the kit's model a step in threshold between unit shapes was not
       what moved the gain: a stack with fewer units in series than the
       master's five, and units of the 0.42 um to 0.55 um width bin, were.
       The kept cell has three 1.6/20 units beside three 0.54/17 units.
     - iclk_typical at tt and clock_tempco at the three corners. Met:
       ICLK 5.075 nA at tt, and a box coefficient of t of 59, 94 and
       43 ppm/C at tt, ss_cold and ff_hot, against 514, 478 and 527 ppm/C for
       the plain copy on its schematic, four extracted cells, clock run.
