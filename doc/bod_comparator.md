# BOD comparator

## 1. Design

bod_cmp compares the tap of DAC6 (INP) with the external reference VREF (INN) and drives OK high while INP is above INN. It is the comparator of the brown-out detector of "sickle-tap architecture", Section 8, and every size of it is written by `sickle-tap bod size` into designs/bod/design.toml from the curves of its own devices. The cell is drawn by `sickle-tap bod build` and signed off by `signoff run signoff/bod.toml`.

The input sits within about 0.3 V of VDD at the trip, so the input pair is nfet_01v8 and its loads are pfet_01v8_lvt. Each side of the pair has a diode-connected load and a cross-coupled load alpha times as wide, and the positive feedback of the cross-coupled loads gives the hysteresis. A second stage, a pfet_01v8_lvt (M5) whose gate is the drain D1 of the INP side, pulls O2 up against a mirror sink, and two inverters drive OK. The bias is an xhigh_po resistor from VDD into a diode-connected nfet, mirrored to the tail and to the second stage's sink. It has no start-up circuit: the mirrors start through the bias resistor into their gate capacitance over microseconds, while D1 lags VDD.

On a falling supply, when the first stage carries no current or lacks headroom, D1 rises to VDD, M5 is off and the sink holds O2 low, so OK reads low and a collapsing supply never releases it. On a rising supply OK is held low from VDD = 1.0 V on only where the supply rises no faster than 8.1 mV/us above 0.9 V, the ramp of the release row. Below VDD = 1.0 V OK is not defined, and on a faster rise it can read high while the bias starts, so a reset released on OK during a fast power-up can be released below the trip. M5 is a mirror of the D1 loads, and its width is chosen so that it carries the sink's current where D1 and D2 are equal. O2 then switches where the latch flips, and not earlier on the continuous part of the latch's curve, which in a first probe with a narrower M5 put 3 mV of offset into the falling threshold.

The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | Supply, and the top of the bias resistor |
| VSS | supply | Ground |
| INP | input | Tap of DAC6 (OUT) |
| INN | input | Reference VREF, 1.14 V to 1.26 V |
| OK | output | High while INP is above INN by the rising threshold, low below the falling one; from VDD = 1.0 V on, on a supply that rises no faster than 8.1 mV/us above 0.9 V. Not defined below VDD = 1.0 V, and may read high on a faster rise while the bias starts |

## 2. Sizes

The sizes of designs/bod/design.toml are given in the following table. The pair and each load are drawn as two halves in common centroid, so each side carries twice the width of one device.

| Device | Type | W (um) | L (um) | Count |
|---|---|---:|---:|---:|
| Input pair, each half | nfet_01v8 | 8.0 | 4.0 | 2 a side |
| Diode load, each half | pfet_01v8_lvt | 2.0 | 8.0 | 2 a side |
| Cross-coupled load, each half (alpha 1.4) | pfet_01v8_lvt | 2.8 | 8.0 | 2 a side |
| M5 | pfet_01v8_lvt | 8.0 | 8.0 | 1 |
| Mirror unit (reference 1, tail 4, sink 1) | nfet_01v8 | 1.0 | 8.0 | 6 |
| Inverters | nfet_01v8 / pfet_01v8 | 0.42 / 0.84 | 0.5 / 0.5 | 2 |
| Bias resistor | xhigh_po, 0.35 um | | 38.54 a unit | 27 in series |

The pair row is drawn as dummy, M1A, M2A, M2B, M1B, dummy, and the load row as dummy, MD1A, MC2A, MC1A, MD2A, MD2B, MC1B, MC2B, MD1B, dummy, so every device is centred on the middle of its row. The cell is 120.93 um x 45.66 um (5,522 um2), with VDD and VSS as met2 rails along the top and bottom edges and INP, INN and OK as met2 pins on the left edge.

## 3. Equations

The characterise step (`sickle-tap bod characterise`) sweeps V_gs against drain current of the pair's nfet at lengths of 1 um to 16 um and of the LVT loads at 2 um to 12 um at every corner, records the weak-inversion slope factor n of each, and runs 100 pairs of each device at two areas at tt with the kit's mismatch and a fixed seed. The Pelgrom coefficients it found are 5.52 mV um for nfet_01v8 and 12.57 mV um for pfet_01v8_lvt. The bias resistor is held with the card's body factor of the DAC6 rule, because ngspice drops the body's temperature coefficients.

In weak inversion the input thresholds lie at about +/- n U_T ln(alpha), so V_h is about 2 n U_T ln(alpha). The sizing step does not use that form. It solves the latch from the characterised curves at each corner and reference, with the pair's drain dependence, the reduced V_sd of the cross-coupled loads and the conduction of the off side. The weak-inversion form departs from the solved latch and from simulation as given in the following table, for the sized design at VDD = 1.5 V (sizing run of `sickle-tap bod size`, schematic run of the sizing step's own probe, both on the design of commit 3d97332).

| Corner | 2 n U_T ln(alpha) | Solved latch, VREF 1.14 V / 1.26 V | Schematic, VREF 1.14 V / 1.26 V |
|---|---:|---:|---:|
| tt | 23.17 mV | 19.41 / 19.22 mV | 19.50 / 19.30 mV |
| ss_cold | 18.27 mV | 16.56 / 15.84 mV | 16.70 / 16.30 mV |
| ff_hot | 30.38 mV | 14.02 / 13.91 mV | 14.30 / 14.10 mV |
| ss_cold_lowres | 18.27 mV | 17.03 / 16.28 mV | 17.10 / 16.70 mV |

The form reads 20 % high at tt and more than twice the simulation at ff_hot, where the off side of the loads conducts and the effective alpha falls to 1.33 to 1.36. The hysteresis therefore falls from cold to hot in this design, instead of rising as U_T does. tests/test_bod_cmp_bench.py holds the cmp bench's hysteresis at tt between 0.6 and 1.0 of the form with the pair's characterised n (1.331), which catches a factor of 2.

The offset sigma is sqrt(A_n^2 / (2 W L) + k^2 sigma_load^2 / 2), where k is the ratio of the loads' gm/I to the pair's and sigma_load is that of the two halves of each load, and 4 sigma is held within the offset row. The headroom rule (the pair's drain at least 0.1 V above its tail at VDD = 1.5 V, VREF = 1.26 V) is held at every corner, with 0.152 V at ss_cold_lowres as its smallest. The step response is integrated from the same curves with each node's characterised gate capacitance, and the delay on a slow ramp is taken as three times the step response with the card's factor.

## 4. Figures

The cmp rows of the specification on the extracted bod_cmp are given in the following table, from the run `signoff run signoff/bod.toml` within .ci/run on a clean clone of commit cf47df5, on 2 cores. A run of the same configuration with `-j 2` on the design of commit 3d97332 gave the same figures.

| Row | Limit | Worst | Where |
|---|---|---:|---|
| cmp_offset | at most 8 mV | 1.2e-8 mV | ff_hot, VREF 1.14 V |
| cmp_hys_low | at least 13 mV | 14.1 mV | ff_hot, VREF 1.26 V |
| cmp_hys_high | at most 27 mV | 19.5 mV | tt, VREF 1.14 V |
| cmp_offset_mc | at most 8 mV | 2.8 mV | tt, sample 12 |
| cmp_hys_mc_low | at least 13 mV | 15.9 mV | tt, sample 14 |
| cmp_hys_mc_high | at most 27 mV | 23.0 mV | tt, sample 26 |
| cmp_idd | at most 2 uA | 1.285 uA | ff_hot |
| cmp_idd_tc | at most 2 uA | 1.617 uA | ff_hot |
| cmp_idd_1ua (stretch) | at most 1 uA | 1.617 uA | ff_hot, missed |

The offset of the 30 samples has an rms of 0.88 mV (the bench prints its magnitude), against the sizing step's Pelgrom estimate of 0.96 mV, and their hysteresis has a mean of 19.8 mV and a standard deviation of 1.73 mV, against 1.33 mV estimated. The faults hysteresis_opened and bias_shorted fail cmp_hys_low and cmp_idd in the same run. The stretch row cmp_idd_1ua stands in signoff/pending, because the bias is sized for the binding 2 uA rows.

The dc thresholds are held by tests/test_bod_cmp_bench.py against a tran ramp of the same schematic at 0.1 mV/us at tt, within 1 mV plus the ramp's slope times the delay of a 10 mV overdrive step.

## 5. Detector

The detector places DAC6 across the supply beside bod_cmp. Its rows (supply hysteresis, response, release and area) are not measured yet and stand in signoff/pending. The sizing step's estimates for them, which the design must meet before it is written, are 86 % of trip_hys_low, 70 % of trip_hys_high, 51 % of response, 60 % of response_tc, 81 % of release (with a ramp of 8.1 mV/us) and 95 % of the area row with bod_cmp placed above DAC6. Beside DAC6 the cell could be at most about 95.8 um wide, and its load row alone is 121 um wide at L = 8 um.
