# DAC6 top level

## 1. Design

The dac6 cell assembles the resistor array, the switch cells, the two 1-of-8 decoders and the HIZ_N driver. Every part and every wire of it is written by `sickle-tap build` from designs/dac6/design.toml, so a change of size rebuilds the whole layout. The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VP, VN | supply | Top and bottom of the coarse string |
| VDD, VSS | supply | Decoders, driver, well ties, array guard ring (VSS) |
| D5 to D0 | input | Code, D5 is the MSB |
| HIZ_N | input | Output switch on while high |
| OUT | output | Tap voltage |

Segment m closes its bottom switch XBm (Cm to FB) and its top switch XTm (Cm+1 to FT) from coarse decoder output CYm, and fine switch XFk joins Fk to X from fine decoder output FYk. The output switch XO joins X to OUT, and the driver XI (one inverter on the decoders' rows) gives HIZ_NB.

Each bottom and top switch has its own width, a whole number of unit cells that the design file gives for its tap ([switch.bot] and [switch.top], per_tap). A switch of n units is drawn as one cell, dac6_sw_bot_xn or dac6_sw_top_xn, with every finger of the unit repeated n times. Where that cell would be wider than 13.5 um, the switch is split into several cells of nearly equal counts, named XTm_0, XTm_1 and so on, because every diffusion of a cell must lie within 15 um of the taps at its sides (latch-up rules LU.2.1 and LU.3). The committed design, refined at commit 989bbe9 ("DAC6 refine"), has the unit counts listed in the following table.

| Tap switch | Segment 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| Bottom (at Cm) | 1 | 2 | 1 | 2 | 1 | 12 | 3 | 2 |
| Top (at Cm+1) | 2 | 1 | 2 | 2 | 20 (7 + 7 + 6) | 3 | 1 | 2 |

## 2. Floor plan

The parts are stacked from the bottom edge as given in the following table. The figures are those of the committed design file of commit 989bbe9, from the floor plan of sickle_tap/cells/top.py.

| Part | Height (um) | Contents |
|---|---:|---|
| Decoders and driver | 6.55 | coarse decoder at x = 2.8 um, fine decoder and driver from x = 126.78 um |
| Lower channel | 7.62 | 16 met1 tracks, the select lines to EN and ENB |
| Switch row | 25.76 | XB0 to XB7, XT0 to XT7 (XT4 in three cells), XF0 to XF7 and XO from x = 1.5 um, in one deep n-well |
| Upper channel | 6.24 | 13 met1 tracks, the taps to the switch A columns |
| Resistor array | 61.50 | 25 columns, 106.13 um wide |

The box is 182.77 um by 107.67 um, 19,679 um2 by the floor plan and 19,715 um2 as signoff measures the GDS (`signoff run` at commit 989bbe9), 79 % of the area row. The switch row sets the width. Sizing's estimate, which gives each channel a track count from its nets rather than routing it, is 19,427 um2. The first cut, at commit 3b7d703, was 178.79 um by 99.94 um and 17,903 um2.

Abutted switch cells of one group share their B rail, and the cells of a split switch are placed side by side. A gap of 1 um after each group cuts B, and there a met1 riser takes FB, FT, X or OUT up from the B rail. The deep n-well, the n-well ring and the VDD and VSS rails are painted across the three gaps inside the row, so every switch cell sits in one deep n-well split by n-well strips. Each channel is routed with horizontal met1 tracks and vertical met2 drops by the constrained left-edge rule, and the row and the fine decoder are shifted in 50 nm steps to the placement with the fewest tracks. VSS is joined by a met2 strap on the left edge and VDD by one on the right. The decoders' rails are carried across the gap between them in met1, and each decoder keeps its own n-well and taps.

The built layout is shown below (doc/dac6_layout_plot.py on build/gds/dac6.gds).

![dac6 layout](dac6_layout.png)

## 3. DC bench

benches/dc.sp holds VP and VDD at the corner's supply from separate sources, drives D5 to D0 from behavioural bit sources of one code source, and leaves OUT unloaded. Each of the 64 codes is solved by op from gmin stepping in one ngspice run.

The xhigh_po body expression has a pole some volts across a unit, and the solver can settle beyond it on a false solution, with the string taps volts outside the rails and about 160 mA flowing back into VP. A solution with OUT more than 50 mV outside VN to VP, more than 1 mA from VP or VDD, or any current flowing back into VP is not a state of this block, so that code is solved again by the methods given in the following table, in order, and the log names each retry.

| Order | Method | Why |
|---:|---|---|
| 1 | op from dynamic gmin stepping, gmin divided by 3 at a step (ngspice's gminfactor, default 10) | Solves nearly every code at the cost of the earlier bench. With the default factor, 40 of 100 samples at ss_cold had a false code and two runs were voided by an overflow inside op (Section 4). |
| 2 | tran from the op of the last code that op solved (code 1 for code 0), with the code ramped to the false one at one code per us, held for 20 us in Gear integration with trtol = 1, and its last point taken | Each time step starts from the one before it, so the ramp stays on the physical branch. Between whole codes each bit moves linearly from its value at one code to its value at the next, and at a whole code every bit is exactly 0 or VDD. A dc sweep of the code would start by plain Newton (Section 4). |
| 3 | op from source stepping | The only retry of the earlier bench, kept last because in the review draw it found the same false solution or overflowed the body expression |

A code that all three leave false is written as it stands. The post script benches/dc.py reads the bench's table through the sweep reader of sickle_tap/linearity.py, which refuses a table holding such a code, names the code with its OUT voltage and supply currents, and prints no figure. The predict bench and `sickle-tap linearity` read the table through the same reader. From a table that passes, the post script prints inl_lsb, dnl_lsb, missing_codes, idd_ua and idd_tc_ua. The last divides the VP current, and not the VDD current, by the model card's body factor at the corner's temperature and sheet resistance. The reasons are review rows R7, R8 and R16 of doc/design_review.rst, and the figures of run R-DC are in its Section 3.

The ramp of commit 2d6da65 was compared with op at tt without mismatch, in a copy of the deck that marks every odd code false after op, so that each odd code was ramped from the even code below it. The 32 ramped codes lie within 6.7e-5 LSB of the op solutions of the unchanged deck. At samples 612250111 and 612250144 of the draw in Section 4, the ramped codes lie within 3.6e-8 LSB and 1.9e-4 LSB of the dc sweep of commit 8e45d55 at the same codes.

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

views/dac6.va is the Verilog-A model, written by `sickle-tap model` from the prediction of "DAC6 equations", Section 8, at tt. The command characterises the switch cells at tt and takes, for each code, OUT as a share of VP - VN, the output resistance (the string's at the selected tap plus the fine and output switches at the tap's voltage) and the string's conductance from VP. The model reads the code from the bits against half of VDD. With HIZ_N high, OUT is the share of VP - VN behind the output resistance, and with HIZ_N low, OUT draws 1 fS times its voltage, far below the block's own leakage. `sickle-tap build` compiles the model with OpenVAF into build/views/dac6.osdi.

The model bench (benches/model.py, a command bench at tt) runs the dc bench on the extracted block and the compiled model at the same 64 codes, and prints error_lsb, the largest per-code difference of OUT in LSB, against the 0.1 LSB of the specification's model row. It also holds OUT of both at either rail with HIZ_N low at codes 0 and 63 and prints the largest current into OUT of each as a note. `signoff sim signoff/dac6.toml model -j 1` on the tree of commit 4eeb7b2 gave the figures in the following table.

| Figure | Block | Model |
|---|---:|---:|
| Largest per-code difference | 0.0078 LSB at code 28 | |
| Current into OUT, HIZ_N low | 7.5 pA | 0.0018 pA |
