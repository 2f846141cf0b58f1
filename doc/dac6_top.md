# DAC6 top level

## 1. Design

The dac6 cell assembles the resistor array, the switch cells, the two 1-of-8 decoders and the HIZ_N driver. Every part and every wire of it is written by `sickle-tap build` from designs/dac6/design.toml, so a change of size rebuilds the whole layout. The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VP | supply | Top of the coarse string; supply of the decoders and of the switches' wells |
| VN | supply | Bottom of the coarse string |
| VDD | supply | Supply of the HIZ_N driver |
| VSS | supply | Decoders, driver, switches' wells, array guard ring |
| D5 to D0 | input | Code, D5 is the MSB |
| HIZ_N | input | Output switch on while high |
| OUT | output | Tap voltage |

Segment m closes its bottom switch XBm (Cm to FB) and its top switch XTm (Cm+1 to FT) from coarse decoder output CYm, and fine switch XFk joins Fk to X from fine decoder output FYk. The output switch XO joins X to OUT, and the driver XI (one inverter on the decoders' rows) gives HIZ_NB.

Each bottom and top switch has its own width, a whole number of unit cells that the design file gives for its tap ([switch.bot] and [switch.top], per_tap). A switch of n units is drawn as one cell, dac6_sw_bot_xn or dac6_sw_top_xn, with every finger of the unit repeated n times. Where that cell would be wider than 13.5 um, the switch is split into several cells of nearly equal counts, named XTm_0, XTm_1 and so on, because every diffusion of a cell must lie within 15 um of the taps at its sides (latch-up rules LU.2.1 and LU.3). The committed design, refined at commit 989bbe9 ("DAC6 refine"), has the unit counts listed in the following table.

| Tap switch | Segment 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| Bottom (at Cm) | 1 | 2 | 1 | 2 | 1 | 12 | 3 | 2 |
| Top (at Cm+1) | 2 | 1 | 2 | 2 | 20 (7 + 7 + 6) | 3 | 1 | 2 |


The decoders and the wells of every switch take VP, not VDD, so each transmission gate is driven and biased from the string it switches. The specification holds VP at 1.8 V while VDD goes from 1.62 V to 1.98 V. With the decoders on VDD at 1.62 V, the nfet of a switch near mid-string would see 0.72 V of gate drive at ss and -40 C, and the pfet of an off top or fine switch whose tap stands above VDD would conduct into the string and into its well. From VP, every gate swings from VSS to VP and every off well sits at VP or VSS, so the switches see at each VP what they see with VP equal to VDD at that supply. The code inputs and HIZ_N swing to VDD; the decoders' first gates take them at either supply, since VP and VDD differ by at most 0.36 V in the specification. VDD supplies the HIZ_N driver alone, and so the gate of the output switch's pfet.
## 2. Floor plan

The parts are stacked from the bottom edge as given in the following table. The figures are those of the committed design file of commit 989bbe9, from the floor plan of sickle_tap/dac6/cells/top.py, and the straps and compensated lengths of Section 6 (commit 4b7c611) leave every one of them unchanged.

| Part | Height (um) | Contents |
|---|---:|---|
| Decoders and driver | 6.55 | coarse decoder at x = 2.8 um, fine decoder and driver from x = 126.78 um |
| Lower channel | 7.62 | 16 met1 tracks, the select lines to EN and ENB |
| Switch row | 25.76 | XB0 to XB7, XT0 to XT7 (XT4 in three cells), XF0 to XF7 and XO from x = 1.5 um, in one deep n-well |
| Upper channel | 6.24 | 13 met1 tracks, the taps to the switch A columns |
| Resistor array | 61.50 | 25 columns, 106.13 um wide |

The box is 182.77 um by 107.67 um, 19,679 um2 by the floor plan and 19,715 um2 as signoff measures the GDS (`signoff run` at commit 989bbe9), 79 % of the area row. The switch row sets the width. Sizing's estimate, which gives each channel a track count from its nets rather than routing it, is 19,427 um2. The first cut, at commit 3b7d703, was 178.79 um by 99.94 um and 17,903 um2.

Abutted switch cells of one group share their B rail, and the cells of a split switch are placed side by side. A gap of 1 um after each group cuts B, and there a met1 riser takes FB, FT, X or OUT up from the B rail. The deep n-well, the n-well ring and the two rails (VSS, and the cells' VDD port, which the top level joins to VP) are painted across the three gaps inside the row, so every switch cell sits in one deep n-well split by n-well strips. Each channel is routed with horizontal met1 tracks and vertical met2 drops by the constrained left-edge rule, and the row and the fine decoder are shifted in 50 nm steps to the placement with the fewest tracks. VSS is joined by a met2 strap on the left edge. VP comes down a 1 um met3 spine from its strap on the top edge, over the array and the row, with a via2 onto the switch row's rail and another, through a met2 pad, onto the decoders' rail in the gap between the two decoders. The HIZ_N driver stands 2 um right of the fine decoder, so that their n-wells (VDD and VP) stay apart, and only VSS is carried across that gap; the driver's VDD rail runs in met1 to the VDD pin on the right edge. VP is labelled on the top edge and VN on the left edge, at the ends of their straps to the coarse string (Section 6.1). The decoders' rails are carried across the gap between them in met1, and each decoder keeps its own n-well and taps.

The built layout is shown below (doc/dac6_layout_plot.py on build/gds/dac6.gds).

![dac6 layout](dac6_layout.png)

## 3. DC bench

benches/dc.sp holds VDD at the corner's supply and VP at the parameter vp from separate sources, VP equal to VDD unless a row sets vp (the rows named _vp18 set 1.8 V), drives D5 to D0 from behavioural bit sources of one code source, and leaves OUT unloaded. Each of the 64 codes is solved by op from gmin stepping in one ngspice run.

The xhigh_po body expression has a pole some volts across a unit, and the solver can settle beyond it on a false solution, with the string taps volts outside the rails and about 160 mA flowing back into VP. A solution with OUT more than 50 mV outside VN to VP, more than 1 mA from VP or VDD, or any current flowing back into VP is not a state of this block. Each code is solved by the methods given in the following table, in order, until its solution is a state of the block, and the log names each retry.

| Order | Method | Why |
|---:|---|---|
| 1 | op from dynamic gmin stepping, gmin divided by 30 at a step (ngspice's gminfactor, default 10) | The first try. It needs 37 % fewer Newton iterations than a factor of 3 and 18 % less time a run, and leaves up to four codes of a cold sample false ("CI time budget", Section 4.2). |
| 2 | op from dynamic gmin stepping again, gmin divided by 3 at a step | The first try of the bench of commit e1323ba, which solves nearly every code. With the default factor, 40 of 100 samples at ss_cold had a false code and two runs were voided by an overflow inside op (Section 4). |
| 3 | op from dynamic gmin stepping again, gmin divided by 2 at a step | One op more. In the CI run of commit 71f9609, code 0 at tt on the extraction with wire resistance landed on a false branch at a factor of 3 (OUT at 4.3 V, 5.2 mA from VDD) and solved at 2, 5 and 10 in 12 s each, where the ramp that followed took 14 min (Section 6.5). |
| 4 | tran from the op of the last code that op solved (code 1 for code 0), with the code ramped to the false one at one code per us, held for 20 us in Gear integration with trtol = 1, and its last point taken | Each time step starts from the one before it, so the ramp stays on the physical branch. Between whole codes each bit moves linearly from its value at one code to its value at the next, and at a whole code every bit is exactly 0 or VDD. A dc sweep of the code would start by plain Newton (Section 4). |
| 5 | op from source stepping | The only retry of the bench of commit 0d0023d, kept last because in the review draw it found the same false solution or overflowed the body expression |

A code that all five leave false is written as it stands. The post script benches/dc.py reads the bench's table through the sweep reader of sickle_tap/dac6/linearity.py, which refuses a table holding such a code, names the code with its OUT voltage and supply currents, and prints no figure. The predict bench and `sickle-tap linearity` read the table through the same reader. From a table that passes, the post script prints inl_lsb, dnl_lsb, missing_codes, idd_ua and idd_tc_ua. The last divides the VP current, and not the VDD current, by the model card's body factor at the corner's temperature and sheet resistance. The reasons are review rows R7, R8 and R16 of doc/design_review.rst, and the figures of run R-DC are in its Section 3.

The ramp of commit 2d6da65 was compared with op at tt without mismatch, in a copy of the deck that marks every odd code false after op, so that each odd code was ramped from the even code below it. The 32 ramped codes lie within 6.7e-5 LSB of the op solutions of the unchanged deck. At samples 612250111 and 612250144 of the draw in Section 4, the ramped codes lie within 3.6e-8 LSB and 1.9e-4 LSB of the dc sweep of commit 8e45d55 at the same codes.

A deck that solves the codes in one dc sweep, each by plain Newton from the code before it, and a code that the sweep leaves false by the methods above, was built, benchmarked and run in CI, and was not kept (review row W1). It took 41 % less time than this bench at tt and 5 % less over ten samples at ss_cold and ff_hot, and agreed with it within 1e-7 LSB (doc/ci_budget.md, Section 4), and its draw of Section 4 refused no sample. In CI, though, ngspice aborted the sweep twice where its own fallback inside the sweep ended in an error: at tt sample 127 of the capacitance-only extraction (code 53) and at tt on the extraction with wire resistance, where the body expression overflowed. signoff voids a run with an ngspice error, and the second void failed the dc rows of signoff/dac6_rc.toml. This bench, one op a code, voided no run in CI.

The first try at a factor of 30 (commit 652d3d3) was drawn on 100 samples at each cold corner with the seed of Section 4. At ss_cold 61 samples and at ss_cold_lowres 71 had a code that op at 3 solved again, no code needed a later method, and no run was voided or refused ("CI time budget", Section 4.2). Solved with KLU, which signoff/dac6_rc.toml uses for the extraction with wire resistance, the capacitance-only extraction left up to 28 codes of a run false with this first try, and 17 at ff_hot even at a factor of 3. signoff/dac6_rc.toml solves the extraction with wire resistance with KLU and a 1 pS shunt from every node to ground (rshunt). Without the shunt KLU's gmin stepping fails on that extraction at tt code 3 and at several codes of ss_cold, and ngspice's transient op then overflows the xhigh_po body expression, which voids the run; with it every code of tt and ss_cold solves, and code 3 at tt moves by 3 uV against the sparse solver without the shunt. The bench itself sets no solver.

## 4. Mismatch draw

The dc bench was run outside CI on 300 mismatch samples at tt and 100 at each of ss_cold, ss_cold_lowres and ff_hot, with a seed that CI does not use, on the extracted block of the layout of that time (the commit named below). The commands were

    signoff sim signoff/dac6.toml dc --samples 300 --seed 20261225 --corner tt -j 5
    signoff sim signoff/dac6.toml dc --samples 100 --seed 20261225 --corner ss_cold,ss_cold_lowres,ff_hot -j 5

at commit 6f52457 on five cores, in 18.1 min and 18.2 min. The following table was written by benches/dc_draw.py from the two run folders. A sample counts under a method when at least one of its codes needed that method, and it is refused when the post script refused its table or ngspice voided the run.

| Corner | Samples | Retried by the ramp | By source stepping | Unsolved | Refused | Largest INL (LSB, sample) | Largest DNL (LSB, sample) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 300 | 0 | 0 | 0 | 0 | 0.108 (612250193) | 0.013 (612250116) |
| ff_hot | 100 | 0 | 0 | 0 | 0 | 0.090 (612250045) | 0.045 (612250099) |
| ss_cold_lowres | 100 | 2 | 0 | 0 | 0 | 0.150 (612250056) | 0.151 (612250018) |
| ss_cold | 100 | 4 | 0 | 0 | 0 | 0.125 (612250056) | 0.113 (612250018) |

No sample was refused, and no code needed source stepping. In CI the project rows dnl_mc_lowres and inl_mc_lowres add 30 samples at ss_cold_lowres to those at tt (review row S1). Every figure of the draw comes from 64 codes inside the rails and the current bound. At tt the largest INL and DNL equal those of the draw in "DAC6 plan design review", Section 5, which gave 0.108 LSB and 0.013 LSB, and at ss_cold and ff_hot that draw's 300 and 157 samples gave at most 0.155 LSB and 0.107 LSB of INL.

Three earlier forms of the bench were drawn with the same seed and samples, and their counts are given in the following table. All three divided gmin by ngspice's default of 10 at a step. The first retried by a dc sweep of the code (commit 8e45d55). ngspice solves a sweep's first point by plain Newton from the junctions' initial voltages, and at tt sample 612250155 that overflowed the body expression, which voided the run. The second was the ramp at the default trtol (commit b297dc6), in which a step of 11 ns as the bits crossed landed on the false branch at ss_cold_lowres sample 612250014. The third was the ramp at trtol = 1 (commit 2d6da65). It solved every code that op left false, but two runs were voided by an overflow of the body expression in the dynamic gmin stepping of op (ss_cold sample 612250042 at code 53, ss_cold_lowres sample 612250040 at code 55), where no retry can act. The gentler gmin stepping of the present bench left only 6 of the 200 samples at the cold corners with a false code, against 78.

| Retry | Corner | Retried | By source stepping | Unsolved | Refused |
|---|---|---:|---:|---:|---:|
| dc sweep | tt | 13 | 0 | 0 | 1 |
| dc sweep | ss_cold | 41 | 7 | 4 | 6 |
| dc sweep | ss_cold_lowres | 38 | 4 | 3 | 6 |
| dc sweep | ff_hot | 0 | 0 | 0 | 0 |
| ramp, trtol = 7 | tt | 13 | 0 | 0 | 0 |
| ramp, trtol = 7 | ss_cold | 40 | 0 | 0 | 1 |
| ramp, trtol = 7 | ss_cold_lowres | 38 | 1 | 1 | 2 |
| ramp, trtol = 7 | ff_hot | 0 | 0 | 0 | 0 |
| ramp, trtol = 1 | tt | 13 | 0 | 0 | 0 |
| ramp, trtol = 1 | ss_cold | 40 | 0 | 0 | 1 |
| ramp, trtol = 1 | ss_cold_lowres | 38 | 1 | 0 | 1 |
| ramp, trtol = 1 | ff_hot | 0 | 0 | 0 | 0 |

The resized block was drawn again at the two corners that CI does not sample, with the same seed, by

    signoff sim signoff/dac6.toml dc --samples 100 --seed 20261225 --corner ss_cold,ff_hot -j 5

at commit b7ca3d9 on five cores, in 13 min, outside CI. The following table was written by benches/dc_draw.py from its run folder.

| Corner | Samples | Retried by the ramp | By source stepping | Unsolved | Refused | Largest INL (LSB, sample) | Largest DNL (LSB, sample) |
|---|---:|---:|---:|---:|---:|---:|---:|
| ff_hot | 100 | 0 | 0 | 0 | 0 | 0.133 (612250021) | 0.039 (612250043) |
| ss_cold | 100 | 2 | 0 | 0 | 0 | 0.149 (612250047) | 0.102 (612250047) |

Both corners hold the limits of inl_mc (0.5 LSB) and dnl_mc (0.25 LSB) in every sample. Sizing's 5-sigma figures for the same corners are 0.220 LSB INL and 0.140 LSB DNL at ss_cold and 0.199 LSB INL and 0.079 LSB DNL at ff_hot, as simulated.

The sweep deck of commit 91d9725 (Section 3, not kept) was drawn at all four corners with the same seed by

    signoff sim signoff/dac6.toml dc --samples 100 --seed 20261225 --corner tt,ss_cold,ss_cold_lowres,ff_hot -j 6

at commit 91d9725 on six cores, in 13 min, outside CI. The following table was written by benches/dc_draw.py from its run folder. The third column counts the samples in which the sweep left at least one code false, and the fourth the codes that op then solved from nothing, over all samples of the corner.

| Corner | Samples | A code solved again from nothing | Codes so solved | Retried by gmin stepping by 2 | By the ramp | By source stepping | Unsolved | Refused | Largest INL (LSB, sample) | Largest DNL (LSB, sample) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ff_hot | 100 | 92 | 2005 | 0 | 0 | 0 | 0 | 0 | 0.131 (612250068) | 0.041 (612250015) |
| ss_cold_lowres | 100 | 49 | 1159 | 1 | 0 | 0 | 0 | 0 | 0.159 (612250067) | 0.099 (612250048) |
| ss_cold | 100 | 41 | 1382 | 1 | 0 | 0 | 0 | 0 | 0.139 (612250067) | 0.069 (612250045) |
| tt | 100 | 85 | 979 | 0 | 0 | 0 | 0 | 0 | 0.127 (612250068) | 0.041 (612250015) |

No sample was refused and none needed the ramp; op with gmin divided by 2 solved code 40 of ss_cold sample 612250006 and code 47 of ss_cold_lowres sample 612250075. Every sample holds the limits of inl_mc (0.5 LSB) and dnl_mc (0.25 LSB) at every corner. A run took 10.1 s on average at tt, 12.0 s at ss_cold, 12.2 s at ff_hot and 11.1 s at ss_cold_lowres, from its deck to its last file, with six runs at once.

The bench in use, whose first try divides gmin by 30 at a step (Section 3), was drawn at all four corners with the same seed, 400 samples in all, by

    signoff sim signoff/dac6.toml dc --samples 100 --seed 20261225 --corner ss_cold,ss_cold_lowres -j 2 --out build/draw_f30
    signoff sim signoff/dac6.toml dc --samples 100 --seed 20261225 --corner tt,ff_hot -j 2 --out build/draw_f30_b

the first at commit 652d3d3 in 1,517 s and the second at commit 5cc3215 in about 40 min, each on two cores while other work held the rest of the machine, outside CI. The two commits run the same deck, apart from its comments. The following table was written by benches/dc_draw.py from the two folders. The third column counts the samples in which the first try left at least one code false, which op at gmin divided by 3 then solved.

| Corner | Samples | Solved again at 3 | Codes so solved | Retried by gmin stepping by 2 | By the ramp | By source stepping | Unsolved | Voided or refused | Largest INL (LSB, sample) | Largest DNL (LSB, sample) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 100 | 23 | 24 | 0 | 0 | 0 | 0 | 0 | 0.127 (612250068) | 0.041 (612250015) |
| ss_cold | 100 | 61 | 93 | 0 | 0 | 0 | 0 | 0 | 0.139 (612250067) | 0.069 (612250045) |
| ff_hot | 100 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0.131 (612250068) | 0.041 (612250015) |
| ss_cold_lowres | 100 | 71 | 112 | 0 | 0 | 0 | 0 | 0 | 0.159 (612250067) | 0.099 (612250048) |

No sample was voided or refused, and no code needed more than the op at 3. Every sample holds the limits of inl_mc and dnl_mc at every corner, and the largest figures equal those of the sweep deck's draw above.

## 5. Views

`sickle-tap build` writes the symbol and the LEF abstract of dac6 to build/views, and `make views` copies them to views/, where they are committed. signoff's rebuilt check holds each committed view equal to the one just built, and its lef check holds the abstract true of the layout.

views/dac6.sym is the xschem symbol, written from the port list and directions of the top cell. The inputs D5 to D0 and HIZ_N lie down the left edge, OUT on the right, VP and VDD on top and VN and VSS at the bottom, on a 20-unit grid. Each pin carries sim_pinnumber in the order of the subcircuit, so the netlist order does not follow the drawing. The symbol emits no subcircuit of its own, and the user includes cells/dac6.spice. tests/test_views.py places it in a schematic with a port on every pin, netlists that schematic with xschem in batch mode under the kit's xschemrc, and compares the instance's pins with the .subckt line of cells/dac6.spice. The same test holds that two exchanged pin numbers are seen.

views/dac6.lef is written by Magic's `lef write -hide` from the built top cell, after each port label is given its class and use as listed in the following table. Each pin is the labelled metal of its port, and every other shape of each layer lies under one obstruction.

| Port | Direction | Use |
|---|---|---|
| VP, VDD | inout | power |
| VN, VSS | inout | ground |
| D5 to D0, HIZ_N | input | signal |
| OUT | output | analog |

views/dac6.va is the Verilog-A model, written by `sickle-tap model` from the prediction of "DAC6 equations", Section 8, at every corner of the specification table, and compiled by `sickle-tap build` with OpenVAF into build/views/dac6.osdi. Its parameter corner chooses the table: 0 is tt, 1 ss_cold, 2 ff_hot and 3 ss_cold_lowres, as the file's header lists them. The command reads the characterise step's file and takes, for each corner and code, OUT as a share of VP - VN, the output resistance (the string's at the selected tap plus the fine and output switches at the tap's voltage) and the string's conductance from VP. The model reads the code from the bits against half of VDD, and with HIZ_N high OUT is the share of VP - VN behind the output resistance. With HIZ_N low, OUT draws the off current of the output switch at the corner's process (Section 7). The build refuses a model file whose tables lack a code, a corner or a point of a grid.

The model bench (benches/model.py, a command bench) runs at every corner. It runs the dc bench on the extracted block and the compiled model with the corner's table at the same 64 codes, and prints error_lsb, the largest per-code difference of OUT in LSB, which the specification's model row holds at tt and the project row model_corners at the other three corners, to the same 0.1 LSB. It then feeds a current of -10 nA and +10 nA into OUT of both, with HIZ_N high, at codes 0, 63 and the code where the table's output resistance peaks, and prints rout_error_pct, the largest difference of the two output resistances as a share of the block's, held within 10 % by the project row model_rout. The bench model_hiz is described in Section 7.

The voltage of OUT at the low point of the step is read back from that point's own plot, because a variable set from a vector holds six significant digits, which near VP is 10 uV against the 0.1 mV that the step moves OUT. Read through such a variable, `signoff sim signoff/dac6.toml model` on commit 74508e2 put code 63 at ss_cold_lowres 8.8 % apart. On commit 8947acb the same run puts code 63 within 0.8 % at every corner, and the largest difference is 5.9 % at ss_cold_lowres, code 38, where the model reads low. There the characterise step takes the fine and output switches from the schematic cells with 10 mV across them, and near mid-rail at that corner both then read under the extracted cells.

## 6. Wire resistance

signoff extracts the block with capacitance only unless a cell sets parasitics "rc", and in a resistor string the string current and the fine current flow through the metal. The block is therefore also signed off on an extraction with wire resistance, by `signoff run signoff/dac6_rc.toml`, which sets parasitics "rc" on dac6, runs the dc bench at the four corners of the locked signoff/dac6_rc.limits.toml with ngspice's KLU solver and a 1 pS shunt at every node (Section 3), and holds its dc rows and a project row on the prediction (sickle-tap architecture, Section 2.9). The post script benches/dc_rc.py prints the dc figures of benches/dc.py and, as prediction_lsb, the largest difference of INL or DNL between the same sweep and the tool's prediction at that corner, held at the 0.1 LSB of the prediction row.

### 6.1 Straps

VP reached Rx, and VN the first coarse unit, through 0.32 um met2 lanes to pins in the middle of the block. Both now reach the ends of the coarse string through met2 straps with a field of via1 cuts over the unit's head. The VP strap rises over the whole width of Rx from its head to the block's top edge, where VP is labelled, and no lane may cross it. The VN strap comes in from the block's left edge at the height of the first unit's bottom head and covers the left half of that head, so no lane left of the unit's middle crosses it. The resistance from each pin to the end of the unit's body, by a resistance solve of the extracted netlist (the solve of tests/test_wiring.py), is given in the following table.

| Path | Block of commit 7bd9c59 | Block of commit 4b7c611 | Floor plan of commit 4b7c611 |
|---|---:|---:|---:|
| VP pin to Rx | 58.8 ohm | 3.76 ohm | 3.76 ohm |
| VN pin to the first coarse unit | 17.5 ohm | 3.97 ohm | 3.81 ohm |

Of each strap's 3.8 ohm, 2.62 ohm is the generator's head from its met1 to the body's terminal, which no strap removes (review row R25).

### 6.2 Drawn wiring of the string path

sickle_tap/dac6/wiring.py draws each net of the string path as a resistor network from the floor plan: the head of every unit, the met2 stubs, met1 tracks and met2 lanes of the array, the drops and tracks of the channel under it, the FB and FT risers and B rails of the switch row, and in each bottom and top switch cell its A column, link column, met2 bars and the contact columns of its two devices. Each piece takes the sheet resistance of its layer and width, each via and contact its cuts by the GDS output's rules, with the sheet and contact resistances of the default ngspice style of the kit's Magic technology file (met1 and met2 0.125 ohm per square, via1 4.5 ohm, mcon 9.3 ohm, n and p diffusion contacts 185 ohm and 585 ohm per cut). The head is held at 15.0 ohm um over the unit's width, as Magic extracted it (R25). From each network the tool takes the resistance that adds to every element of the string equations: to each coarse unit and Rx the wiring between the points where its taps' switches leave the string, to the bottom switch of segment m the coarse tap wire, its own wiring and FB up to where fine switch 0 leaves it, to the top switch the coarse tap wire and all of FT, and to each fine resistor the wiring between the points where its fine switches leave it. In the committed design these come to the figures of the following table (floor plan at commit 4b7c611).

| Wiring | Least | Greatest |
|---|---:|---:|
| Added to a coarse unit | 15.4 ohm | 31.0 ohm |
| Added to Rx, with the VP strap | 19.4 ohm | |
| VN strap | 1.2 ohm | |
| Added to the bottom switch, a segment | 77 ohm | 113 ohm |
| Added to the top switch, a segment | 128 ohm | 170 ohm |
| Added to r1 to r6 (a join of the fine string each side) | 58.2 ohm | 59.3 ohm |
| Added to r0, and to r7 | 80.7 ohm, 41.7 ohm | |
| Whole fine branch, a segment | 695 ohm | 752 ohm |

The joins of the fine string (two heads of 10.6 ohm on the 1.41 um units, four single vias and the stubs) put 58 ohm into every fine step, and these, not FB and FT, make the in-segment droop that the plan's review found (R24). The floor plan's resistance of the VP path, the VN path and FB of every segment is compared with the RC extraction of the same block by tests/test_wiring.py on the fixture tests/fixtures/dac6_rc_wires.spice, the wire resistors of those nets written by tests/fixtures/rc_wires.py from that extraction. FB reads 75.6 ohm to 93.7 ohm by the floor plan against 68.2 ohm to 88.3 ohm by the extraction, 6 % to 11 % high, and the straps as in Section 6.1, all within the 20 % that the test holds.

### 6.3 Compensation

The sizing and refine steps take the mean drawn wiring of a fine step out of r0 to r6 (61.9 ohm each), the mean of the coarse tap wires, FB, FT and the wiring of r7 out of r7 (290.7 ohm, 295.1 ohm since the fix below), and the wiring above C8 out of Rx (19.4 ohm), as the typical switch resistance is taken out of r7, and `sickle-tap compensate` did so for the committed design (the design file's [string] keeps the amounts as wire_r_ohm, wire_r7_ohm and wire_rx_ohm). The fine unit went from 15.04 um to 15.00 um, r7 from 2.04 um to 1.85 um and Rx from 5.51 um to 5.45 um. The networks of commit 4b7c611 counted the via that joins each switch cell's B rail to its link column twice, once for each device. With one via, FB and FT read 2.25 ohm more a cell, r7 gives up 295.1 ohm in place of 290.7 ohm, and r7 is drawn at 1.84 um (about 14 ohm, 0.0006 LSB, shorter). The runs and figures of this section are those of the block of commit 4b7c611 with r7 at 1.85 um, and the floor plan's FB of Section 6.2 now reads 77.9 ohm to 96.0 ohm, 9 % to 14 % over the extraction. The wiring that r7 compensates is counted in the K bound of Section 2.8 of the plan, which moves from 7.53 to 7.65 against the design's K of 8.5, so no resize was needed. The refine step runs its trials on the schematic, which holds no wire resistance, with the string as the equations give it, and compensates only the design that it writes. The prediction carries the drawn wiring wherever the netlist that it is given holds wire resistors, and none on the capacitance-only extraction, where r7 over-compensates by the drawn wiring.

### 6.4 Figures before and after

The dc rows at the four corners, on both extractions, before this work (the block of commit 7bd9c59) and after it (commit 4b7c611), are given in the following table. The RC figures before were run by `signoff run signoff/dac6_rc.toml -j 4` on the tree of commit 7bd9c59 with a first draft of that file (the same cells and dc bench, benches/dc.py as post script and no prediction row). The capacitance-only figures before are those of `signoff run signoff/dac6.toml -j 8` at commit 989bbe9, the same block ("DAC6 refine", Section 4). The figures after were run by `signoff run signoff/dac6_rc.toml -j 4` and `signoff run signoff/dac6.toml -j 6` on the tree of commit 4b7c611 before it was committed.

| Row | Corner | C only, before | RC, before | C only, after | RC, after |
|---|---|---:|---:|---:|---:|
| inl (LSB) | tt | 0.0280 | 0.0430 | 0.0411 | 0.0328 |
| inl (LSB) | ss_cold | 0.0669 | 0.0574 | 0.0734 | 0.0718 |
| inl (LSB) | ff_hot | 0.0272 | 0.0460 | 0.0436 | 0.0311 |
| inl (LSB) | ss_cold_lowres | 0.0868 | 0.0829 | 0.0934 | 0.0911 |
| dnl (LSB) | tt | 0.0244 | 0.0395 | 0.0220 | 0.0316 |
| dnl (LSB) | ss_cold | 0.0635 | 0.0711 | 0.0553 | 0.0634 |
| dnl (LSB) | ff_hot | 0.0171 | 0.0238 | 0.0257 | 0.0157 |
| dnl (LSB) | ss_cold_lowres | 0.0916 | 0.1016 | 0.0835 | 0.0943 |
| idd_tc (uA) | ff_hot | 19.60 | 19.56 | 19.61 | 19.57 |
| prediction (LSB) | tt | 0.0082 | | 0.0082 | 0.0090 |
| prediction (LSB) | ss_cold | 0.0132 | | 0.0132 | 0.0143 |
| prediction (LSB) | ff_hot | 0.0096 | | 0.0096 | 0.0104 |
| prediction (LSB) | ss_cold_lowres | 0.0156 | | 0.0156 | 0.0170 |

No missing code appears in any run. The prediction row of the capacitance-only extraction is the predict bench's, and that of the RC extraction the project row prediction_rc. On the RC extraction after this work, the prediction with the drawn wiring agrees with the sweep within 0.009 LSB to 0.017 LSB, under the 0.02 LSB asked of it. At tt, a line fitted to the INL of the eight codes at the coarse taps fell by 0.019 LSB over the 64 codes before this work, the gain error of the VP and VN wiring. It rises by 0.006 LSB with the straps alone (a run at tt between the two, `signoff sim signoff/dac6_rc.toml dc --corner tt` with the straps and the string of commit 7bd9c59) and by 0.018 LSB compensated. The prediction's equations at tt, with the switch curves of `sickle-tap characterise` on the unit cells of the committed design, give the rise and the largest errors of the following table (`.venv/bin/python doc/dac6_wiring_trend.py` at commit 4b7c611).

| String | Rise at the coarse taps (LSB) | Largest \|INL\| (LSB) | Largest \|DNL\| (LSB) |
|---|---:|---:|---:|
| as the equations give it, no wiring | +0.0091 | 0.0198 | 0.0251 |
| as the equations give it, drawn wiring | +0.0006 | 0.0265 | 0.0361 |
| compensated, no wiring | +0.0215 | 0.0335 | 0.0220 |
| compensated, drawn wiring | +0.0129 | 0.0240 | 0.0278 |
| compensated, drawn wiring, Rx at its equation value | +0.0046 | 0.0198 | 0.0277 |
| compensated, drawn wiring, no wiring in the coarse units | +0.0084 | 0.0252 | 0.0266 |

The switches alone give a rise of 0.009 LSB. Taking the wiring above C8 out of Rx makes the top of the string exact and so removes the fall that had hidden that rise, and the first coarse unit, which carries 15 ohm of wiring against 25 ohm to 31 ohm for the others, adds 0.004 LSB. Leaving Rx at its equation value would cut the rise to 0.005 LSB only by a gain error of the same size as the switches' rise, so the compensation of Rx is kept. The mean DNL of the steps inside the segments at tt went from -0.0022 LSB before and -0.0018 LSB with the straps alone to -0.0004 LSB, so the compensation removed the droop of the fine steps. The largest INL on the RC extraction rose at ss_cold and ss_cold_lowres by 0.014 LSB and 0.008 LSB, because the bottom side's wiring now stands in series with the bottom switch, an offset of 8 Rw / (Ra + F) like the switch's own. The capacitance-only extraction, which holds none of the wiring, now reads r7 over-compensated: its INL rose by 0.013 LSB to 0.016 LSB at tt and ff_hot. Every row holds at every corner on both extractions.

### 6.5 Solve on the RC extraction

Magic's resistance extraction numbers and joins the pieces of the supply meshes differently from run to run, so the RC netlist of one commit differs between runs, and with it the path of gmin stepping. In the CI run of commit 71f9609 on 2 cores, code 0 at tt landed on a false branch after gmin stepping at a factor of 3, and the ramp that solved it took 14 min, so the RC stage took 856 s and the whole run 65.5 min. That netlist's code 0 solves in one op at factors of 2, 5 and 10. The dc bench therefore solves a false code once more by op at a factor of 2 before the ramp (Section 3), and the same deck on the same netlist then took 94 s on one core, with code 0 solved by the second op and every code within 3e-8 V of the ramp's sweep. The figures of Section 6.4 are unchanged by it.

## 7. Model in high impedance

With HIZ_N low, the model draws from OUT the current that the off output switch draws, as a function of V(X) and V(OUT) against VSS, where X is taken at VN plus the code's share of VP - VN. The characterise step records the output switch's two-sided off-current grid (37 by 37 points from 0 V to the supply) at 85 C and 125 C at every process of the specification, each at the highest supply of that process's corners, with ngspice's gmin at 1e-15 S (review row R31). `sickle-tap model` evaluates each grid on 10 by 10 points through the off switch of sickle_tap/dac6/predict.py, the same definition of the off currents as the prediction's, and writes asinh(I / 1 pA) into the model. The model reads that grid bilinearly and holds it at its edges. At the simulator's temperature the current goes geometrically from its 85 C value to its 125 C value, and beyond them on the same line, where both have the same sign; where the signs differ it goes linearly between them and is held at the nearer one outside. A conductance of 1 fS from OUT to VN keeps a dc path. tests/test_model.py holds the compiled model's current at 105 C, between grid points, within 0.1 % of this rule worked from the grids in Python.

The bench model_hiz (`benches/model.py hiz`) holds OUT of the extracted block and of the model at VN and at VP with HIZ_N low, at codes 0 and 63, with gmin at 1e-15 S in both, and prints the least and greatest signed ratio of the model's current into OUT to the block's. The rows model_hiz_low and model_hiz_high hold them within 0.5 to 2 at 85 C at every corner, so at each process. Two changes were needed before the model's current followed the block's where the output switch holds no voltage: the switch cells' schematics now carry their drawn diffusion areas and perimeters (review row R29), and the grids and the bench run at the lower gmin, because the extraction puts twelve devices, each with 1 pS across its junctions, on OUT where the schematic has two (R31).

`signoff run signoff/dac6.toml` on the tree of commit dd313ef, on six cores outside CI, gave the currents into OUT at 85 C in the following table (model table of the corner's own name).

| Corner | Code 0, OUT at VN | Code 63, OUT at VN | Code 0, OUT at VP | Code 63, OUT at VP | Least ratio | Greatest ratio |
|---|---:|---:|---:|---:|---:|---:|
| tt | -2.062 pA, model -1.961 pA | -155.1 pA, model -155.1 pA | 157.4 pA, model 157.7 pA | 1.766 pA, model 1.656 pA | 0.938 | 1.002 |
| ss_cold | -0.904 pA, model -0.865 pA | -41.02 pA, model -44.84 pA | 42.47 pA, model 46.43 pA | 1.699 pA, model 1.643 pA | 0.957 | 1.093 |
| ff_hot | -6.873 pA, model -6.537 pA | -567.0 pA, model -523.1 pA | 572.0 pA, model 527.5 pA | 1.897 pA, model 1.679 pA | 0.885 | 0.951 |
| ss_cold_lowres | -0.914 pA, model -0.865 pA | -41.01 pA, model -44.84 pA | 42.40 pA, model 46.40 pA | 1.699 pA, model 1.643 pA | 0.947 | 1.094 |

The same run gave the transfer and output-resistance figures of the model bench in the following table. The transfer difference equals the predict bench's figure at each corner, because the model's table is the prediction.

| Corner | Largest transfer difference | Output resistance, block and model, code 0 | At the table's peak | Code 63 | Largest difference |
|---|---:|---:|---:|---:|---:|
| tt | 0.0082 LSB (code 32) | 237.9 ohm, 238.2 ohm | code 36: 72.68 kohm, 72.98 kohm | 5.582 kohm, 5.363 kohm | 3.9 % |
| ss_cold | 0.0132 LSB (code 32) | 235.2 ohm, 234.9 ohm | code 37: 99.38 kohm, 95.16 kohm | 6.626 kohm, 6.660 kohm | 4.2 % |
| ff_hot | 0.0118 LSB (code 31) | 287.8 ohm, 288.6 ohm | code 36: 61.26 kohm, 61.48 kohm | 4.686 kohm, 4.889 kohm | 4.4 % |
| ss_cold_lowres | 0.0156 LSB (code 32) | 235.2 ohm, 234.9 ohm | code 38: 80.92 kohm, 76.15 kohm | 4.974 kohm, 5.410 kohm | 8.8 % |

The output resistance at code 63 at ss_cold_lowres comes nearest the 10 % of model_rout: the table reads 8.8 % high there, and the cause was not studied.

The fault off_current_model plants a deliberate test bug that makes every off switch of sickle_tap/dac6/predict.py draw nothing, writes the model again from the characterise step and compiles it, and must fail model_hiz_low. The fault off_current, which drops the off currents from the prediction alone, stays uncaught: the off-current term is at most 0.0175 LSB (ff_hot, code 56) in the run above, against the 0.1 LSB of the prediction row, and 0.0001 LSB at the other corners. signoff/pending lists it.

