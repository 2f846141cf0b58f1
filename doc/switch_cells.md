# DAC6 switch cells

## 1. Design

Every switch of DAC6 is a bulk-switched transmission gate of nfet_01v8 and pfet_01v8 (sickle-tap architecture, Section 2.3). The gate joins A, the fixed side at a tap, to B, the shared node, while EN is high. While it is on, XTNA ties the isolated p-well (PW) to A and XTPA ties the n-well (NW) to A. While it is off, XTNS ties PW to VSS and XTPD ties NW to VDD. The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| A | inout | Fixed side (a coarse tap, a fine tap, or X for the output switch) |
| B | inout | Shared node (FB, FT, X or OUT) |
| EN, ENB | input | Switch on while EN is high, ENB its complement |
| VDD, VSS | supply | Well ties while off; in dac6 the cell's VDD is joined to VP ("DAC6 top level", Section 1) |

XTNS and XTPD sit outside the wells that they tie. XTNS is drawn in the p-substrate between the switched n-well and the deep n-well, with its body at VSS, and XTPD in an n-well band at VDD that extends the deep n-well ring. Drawn inside the switched wells, as in the first layout, their rail diffusions were forward-biased into a body that follows A while the switch is on (Section 5).

The sizes are written by `sickle-tap size` into designs/dac6/design.toml and refined by `sickle-tap refine` ("DAC6 refine"). The bottom and top switches are given as a unit cell and a count of units for each tap (per_tap), and a switch of n units is drawn as one cell, dac6_sw_bot_xn or dac6_sw_top_xn, with every finger of the unit repeated n times. A switch wider than 13.5 um is split into several such cells ("DAC6 top level", Section 1). The units and the fine and output switches of the committed design, refined at commit 989bbe9, are listed in the following table. Widths are totals over the fingers. Every body-tie device is 0.42 um wide, the nfet ties at L = 0.15 um and the pfet ties at L = 0.35 um, and each cell has one set of them whatever its width.

| Switch | Use | nfet W / L (um) | pfet W / L (um) | Fingers (n, p) | Units at C0 to C7, or C1 to C8 |
|---|---|---|---|---|---|
| bottom unit | bottom switches at C0 to C7 | 6 / 0.15 | 6 / 0.15 | 1, 1 | 1, 2, 1, 2, 1, 12, 3, 2 |
| top unit | top switches at C1 to C8 | 6.5 / 0.15 | 13 / 0.35 | 1, 2 | 2, 1, 2, 2, 20, 3, 1, 2 |
| dac6_sw_fine | fine switches | 22 / 0.15 | 22 / 0.35 | 4, 4 | |
| dac6_sw_out | output switch | 10 / 0.15 | 20 / 0.35 | 4, 8 | |

Sections 3 and 4 measured the first block's single cells of 24 um (bottom) and 52 um with 104 um (top), which hold the main gates of four bottom and eight top units.

The top switches have their pfet at L = 0.35 um because in segment 7 node FT sits near VP, so every off top switch then has its pfet source near its gate's off level, VP. With the bottom switch cell (pfet L = 0.15 um) in that place, the characterised off currents injected into the divider equations gave 0.15 LSB INL at ff and 85 C and 0.71 LSB at 125 C (`sickle-tap characterise` at commit 30d7a46, bottom cell at 24 um). The bottom switches keep L = 0.15 um, because FB never rises above C7 and an off bottom pfet then has its gate at least VP / 8 above its source.

Sizing gives each tap the fewest units that hold the switch's worst resistance at that tap, over the corners, within a budget, and searches the budgets of the bottom and top switches. The bottom switch at its widest tap must also hold the Rb budget of 3 kohm over the whole tap sweep at every corner. The record of that step is the [first_cut] table of the design file, and the refine step's is the [refine] table.

## 2. Measurement

The testbench benches/switch.sp is written by `sickle-tap build` from the design file. It holds each switch beside a plain transmission gate of the same devices, with the nfet body at VSS and the pfet body at VDD, both on and off. The bottom and top switches are measured at their widest tap, in the cells that the block draws there, and their plain gates have the summed widths and fingers. The tap (A) is swept from 0 V to VDD in 0.1 V steps with VDD as the last point, and B is held 10 mV below A. The on-resistance is 10 mV divided by the current out of B. Current that enters A and does not leave at B is printed as ion_CELL_lost_max_ua. For the off current, EN is low, B is held at VSS and then at VDD, and the tap is swept again. The figure is the larger of |I(A)| and |I(B)| over the whole sweep, so it covers OUT at either rail whichever side of the output switch OUT is on. The off sweep is repeated at 85 C and at 125 C in the same ngspice run.

Every figure in Sections 3 and 4 was printed by

    signoff sim signoff/dac6.toml switch --corner tt,ss_cold,ff_hot,ss_cold_lowres -j 2 --out build/switch_bench

on the netlists that signoff extracted from build/gds/dac6_sw_*.gds, generated from designs/dac6/design.toml at commit 712779e (on-resistance) and 50c672b (off current, where the bench gained the plain gates' off current; the cells and the on-resistance figures did not change). The tables and the plot were written from the bench logs by `python doc/switch_cells_plot.py`. The cells hold no resistor, so ss_cold and ss_cold_lowres printed identical figures and share one table below. The 10 mV figures quoted beside them come from `sickle-tap characterise` at the same commit, which simulates the schematic netlists.

## 3. On-resistance

The plot below shows the on-resistance against tap voltage at each corner. Cells are drawn solid and plain gates dashed.

![On-resistance against tap voltage](switch_cells_ron.png)

The on-resistance at tt (1.8 V, 27 C) is given in the following table, in kohm.

| Tap (V) | bot | bot plain | top | top plain | fine | fine plain | out | out plain |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.0316 | 0.0316 | 0.0146 | 0.0146 | 0.191 | 0.191 | 0.191 | 0.191 |
| 0.10 | 0.033 | 0.0336 | 0.0152 | 0.0155 | 0.2 | 0.204 | 0.2 | 0.204 |
| 0.20 | 0.0349 | 0.0362 | 0.0161 | 0.0167 | 0.213 | 0.221 | 0.213 | 0.221 |
| 0.30 | 0.0374 | 0.0396 | 0.0172 | 0.0182 | 0.23 | 0.243 | 0.23 | 0.243 |
| 0.40 | 0.0408 | 0.0445 | 0.0188 | 0.0204 | 0.252 | 0.275 | 0.252 | 0.275 |
| 0.50 | 0.0457 | 0.0517 | 0.021 | 0.0237 | 0.283 | 0.321 | 0.283 | 0.321 |
| 0.60 | 0.0528 | 0.0632 | 0.0242 | 0.029 | 0.329 | 0.395 | 0.329 | 0.395 |
| 0.70 | 0.0637 | 0.0843 | 0.0294 | 0.0387 | 0.4 | 0.531 | 0.399 | 0.531 |
| 0.80 | 0.0814 | 0.132 | 0.0384 | 0.0608 | 0.525 | 0.851 | 0.524 | 0.851 |
| 0.90 | 0.112 | 0.276 | 0.0562 | 0.135 | 0.791 | 2.03 | 0.782 | 2.02 |
| 1.00 | 0.171 | 0.636 | 0.0973 | 0.545 | 1.52 | 10.1 | 1.42 | 9.69 |
| 1.10 | 0.257 | 0.569 | 0.174 | 1.31 | 3.57 | 30.5 | 2.57 | 17.4 |
| 1.20 | 0.276 | 0.377 | 0.194 | 0.48 | 4.86 | 11.8 | 2.59 | 5.91 |
| 1.30 | 0.237 | 0.278 | 0.151 | 0.234 | 3.93 | 5.97 | 1.97 | 2.99 |
| 1.40 | 0.201 | 0.223 | 0.118 | 0.152 | 3.11 | 3.95 | 1.55 | 1.97 |
| 1.50 | 0.177 | 0.189 | 0.0977 | 0.113 | 2.58 | 2.97 | 1.29 | 1.49 |
| 1.60 | 0.159 | 0.166 | 0.0839 | 0.0911 | 2.22 | 2.4 | 1.11 | 1.2 |
| 1.70 | 0.146 | 0.149 | 0.0742 | 0.0769 | 1.97 | 2.03 | 0.982 | 1.02 |
| 1.80 | 0.137 | 0.137 | 0.0669 | 0.0669 | 1.78 | 1.78 | 0.888 | 0.888 |

The on-resistance at ss_cold and ss_cold_lowres (ss, 1.62 V, -40 C) is given in the following table, in kohm.

| Tap (V) | bot | bot plain | top | top plain | fine | fine plain | out | out plain |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.0312 | 0.0311 | 0.0143 | 0.0143 | 0.19 | 0.19 | 0.19 | 0.19 |
| 0.10 | 0.0337 | 0.0344 | 0.0155 | 0.0158 | 0.206 | 0.211 | 0.206 | 0.211 |
| 0.20 | 0.0372 | 0.039 | 0.0171 | 0.0179 | 0.228 | 0.24 | 0.228 | 0.24 |
| 0.30 | 0.042 | 0.0459 | 0.0193 | 0.0211 | 0.258 | 0.284 | 0.258 | 0.284 |
| 0.40 | 0.0493 | 0.0572 | 0.0226 | 0.0262 | 0.304 | 0.357 | 0.304 | 0.357 |
| 0.50 | 0.0612 | 0.0789 | 0.0281 | 0.0361 | 0.379 | 0.498 | 0.379 | 0.498 |
| 0.60 | 0.0836 | 0.134 | 0.0383 | 0.0615 | 0.522 | 0.874 | 0.522 | 0.874 |
| 0.70 | 0.137 | 0.387 | 0.063 | 0.177 | 0.878 | 2.75 | 0.878 | 2.75 |
| 0.80 | 0.339 | 3.13 | 0.156 | 1.38 | 2.33 | 27.2 | 2.33 | 27.2 |
| 0.90 | 1.61 | 47.9 | 0.814 | 31.8 | 14.5 | 827 | 14.4 | 814 |
| 1.00 | 2.24 | 13 | 4.61 | 135 | 100 | 3001 | 65.6 | 1535 |
| 1.10 | 0.851 | 2.01 | 1.41 | 12.1 | 32.7 | 271 | 16.4 | 134 |
| 1.20 | 0.464 | 0.676 | 0.422 | 1.31 | 10.5 | 30.4 | 5.23 | 15.1 |
| 1.30 | 0.319 | 0.382 | 0.216 | 0.338 | 5.56 | 8.5 | 2.78 | 4.23 |
| 1.40 | 0.246 | 0.27 | 0.144 | 0.174 | 3.77 | 4.52 | 1.88 | 2.26 |
| 1.50 | 0.204 | 0.213 | 0.109 | 0.117 | 2.88 | 3.09 | 1.44 | 1.54 |
| 1.60 | 0.177 | 0.178 | 0.0887 | 0.0895 | 2.35 | 2.38 | 1.18 | 1.19 |
| 1.62 | 0.173 | 0.173 | 0.0856 | 0.0855 | 2.27 | 2.27 | 1.14 | 1.14 |

The on-resistance at ff_hot (ff, 1.98 V, 125 C) is given in the following table, in kohm.

| Tap (V) | bot | bot plain | top | top plain | fine | fine plain | out | out plain |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.0398 | 0.0399 | 0.018 | 0.018 | 0.21 | 0.21 | 0.21 | 0.21 |
| 0.10 | 0.0408 | 0.0415 | 0.0184 | 0.0187 | 0.216 | 0.219 | 0.216 | 0.219 |
| 0.20 | 0.0421 | 0.0434 | 0.019 | 0.0196 | 0.225 | 0.23 | 0.225 | 0.23 |
| 0.30 | 0.0438 | 0.0459 | 0.0198 | 0.0207 | 0.235 | 0.244 | 0.235 | 0.244 |
| 0.40 | 0.0459 | 0.0491 | 0.0208 | 0.0221 | 0.249 | 0.262 | 0.249 | 0.262 |
| 0.50 | 0.0485 | 0.0533 | 0.0221 | 0.024 | 0.266 | 0.286 | 0.266 | 0.286 |
| 0.60 | 0.0515 | 0.0589 | 0.0239 | 0.0266 | 0.289 | 0.319 | 0.289 | 0.319 |
| 0.70 | 0.0552 | 0.0661 | 0.0262 | 0.0304 | 0.32 | 0.366 | 0.318 | 0.366 |
| 0.80 | 0.06 | 0.0756 | 0.0291 | 0.0363 | 0.361 | 0.438 | 0.355 | 0.437 |
| 0.90 | 0.0664 | 0.089 | 0.0329 | 0.046 | 0.42 | 0.561 | 0.404 | 0.558 |
| 1.00 | 0.0756 | 0.11 | 0.0381 | 0.0633 | 0.513 | 0.806 | 0.477 | 0.785 |
| 1.10 | 0.0892 | 0.144 | 0.0459 | 0.0952 | 0.679 | 1.39 | 0.596 | 1.25 |
| 1.20 | 0.109 | 0.186 | 0.0581 | 0.141 | 1.01 | 2.77 | 0.796 | 1.95 |
| 1.30 | 0.135 | 0.2 | 0.0747 | 0.154 | 1.6 | 3.8 | 1.05 | 2.06 |
| 1.40 | 0.153 | 0.184 | 0.0869 | 0.13 | 2.15 | 3.36 | 1.19 | 1.69 |
| 1.50 | 0.152 | 0.165 | 0.086 | 0.107 | 2.23 | 2.78 | 1.14 | 1.39 |
| 1.60 | 0.143 | 0.15 | 0.0791 | 0.0905 | 2.07 | 2.37 | 1.04 | 1.18 |
| 1.70 | 0.134 | 0.139 | 0.0723 | 0.079 | 1.9 | 2.07 | 0.952 | 1.04 |
| 1.80 | 0.127 | 0.13 | 0.0669 | 0.0705 | 1.76 | 1.86 | 0.882 | 0.928 |
| 1.90 | 0.122 | 0.123 | 0.0626 | 0.064 | 1.65 | 1.69 | 0.826 | 0.844 |
| 1.98 | 0.118 | 0.118 | 0.0598 | 0.0598 | 1.58 | 1.58 | 0.789 | 0.789 |

The peak near mid-rail at ss_cold is narrower than the 0.1 V step. The 10 mV sweep of the characterise step finds 2.78 kohm for the bottom switch at 0.96 V and 4.49 kohm for the top switch at 1.00 V, where the 0.1 V points read 2.24 kohm and 4.61 kohm. Sizing therefore reads the 10 mV curves.

## 4. Off current

The off current at each corner is given in the following table, in nA, for each cell and for the plain gate of the same devices beside it. The cells leak up to 49 % more than the plain gates (output switch at ss and 125 C, 0.251 nA against 0.169 nA), and the bottom cell 2 % less at ss. The cells hold four body-tie devices that the plain gates lack; this bench does not separate their share.

| Corner | Cell | 85 C, B at VSS | 85 C, B at VDD | 125 C, B at VSS | 125 C, B at VDD | plain, 85 C, B at VSS | plain, 85 C, B at VDD | plain, 125 C, B at VSS | plain, 125 C, B at VDD |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | bot | 66.9 | 66.9 | 347 | 347 | 66.9 | 66.9 | 347 | 347 |
| tt | top | 0.309 | 0.317 | 2.14 | 2.02 | 0.281 | 0.281 | 1.82 | 1.82 |
| tt | fine | 0.101 | 0.101 | 0.566 | 0.555 | 0.0958 | 0.0958 | 0.503 | 0.503 |
| tt | out | 0.101 | 0.104 | 0.567 | 0.591 | 0.096 | 0.096 | 0.504 | 0.504 |
| ss_cold | bot | 4.27 | 4.27 | 36.6 | 36.5 | 4.35 | 4.35 | 37 | 37 |
| ss_cold | top | 0.229 | 0.235 | 1.6 | 1.49 | 0.211 | 0.211 | 1.34 | 1.34 |
| ss_cold | fine | 0.0337 | 0.0338 | 0.223 | 0.216 | 0.0299 | 0.0299 | 0.169 | 0.169 |
| ss_cold | out | 0.0337 | 0.0367 | 0.223 | 0.251 | 0.03 | 0.03 | 0.169 | 0.169 |
| ff_hot | bot | 957 | 957 | 3.99e+03 | 3.99e+03 | 946 | 946 | 3.95e+03 | 3.95e+03 |
| ff_hot | top | 0.375 | 0.384 | 2.63 | 2.45 | 0.327 | 0.327 | 2.17 | 2.17 |
| ff_hot | fine | 0.386 | 0.377 | 1.88 | 1.81 | 0.369 | 0.369 | 1.75 | 1.75 |
| ff_hot | out | 0.386 | 0.381 | 1.88 | 1.85 | 0.37 | 0.37 | 1.75 | 1.75 |
| ss_cold_lowres | bot | 4.27 | 4.27 | 36.6 | 36.5 | 4.35 | 4.35 | 37 | 37 |
| ss_cold_lowres | top | 0.229 | 0.235 | 1.6 | 1.49 | 0.211 | 0.211 | 1.34 | 1.34 |
| ss_cold_lowres | fine | 0.0337 | 0.0338 | 0.223 | 0.216 | 0.0299 | 0.0299 | 0.169 | 0.169 |
| ss_cold_lowres | out | 0.0337 | 0.0367 | 0.223 | 0.251 | 0.03 | 0.03 | 0.169 | 0.169 |

The bottom switch leaks 957 nA at ff and 85 C only with one side at VDD, which does not occur in DAC6: its A side is a tap from C0 to C7 and its B side is FB, which stays at or below C7. With A at C7 (1.73 V at 1.98 V) and B at VSS, the characterise step gives 8.1 nA at 85 C and 58.9 nA at 125 C. Taking that current in every off bottom switch of every segment, in the direction that loads FB, the divider equations give 0.14 LSB INL and 0.15 LSB DNL at 125 C, which is an upper bound. The dc bench on the extracted block at ff_hot will give the figure (signoff/pending).

The output switch leaks 0.386 nA at ff and 85 C, within the 5 nA that sizing allows and the 10 nA of the leakage row.

## 5. Body ties

In the first layout (commit bbe33b8) XTNS and XTPD sat in the switched wells with their bodies on PW and NW. While the switch was on and A was above about 0.6 V, the n+ diffusion of XTNS at VSS was forward-biased against PW, and the p+ diffusion of XTPD at VDD against NW. The same bench then printed 23.6 uA at tt, 0.61 uA at ss_cold and 89.2 uA at ff_hot entering A without reaching B, which is comparable with the whole string current. With the ties outside the wells the bench prints at most 2.7e-6 uA at tt and ss_cold and 8.3e-5 uA at ff_hot (125 C), nearly the same for every cell size, against about 10 uA through the switch. `sickle-tap characterise` refuses a cell whose A and B currents differ by more than 1 %, and a test drives that check with a 100 kohm leak.

## 6. Verdict

The results against the figures of the sickle-tap architecture (Sections 2.3 and 2.7) and the design-review findings 1, 2 and 7 are given in the following table.

| Item | Requirement | Figure | Netlist | Result |
|---|---|---|---|---|
| bottom switch on-resistance, ss_cold_lowres | 3 kohm or less at every tap | 2.24 kohm at 1.0 V (0.1 V sweep), 2.78 kohm at 0.96 V (10 mV sweep) | extracted, schematic | passes |
| top switch on-resistance, ss_cold_lowres | corners within 80 % of the mismatch rows by the equations | 4.61 kohm at 1.0 V (0.1 V sweep), 4.49 kohm at 1.00 V (10 mV sweep); largest share 63 % (dnl_mc at ss_cold_lowres) | extracted, schematic | passes |
| output switch off current, ff, 85 C, OUT at either rail | 5 nA | 0.386 nA (B at VSS), 0.381 nA (B at VDD) | extracted | passes |
| top switch off current into the taps, ff, 125 C | a few nA (pfet L = 0.35 um) | 2.63 nA | extracted | passes |

The fine and output switches have no on-resistance row of their own, but at ss_cold they peak at 100 kohm and 65.6 kohm. Settling through them is judged by the tran bench, which is not built yet (signoff/pending).

## 7. Checks of the characterise step

The tests of tests/test_characterise.py (13 passed, 22 s) include the following simulations.

| Test | Figure | Result |
|---|---|---|
| 1 kohm resistor in place of a switch, ss_cold_lowres models | 1000 ohm at every tap; a 100 kohm leak to VSS passes at 0.01 V (1 %) and is refused at 0.02 V (2 %) | passes |
| bottom switch at tt, 0.9 V, `.dc` sweep against a separate `op` deck | agreement within 5 % | passes |
| output switch off current at ff, 85 C, against one-device probes of its nfet and pfet | within 20 % | passes |
| pfet_01v8 W = 4 um, L = 0.15 um, source and gate at VDD, drain at 0 V, ff, 85 C | above the 5 nA budget, as finding 1 reports | passes |
