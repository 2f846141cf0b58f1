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

The fine branch loads Rm down to P, and the whole string shortens with it. With equal coarse resistors Ra, no switch resistance and no Rx, the fine steps are then about 1 - 7/(8K) LSB and the step at a coarse boundary about 1 + 7/K LSB, where K = B / Ra. sickle_tap/divider.py evaluates this form as closed_tap, beside the nodal solution of the same network (solve).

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

The prediction of DAC6 uses Section 2 through the nodal solution, with the characterised bottom and top switch resistances at their tap voltages and the off currents of every off switch injected at its two nodes (Section 8). The table below was printed by `.venv/bin/python doc/dac6_corners.py` at commit faecdbe, from the committed design file and the switch curves of `make characterise`. Rout includes the fine and output switches. With --codes, the script then prints each corner code by code, as `sickle-tap thesis` prints the thesis case.

| Corner | Largest INL (LSB, code) | Largest DNL (LSB, step from code) | Off-current term (LSB, code) | Largest Rout (kohm, code) |
|---|---:|---:|---:|---:|
| tt | +0.0058 (40) | +0.0052 (39) | 0.0001 (4) | 122.9 (36) |
| ss_cold | -0.0674 (39) | +0.1021 (39) | 0.0001 (4) | 225.2 (39) |
| ff_hot | -0.0371 (56) | -0.0383 (55) | 0.0401 (56) | 103.1 (36) |
| ss_cold_lowres | -0.0930 (39) | +0.1388 (39) | 0.0001 (4) | 206.9 (39) |

At ss_cold the largest Rout moves from the middle of the fine string to code 39, because the fine and output switches reach their largest resistance near 1.0 V there.

## 8. Prediction against the extracted block

The predict bench (benches/predict.py, a command bench) runs, at each corner, the dc bench's sweep on the extracted dac6 with signoff's model header, characterises the four switch cells at the same corner, and prints error_lsb, the largest per-code difference of INL or of DNL between the prediction and the sweep. Both are taken against the sweep's VP and VN, and the code of the largest difference is printed beside it.

The off current of an off switch is characterised with both of its sides swept from 0 V to VDD in 37 steps, and the currents drawn from A and from B are interpolated bilinearly in asinh of the current, because leakage changes by decades between grid points. Each off bottom and top switch draws its currents from its coarse node and from FB or FT. The off fine switches draw from their taps and send their current into X, which the selected fine switch returns to its tap, so OUT sits that current times the selected switch's resistance above the tap.

ngspice leaves the xhigh_po body's temperature coefficient out of the card (sickle-tap architecture, Section 2.4). The prediction does the same: it takes each unit's heads and body at the corner's sheet resistance and no temperature term, so both sides treat the resistors alike. The card factor enters only the idd_tc and settling_tc rows.

The figures of `signoff sim signoff/dac6.toml predict -j 4` at commit faecdbe are listed in the following table.

| Corner | error_lsb | Code, figure | Off-current term (LSB, code) |
|---|---:|---:|---:|
| tt | 0.0078 | 28, INL | 0.0001 (4) |
| ss_cold | 0.0080 | 32, INL | 0.0001 (4) |
| ff_hot | 0.0093 | 40, INL | 0.0401 (56) |
| ss_cold_lowres | 0.0083 | 32, INL | 0.0001 (4) |

At code 28 at tt, the sweep's output agrees with a plain operating point of the same extracted netlist within 0.1 nV (`.venv/bin/python benches/predict_op_check.py build/sim_predict/spec/predict/tt 28`), and tests/test_predict.py holds the prediction at code 29 of a loaded string to a hand calculation.

The fault entry loading_term stamps the fine branch on its own rows only, so the branch no longer loads the selected coarse resistor in the prediction. The fault entry off_current drops the off currents. At ff_hot the off-current term is 0.040 LSB at code 56, under the 0.1 LSB of the prediction row, so the second fault is not expected to be caught; its item stands in signoff/pending with that figure.

## 9. Loading window

The loading window of the sickle-tap architecture, Section 2.2, is the range of K = F / Ra in which the DNL, current and settling rows hold together. The study below was printed and plotted by `.venv/bin/python doc/loading_window.py` at commit faecdbe, with the committed Ra (16.02 kohm), resistor width and switches, at tt and ss_cold_lowres. The plain string has eight equal fine resistors of K Ra / 8 and no Rx; the compensated one follows Section 2 of the architecture, and at K = 7 it leaves no room for r7. The DNL is the nominal one, with the switches at their characterised resistance and no mismatch. The string current is the largest over the segments as simulated, without the card factor, and the settling figure is the sizing step's estimate with the card factor where it exceeds 1.

| K | String | Corner | Largest DNL (LSB) | String current (uA) | Settling (ns) | With card (ns) |
|---:|---|---|---:|---:|---:|---:|
| 7 | plain | tt | 0.929 | 14.26 | 513 | 513 |
| 7 | plain | ss_cold_lowres | 1.277 | 15.10 | 917 | 1066 |
| 7 | compensated | tt | no r7 | | | |
| 7 | compensated | ss_cold_lowres | no r7 | | | |
| 11 | plain | tt | 0.617 | 14.19 | 604 | 604 |
| 11 | plain | ss_cold_lowres | 0.860 | 15.02 | 992 | 1153 |
| 11 | compensated | tt | 0.010 | 14.04 | 605 | 605 |
| 11 | compensated | ss_cold_lowres | 0.273 | 14.87 | 979 | 1138 |
| 15 | plain | tt | 0.461 | 14.15 | 707 | 707 |
| 15 | plain | ss_cold_lowres | 0.649 | 14.98 | 1049 | 1220 |
| 15 | compensated | tt | 0.008 | 14.04 | 706 | 706 |
| 15 | compensated | ss_cold_lowres | 0.208 | 14.87 | 1024 | 1190 |
| 23 | plain | tt | 0.307 | 14.12 | 939 | 939 |
| 23 | plain | ss_cold_lowres | 0.435 | 14.95 | 1148 | 1334 |
| 23 | compensated | tt | 0.005 | 14.04 | 938 | 938 |
| 23 | compensated | ss_cold_lowres | 0.139 | 14.87 | 1112 | 1292 |
| 31 | plain | tt | 0.230 | 14.10 | 1216 | 1216 |
| 31 | plain | ss_cold_lowres | 0.327 | 14.93 | 1248 | 1450 |
| 31 | compensated | tt | 0.004 | 14.04 | 1214 | 1214 |
| 31 | compensated | ss_cold_lowres | 0.104 | 14.87 | 1223 | 1422 |
| 40 | plain | tt | 0.179 | 14.08 | 1563 | 1563 |
| 40 | plain | ss_cold_lowres | 0.255 | 14.91 | 1443 | 1677 |
| 40 | compensated | tt | 0.003 | 14.04 | 1560 | 1560 |
| 40 | compensated | ss_cold_lowres | 0.081 | 14.87 | 1416 | 1646 |
| 60 | plain | tt | 0.120 | 14.07 | 2459 | 2459 |
| 60 | plain | ss_cold_lowres | 0.172 | 14.90 | 2073 | 2409 |
| 60 | compensated | tt | 0.002 | 14.04 | 2456 | 2456 |
| 60 | compensated | ss_cold_lowres | 0.055 | 14.87 | 2072 | 2408 |

![Largest DNL, string current and settling against K](loading_window.png)

The plain string needs K above 40 for the DNL row at ss_cold_lowres, where its settling estimate with the card factor is above 1.6 us, so it has no window. The compensated string holds the DNL row from K = 15 up. Its settling at ss_cold_lowres stays above 1 us with the card factor at every K, because the string's body capacitance and the regular-Vt switches set the time constant there ("DAC6 settling and output leakage", Section 7), so the window is closed by settling alone.
