# DAC6 equations

## 1. String

DAC6 is a two-stage string. The coarse string holds R0 to R7 from VN to C8, and Rx from C8 to VP. Code 8m + k closes the bottom switch of segment m (Rb, from Cm to FB) and its top switch (Rt, from Cm+1 to FT), so the fine branch, r0 to r7 from FB to FT, loads the coarse resistor Rm. The fine tap Fk lies k fine resistors above FB (F0 is FB). The names used below are listed in the following table.

| Name | Value |
|---|---|
| L | R0 + ... + Rm-1, from VN to Cm |
| H | Rm+1 + ... + R7 + Rx, from Cm+1 to VP |
| A(k) | Rb + r0 + ... + rk-1, from Cm to Fk through the branch |
| U(k) | rk + ... + r7 + Rt, from Fk to Cm+1 through the branch |
| B | A(k) + U(k) = Rb + r0 + ... + r7 + Rt, the whole branch |
| P | Rm B / (Rm + B), the loaded coarse resistor |

## 2. Output of a code

With constant switch resistances and no current drawn at the output, the string carries (VP - VN) / (L + P + H), and the output of code 8m + k is

    V(m, k) = VN + (VP - VN) (L + P A(k) / B) / (L + P + H)

The fine branch loads Rm down to P, and the whole string shortens with it. With equal coarse resistors Ra, no switch resistance and no Rx, the fine steps are then about 1 - 7/(8K) LSB and the step at a coarse boundary about 1 + 7/K LSB, where K = B / Ra. sickle_tap/dac6/divider.py evaluates this form as closed_tap, beside the nodal solution of the same network (solve).

## 3. Output resistance

With VP and VN grounded, the coarse string seen from Cm and Cm+1 is a delta of L (Cm to ground), Rm (Cm to Cm+1) and H (Cm+1 to ground). As a star with S = L + Rm + H, it is Rg = L H / S to ground, Rc = L Rm / S to Cm and Rd = Rm H / S to Cm+1. The star point, Cm, the fine branch and Cm+1 then form one loop of length Λ = Rc + B + Rd, grounded at the star point through Rg. The output resistance of code 8m + k is

    Rout(m, k) = Rg + (Rc + A(k)) || (Rd + U(k))

The fine and output switches add their own resistance at the tap voltage. The largest Rout lies at the middle of the fine string of a middle segment, not at a coarse node.

## 4. Currents injected at the nodes

The network is linear, so a current I injected at node x moves the output by Z(k, x) I. On the loop, a node at distance p from the star point (Cm at Rc, Fj at Rc + A(j), FT at Rc + A(8), Cm+1 at Rc + B) has the mutual resistance

    Z(p, q) = Rg + min(p, q) (Λ - max(p, q)) / Λ

with the tap at q = Rc + A(k). A current into a coarse node Cj below the segment (j < m) acts as L(j) / L times the same current into Cm, where L(j) = R0 + ... + Rj-1, and a current into Cj above it (j > m + 1) as H(j) / H times the current into Cm+1, where H(j) = Rj + ... + R7 + Rx. The output of code 8m + k with currents is

    V(m, k) + sum over x of Z(k, x) I(x)

closed_tap takes the currents in this form. tests/test_divider.py holds it equal to the nodal solution within 1e-9 relative on 100 random strings with unequal coarse resistors, random fine resistors, Rx, Rb and Rt, and five random currents each.

## 5. Departures from the thesis

The thesis on an analog vector-quantization system, Section 3.5, gives the DAC6 output as equations 3.115 and 3.116. They depart from Section 2 in the following ways.

1. Equation 3.115 scales the coarse outputs Out1 and Out2 by (VP + VN) / 2^3 and adds no VN. The coarse tap of code 8m + k is VN + (VP - VN) m / 8 before loading. The printed form holds only for VN = 0.
2. Equation 3.115 forms the upper coarse tap from b5b4b3 + 001 in three bits. For m = 7 that wraps to 000, where the string has C8 at VP (or Rx below VP).
3. Equation 3.116 scales (Out2 + Out1) / 2^3 by the low bits. The tap is Out1 + (Out2 - Out1) k / 2^3. As printed, every code with k = 0 gives 0 V, and the printed form is 56 LSB off at code 56 of the thesis case (Section 6).
4. Neither equation has the loading of Section 2. The thesis notes that the first stage's resistors must be smaller than the second's so that the current stolen by the second stage stays small, but the printed outputs are those of an unloaded string.
5. The thesis puts the largest output resistance, about 5 kohm, at code 100000. With ideal switches that code's tap is F0 on C4, whose resistance Section 3 gives as 997.5 ohm. The resistance peaks at the middle of the fine string, 7089 ohm at codes 28 and 36. The thesis's switches, which its text does not size, may account for the difference.

## 6. Thesis case

`sickle-tap thesis` prints the thesis case (eight coarse resistors of 500 ohm, eight fine resistors of 3115 ohm, 5 V and 0 V, ideal switches) by the printed form and by Section 2, code by code, with INL, DNL and Rout. Its figures at commit faecdbe are listed in the following table. The case is a comparison only, and no row of DAC6 is judged by it.

| Form | Largest INL (LSB, code) | Largest DNL (LSB, step from code) | Largest Rout |
|---|---:|---:|---:|
| Printed, 3.115 and 3.116 | -56.0 (56) | -92.0 (55) | none |
| Derived, Section 2 | +0.138 (56) | +0.141 (55) | 7089 ohm (28) |

The derived form gives the plain string's boundary step of 1 + 7/K with K = 24920 / 500 = 49.8, which is 1.140 LSB against the 1.141 printed.

## 7. DAC6 at each corner

The prediction of DAC6 uses Section 2 through the nodal solution, with the characterised bottom and top switch resistances at their tap voltages and the off currents of every off switch injected at its two nodes (Section 8). The table below was printed by `.venv/bin/python doc/dac6_corners.py` at commit 3b7d703, from the design file of that commit (the first cut) and the switch curves of `make characterise`. Each bottom and top switch is the unit cell's curve over the tap's count of units. Rout includes the fine and output switches. With --codes, the script then prints each corner code by code, as `sickle-tap thesis` prints the thesis case.

| Corner | Largest INL (LSB, code) | Largest DNL (LSB, step from code) | Off-current term (LSB, code) | Largest Rout (kohm, code) |
|---|---:|---:|---:|---:|
| tt | +0.0272 (39) | +0.0234 (55) | 0.0001 (51) | 60.4 (36) |
| ss_cold | -0.0501 (39) | +0.0860 (47) | 0.0001 (51) | 83.5 (42) |
| ff_hot | +0.0285 (39) | -0.0259 (39) | 0.0114 (56) | 51.0 (35) |
| ss_cold_lowres | -0.0790 (39) | +0.1256 (47) | 0.0001 (51) | 70.2 (41) |

The largest DNL at the slow corners falls at the boundary of segments 5 and 6 (the step from code 47), where the switches of segment 5 (9 bottom units at C5 and 2 top units at C6) give way to those of segment 6 (2 bottom units at C6 and 1 top unit at C7). The compensation holds the typical corner's mean Rb + Rt, so these boundaries carry what the switches depart from it.

## 8. Prediction against the extracted block

The predict bench (benches/predict.py, a command bench) runs, at each corner, the dc bench's sweep on the extracted dac6 with signoff's model header, characterises the unit cells of the four switches at the same corner, and prints error_lsb, the largest per-code difference of INL or of DNL between the prediction and the sweep. Both are taken against the sweep's VP and VN, and the code of the largest difference is printed beside it.

The off current of an off switch is characterised with both of its sides swept from 0 V to VDD in 37 steps, and the currents drawn from A and from B are interpolated bilinearly in asinh of the current, because leakage changes by decades between grid points. Each off bottom and top switch draws its currents from its coarse node and from FB or FT. The off fine switches draw from their taps and send their current into X, which the selected fine switch returns to its tap, so OUT sits that current times the selected switch's resistance above the tap.

ngspice leaves the xhigh_po body's temperature coefficient out of the card (sickle-tap architecture, Section 2.4). The prediction does the same: it takes each unit's heads and body at the corner's sheet resistance and no temperature term, so both sides treat the resistors alike. The card factor enters only the idd_tc and settling_tc rows.

The figures of the predict bench in `signoff run signoff/dac6.toml -j 6` at commit 3b7d703 (run R-DC of the design review table) are listed in the following table. Each bottom and top switch of the prediction is the unit cell's curve over its tap's count of units, and its off current is the unit's times that count.

| Corner | error_lsb | Code, figure | Off-current term (LSB, code) |
|---|---:|---:|---:|
| tt | 0.0080 | 32, INL | 0.0001 (51) |
| ss_cold | 0.0107 | 32, INL | 0.0001 (51) |
| ff_hot | 0.0107 | 39, INL | 0.0114 (56) |
| ss_cold_lowres | 0.0120 | 32, INL | 0.0001 (51) |

For the first block at commit faecdbe, the sweep's output at code 28 at tt agreed with a plain operating point of the same extracted netlist within 0.1 nV (`.venv/bin/python benches/predict_op_check.py build/sim_predict/spec/predict/tt 28`), and tests/test_predict.py holds the prediction at code 29 of a loaded string to a hand calculation.

The fault entry loading_term stamps the fine branch on its own rows only, so the branch no longer loads the selected coarse resistor in the prediction. The fault entry off_current drops the off currents. At ff_hot the off-current term is 0.011 LSB at code 56, under the 0.1 LSB of the prediction row, so the second fault is not expected to be caught; its item stands in signoff/pending with that figure.

## 9. Loading window

The loading window of the sickle-tap architecture, Section 2.2, is the range of K = F / Ra in which the DNL, current and settling rows hold together. The study below was printed and plotted by `.venv/bin/python doc/loading_window.py` at commit 2d48468, with the first cut's Ra (16.02 kohm), coarse resistor width and switches (each tap's bottom and top switch with its own units), at tt and ss_cold_lowres. The plain string has eight equal fine resistors of K Ra / 8 and no Rx; the compensated one follows Section 2 of the architecture, and at K = 7 it leaves no room for r7. The DNL is the nominal one, with the switches at their characterised resistance and no mismatch. The string current is the largest over the segments as simulated, without the card factor, and the settling figure is the sizing step's estimate with the card factor where it exceeds 1.

| K | String | Corner | Largest DNL (LSB) | String current (uA) | Settling (ns) | With card (ns) |
|---:|---|---|---:|---:|---:|---:|
| 7 | plain | tt | 0.954 | 14.26 | 500 | 500 |
| 7 | plain | ss_cold_lowres | 1.053 | 15.10 | 488 | 568 |
| 7 | compensated | tt | no r7 | | | |
| 7 | compensated | ss_cold_lowres | no r7 | | | |
| 11 | plain | tt | 0.634 | 14.19 | 612 | 612 |
| 11 | plain | ss_cold_lowres | 0.706 | 15.02 | 561 | 652 |
| 11 | compensated | tt | 0.017 | 14.04 | 609 | 609 |
| 11 | compensated | ss_cold_lowres | 0.097 | 14.87 | 556 | 646 |
| 15 | plain | tt | 0.475 | 14.15 | 734 | 734 |
| 15 | plain | ss_cold_lowres | 0.531 | 14.98 | 656 | 763 |
| 15 | compensated | tt | 0.013 | 14.04 | 730 | 730 |
| 15 | compensated | ss_cold_lowres | 0.075 | 14.87 | 654 | 760 |
| 23 | plain | tt | 0.316 | 14.11 | 1005 | 1005 |
| 23 | plain | ss_cold_lowres | 0.355 | 14.95 | 870 | 1011 |
| 23 | compensated | tt | 0.008 | 14.04 | 1001 | 1001 |
| 23 | compensated | ss_cold_lowres | 0.050 | 14.87 | 868 | 1008 |
| 31 | plain | tt | 0.237 | 14.10 | 1316 | 1316 |
| 31 | plain | ss_cold_lowres | 0.267 | 14.93 | 1117 | 1298 |
| 31 | compensated | tt | 0.006 | 14.04 | 1312 | 1312 |
| 31 | compensated | ss_cold_lowres | 0.037 | 14.87 | 1114 | 1295 |
| 40 | plain | tt | 0.185 | 14.08 | 1700 | 1700 |
| 40 | plain | ss_cold_lowres | 0.208 | 14.91 | 1418 | 1648 |
| 40 | compensated | tt | 0.005 | 14.04 | 1695 | 1695 |
| 40 | compensated | ss_cold_lowres | 0.029 | 14.87 | 1415 | 1645 |
| 60 | plain | tt | 0.124 | 14.07 | 2676 | 2676 |
| 60 | plain | ss_cold_lowres | 0.140 | 14.90 | 2172 | 2525 |
| 60 | compensated | tt | 0.003 | 14.04 | 2670 | 2670 |
| 60 | compensated | ss_cold_lowres | 0.020 | 14.87 | 2169 | 2520 |

![Largest DNL, string current and settling against K](loading_window.png)

The plain string needs K above 40 for the DNL row at ss_cold_lowres, where its settling estimate with the card factor is above 1.6 us, so it has no window. The compensated string holds the DNL row at every K that leaves room for r7, because each tap's switch keeps its departure from the typical corner small. With the body capacitance of the coarse width on both strings, as in this study, its settling with the card factor stays within 1 us up to K = 15 and passes it from K = 23 on. The first cut drew the fine string at 1.41 um, whose bodies hold about a sixteenth of that charge, and took K = 8 ("DAC6 settling and output leakage", Section 7). The refined design keeps that width at K = 8.5 ("DAC6 refine").
