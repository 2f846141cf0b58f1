.. ------------------------------------------------------------------
.. design_review.rst   findings on DAC6 and what covers them
.. ------------------------------------------------------------------

========================
DAC6 design review table
========================

1. Sources
==========

The first nine findings come from the document "DAC6 plan design review", Section 1, which was written before any design work from short ngspice probes on the kit models. Findings S1 and S2 come from the second review of the plan, filed as an issue, in which nothing was simulated. Findings R1 to R6 were found while the central cells were designed, R7 to R9 while the dac6 top level was assembled, R10 to R12 while the settling and leakage rows were measured, R13 to R15 while the prediction was built, R16 from a mismatch draw of the dc bench run outside CI, R17 from the DRC and LVS of the resized block, R18 and R19 from its tran bench, R20 to R23 while the refine step was built and run, R24 to R28 while the wire resistance was built and run in CI, and R29 to R31 while the model at every corner was built, each by the run or test that the row names. Findings T1 to T5 come from the review of the revised settling design, "DAC6 plan design review", Section 4, which worked from the sizing step's estimate. Findings W1 to W5 come from the review of the wire-resistance, model and budget revision, "DAC6 plan design review", Section 6, and B1 to B4 from the review of the BOD comparator plan, Section 7 of the same document. Each row gives the failing case as it was reported, the fix taken in the design or the tool, and the test or run that covers it now. Where that test or run does not exist yet, the row says so and the item stands in signoff/pending.

2. Findings
===========

The findings, their fixes and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 6 24 30

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The output switch leaks past the leakage row in high impedance.
     - W = 4 um, L = 0.15 um pfet, OUT at VP, code 0, 85 C: 12 nA at tt and 147 nA at ff against 10 nA.
     - high
     - Output pfet at L = 0.35 um (design file rule, refused below). Sizing refuses an output switch above 5 nA at ff and 85 C. Characterise records off current at 85 C and 125 C.
     - tests/test_design.py (L just under 0.35 um refused), tests/test_size.py (4.99 nA passes, 5.01 nA refused), tests/test_characterise.py (one-device probe, L = 0.15 um case over budget), the project rows sw_out_leak_b0 and sw_out_leak_bvdd of signoff/dac6.toml (switch bench on the extracted cell, 5 nA at 85 C at every corner), doc/switch_cells.md. The leakage row on the extracted resized block gives at most 0.71 nA at ff_hot and 85 C against 10 nA (run R-TRAN).
   * - 2
     - Off switches leak into the taps at ff_hot.
     - The off top switch at C8 leaks 1.3 uA to 1.7 uA into FT at 125 C. INL reaches 0.48 to 0.67 LSB.
     - high
     - All eight top switches (cell dac6_sw_top), output switch, fine switches, body ties and logic pfets at L = 0.35 um. The nodal solver of the divider takes a current into any tap. See also R2.
     - tests/test_divider.py (an injected current moves its tap). The inl and dnl rows at ff_hot on the extracted block give 0.039 LSB and 0.026 LSB (run R-DC below). The predict bench injects the off current of every off switch from a grid over both of its sides; on the resized block the term is 0.011 LSB at ff_hot, code 56, and the prediction agrees with the extracted block within 0.011 LSB there ("DAC6 equations", Section 8). Its fault entry, off_current, is not caught by the 0.1 LSB row (R14).
   * - 3
     - The current budget misses leakage.
     - Decoders with L = 0.15 um pfets draw 2 x 2.06 uA at ff_hot, 28.2 uA in all against 25 uA.
     - high
     - Logic and body-tie pfets at L = 0.35 um. Ra is sized for 25 uA less a 1 uA leakage allowance at the card's resistance.
     - tests/test_size.py (minimum Ra against the hand figure of 1.98 V / (8 x 24 uA x 0.85 x 0.795)). The idd and idd_tc rows on the extracted block, with both decoders and the HIZ_N driver, give 18.29 uA and 23.01 uA at ff_hot against 25 uA (run R-DC).
   * - 4
     - ngspice drops the xhigh_po body temperature coefficient.
     - One 5.73 um x 45.8 um unit reads 16.18 kohm at -40 C, 27 C and 125 C alike.
     - high
     - Ra is sized with the card's tc1 and tc2 read from the kit's model card. The idd_tc and settling_tc rows carry the card factor.
     - tests/test_kit.py (card factor against an ngspice run of a plain resistor with the card's tc1 and tc2 at 125 C, within 1 %), tests/test_linearity.py (factor 0.795 at ff_hot by hand). The idd_tc row gives 23.01 uA at ff_hot, where the simulated idd is 18.29 uA (run R-DC). The settling_tc row applies the same factor to the tran bench's figure: 1495 ns at ss_cold against 1265 ns as simulated (run R-TRAN).
   * - 5
     - An opened drain on one device of a fine switch is not caught at tt.
     - With the nfet drain of fine switch 4 open, INL is 0.31 LSB at tt.
     - medium
     - The fault opens both drains of fine switch 4. The single-device open is kept as a listed case.
     - Fault entry fine4_open of signoff/dac6.toml (tests/faults/fine4_open.patch leaves out the via that joins the A column, and so both drains, of fine switch 4 to tap F4). It fails spec:inl at all four corners with 28 LSB to 52 LSB, and `sickle-tap linearity` on its tt run names INL outside the limit at exactly codes 4, 12, 20, 28, 36, 44, 52 and 60 (OUT floats near 0.898 V there). The single-device open was run once by benches/fine4_nfet_open.py on the extracted netlists of run R-DC, with the main nfet's drain of XF4 moved off F4. It is caught at every corner, because the remaining pfet cannot pass taps near VN: INL at code 4 is +8.60 LSB at tt, +17.61 LSB at ss_cold and ss_cold_lowres, and -1.07 LSB at ff_hot. Codes 36 to 60 stay within 0.05 LSB at every corner. This is a listed case and gates nothing.
   * - 6
     - The optimiser trades a binding row for a stretch row.
     - Maximising the smallest margin over all rows raises Ra until settling fails at ss_cold.
     - medium
     - The refine step (sickle_tap/dac6/refine.py) scores a trial by its smallest margin over the binding rows of the table, each as a share of its limit, to 0.001 of a limit. The stretch rows break ties only between trials that meet every binding row. A trial whose run fails, times out, or leaves a figure missing or unreadable scores minus infinity with its reason, and the search goes on.
     - tests/test_refine.py: a binding margin against a stretch margin in both orders, unequal smallest margins in both orders, a tie broken by a stretch row only where every binding row is met, a trial with a missing figure that loses to a trial that misses its rows, a garbled line of a dc sweep that fails its trial, and a failed run that scores minus infinity while the search runs on. The full refine of "DAC6 refine", Section 2.
   * - 7
     - The worst switch-to-string crossing was not a corner.
     - At ss, -40 C, 1.62 V and low resistance a W = 6.4 um switch reaches 0.283 LSB DNL.
     - medium
     - The specification table holds ss_cold_lowres. Sizing reads every corner from the table and holds the bottom and top switch within 3 kohm at every one.
     - tests/test_spec.py (the corner list equals the table's), tests/test_size.py (a switch over 3 kohm at one corner is widened, a peak between taps is seen), the project row sw_rb of signoff/dac6.toml (extracted bottom switch within 3 kohm at every corner), doc/switch_cells.md. The dnl row needs the dc bench (pending).
   * - 8
     - The CI time budget did not close.
     - About 250 ngspice starts at 5 s to 13 s each, and an op loop that failed to converge at 19 of 64 codes.
     - medium
     - One ngspice run per corner or sample, two ngspice runs at a time, stage times printed by CI. The dc bench solves its 64 codes in one run, but by one op per code from gmin stepping rather than one .dc sweep (see R7).
     - .ci/run prints the time of each stage, and doc/ci_budget.md records them.
   * - 9
     - Separate deep n-wells make the block larger than the area row.
     - 25 self-contained switch cells pitch at 10.4 um to 11.7 um, a box near 29,000 um2.
     - medium
     - The switch cells are drawn so that a row shares one deep n-well, with the pfet n-wells 4.5 um away.
     - The area row on the dac6 layout: 22,251 um2 against 25,000 um2, drc, lvs and pex clean, with the 25 switch cells in one deep n-well joined across the three gaps between groups (run R-DC). tests/test_top.py holds sizing's box estimate (22,302 um2) within 10 % of the floor plan and the floor plan within 1 um of the box that Magic reads from the built cell. The plan's 15 % margin is not kept (R9).
   * - S1
     - Mismatch is sampled only at tt, so corner error and mismatch are never added.
     - A design with 0.30 LSB nominal INL at ss_cold_lowres and sigma 0.08 LSB passes every row and still fails real parts.
     - medium
     - Sizing adds 5 sigma of mismatch, from each resistor's own area, to each corner's own nominal INL and DNL, keeps only candidates whose sums are within 80 % of the mismatch rows at every corner, and refuses a design where none is.
     - tests/test_size.py (the recorded share equals the worst corner's nominal error plus 5 sigma over its row, and a sigma aim that no candidate holds is refused). The project rows dnl_mc_lowres and inl_mc_lowres of signoff/dac6.toml run 30 samples at ss_cold_lowres in CI. `signoff sim signoff/dac6.toml dc --samples 30 -j 6` on the tree of commit b67c097 gave 0.150 LSB DNL and 0.192 LSB INL there, both at sample 2, against sizing's 5-sigma figures of 0.156 LSB and 0.254 LSB. ss_cold and ff_hot are sampled only outside CI (pending row plan:mc_corners).
   * - S2
     - The supply current figures can leave out the VDD current.
     - 19.5 uA from VP and 0.9 uA from VDD at ff_hot print 24.4 uA by the card, where the block draws 25.3 uA.
     - medium
     - The dc bench will print idd_ua = I(VP) + I(VDD) and idd_tc_ua = I(VP) / card factor + I(VDD) for each code, and take the largest. Sizing already keeps the leakage allowance outside the card factor.
     - benches/dc.py through sickle_tap/dac6/linearity.py, with tests/test_linearity.py (19.5 uA from VP and 0.9 uA from VDD give 20.4 uA and 19.5 / 0.795 + 0.9 = 25.275 uA; worst code picked in both orders). The idd and idd_tc rows are measured on the extracted block (run R-DC).
   * - R1
     - The off-state body ties forward-bias into the wells they tie.
     - XTNS (VSS) and XTPD (VDD) drawn inside the switched p-well and n-well: with the switch on and A above 0.6 V, 23.6 uA at tt and 89.2 uA at ff_hot enter A without reaching B (switch bench, commit bbe33b8).
     - high
     - XTNS in the substrate with its body at VSS, XTPD in an n-well band at VDD beside the ring (commit 30d7a46). The characterise step refuses a cell whose A and B currents differ by more than 1 %.
     - tests/test_switch.py (tie placement and bodies), tests/test_characterise.py (100 kohm leak refused), doc/switch_cells.md Section 5 (at most 8.3e-5 uA after the fix).
   * - R2
     - The top switches at C1 to C7 leak into the taps in segment 7.
     - With the bottom cell (pfet L = 0.15 um) as top switch, FT near VP puts every off top pfet's source near VDD: 0.15 LSB INL at ff and 85 C and 0.71 LSB at 125 C by the characterised curves in the divider equations.
     - high
     - A top switch cell, dac6_sw_top, with its pfet at L = 0.35 um serves all eight top switches; sizing widens it until the corners fit (commit 712779e).
     - tests/test_design.py (top pfet under 0.35 um refused), tests/test_size.py (top switch widened). The INL and DNL rows at ff_hot need the dc bench (pending).
   * - R3
     - The bottom switches keep L = 0.15 um and leak with FB near C7.
     - An off bottom switch with A at C7 and B at VSS draws 58.9 nA at ff and 125 C. Taken in every off bottom switch of every segment, the divider equations give 0.14 LSB INL and 0.15 LSB DNL, an upper bound.
     - medium
     - None. The dc bench on the extracted block at ff_hot, where the bottom switches leak most, gives 0.031 LSB INL and 0.039 LSB DNL, inside the bound and the limits. At the crossing of fast transistors at 125 C with a 1.62 V supply it gives 0.053 LSB INL and 0.060 LSB DNL.
     - Closed by run R-DC (inl and dnl rows at ff_hot) and the crossing runs of "DAC6 settling and output leakage", Section 6. doc/switch_cells.md Section 4 has the bound.
   * - R4
     - The fine and output switches are slow near mid-rail at ss_cold.
     - Extracted fine switch 100 kohm and output switch 65.6 kohm at 1.0 V, ss_cold, against the 18 kohm that the plan's settling estimate took for a W = 4 um switch.
     - medium
     - Not fixed. The tran bench on the extracted block settles in 1265 ns at ss_cold (code 43), 1495 ns with the card, against the 1000 ns rows. Sizing now estimates settling and widens these two switches, and no width up to eight times the drawn one brings the estimate within 80 % of the rows (best 1438 ns with the card at ss_cold). With K = 15, a 2.85 um resistor and low-Vt nfets the estimate still takes 94 % of the rows.
     - Still open, measured by the tran bench (run R-TRAN). Pending rows dac6:spec:settling and dac6:spec:settling_tc; the attempts are in "DAC6 settling and output leakage", Section 7.
   * - R5
     - A 0.1 V sweep under-reads the mid-rail peak.
     - Bottom switch at ss_cold: 2.24 kohm at 1.0 V in 0.1 V steps, 2.78 kohm at 0.96 V in 10 mV steps.
     - medium
     - The characterise step sweeps in 10 mV steps, and sizing takes the largest sample between the taps as well as the taps.
     - tests/test_characterise.py (sweep points), tests/test_size.py (a peak between taps is seen, one past the last tap is not).
   * - R6
     - A rebuild painted over the previous layout.
     - Magic's load read the .mag left by an earlier build; after a resize the decoder failed drc and lvs with every output shorted.
     - high
     - The build step empties each cell's Magic folder before it runs.
     - tests/test_build.py (a build over one of other sizes equals a fresh build).
   * - R7
     - The dc sweep of the block settles on false solutions.
     - One .dc sweep of the code on the extracted block at tt gave 19 of 64 codes with OUT at -1.85 V or 3.80 V and 0.1 A to 0.16 A through VP. At those points C8 sat near 15 V to 75 V. The 1.8 um Rx unit's body expression, 1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2), has a pole near 15 V across it, beyond which its resistance is negative. An op loop from plain Newton gave false codes in every one of 56 runs, and one op per code from gmin stepping still gave a false code in 5 of 200 mismatch samples, again through Rx. Four parallel Rx units of 7.49 um also gave 5 of 200.
     - high
     - The dc bench solves each code by op from gmin stepping. A solution with OUT more than 50 mV off the rails, or more than 1 mA from VP or VDD, cannot be the block's, so the code is solved again, and the bench logs that line. Rx stays one 1.8 um unit. The retry was source stepping alone when this row was written, and is now a ramp of the code in a tran and then source stepping (R16).
     - Run R-DC: of 204 runs, 5 re-solved one code each (tt samples, codes 8 to 41) and every figure is physical, the largest INL over 200 samples being 0.103 LSB. The fault entries each fail their row at every corner.
   * - R8
     - ngspice's HSPICE compatibility mode adds false solutions.
     - signoff sets `ngbehavior=hsa` for sky130. With it, the op loop from gmin stepping gave false codes in 6 of 56 runs of the extracted block (4 corners and 52 samples); without it, in none of the same 56. Where both converge the outputs agree within 5 nV at tt.
     - medium
     - signoff/dac6.toml unsets the mode through its [spice] init list. The switch bench and every other simulation run in the same mode.
     - Run R-DC, and the 56-run comparison on the extracted netlists of an earlier build of the same block, run once and not in CI.
   * - R9
     - The block keeps less than the plan's 15 % area margin.
     - K = 23 makes the array 12,237 um2 against the plan's 9,100 um2, and the whole box is 22,251 um2, 11 % inside the 25,000 um2 row.
     - low
     - None yet. The area row is met, and the switch row leaves about 19 um of the array's width unused beside it.
     - Pending row plan:area_margin.
   * - R10
     - A single-pole settling estimate reads far too fast.
     - The string's output resistance and the switches into 1.05 pF give 577 ns at tt for the committed design, against 892 ns from the tran bench. Each xhigh_po unit carries 28.5 fF of body capacitance to the substrate in the kit's card, 655 fF over the fine string, charged through the same resistance.
     - high
     - Sizing solves each step exactly as an RC network with the bodies' capacitance, the switch junctions and wiring allowances, from the settled state of the far code, and uses the settling module's definition on the result.
     - tests/test_size_settling.py (single pole by hand, body capacitance slows the step), run R-TRAN beside the estimate (5 % to 15 % high at the four corners, "DAC6 settling and output leakage", Section 3).
   * - R11
     - Settling misses the rows at ss_cold and at a cold crossing.
     - Tran bench 1265 ns at ss_cold, 1495 ns with the card factor of 1.18; 968 ns and 1125 ns at ss_cold_lowres; 1049 ns and 1240 ns with fast transistors and high resistance at -40 C.
     - high
     - Not fixed in this design. Widening the fine and output switches, K = 15 and a narrower resistor were tried by the estimate, and low-Vt nfets in those switches by characterised curves ("DAC6 settling and output leakage", Section 7). None reaches the 80 % that sizing asks for.
     - Pending rows dac6:spec:settling, dac6:spec:settling_tc and plan:crossing:ff_highres_cold.
   * - R12
     - The tran bench's supply came from its own deck in a reused run.
     - benches/tran_step_check.py first prepended signoff's header to the generated deck, whose .param vdd=1.8 then overrode the corner's 1.62 V; code 43 ended 4.8 LSB off and settled in 1053 ns instead of 1267 ns.
     - medium
     - The check leaves the deck's own .param vdd out, as signoff does. Every hold of the tran bench must end within 4 LSB of its code's voltage, or the post script fails.
     - tests/test_settling.py (a hold far off its code is refused), the step check of "DAC6 settling and output leakage", Section 4.
   * - R13
     - Off currents taken as linear in the far side's voltage overstate the prediction's off-current term.
     - With each off switch's current interpolated linearly between B at VSS and B at VDD, the prediction at ff_hot differed from the extracted block by 3.48 LSB at code 48; without any off current, by 0.040 LSB. Between the two rails the current changes by decades, and with B near VDD a bottom switch draws 2.5 uA.
     - high
     - The characterise step sweeps both sides of each off switch over 37 points from 0 V to VDD, and the prediction interpolates the currents drawn from A and from B bilinearly in asinh of the current.
     - tests/test_predict.py (decades and sign of the grid, garbled grids refused, currents of off fine switches through the selected one), the predict bench at ff_hot, 0.0093 LSB on the first block and 0.011 LSB on the resized one ("DAC6 equations", Section 8).
   * - R14
     - The off-current fault cannot fail the prediction row.
     - Dropping the off currents moved the first block's prediction by at most 0.040 LSB (ff_hot, code 56), and moves the resized block's by 0.011 LSB, under the row's 0.1 LSB.
     - low
     - None. The term is kept in the prediction, because it brought the first block's ff_hot figure from 0.040 LSB to 0.0093 LSB.
     - Fault entry off_current of signoff/dac6.toml, listed as a miss in signoff/pending (dac6:faults:off_current).
   * - R15
     - The thesis's printed equations do not give its DAC.
     - Equations 3.115 and 3.116 of the thesis on an analog vector-quantization system, Section 3.5, as printed, give 0 V at every code with the low bits at zero and INL of -56 LSB at code 56 of its own case; they carry no loading, and the output resistance peaks at codes 28 and 36 (7089 ohm), not at code 100000 (997.5 ohm), with ideal switches.
     - low
     - The tool derives its own expression ("DAC6 equations", Sections 2 to 5) and uses the thesis only as a comparison.
     - `sickle-tap thesis`, tests/test_thesis.py (printed form and code 100000 by hand), tests/test_divider.py (closed form against the nodal solution on random strings).
   * - R16
     - The dc bench printed figures from false solutions.
     - A draw of 300 mismatch samples with seed 20261225 on the extracted block of commit 0d0023d ("DAC6 plan design review", Section 5, and the issue that asked for this repair): at tt, samples 612250111 and 612250268 each solved one code at about -1.9 V on OUT with 157 mA flowing into VP, source stepping gave the same false solution, and the post script printed INL of 105.1 LSB and 81.1 LSB. At ss_cold 48 of 300 samples did the same at codes 37 to 48, and 18 more were voided by overflow errors in the xhigh_po body expression after source stepping failed.
     - high
     - op steps gmin down by 3 at a time instead of 10, which left a false code in 6 of 200 samples at the cold corners against 78 and no overflow inside op. A false code is solved again by a tran from the op of the last code that op solved, which ramps the code to the false one through bit levels that move linearly between whole codes and holds it until it has settled, and then by source stepping ("DAC6 top level", Section 3). The sweep reader of sickle_tap/dac6/linearity.py refuses a table in which any code lies more than 50 mV outside VN to VP, draws more than 1 mA from VP or VDD, or sends current back into VP. It names each such code with its figures, and neither the dc nor the predict bench prints a figure from it.
     - tests/test_linearity.py (the committed false sweep of sample 612250111, tests/cases/dc_false_tt_612250111.txt, is refused by the reader, the dc post script and `sickle-tap linearity`; one case just inside and one just past each bound, on both rails and both supplies), tests/test_predict.py (the predict bench refuses the same sweep), tests/test_dc_bench.py (each retry of the deck on an ideal stand-in block writes its own solution), and the repeated draw of "DAC6 top level", Section 4. In that draw (commit 6f52457, 300 samples at tt and 100 at each other corner) six samples at the cold corners needed the ramp, none needed source stepping, and none was refused.
   * - R17
     - Two generated devices of different sizes shared one cell in the top level's layout.
     - The resized block of commit d892778: Magic names a generated device cell by a 30-bit hash of its parameters, and the nfet of the fine switch (5.5 um, 3 fingers) and that of dac6_sw_top_x7 (6.5 um, 7 fingers) both hash to DELDWF. The top level draws every cell in one Magic session, so the second device was drawn into the first. Each cell passed DRC and LVS alone, and dac6 failed both (135 diffusion-width and 81 diffusion-spacing errors by KLayout, 173 nfets in the layout against 152 in the schematic).
     - high
     - Every generated device cell of the switch cells, the resistor array and the decoders is renamed after its cell and instance at once (dac6_sw_fine_XMN, for example), so no name is shared (commit 2ac023f).
     - tests/test_top.py (every generator call of the top level's script is followed by its rename, and the names are distinct), the drc and lvs checks of dac6 in every signoff run.
   * - R18
     - Sizing left the output capacitance unchecked.
     - The block resized at commit 2ac023f had a 24 um by 48 um output switch, chosen for settling. Its c_out read 49.1 fF at tt and ss_cold_lowres against the 50 fF of the project's c_out row, and 50.6 fF at the crossing ss_lowres_hot, outside the specification's corners (`signoff run` and `signoff sim signoff/crossings.toml` on that commit, outside CI).
     - medium
     - The score of every candidate carries its output capacitance, the output switch's drain at 0.7 fF per um of gate plus 8.3 fF of wiring, over 80 % of the c_out row, and the block was sized again.
     - tests/test_size_settling.py (an output switch just inside and just past that share), the c_out row at every corner (run R-TRAN).
   * - R19
     - The tran bench read the resized block's settling 32 % slow.
     - benches/tran_step_check.py on the tran run of commit 3b7d703 at ss_cold: code 36 from code 0 read 681.9 ns at the bench's 20 ns steps and 516.5 ns at 2 ns steps with the trapezoidal rule, outside the 2 % the check asks for. The first block's string, twice as slow, had agreed within 0.2 %.
     - medium
     - The bench integrates by Gear (commit 2d48468), which reads the same code at 510.9 ns at 20 ns steps and 516.1 ns at 2 ns, and keeps its run time.
     - The time-step check of "DAC6 settling and output leakage", Section 4, on run R-TRAN (565.1 ns against 571.7 ns at ss_cold, 1.2 % apart).
   * - R20
     - spicelib ran another ngspice than the one on PATH, under its own compatibility mode.
     - tests/test_predict.py runs the predict bench with a stand-in ngspice first on PATH. Once the bench ran through spicelib, the stand-in was passed over for /usr/local/bin/ngspice, and spicelib put -D ngbehavior=kiltpsa on every command line, which overrides the run folder's .spiceinit (hsa for the characterisation decks, none for the benches).
     - medium
     - The runner's simulator (sickle_tap/runner.py) is spicelib's NGspiceSimulator with the executable taken from PATH and no compatibility switch.
     - tests/test_predict.py (the stand-in's false sweep is refused), tests/test_runner.py (the characterise step's curves equal those of the earlier runner within ngspice's reltol and abstol).
   * - R21
     - With Ra fixed, the refine's score could not move.
     - The first two trials of a refine over K, the fine width, the unit counts and the switch widths scored 0.0834 and 0.0831, both set by idd_tc at ff_hot (22.9 uA against 25 uA), a figure of Ra alone. Every trial of that search would tie to within the leakage of its switches.
     - medium
     - Ra is a parameter of the refine, from 95 % to 140 % of the design's, as the plan's optimiser lists it (sickle-tap architecture, Section 4.1), so that current, settling, DNL and area margins are traded against each other.
     - The full refine of "DAC6 refine", Section 2.
   * - R22
     - A refine trial could break a sizing rule that only a project row of the sign-off holds.
     - Trials 3 and 4 of a first full refine drew the output switch at 16 um, since 14.5 um and 15 um round up to whole steps of its four fingers, and its drain and wiring came to an estimated 41.9 fF against the 40 fF that sizing keeps under the c_out row. Both trials were refused by the rule, spent in vain.
     - low
     - The output switch's range ends where its estimated drain capacitance, at the width drawn in whole finger steps, reaches that allowance, and a trial that breaks a sizing rule (output switch leakage at ff and 85 C, the capacitance of OUT, the Rb budget over the tap sweep) fails with its reason.
     - tests/test_refine.py (leakage, c_out and the widest bottom group each just inside and just past its rule; the output switch's range ends at 14 um for the committed 12 um by 24 um switch, since 14.5 um is drawn as 16 um in its four fingers; a trial under the K bound fails with its reason and runs no deck), the c_out and sw_rb rows of signoff/dac6.toml at every corner.
   * - R23
     - The refine's decks solved some schematic netlists to NaN.
     - Trial 12 of the full refine at commit ed5a58f (an output switch of 6 um in 4 fingers) failed op at every code of the dc deck at all four corners, each node at NaN, and the runs were ended at the 600 s limit. The decks ran under signoff's start-up lines, without HSPICE compatibility, where the kit's cards evaluate an nfet_01v8 of 6 um in 4 fingers (or in 3 or 5) to NaN, while 6 um in 2 fingers solves. The extracted netlists give every finger as a device of its own, so the benches on the layout are not affected.
     - high
     - The refine's decks run under the characterisation's start-up lines (ngbehavior=hsa). Trial 12's dc deck then solves at tt in 26 s with no retry, and the first cut's schematic sweep at tt agrees with the one without HSPICE compatibility within 2e-7 LSB at every code.
     - tests/test_runner.py (6 um in 4 fingers solves under the tool's start-up lines and is refused under signoff's), the second full refine of "DAC6 refine", Section 2.
   * - R24
     - The in-segment droop on the RC extraction comes from the joins of the fine string, not from FB, FT and the coarse tap wires.
     - The floor plan's networks of the block of commit 7bd9c59 with its straps give 58 ohm to 81 ohm of wiring in every step of the fine string (two heads of 10.6 ohm each on the 1.41 um units, four single vias of 4.5 ohm, and the met2 stubs), 8 x 58 / 178 kohm = 0.0026 LSB a step, while FB, FT and the coarse tap wires (200 ohm to 320 ohm a segment) lie outside the fine taps, apart from the part of FB above where fine switch 0 leaves it, and land on the coarse boundary.
     - medium
     - The sizing and refine steps take the mean join wiring of a step out of r0 to r6 (61.9 ohm in the committed design) as well as the coarse tap wires, FB and FT out of r7 (295.1 ohm; 290.7 ohm at commit 4b7c611, whose networks counted each switch cell's rail-to-link via twice) and the wiring above C8 out of Rx (19.4 ohm), and the prediction splits each net's wiring where its fine or coarse tap leaves the string ("DAC6 top level", Section 6).
     - tests/test_wiring.py (each wire is its element in series; the compensation is taken once), and the RC sign-off: the mean DNL of the in-segment steps at tt moved from -0.0018 LSB with the straps alone to -0.0004 LSB compensated.
   * - R25
     - Magic's extraction reads the xhigh_po head at 1.6 times its contacts by cut count.
     - The head of a 5.73 um unit, from the met1 over it to the body's terminal, read 2.62 ohm in a resistance extraction of the array by Magic, and that of a 1.41 um unit 10.58 ohm, where the licon slots and mcons of the kit's technology file give about 1.6 ohm at 5.73 um.
     - low
     - The floor plan holds the head at the measured 15.0 ohm um over its width (sickle_tap/dac6/wiring.py), and computes every other piece from the technology file's sheet and contact resistances. The VP strap then reads 3.76 ohm against Magic's 3.76 ohm.
     - tests/test_wiring.py (VP, VN and FB of every segment against the RC extraction within 20 %; the VP strap by hand).
   * - R26
     - A dense solve of the wiring networks took 0.23 s a call on a loaded machine.
     - `sickle-tap compensate` took 96 s under a signoff run of 6 workers, all of it in numpy's dense solve of 100 to 250 nodes under OpenBLAS's own threads, against 0.36 s with one BLAS thread.
     - low
     - The networks are solved by scipy's sparse solver, which takes one thread; the compensation takes under 1 s.
     - tests/test_wiring.py, whose compensation cases run in under 1 s.
   * - R27
     - The tran bench did not start on the RC extraction.
     - `signoff sim signoff/dac6_rc_settle.toml tran --corner ss_cold` with options klu stopped at its initial time point ("Timestep too small; initial timepoint: trouble with node xdut.fyb7"), a fine select line whose pieces the extraction joins through resistors of up to 2e10 ohm.
     - low
     - The study's configuration adds ngspice's cshunt=1e-17 (0.01 fF from every node to ground, under 1e-5 of the load). The run then settles code 43 in 682.0 ns against 677.6 ns on the capacitance-only extraction. CI runs no tran bench on the RC extraction.
     - The study of "DAC6 settling and output leakage", Section 8, outside CI.
   * - R28
     - A false code on the RC extraction cost the CI run 14 min.
     - In the CI run of commit 71f9609 on 2 cores, code 0 at tt on the RC extraction landed on a false branch after gmin stepping at a factor of 3 (OUT at 4.3 V), and the ramp, a tran of the RC netlist, took 14 min, so CI took 65.5 min. The RC netlist differs from run to run, and the four runs of the same commit before it had solved every code by op.
     - high
     - The dc bench solves a false code once more by op at a factor of 2 before the ramp. On the same netlist code 0 then solves in one more op, and the whole run takes 94 s on one core ("DAC6 top level", Section 6.5).
     - tests/test_dc_bench.py (a code false after the first op is solved by the second without a ramp; a code false after both is ramped from the code below), the CI run of doc/ci_budget.md.
   * - R29
     - The switch cells' schematics drew no diffusion, so their off currents lacked the junctions.
     - The kit's transistor cards default ad, as, pd and ps to 0. With OUT at 0 V and X at 0 V at tt and 85 C, at ngspice's gmin of 1e-15 S and under ngbehavior hsa as the characterise step runs, the output switch's schematic drew 1.32 pA from OUT where the extracted block draws 2.06 pA, and with X at 1.77 V and OUT at 1.8 V, 0.16 pA against 1.77 pA.
     - medium
     - The switch generator writes each device's diffusion area and perimeter on either side as Magic extracts them (sickle_tap/dac6/cells/switch.py): the even contact columns are A and the odd ones B, and a diffusion between two gates counts whole on its side. The same points then read 1.96 pA and 1.77 pA. netgen's setup for the kit drops these properties, so LVS is unchanged. The prediction's off currents and the characterise step's curves now carry the junctions.
     - tests/test_switch.py (each bottom switch's areas and perimeters on FB and on its tap equal those of the RC extraction fixture of commit 4b7c611).
   * - R30
     - Without HSPICE compatibility a schematic device of several fingers leaks about five times too little.
     - The output switch cell of the schematic (nf = 4 and nf = 8) at tt and 85 C, A at 0 V and B at 1.8 V, drew 158 pA from B under ngbehavior hsa and 32.7 pA with it unset, at ngspice's default gmin; the extracted block, one device a finger, draws 165 pA with it unset at the same point (157 pA at a gmin of 1e-15 S).
     - low
     - None in the design. The characterise step and the prediction run their decks under hsa, and the benches run on extracted netlists, where each finger is its own device. A schematic run through `signoff sim --schematic`, which unsets ngbehavior as signoff/dac6.toml asks, reads leakage low. Seen in one probe, recorded.
     - None; no CI run simulates the schematic under signoff's start-up lines.
   * - R31
     - ngspice's gmin on each junction swamps the high-impedance current where the output switch holds no voltage.
     - The extraction puts 12 devices on OUT (one a finger) against the schematic's 2, each with 1 pS across its junctions. At tt and 85 C with OUT and X both at 0 V the block reads 16.4 pA at the default gmin against 2.06 pA at 1e-15 S, and the schematic's grid 3.75 pA.
     - medium
     - The output switch's grids of the model and the model_hiz bench run at a gmin of 1e-15 S, under the junctions' own leakage, so that the model draws the switch's current and not the simulator's. The leakage row of the specification keeps ngspice's default, as its bench is written.
     - The model_hiz rows at every corner's process (least ratio 0.88 at ff, code 0 with OUT at 0 V, in the runs of "DAC6 top level", Section 7).
   * - T1
     - The lowest K of the revised design's first table could not be built.
     - At K = 7.5 the compensation leaves r7 = Ra (K - 7) / 8 - (Rb + Rt), about 1.0 kohm less the switches, while the shortest 0.69 um xhigh_po unit is 1,575 ohm. With the first block's bottom and top switches the dnl row at ss_cold_lowres then reads 0.37 LSB.
     - high
     - Sizing refuses a K under 7 + 8 (Rmin + Rb + Rt) / Ra, where Rmin is the shortest unit (0.5 um) of the fine width and Rb + Rt the typical corner's means. The committed design has K = 8 against a bound of 7.68 at 1.41 um, and r7 is one unit of 0.93 um.
     - tests/test_size.py (K just under the bound refused, just over it accepted with r7 at least one shortest unit; the drawn units give back the sized string within 0.5 %).
   * - T2
     - The estimate left out the junctions of widened bottom and top switches.
     - The eight top switches of the first block held 874 fF on FT and the bottom ones 269 fF on FB. With uniform widening no design of K = 8 to 15 reached the 80 % share.
     - high
     - Each bottom and top switch is a whole number of unit cells sized for its own tap at the worst corner, and the estimate carries every segment's junction at its tap and on FB and FT (sickle_tap/dac6/size.py, junctions). The committed design has 19 bottom and 27 top units against 32 and 64 unit widths before.
     - The settling and settling_tc rows at every corner on the extracted block (run R-TRAN), tests/test_size_settling.py (only the narrow fine string settles under a limit between the two estimates), and the estimate beside the bench in "DAC6 settling and output leakage", Section 3.
   * - T3
     - The freed array area could not pay for wider switches.
     - With a 1.41 um fine string the array shrinks to about 99 um, so the switch row sets the box.
     - high
     - The box estimate is the larger of the array width and the switch row length, times the height, and the search charges every switch cell against the row and scores the area against 85 % of its row. The committed block is 178.8 um by 99.9 um.
     - The area row (17,903 um2 in run R-DC, 72 % of the row), tests/test_top.py (the estimate within 10 % of the floor plan, and the floor plan equal to the box Magic measures on the built layout).
   * - T4
     - Centred compensation costs the stretch INL row.
     - Rb + Rt runs from 48 ohm to 4,814 ohm within ss_cold alone. With the compensation point at 3.9 kohm and K = 11, INL is 0.156 LSB at every corner.
     - medium
     - The compensation stays at the typical corner's mean Rb + Rt over the taps, and the DNL at the other corners is held by the unit counts of each tap.
     - The inl_mc200 stretch row, printed by every signoff run (run R-DC).
   * - T5
     - The CI stage budget was stale.
     - The plan gave 25 min to benches and samples against the 35.5 min measured, and the 30 samples at ss_cold_lowres add 3.5 min to 6 min.
     - medium
     - The stage table of doc/ci_budget.md is restated from the measured times of the CI run of the resized block, with the samples at ss_cold_lowres on their own line.
     - .ci/run prints the time of each stage, and doc/ci_budget.md gives them.
   * - W1
     - A plain continuation of the dc deck lands on false branches, so the CI budget did not close.
     - `dc vcode 0 63 1` in place of the op loop gave false codes at tt (8, 9, 40, 56), ss_cold (21 to 63) and ff_hot (16, 17, 32 to 63); with a 1.7 s retry for each, a ss_cold run costs about 82 s against 16 s.
     - high
     - Tried and not kept. A deck that solves the codes in one sweep, each by plain Newton from the code before it (reltol 1e-6, up to 200 iterations a code), and a code that the sweep leaves false by op from gmin stepping from nothing (about 0.2 s, not the ramp's 1.7 s), took 41 % less time at tt, 19 % less at ss_cold and 11 % more at ff_hot than one op a code and agreed within 1e-7 LSB (doc/ci_budget.md, Section 4). A sweep cannot be seeded again partway, and a new sweep's first point solved from nothing landed false at ff_hot where op solved. With it and 30 samples each at ss_cold and ff_hot, CI on 2 cores took 43.7 min at commit dde1003. But ngspice aborted the sweep where its own fallback inside it ended in an error, at tt sample 127 (code 53) and, in the next CI run, at tt on the extraction with wire resistance (an overflow of the body expression), and signoff voids such a run, so the second failed the RC sign-off. The bench stays one op a code, which voided no run, and the samples at ss_cold and ff_hot wait in plan:mc_corners with their measured cost. Node sets from the equations' node voltages were not tried. Since commit 652d3d3 the first try of each code divides gmin by 30 at a step, with the earlier op at 3 and its retries after it, for 37 % fewer Newton iterations and 18 % less time a run, short of the third that was sought ("CI time budget", Section 4.2).
     - The benchmark of doc/ci_budget.md, Section 4; the benchmark and the cold draw of the first try at 30 in "CI time budget", Section 4.2; the CI runs of commits dde1003 and ffc3668 named there; the draw with the sweep deck in "DAC6 top level", Section 4; plan:mc_corners in signoff/pending.
   * - W2
     - The wire-resistance reading blamed the straps for what the fine branch's wiring does.
     - The codes at coarse taps move linearly (53 ohm at VP, 17.5 ohm at VN), while each segment droops a further 0.0028 LSB a step from 251 ohm to 326 ohm of uncompensated wiring in FB, FT and the coarse tap wires.
     - high
     - VP and VN reach the ends of the coarse string through met2 straps of 3.76 ohm and 3.97 ohm in the RC extraction (53 ohm and 17.5 ohm before). The floor plan draws every net of the string path as a network of known pieces (sickle_tap/dac6/wiring.py), and its wiring is taken out of r7, r0 to r6 and Rx (R24) and counted in the K bound, which moves from 7.53 to 7.65 against the design's K of 8.5, so no resize was needed. The prediction carries the drawn wiring where the netlist holds wire resistors. signoff/dac6_rc.toml holds the dc rows of the locked dac6_rc.limits.toml and a prediction row on the RC extraction at the four corners.
     - tests/test_wiring.py (the floor plan's VP, VN and FB of every segment within 20 % of the RC extraction); `signoff run signoff/dac6_rc.toml` in CI, where the prediction agrees with the sweep within 0.009 LSB to 0.017 LSB ("DAC6 top level", Section 6).
   * - W3
     - No off-current grid exists for the model's high-impedance current at 85 C at three of four processes.
     - At 85 C the block draws 216 pA at tt, 69 pA at ss and 713 pA at ff, and no grid of another temperature or process comes within a factor of 2. The bench compares magnitudes apart, so a model of the wrong sign passes.
     - medium
     - The characterise step records the output switch's two-sided grid at 85 C and 125 C at every process, at ngspice's gmin of 1e-15 S (R31), and the two-sided grid of every switch at each corner. `sickle-tap model` writes a table for each corner of the specification, chosen by the parameter corner, with the output switch's current from OUT on a 10 by 10 grid over V(X) and V(OUT) at both temperatures, taken from the prediction's own off switch (sickle_tap/dac6/predict.py). The model bench runs at every corner, and a second bench, model_hiz, compares the currents into OUT of block and model with their signs, point by point, at 85 C. Review rows R29 and R31 were needed before the ratio held.
     - The project rows model_hiz_low and model_hiz_high (signed ratio 0.5 to 2 at 85 C at every corner's process), model_corners (the transfer at ss_cold, ff_hot and ss_cold_lowres) and model_rout (the output resistance at codes 0, the table's peak and 63 against a current step into the extracted block, within 10 %); the fault off_current_model; tests/test_model.py (a model current of the wrong sign at one point fails; the ratios just inside and past 0.5 and 2; a model file missing a code or a corner fails at build; the compiled current at 105 C against the template's rule worked from the grids).
   * - W4
     - The trim bench runs the block below the supply range, where DNL misses its row.
     - At VP = VDD = 1.55 V the dc deck reads DNL 0.294 LSB at ss_cold_lowres and 0.214 LSB at ss_cold, on the step from code 39.
     - medium
     - Not built yet; the calibration step adds dc rows at the trip supply.
     - None yet; plan:calibration stands in signoff/pending.
   * - W5
     - The refine step's reproducibility test did not fit its budget line.
     - One trial at four corners costs about 408 s of core time on the extracted block, so two refines of even one trial take 6.8 min on 2 cores.
     - medium
     - The test runs a dc-only objective at tt with one worker, 3 trials twice, on the schematic; the rule that a full trial runs every corner with both decks is a unit test of the corner list.
     - tests/test_refine.py (three trials give the same best trial twice; a trial runs the dc and tran decks at every corner of the table). Its measured time is in doc/ci_budget.md.
   * - B1
     - The BOD stage did not fit the CI budget, and the saving it relied on was already spent.
     - The CI run of commit 664c9a5 took 53.7 min on 2 cores and left 6.3 min, against a first BOD estimate of 10 min with slow tran ramps on the extracted DAC6. The only cheaper dc deck measured saved 5 % at ss_cold and ff_hot and was withdrawn (W1).
     - high
     - Thresholds by dc sweeps, tran only for the step and the release ramp. The BOD stage enters CI only with its measured time on 2 cores, and a cheaper dc deck is landed first.
     - The comparator's thresholds are found by dc sweeps (benches/cmp.sp), and its stage runs in CI with its time in doc/ci_budget.md. The dc deck's first try at gmin divided by 30 saved 17.6 % of the dc bench's time ("CI time budget", Section 4.2). The detector's benches are not built, and their rows stand in signoff/pending.
   * - B2
     - The comparator's bias resistor was judged without its temperature coefficient.
     - In signoff's runs a 0.35 um x 600 um xhigh_po unit reads 737.4 kohm at -40 C, 27 C and 125 C alike. A probe comparator drew 1.57 uA as simulated and 1.95 uA by the card at ff_hot.
     - high
     - The sizing step sizes the resistor with the card's factor, and the rows cmp_idd_tc and response_tc of the BOD table hold the figures with it.
     - The row cmp_idd_tc at every corner on the extracted bod_cmp (1.617 uA at ff_hot against 1.285 uA as simulated, "BOD comparator", Section 4). response_tc waits for the detector's step bench, in signoff/pending.
   * - B3
     - The hysteresis rows were held only at the nominal reference, and at its ends the rising trip could pass 1.62 V.
     - At VREF = 1.14 V (code 47) half a trim step, 8 mV of offset and 30 mV of input hysteresis put the rising trip at 1.622 V. At 1.26 V (code 52) 12 mV at the input is 14.8 mV at the supply.
     - medium
     - Input band of 13 mV to 27 mV at both ends of the reference range, and the trip bench at 1.14 V, 1.2 V and 1.26 V with supply band 15 mV to 38 mV (BOD table).
     - The rows cmp_hys_low and cmp_hys_high at VREF 1.14 V and 1.26 V at every corner on the extracted bod_cmp (14.1 mV to 19.5 mV). trip_hys_low and trip_hys_high wait for the detector's trip bench, in signoff/pending.
   * - B4
     - The release window measured the ramp's delay, so a comparator that met the response row failed release.
     - On a ramp of 8.1 mV/us at ss_cold a comparator with an 872 ns step response left OK high until VDD was 21 mV under V_fall, and ok_ratio read 1.0.
     - medium
     - The falling window opens at V_fall - 20 mV - S x 2000 ns, with V_fall from a dc sweep in the same run, and the sizing step estimates the delay on a ramp.
     - The sizing step estimates the ramp delay (81 % of its allowance at 8.1 mV/us). The release bench and its test of the window with a comparator at the response limit do not exist yet, and bod:spec:release stands in signoff/pending.
   * - V1
     - Decoders on VDD left switches under-driven or leaking with VP above VDD.
     - VP 1.8 V, VDD 1.62 V: DNL 0.454 LSB at ss_cold_lowres.
     - high
     - Decoders and switch wells on VP.
     - The _vp18 rows; signoff/dac6_crossings.toml.
   * - V2
     - Documents claimed OK held low at power-up, and model resistance without the body coefficient.
     - OK can read high above VDD = 1.0 V on a fast rise; the card's factor moves the peak resistance.
     - medium
     - Claims narrowed, factor named.
     - "BOD comparator", Section 1; "DAC6 datasheet", Sections 5 and 6.

3. Run R-DC
===========

Run R-DC is `signoff run signoff/dac6.toml -j 6` at commit 3b7d703, on the resized block, at the four corners of the specification table, 200 mismatch samples at tt and 30 at ss_cold_lowres, outside CI. Its figures on the extracted block are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL (LSB)
     - DNL (LSB)
     - Missing codes
     - idd (uA)
     - idd_tc (uA)
     - Prediction error (LSB)
   * - tt
     - 0.035
     - 0.023
     - 0
     - 14.05
     - 14.12
     - 0.0080
   * - ss_cold
     - 0.045
     - 0.086
     - 0
     - 11.00
     - 9.31
     - 0.0107
   * - ff_hot
     - 0.039
     - 0.026
     - 0
     - 18.22
     - 22.92
     - 0.0107
   * - ss_cold_lowres
     - 0.074
     - 0.125
     - 0
     - 14.87
     - 12.80
     - 0.0120

Over the 30 samples of the mismatch rows at tt the largest INL is 0.105 LSB and the largest DNL 0.043 LSB, and over 200 samples the largest INL is 0.119 LSB (stretch row inl_mc200). Over the 30 samples at ss_cold_lowres the largest DNL is 0.139 LSB and the largest INL 0.140 LSB, against sizing's 5-sigma figures of 0.179 LSB DNL and 0.248 LSB INL there. The area is 17,903 um2, 72 % of the area row. The same run caught five of the six fault entries, and off_current stays uncaught (R14).

4. Run R-TRAN
=============

Run R-TRAN is `signoff sim signoff/dac6.toml tran -j 4` at commit 2d48468, on the extracted block of the committed layout, outside CI, with the leakage figures of run R-DC. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns (slowest code)
     - settle_tc_ns
     - leak_na at 85 C
     - c_out_ff
   * - tt
     - 452.3 (36)
     - 452.3
     - 0.216
     - 27.4
   * - ss_cold
     - 565.1 (43)
     - 667.7
     - 0.069
     - 28.3
   * - ff_hot
     - 390.3 (36)
     - 390.3
     - 0.713
     - 26.3
   * - ss_cold_lowres
     - 438.6 (43)
     - 509.8
     - 0.069
     - 28.3

Every row of the table is met at every corner. The first block missed settling at ss_cold (1265.0 ns) and settling_tc at ss_cold and ss_cold_lowres (1494.8 ns and 1124.7 ns), at commit 6b99e64.

5. Parts that held
==================

The compensation makes the transfer exact for constant switches, with an offset of 8 Rb / (Ra + F) LSB. This is checked by tests/test_divider.py against the nodal solution and against an ngspice run of the same ideal network at one code. The plain string's fine and boundary steps of 1 - 7/(8K) and about 1 + 7/K LSB are checked in the same file.
