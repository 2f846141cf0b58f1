# sickle-tap

sickle-tap sizes, generates and signs off the trim divider of a SKY130 brown-out detector. The divider is a tapped resistor string across the supply, and a trim code selects the tap that the comparator sees. The tool derives the divider from equations, refines it with optuna over batch ngspice runs, writes the schematic netlists and the Magic layout of every cell, and hands the result to `signoff run`.

The first block is DAC6, a 6-bit two-stage resistor-string DAC with a compensated fine string and bulk-switched transmission gates. Its specification is signoff/dac6.limits.toml, an exact copy of the locked table, which the tool and the sign-off both read.

## 1. Use

The main job builds every netlist and layout of DAC6 from the committed design file and signs it off.

    make signoff

It builds and signs off the BOD comparator the same way. The tests are run as follows.

    make test

Both commands create the virtual environment in .venv and install the package and its Python packages (numpy, scipy, optuna, Jinja2, spicelib, tqdm, matplotlib, pytest and pytest-xdist from PyPI) before they start. All of these are served under their own names, so no substitute is used. spicelib runs every batch ngspice run of the tool, optuna drives the refine step, tqdm shows its progress, and matplotlib draws the datasheet's plots and those of the studies under doc/. The tests run in two pytest-xdist workers.

## 2. Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs and does not write. For DAC6 it runs three times: `signoff run signoff/dac6.toml` holds every row of the specification table on signoff's default extraction, which holds capacitance only, and `signoff run signoff/dac6_rc.toml` holds the dc rows again (the locked signoff/dac6_rc.limits.toml) on an extraction with wire resistance, with a project row on the tool's prediction of the same sweep. `signoff run signoff/dac6_crossings.toml` holds the dc rows with VP at the specification's 1.8 V at the crossings that the table has no corner for (VDD at 1.62 V: fast and hot with the resistors typical and high, slow and cold with them typical, and typical). Only a last line of SIGNOFF PASS from all three means that DAC6 is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending with its reason, and the block is not signed off while that list holds a row. `signoff run signoff/bod.toml` holds the BOD comparator's rows of the locked signoff/bod.limits.toml on the extracted bod_cmp, and lists the detector's rows in signoff/pending until the detector is built.

## 3. Tools

The following tools must be on the machine. A missing one stops `make` with a line that names it.

| Tool | Used for |
|---|---|
| Magic | layout from the generated Tcl, GDS, extraction |
| netgen | LVS, through `signoff` |
| ngspice | characterisation, tests and benches |
| xschem | schematic symbols |
| OpenVAF | the Verilog-A model |
| signoff | drc, lvs, pex, the specification rows and the faults |

The kit is sky130A under $PDK_ROOT.

## 4. Steps

The steps of the flow are subcommands of `sickle-tap`, as given in the following table. The modules of DAC6 (its equations, sizing, refine, settling, prediction, wiring, floor plan, model, linearity, characterise step, datasheet, build, thesis and cells) and its Jinja2 templates are in sickle_tap/dac6/, and sickle_tap/ keeps what every block uses: the kit (kit.py), the runner (runner.py), the specification reader (spec.py), the post-script helper (post.py), the templates' environment (templates.py, where a template is named by its block, such as dac6/tran.sp.j2) and the command line (cli.py).

| Step | Command | Module under sickle_tap/ | Writes |
|---|---|---|---|
| Characterise | `sickle-tap characterise` | dac6/characterise.py | switch curves per corner, the two-sided off-current grids of every switch at each corner and of the output switch at 85 C and 125 C at every process, build/characterise/switches.json |
| Size | `sickle-tap size` | dac6/size.py | designs/dac6/design.toml, with the share of every row's limit that sizing estimates printed; with `--stretch ROW --output FILE` a variant sized against the table with that stretch row binding, written to FILE even where it misses its allowances, as the record of an attempt (its own search settings: `--coarse-width`, `--k-from`, `--leak-allowance-ua`) |
| Refine | `sickle-tap refine --trials N --seed S --workers W` | dac6/refine.py | designs/dac6/design.toml with a [refine] table, and designs/dac6/refine_trials.csv, one line a trial |
| Compensate | `sickle-tap compensate` | dac6/size.py | designs/dac6/design.toml with the floor plan's drawn wiring taken out of r, r7 and Rx (the size and refine steps do this themselves before they write) |
| Estimate | `sickle-tap estimate` | dac6/size.py | nothing; prints the settling estimate of the design as it stands at each corner |
| Build | `sickle-tap build` | dac6/build.py, dac6/cells/, dac6/symbol.py | cells/*.spice, benches/switch.sp, benches/tran.sp, build/tcl, build/gds, build/views/dac6.sym, build/views/dac6.lef |
| Views | `make views` | dac6/build.py | views/dac6.sym (xschem symbol) and views/dac6.lef (LEF abstract), copied from build/views |
| Linearity | `sickle-tap linearity SWEEP --corner NAME` | dac6/linearity.py | nothing; prints INL and DNL per code of one dc bench run and names the codes outside a limit |
| Model | `make model` (`sickle-tap model` after the characterise step) | dac6/model.py | views/dac6.va, the Verilog-A model with a table of the predicted transfer for each corner, chosen by its parameter corner (0 tt, 1 ss_cold, 2 ff_hot, 3 ss_cold_lowres, as its header lists), and the output switch's off current with HIZ_N low; `sickle-tap build` checks that every table is whole and compiles it to build/views/dac6.osdi with OpenVAF |
| Datasheet | `sickle-tap datasheet RUN --label TEXT --pictures TEXT` | dac6/datasheet.py | doc/dac6_datasheet.md and its plots in doc/datasheet, from the folder of a signoff run (RUN, such as build/signoff/dac6), naming the run and the commit of the study and layout pictures; with `--rc RC_RUN --rc-label TEXT` it adds the dc rows of a run of signoff/dac6_rc.toml, and with `--crossings CROSSINGS_RUN --crossings-label TEXT` the rows of a run of signoff/dac6_crossings.toml |
| Thesis | `sickle-tap thesis` | dac6/thesis.py | nothing; prints the thesis's DAC6 case by its printed equations and by the derived expression, code by code |

The design file, the cell netlists, the switch bench and the tran bench are generated and committed. After a change of the equations, `make size build` regenerates them. Sizing scales the characterised curves of the unit switch cells to the widths that it chooses, so `make size` is repeated until the design file no longer changes.

Sizing searches K, the fine string's width, the number of unit cells of each bottom and top switch at its own tap, and the widths of the fine and output switches together. It judges each candidate by the estimate of every binding row (mismatch, settling, area and output leakage, "DAC6 settling and output leakage", Section 2), within a fixed count of candidates, and prints its progress. It writes the candidate whose largest share of its allowance is least, and writes nothing where that share is over 1. A run takes about 4 minutes on one core.

The refine step starts from the design file as it stands and runs exactly N trials of optuna's TPE sampler with the given seed, the design itself being the first. Each trial varies Ra (95 % to 140 % of the design's), K, the fine string's width, the unit count of every bottom and top switch and the widths of the fine and output switches, within the ranges stated at the head of sickle_tap/dac6/refine.py. It writes the trial's schematic netlists with the build step's templates and runs, at every corner of the specification table, the dc bench's deck and a tran deck of the four slowest codes of the settling estimate, at most W ngspice runs at once, each worker in its own folder under build/refine. The tran deck adds the sizing estimate's wiring (40 fF on every routed net of the top cell, 8.3 fF on OUT), which the schematic lacks. Mismatch is the dc figure plus 5 sigma from the equations, the area is the box estimate, and the leakage is the characterised output switch at ff and 85 C. A trial scores the smallest margin, as a share of the limit, over the binding rows of the table; the stretch rows break ties only between trials that meet every binding row. A trial that breaks a sizing rule (output leakage, the capacitance of OUT, the Rb budget), or whose run fails, times out or leaves a figure missing or unreadable, scores minus infinity with its reason, and the search goes on. The prediction and model rows compare the tool with the extracted block and are not scored. The rows at VP 1.8 V (those named _vp18) are not scored either, because both decks hold VP at VDD; signoff holds them on the extracted block, and the sizing step reports them as not estimated. The best trial is written to the design file with a [refine] table, [first_cut] is kept, and nothing is written where no trial meets every binding row. `make refine` runs 40 trials with seed 1 after the characterise step, and doc/dac6_refine.md records the run behind the committed design.

Every ngspice run of the tool, from the characterise step, the refine step, the predict and model benches and the study scripts in benches/, goes through one runner (sickle_tap/runner.py) built on spicelib's ngspice simulator and run queue. The signoff benches keep their own decks.

The floor plan also gives the wire resistance of the string path (sickle_tap/dac6/wiring.py). Each net from VP through the units to VN, the coarse tap wires, FB, FT and the joins of the fine string is drawn as a resistor network of its met1 and met2 pieces, vias and contacts, with the sheet and contact resistances of the kit's Magic technology file and a head resistance of the xhigh_po units measured once by Magic. VP and VN reach the ends of the coarse string through straps of under 5 ohm. The sizing and refine steps take the mean drawn wiring of each fine step out of r0 to r6, that of the coarse tap wires, FB and FT out of r7 and that above C8 out of Rx, and record the amounts in [string] of the design file. The string figures that the sizing step records under [first_cut] are those of the compensated string with its drawn wiring. The prediction carries the drawn wiring wherever the netlist that it is compared with holds wire resistors, and none on the capacitance-only extraction, where r7 then over-compensates by the wiring. The refine step runs its trials on the schematic, which holds no wire resistance, with the string as the equations give it, and compensates only the design that it writes.

The block's own top cell, dac6, holds the resistor array, the switch row in one deep n-well, the two decoders and the HIZ_N driver, all generated from the design file. The dc bench (benches/dc.sp, hand-written) solves each of the 64 codes from gmin stepping with gmin divided by 30 at a step, solves a code that lands on a false solution again with gentler gmin stepping (3, then 2), then by a tran that ramps the code from the last code solved and then by source stepping, and its post script, benches/dc.py, prints the INL, DNL, missing-code and supply-current figures. A table that still holds a false solution is refused with the code named, and no figure is printed. benches/dc_draw.py counts the retries and refusals of a mismatch draw of `signoff sim` outside CI, doc/dc_deck_benchmark.py times two dc decks in turn on the same run folders with their Newton iterations, and doc/dc_gmin_factors.py counts the iterations and false codes of the first try at several gmin factors. A sweep written by that bench, such as build/signoff/dac6/spec/dc/tt/dc.txt, can be read code by code with `sickle-tap linearity`.

The tran bench (benches/tran.sp) enters each code from the farther of codes 0 and 63 into 1 pF, and its post script, benches/tran.py, prints the settling figures through sickle_tap/dac6/settling.py. The leak bench (benches/leak.sp, hand-written) holds OUT at either rail with the output switch off. Three studies run outside CI after a signoff run or sim: benches/tran_step_check.py repeats the slowest code at a tenth of the time step, signoff/crossings.toml adds three corners for `signoff sim`, and doc/settling_attempts.py, with curves from doc/lvt_curves.py, evaluated the settling estimate of variants of the first block's string and switches (settling_attempts.py reads the design file of commit 722006c).

The model bench (benches/model.py) runs at every corner: it compares the model's table of that corner with the dc sweep of the extracted block (the specification's model row at tt, the project row model_corners at the other three) and the output resistance of both at codes 0, the table's peak and 63 by a current step into OUT (model_rout, within 10 %). The bench model_hiz (`benches/model.py hiz`) holds OUT of block and model at either rail with HIZ_N low at codes 0 and 63, at 85 C, and the rows model_hiz_low and model_hiz_high hold the signed ratio of the model's current to the block's between 0.5 and 2 at each point.

The 10 uA variant of "DAC6 at 10 uA" (doc/dac6_stretch.md) is built by `sickle-tap build --design designs/dac6_10ua/design.toml --cells designs/dac6_10ua/cells --build build/dac6_10ua --benches designs/dac6_10ua/benches` and run by `signoff sim signoff/dac6_10ua.toml BENCH`, outside CI.

The predict bench (benches/predict.py, a command bench) runs the dc sweep of the extracted block at each corner beside the tool's prediction, with the switch cells characterised at that corner and the off current of every off switch taken into account, and prints error_lsb. In signoff/dac6_rc.toml the dc bench's post script is benches/dc_rc.py, which prints the dc figures and, as prediction_lsb, the same comparison on the sweep of the RC extraction. signoff/dac6_rc_settle.toml runs the tran bench on the RC extraction for a study outside CI. The derivation behind the prediction, the thesis comparison and the loading-window study (doc/loading_window.py) are in "DAC6 equations". benches/predict_op_check.py repeats one code of the bench's sweep as a plain operating point, outside CI.

## 5. BOD comparator

The comparator bod_cmp of "BOD comparator" has steps of its own, as given in the following table. Its modules and templates are in sickle_tap/bod/, and it shares the kit, the runner, the specification reader and the Magic runs with DAC6.

| Step | Command | Writes |
|---|---|---|
| Characterise | `sickle-tap bod characterise` (`make bod-characterise`) | V_gs against current, the slope factor n and the gate capacitance of the pair's nfet, the LVT loads and the mirror at every corner, and the Pelgrom coefficients of a fixed-seed mismatch run at tt, in build/bod/characterise.json |
| Size | `sickle-tap bod size` (`make bod-size`) | designs/bod/design.toml, with the share of every row's limit that sizing estimates printed; nothing where a row or rule is missed by its own estimate. A run takes about 15 min on one core |
| Build | `sickle-tap bod build` (`make bod-build`) | cells/bod_cmp.spice, build/tcl/bod_cmp.tcl and build/gds/bod_cmp.gds |

The cmp bench (benches/cmp.sp, hand-written) sweeps INP from 60 mV under VREF to 60 mV over it and back by dc sweeps, and its post script, benches/cmp.py, prints offset_mv, hys_mv, idd_ua and idd_tc_ua through sickle_tap/bod/measure.py, which refuses a sweep that does not switch exactly once from the state it starts in.
