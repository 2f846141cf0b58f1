# DAC6 settling and output leakage

## 1. Benches

The settling rows are measured by benches/tran.sp, which `sickle-tap build` writes from the design file. It drives the extracted dac6 with HIZ_N high and 1 pF on OUT. Each code is entered from the farther of codes 0 and 63 (code 63 before codes 0 to 31, code 0 before codes 32 to 63), so the bench holds 128 codes, and every bit moves at the same instant with 1 ns edges. Each hold lasts three times the sizing step's slowest estimate, rounded up to 0.5 us and at least 2 us, and the maximum time step is 20 ns. A refined design takes the refine step's estimate instead, and the committed design, refined at commit 989bbe9, holds each code for 2.5 us. The post script, benches/tran.py, finds the holds on the recorded code and calls the settling module of the package, sickle_tap/dac6/settling.py, which the sizing step also uses. The figures are listed in the following table.

| Figure | Definition |
|---|---|
| settle_ns | Largest over the 64 codes of the time from the 50 % point of the code edge until OUT last leaves the band of 0.5 LSB around its value at the end of the hold |
| settle_tc_ns | settle_ns times the card factor of the xhigh_po body, where that factor exceeds 1 |
| c_out_ff | Capacitance of OUT apart from the load, output switch off, from an ac run at 1 MHz after the transient |

A hold whose last tenth moves by 0.05 LSB or more, a hold that ends more than 4 LSB from its code's voltage, a missing code, and a truncated or garbled waveform each make the post script fail, so the row is not measured. The slowest code is printed beside the figures.

The leakage row is measured by benches/leak.sp at 85 C at each corner. HIZ_N is low, OUT is held at VN and then at VP by the bench, and codes 0, 32 and 63 are set. The deck prints leak_na, the largest magnitude of the six currents into OUT. Each point is solved from gmin stepping, and again by source stepping where the supply currents show a false solution (review row R7).

## 2. Sizing estimate

The sizing step estimates the settling of every code at every corner. Each step is solved exactly as a linear RC network. The network holds the coarse and fine strings and Rx as ngspice simulates the corner's sheet resistance, the body capacitance of each xhigh_po unit to the substrate at its own width (half at each end, from the kit's card), every switch at the resistance of its final operating point from the characterised curves, the switch junctions at 0.7 fF per um of gate width, 40 fF of wiring on every routed tap net, and 1 pF plus 50 fF on OUT. The bottom and top switch of each segment carry their own count of units, in resistance and in junction, at their tap and on FB and FT. The initial state is the settled state of the far code. The 50 fF on OUT is held on the extracted block by the project's c_out row.

A single pole (the string's output resistance at the code plus the fine and output switches, into the load) reads low, because the string's own capacitance charges through the same resistance as the load.

The step searches K from 8 to 16 in steps of 0.5, every xhigh_po width of the fine string up to the coarse width, and the unit counts of the bottom and top switches from one resistance budget each (250 ohm to 3 kohm at the switch's own tap and worst corner). K must leave r7 at least one shortest unit of the fine width. For each fine width and K, the budget pairs are taken in order of fewest units, and the first two whose nominal error plus 5 sigma of mismatch keeps within 80 % of the mismatch rows at every corner go on. Each of those is judged with a 12 um fine and a 12 um output switch (nfet widths), and the best four with every pair of 4 um to 32 um. A candidate's score is the largest of its shares of the settling rows, the mismatch rows and the area row, each over its allowance (80 %, 80 % and 85 %), of its output switch leakage at ff and 85 C over 5 nA, and of its output capacitance (the output switch's drain at 0.7 fF per um of gate, and 8.3 fF of wiring) over 80 % of the c_out row. The step writes the candidate of the least score, and writes nothing where that score is over 1, naming the row that stops the best one. It judges at most 400 candidates and printed 332 for the first cut, the design file of commit 3b7d703, which the refine step then refined ("DAC6 refine").

## 3. Bench and estimate

The bench figures below were printed by `signoff sim signoff/dac6.toml tran -j 4 --out OUT` at commit 2d48468, with OUT a folder outside the project, on the block extracted from the layout of that commit, outside CI. The estimate of the same design was printed by `sickle-tap estimate` at that commit from the switch curves of `sickle-tap characterise`. The single-pole figure is the same step through the string's output resistance and the switches alone, into 1.05 pF.

| Corner | Bench settle_ns (code) | Bench settle_tc_ns | Estimate (code) | Estimate with card | Estimate over bench | Single pole |
|---|---:|---:|---:|---:|---:|---:|
| tt | 452.3 (36) | 452.3 | 491 (36) | 491 | +8.6 % | 271 |
| ss_cold | 565.1 (43) | 667.7 | 612 (42) | 723 | +8.3 % | 388 |
| ff_hot | 390.3 (36) | 390.3 | 415 (36) | 415 | +6.3 % | 229 |
| ss_cold_lowres | 438.6 (43) | 509.8 | 477 (42) | 555 | +8.8 % | 316 |

Both settling rows are met at every corner, with 33 % left at ss_cold with the card. The estimate reads 6 % to 9 % high at every corner. Part of that is the allowance on OUT, 50 fF against the 26 fF to 28 fF extracted, or 2 % of the load, and part is the 40 fF allowed on every tap net. The slowest codes of the bench and the estimate differ by one at the slow corners, because codes 42 and 43 settle within a few percent of one another.

The same bench integrated by the trapezoidal rule, as it did before commit 2d48468, read 681.9 ns at ss_cold (code 36) in run R-DC of the design review table, 32 % slow against 516.5 ns at 2 ns steps (Section 4).

## 4. Time step

The slowest code at ss_cold was simulated again with a maximum time step ten times smaller, by

    .venv/bin/python benches/tran_step_check.py OUT/spec/tran/ss_cold

at commit 2d48468, where OUT is the run folder of Section 3, on that run's extracted netlist and model header. Code 43 entered from code 0 settles in 565.1 ns at 20 ns steps and in 571.7 ns at 2 ns steps, 1.2 % apart, within the 2 % asked for.

With the trapezoidal rule the bench failed that check on the resized block. Code 36 read 681.9 ns at 20 ns steps, 532.0 ns at 10 ns, 517.6 ns at 6.7 ns, 516.8 ns at 5 ns and 516.5 ns at 2 ns (the same script with its divisor changed, at commit 3b7d703). By Gear the same code reads 510.9 ns at 20 ns, 515.9 ns at 5 ns and 516.1 ns at 2 ns, so the bench now integrates by Gear at 20 ns steps and keeps its run time. The first block, whose string was twice as slow, had passed the check with the trapezoidal rule (1265.0 ns against 1267.2 ns).

## 5. Output leakage and capacitance

The leak bench of run R-DC (commit 3b7d703) and the c_out figure of the run of Section 3 are listed in the following table.

| Corner | leak_na at 85 C | c_out_ff |
|---|---:|---:|
| tt | 0.216 | 27.4 |
| ss_cold | 0.069 | 28.3 |
| ff_hot | 0.713 | 26.3 |
| ss_cold_lowres | 0.069 | 28.3 |

The leakage row (10 nA) is met at every corner. At ff_hot the 0.713 nA agrees with the output switch's off current at ff and 85 C on the extracted cell, 0.73 nA by the switch bench (rows sw_out_leak_b0 and sw_out_leak_bvdd), and 0.69 nA on the schematic cell by `sickle-tap characterise`. The output switch (12 um nfet, 24 um pfet) and OUT's wiring make up the 26 fF to 28 fF of c_out, against 50 fF allowed by the project's row and 33.5 fF by sizing's estimate.

## 6. Crossings

The dc and tran benches were run at three crossings of process and resistor corners that the specification table does not hold, outside CI. The dc figures come from

    signoff sim signoff/crossings.toml dc tran --corner ss_lowres_hot,ff_highres_cold,ff_hot_lowvdd --samples 0 -j 2

at commit 3b7d703, and the tran figures from the same command with tran alone at commit 2d48468, whose bench integrates by Gear (Section 4). signoff/crossings.toml adds the three corners to the sign-off configuration. The figures are listed in the following table.

| Crossing | Process, supply, temperature, resistors | INL (LSB) | DNL (LSB) | idd / idd_tc (uA) | settle_ns (code) | settle_tc_ns | c_out_ff |
|---|---|---:|---:|---:|---:|---:|---:|
| ss_lowres_hot | ss, 1.62 V, 125 C, low | 0.037 | 0.049 | 14.89 / 18.73 | 395.3 (36) | 395.3 | 28.9 |
| ff_highres_cold | ff, 1.98 V, -40 C, high | 0.038 | 0.025 | 13.44 / 11.37 | 514.2 (36) | 607.6 | 26.2 |
| ff_hot_lowvdd | ff, 1.62 V, 125 C, typical | 0.036 | 0.023 | 12.69 / 16.26 | 456.4 (36) | 456.4 | 26.8 |

Every row of the specification table holds at the crossings, the settling rows included. The first block missed both settling rows at ff_highres_cold (1049 ns, and 1240 ns with the card, at commit 6b99e64), which stood in signoff/pending until this run.

## 7. Attempts on settling

The first block (K = 23, both strings of 5.73 um units, one bottom and one top switch size for every tap) missed both settling rows, and three attempts on it are recorded here. The study doc/settling_attempts.py evaluated the sizing estimate over the 49 width pairs of the sizing step of that time for the first block's string and for two variants, and prints the drawn widths and the best pair of each. K = 15 makes r = 2 Ra and r7 about Ra, so the fine string is 15 units instead of 23. A 2.85 um resistor has a quarter of the body capacitance of a 5.73 um one of the same resistance, at twice the mismatch sigma. It was run at commit 6b99e64, first with the characterised curves of the committed switches and then with curves written by doc/lvt_curves.py, in which the main nfets of the fine and output switches are nfet_01v8_lvt at L = 0.35 um. That study characterises copies of the switch netlists and changes no part of the design. Each cell gives the estimate in ns as simulated and with the card.

| String and switches | Fine n (um) | Output n (um) | tt | ss_cold | ff_hot | ss_cold_lowres | Share of the rows |
|---|---:|---:|---:|---:|---:|---:|---:|
| K = 23, 5.73 um (committed) | 4 | 4 | 938 / 938 | 1332 / 1574 | 764 / 764 | 1112 / 1292 | 157 % |
| K = 23, 5.73 um (committed) | 6 | 12 | 957 / 957 | 1217 / 1438 | 783 / 783 | 885 / 1029 | 144 % |
| K = 15, 5.73 um | 4 | 4 | 706 / 706 | 1166 / 1378 | 581 / 581 | 1024 / 1190 | 138 % |
| K = 15, 5.73 um | 8 | 16.5 | 734 / 734 | 927 / 1096 | 607 / 607 | 690 / 802 | 110 % |
| K = 15, 2.85 um | 4 | 4 | 638 / 638 | 1125 / 1329 | 534 / 534 | 1006 / 1170 | 133 % |
| K = 15, 2.85 um | 8 | 24 | 671 / 671 | 841 / 993 | 564 / 564 | 648 / 753 | 99 % |
| K = 23, 5.73 um, low-Vt nfets | 4 | 4 | 935 / 935 | 1215 / 1436 | 765 / 765 | 884 / 1028 | 144 % |
| K = 23, 5.73 um, low-Vt nfets | 6 | 12 | 956 / 956 | 1191 / 1407 | 784 / 784 | 849 / 986 | 141 % |
| K = 15, 5.73 um, low-Vt nfets | 4 | 4 | 704 / 704 | 925 / 1093 | 582 / 582 | 699 / 813 | 109 % |
| K = 15, 5.73 um, low-Vt nfets | 6 | 12 | 718 / 718 | 886 / 1047 | 595 / 595 | 649 / 755 | 105 % |
| K = 15, 2.85 um, low-Vt nfets | 4 | 4 | 635 / 635 | 845 / 998 | 535 / 535 | 661 / 769 | 100 % |
| K = 15, 2.85 um, low-Vt nfets | 8 | 12 | 661 / 661 | 799 / 945 | 558 / 558 | 602 / 700 | 94 % |

With the committed switches, the best pair of the committed string leaves the estimate at 144 % of the rows, K = 15 at 110 %, and K = 15 at 2.85 um at 99 %. With low-Vt nfets, whose resistance at ss_cold peaks at 23.7 kohm in the fine switch and 15.3 kohm in the output switch against 100 kohm and 65 kohm, K = 15 at 2.85 um reaches 94 %. The low-Vt output switch leaks 0.19 nA at ff and 85 C and 0.88 nA at 125 C. None of the variants reached the sizing step's 80 %.

The fourth attempt is the first cut of commit 3b7d703, from which the refine step later drew the committed design ("DAC6 refine"). It gives the fine string its own width, so that its bodies hold a few femtofarads where the first block's held 655 fF, and gives each bottom and top switch its own number of units, so that only the two switches at tap C5, where the switches' dead zone lies at the slow corners, are wide (9 bottom units and 19 top units). With those two changes K could fall to 8, which halves the output resistance at mid-scale. Its estimate and bench figures are listed in the following table (Section 3).

| String and switches | Fine n (um) | Output n (um) | tt | ss_cold | ff_hot | ss_cold_lowres | Share of the rows |
|---|---:|---:|---:|---:|---:|---:|---:|
| K = 8, fine string 1.41 um, units per tap (estimate) | 16.5 | 12 | 491 / 491 | 612 / 723 | 415 / 415 | 477 / 555 | 72 % |
| The same, extracted block (bench) | 16.5 | 12 | 452 / 452 | 565 / 668 | 390 / 390 | 439 / 510 | 67 % |

Settling and settling_tc are met at every corner of the specification table, and both rows have left signoff/pending.

## 8. Settling on the RC extraction

The plan measures settling on the extraction with wire resistance once at ss_cold for each new layout, outside CI (sickle-tap architecture, Section 2.9). The block with straps and compensated wiring was run by

    signoff sim signoff/dac6_rc_settle.toml tran --corner ss_cold

on the tree of commit 4b7c611 before it was committed, in 11.8 min on one core while a signoff run held six others. signoff/dac6_rc_settle.toml extracts dac6 with parasitics "rc" and runs the tran bench with ngspice's options klu and cshunt=1e-17. Without cshunt the first run stopped at its initial time point ("Timestep too small; initial timepoint: trouble with node xdut.fyb7"), a select line of the fine decoder whose pieces the extraction joins through resistors of up to 2e10 ohm. cshunt puts 0.01 fF from every node to ground, under 1e-5 of the 1 pF load. The figures are given in the following table, beside those of the capacitance-only extraction of the same tree (`signoff run signoff/dac6.toml -j 6`, also before the commit).

| Extraction | Slowest code | settle_ns | settle_tc_ns |
|---|---:|---:|---:|
| capacitance only | 43 from code 0 | 677.6 | 800.7 |
| with wire resistance | 43 from code 0 | 682.0 | 806.0 |

The wire resistance makes the slowest code 4.4 ns (0.65 %) slower, within the under 1 % that the plan expects of a few hundred ohms against tens of kilohms, and the settling rows keep 19 % of their 1000 ns. The tran rows stay on the capacitance-only extraction of signoff/dac6.toml.
