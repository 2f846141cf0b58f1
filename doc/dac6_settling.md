# DAC6 settling and output leakage

## 1. Benches

The settling rows are measured by benches/tran.sp, which `sickle-tap build` writes from the design file. It drives the extracted dac6 with HIZ_N high and 1 pF on OUT. Each code is entered from the farther of codes 0 and 63 (code 63 before codes 0 to 31, code 0 before codes 32 to 63), so the bench holds 128 codes, and every bit moves at the same instant with 1 ns edges. Each hold lasts 3 us, and the maximum time step is 20 ns. The post script, benches/tran.py, finds the holds on the recorded code and calls the settling module of the package, sickle_tap/settling.py, which the sizing step also uses. The figures are listed in the following table.

| Figure | Definition |
|---|---|
| settle_ns | Largest over the 64 codes of the time from the 50 % point of the code edge until OUT last leaves the band of 0.5 LSB around its value at the end of the hold |
| settle_tc_ns | settle_ns times the card factor of the xhigh_po body, where that factor exceeds 1 |
| c_out_ff | Capacitance of OUT apart from the load, output switch off, from an ac run at 1 MHz after the transient |

A hold whose last tenth moves by 0.05 LSB or more, a hold that ends more than 4 LSB from its code's voltage, a missing code, and a truncated or garbled waveform each make the post script fail, so the row is not measured. The slowest code is printed beside the figures.

The leakage row is measured by benches/leak.sp at 85 C at each corner. HIZ_N is low, OUT is held at VN and then at VP by the bench, and codes 0, 32 and 63 are set. The deck prints leak_na, the largest magnitude of the six currents into OUT. Each point is solved from gmin stepping, and again by source stepping where the supply currents show a false solution (review row R7).

## 2. Sizing estimate

The sizing step estimates the settling of every code at every corner and widens the fine and output switches until the slowest estimate takes at most 80 % of the settling and settling_tc rows. Each step is solved exactly as a linear RC network. The network holds the coarse and fine strings and Rx as ngspice simulates the corner's sheet resistance, the body capacitance of each xhigh_po unit to the substrate (half at each end, 28.5 fF per unit at typical capacitance, from the kit's card), every switch at the resistance of its final operating point from the characterised curves, the switch junctions at 0.7 fF per um of gate width, 40 fF of wiring on every routed tap net, and 1 pF plus 50 fF on OUT. The initial state is the settled state of the far code. The 50 fF on OUT is held on the extracted block by the project's c_out row.

A single pole (the string's output resistance at the code plus the fine and output switches, into the load) reads 22 % to 37 % low at three corners. The string's own body capacitance, 655 fF over the fine string, charges through the same resistance as the load. Against the bench at tt, the estimate of the committed design reads 5 % high and the single pole 35 % low (Section 3).

The step widens both switches over 1, 1.5, 2, 3, 4, 6 and 8 times their drawn widths, in more fingers where a finger would grow past the tallest one of the switch row, and takes the first pair that meets the share, in the order of switch-row length and then gate width. A wider output switch leaks more at ff and 85 C. Where the pair that settles breaks the 5 nA budget of that switch, the step reports both figures and chooses no design. Where no pair settles, it reports the best pair and chooses no design.

## 3. Bench and estimate

The bench figures below were printed by

    signoff sim signoff/dac6.toml tran leak -j 6 --out build/sim_fast

at commit 6b99e64, on the block extracted from the committed layout. The estimate of the same design was printed by `sickle-tap estimate` at that commit from the switch curves of `sickle-tap characterise`. The single-pole figure is the same step through the string's output resistance and the switches alone, into 1.05 pF.

| Corner | Bench settle_ns (code) | Bench settle_tc_ns | Estimate (code) | Estimate with card | Estimate over bench | Single pole |
|---|---:|---:|---:|---:|---:|---:|
| tt | 891.6 (28) | 891.6 | 938 (44) | 938 | +5.2 % | 577 |
| ss_cold | 1265.0 (43) | 1494.8 | 1332 (38) | 1574 | +5.3 % | 987 |
| ff_hot | 729.3 (28) | 729.3 | 764 (36) | 764 | +4.8 % | 463 |
| ss_cold_lowres | 967.7 (43) | 1124.7 | 1112 (39) | 1292 | +14.9 % | 946 |

The estimate reads high at every corner. At three corners it reads about 5 % high, and part of that is the allowance on OUT, 50 fF against the 14 fF extracted, or 3.5 % of the load. The wiring of the tap nets in the extracted netlist of the committed layout (16 fF to 46 fF on the fine taps F1 to F7, 54 fF to 89 fF on the coarse taps and 57 fF on X) lies on both sides of the 40 fF allowed for each. At ss_cold_lowres, where the switches are 154 kohm of the 207 kohm at code 39, the estimate holds them at the resistance of their final tap voltage, the peak of their mid-rail range, through the whole step, while during most of the step the tap voltage lies away from that peak. The slowest codes of the bench and the estimate differ, because the codes at the middle of the fine string in segments 2 to 5 (codes 20, 28, 36 and 44 at tt) settle within 3 % of one another.

## 4. Time step

The slowest code at ss_cold was simulated again with a maximum time step ten times smaller, by

    .venv/bin/python benches/tran_step_check.py build/sim_fast/spec/tran/ss_cold

at commit 6b99e64, on the same extracted netlist and model header. Code 43 entered from code 0 settles in 1265.0 ns at 20 ns steps and in 1267.2 ns at 2 ns steps, 0.18 % apart, within the 2 % asked for. An earlier build of the bench, with 4 us holds and 10 ns steps, gave 1266.3 ns at ss_cold and 1267.6 ns at 1 ns steps.

## 5. Output leakage and capacitance

The leak bench and the c_out figure of the run of Section 3 are listed in the following table.

| Corner | leak_na at 85 C | c_out_ff |
|---|---:|---:|
| tt | 0.098 | 13.7 |
| ss_cold | 0.032 | 14.1 |
| ff_hot | 0.370 | 13.5 |
| ss_cold_lowres | 0.032 | 14.1 |

The leakage row (10 nA) is met at every corner. At ff_hot the 0.370 nA agrees with the output switch's characterised off current at ff and 85 C, 0.384 nA, simulated on the schematic cell by `sickle-tap characterise`. For c_out, the extracted netlist holds 8.3 fF of wiring capacitance on OUT, and the output switch's drain diffusions (4 um nfet, 8 um pfet) add about 6 fF, which makes up the 14 fF.

## 6. Crossings

The dc and tran benches were run once at three crossings of process and resistor corners that the specification table does not hold, by

    signoff sim signoff/crossings.toml dc tran --corner ss_lowres_hot,ff_highres_cold,ff_hot_lowvdd --samples 0 -j 3 --out build/crossings

at commit 6b99e64. signoff/crossings.toml adds the three corners to the sign-off configuration. The figures are listed in the following table.

| Crossing | Process, supply, temperature, resistors | INL (LSB) | DNL (LSB) | idd / idd_tc (uA) | settle_ns (code) | settle_tc_ns |
|---|---|---:|---:|---:|---:|---:|
| ss_lowres_hot | ss, 1.62 V, 125 C, low | 0.015 | 0.010 | 14.89 / 18.73 | 743.4 (28) | 743.4 |
| ff_highres_cold | ff, 1.98 V, -40 C, high | 0.013 | 0.003 | 13.44 / 11.37 | 1049.4 (28) | 1240.1 |
| ff_hot_lowvdd | ff, 1.62 V, 125 C, typical | 0.053 | 0.060 | 12.76 / 16.35 | 892.8 (28) | 892.8 |

Every dc row holds at the crossings. The fast transistors with high resistance at -40 C miss both settling rows, for the same reason as ss_cold: the string is at its highest resistance, and the card factor at -40 C applies. The case stands in signoff/pending with its figures beside the settling rows of the specification's corners.

## 7. Attempts on settling

Widening the fine and output switches can't bring settling within the rows. The study doc/settling_attempts.py evaluates the sizing estimate over the 49 width pairs of the sizing step for the committed string and for two variants, and prints the drawn widths and the best pair of each. K = 15 makes r = 2 Ra and r7 about Ra, so the fine string is 15 units instead of 23. A 2.85 um resistor has a quarter of the body capacitance of a 5.73 um one of the same resistance, at twice the mismatch sigma. It was run at commit 6b99e64, first with the characterised curves of the committed switches and then with curves written by doc/lvt_curves.py, in which the main nfets of the fine and output switches are nfet_01v8_lvt at L = 0.35 um. That study characterises copies of the switch netlists and changes no part of the design. Each cell gives the estimate in ns as simulated and with the card.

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

With the committed switches, the best pair of the committed string leaves the estimate at 144 % of the rows, K = 15 at 110 %, and K = 15 at 2.85 um at 99 %. With low-Vt nfets, whose resistance at ss_cold peaks at 23.7 kohm in the fine switch and 15.3 kohm in the output switch against 100 kohm and 65 kohm, K = 15 at 2.85 um reaches 94 %. The low-Vt output switch leaks 0.19 nA at ff and 85 C and 0.88 nA at 125 C. None of the variants reaches the sizing step's 80 %, so the rows stay in signoff/pending. The next design step is K near 15 with low-Vt nfets in the fine and output switches and a narrower resistor, and even that leaves the estimate above the share that sizing asks for.
