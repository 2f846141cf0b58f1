# DAC6 at 10 uA

## 1. Row and outcome

The stretch row idd_10ua of the specification table asks for at most 10 uA from VP and VDD with the card's body coefficient, worst code, at every corner. The committed block draws 19.6 uA at ff_hot (12.1 uA at tt), because its Ra of 18.75 kohm is set by the binding current rows idd and idd_tc of 25 uA. This document records three sizing attempts with idd_10ua made binding, the best of them built as a variant and run on its extracted layout, and the outcome: the variant meets idd_10ua (9.38 uA at ff_hot) and every dc, mismatch, leakage and area row it was run against, but settles in 1,183 ns at ss_cold (1,398 ns with the card's factor) against the 1,000 ns of the binding rows settling and settling_tc. No attempt meets both, and Section 3 shows why none can with this string: the output resistance goes with Ra, and Ra is set by the current. idd_10ua therefore stays unmet in signoff/pending with these figures.

## 2. Attempts

Each attempt is `sickle-tap size --stretch idd_10ua` with the settings below, run on the tree of commit c526c4e with the switch curves of `sickle-tap characterise` of commit dd313ef. The search is the sizing step's own (K, the fine width, the unit counts of every bottom and top switch, the fine and output switches, within 400 candidates), and a variant whose best candidate misses its allowances is written all the same. The tables of this section are printed by doc/dac6_stretch.py from the three design files.

| Attempt | Command | Why |
|---|---|---|
| 1 | `sickle-tap size --stretch idd_10ua --output designs/dac6_10ua/attempt1.toml` | The search as it stands, with the 10 uA row binding: Ra rises from 18.75 kohm to 42.7 kohm. |
| 2 | `sickle-tap size --stretch idd_10ua --coarse-width 2.85 --output designs/dac6_10ua/attempt2.toml` | Attempt 1 kept the 5.73 um coarse string, which the stretch row inl_mc200 chooses, and its box was 116 % of the area row. At 2.3 times the resistance a coarse string half as wide keeps the binding mismatch rows, with a quarter of the body capacitance (at a fixed resistance it goes with the square of the width) and half the array area. |
| 3 | `sickle-tap size --stretch idd_10ua --coarse-width 2.85 --k-from 7.5 --leak-allowance-ua 0.2 --output designs/dac6_10ua/design.toml` | Attempt 2 showed that the body capacitance does not set settling: the load does, through an output resistance of about Ra (2 + K / 4). K below 8 and a smaller allowance for the current that is not the string's lower both terms. The committed block draws 6 nA from VDD and about 0.04 uA from VP beyond the string at ff_hot (its dc run of commit dd313ef), so 0.2 uA in place of 1 uA still leaves four times that. |

The three designs and the share of each row's limit that sizing estimates are given in the following tables (the settling rows' shares are of the limit itself; sizing judges them against 80 % of it).

| Attempt | Ra (ohm) | K | Coarse, fine width (um) | Bottom units | Top units | Fine, output switch n (um) | Limiting row | Score |
|---|---:|---:|---|---|---|---|---|---:|
| 1 | 42,730 | 8 | 5.73, 0.69 | [1, 1, 1, 1, 1, 4, 1, 1] | [1, 1, 1, 1, 13, 1, 1, 1] | 8, 12 | settle_tc_ns at ss_cold, code 43, 1664 ns | 2.08 |
| 2 | 42,730 | 8 | 2.85, 2.85 | [1, 1, 1, 1, 1, 4, 1, 1] | [1, 1, 1, 1, 13, 1, 1, 1] | 8, 12 | settle_tc_ns at ss_cold, code 43, 1710 ns | 2.14 |
| 3 | 39,242 | 7.5 | 2.85, 2.85 | [1, 1, 1, 1, 1, 4, 1, 1] | [1, 1, 1, 1, 13, 1, 1, 1] | 8, 12 | settle_tc_ns at ss_cold, code 43, 1534 ns | 1.92 |

| Row | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---:|---:|---:|
| idd | 31% | 31% | 30% |
| idd_tc | 38% | 38% | 38% |
| idd_10ua | 96% | 96% | 95% |
| dnl | 41% | 41% | 48% |
| dnl_mc | 68% | 52% | 60% |
| inl | 13% | 13% | 15% |
| inl_mc | 40% | 53% | 57% |
| inl_mc200 | 79% | 105% | 113% |
| settling | 141% | 145% | 130% |
| settling_tc | 166% | 171% | 153% |
| leakage | 7% | 7% | 7% |
| area | 116% | 80% | 74% |

Each attempt's estimate at every corner is given in the following tables.

Attempt 1:

| Corner | Current, card, with leakage (uA) | INL, DNL nominal (LSB) | INL, DNL with 5 sigma (LSB) | Settling, with the card factor (ns) |
|---|---:|---:|---:|---:|
| tt | 6.29 | 0.019, 0.023 | 0.152, 0.090 | 1167, 1167 (code 36) |
| ss_cold | 4.49 | 0.031, 0.058 | 0.164, 0.125 | 1408, 1664 (code 43) |
| ff_hot | 9.57 | 0.018, 0.024 | 0.151, 0.090 | 982, 982 (code 36) |
| ss_cold_lowres | 5.80 | 0.052, 0.087 | 0.184, 0.153 | 1061, 1233 (code 42) |

Attempt 2:

| Corner | Current, card, with leakage (uA) | INL, DNL nominal (LSB) | INL, DNL with 5 sigma (LSB) | Settling, with the card factor (ns) |
|---|---:|---:|---:|---:|
| tt | 6.29 | 0.019, 0.024 | 0.217, 0.051 | 1195, 1195 (code 36) |
| ss_cold | 4.49 | 0.031, 0.059 | 0.229, 0.086 | 1447, 1710 (code 43) |
| ff_hot | 9.57 | 0.019, 0.024 | 0.217, 0.052 | 1002, 1002 (code 36) |
| ss_cold_lowres | 5.80 | 0.052, 0.087 | 0.250, 0.115 | 1080, 1255 (code 43) |

Attempt 3:

| Corner | Current, card, with leakage (uA) | INL, DNL nominal (LSB) | INL, DNL with 5 sigma (LSB) | Settling, with the card factor (ns) |
|---|---:|---:|---:|---:|
| tt | 5.96 | 0.022, 0.027 | 0.228, 0.057 | 1064, 1064 (code 36) |
| ss_cold | 4.00 | 0.037, 0.068 | 0.244, 0.098 | 1298, 1534 (code 43) |
| ff_hot | 9.53 | 0.021, 0.028 | 0.228, 0.057 | 894, 894 (code 36) |
| ss_cold_lowres | 5.42 | 0.062, 0.102 | 0.268, 0.131 | 981, 1140 (code 42) |

## 3. Why no attempt settles

A current limit I sets Ra at least VDD / (8 (I - leakage) s) at the corner of lowest string resistance s (ff_hot, with the card's factor at 125 C), and at ss_cold the string is 1.359 times its nominal (high sheet resistance and the card's factor at -40 C). With the switches at 1 mohm and no capacitance but the row's 1 pF and the allowed 50 fF on OUT, the string alone gives code 43 a single-pole settling of 949 ns for attempt 1 and 842 ns for attempt 3, from the output resistance of sickle_tap/dac6/divider.py (203 kohm and 180 kohm at ss_cold). The committed block, whose same bound is 430 ns, settles in 678 ns on its extracted layout at ss_cold (801 ns with the card's factor): the switches, the body capacitance of the string and the junctions add about 60 % to the bound. On attempt 3 the bound leaves 16 % of the 1,000 ns for all of that, and its extracted layout settles in 1,183 ns. The bound falls only with Ra or with the load, and Ra is set by the row itself; the lowest K that compensation allows at this Ra, 7.30 (the design file's k_bound), would lower Ra (2 + K / 4) by about 1 % against the K of 7.5.

## 4. The best attempt on its extracted layout

Attempt 3 was built as a variant by `make variant` (`sickle-tap build --design designs/dac6_10ua/design.toml --cells designs/dac6_10ua/cells --build build/dac6_10ua --benches designs/dac6_10ua/benches`) and run outside CI on the tree of commit c526c4e with signoff/dac6_10ua.toml, which holds the variant's cells and its own tran bench beside the dc and leak benches of signoff/dac6.toml:

    signoff sim signoff/dac6_10ua.toml dc --samples 0 -j 2
    signoff sim signoff/dac6_10ua.toml dc --corner tt --samples 30 -j 4
    signoff sim signoff/dac6_10ua.toml tran -j 4
    signoff sim signoff/dac6_10ua.toml leak -j 4
    signoff run signoff/dac6_10ua.toml --only drc,lvs

DRC and LVS passed for all eleven cells. The figures on the extracted layout are given in the following table, beside those of the committed block from `signoff run signoff/dac6.toml` on the tree of commit dd313ef (six cores, outside CI). The variant's area is the bounding box that signoff's DRC run reported for dac6 of build/dac6_10ua/gds.

| Row | Limit | Variant, worst corner | Committed block, worst corner |
|---|---|---:|---:|
| idd_10ua (stretch) | at most 10 uA | 9.379 uA (ff_hot) | 19.608 uA (ff_hot) |
| idd | at most 25 uA | 7.457 uA (ff_hot) | 15.589 uA (ff_hot) |
| idd_tc | at most 25 uA | 9.379 uA (ff_hot) | 19.608 uA (ff_hot) |
| dnl | at most 0.25 LSB | 0.111 LSB (ss_cold_lowres) | 0.083 LSB (ss_cold_lowres) |
| inl | at most 0.5 LSB | 0.059 LSB (ss_cold_lowres) | 0.093 LSB (ss_cold_lowres) |
| missing_codes | at most 0 | 0 | 0 |
| dnl_mc, 30 samples at tt | at most 0.25 LSB | 0.038 LSB (sample 27) | 0.038 LSB (sample 5) |
| inl_mc, 30 samples at tt | at most 0.5 LSB | 0.111 LSB (sample 24) | 0.109 LSB (sample 28) |
| settling | at most 1,000 ns | 1,183 ns (ss_cold), missed | 678 ns (ss_cold) |
| settling_tc | at most 1,000 ns | 1,398 ns (ss_cold), missed | 801 ns (ss_cold) |
| leakage, 85 C | at most 10 nA | 0.715 nA (ff_hot) | 0.583 nA (ff_hot) |
| area | at most 25,000 um2 | 18,781 um2 | 19,715 um2 |

The tran bench's settling at the four corners was 989 ns (tt), 1,183 ns (ss_cold), 848 ns (ff_hot) and 892 ns (ss_cold_lowres), and with the card's factor 989 ns, 1,398 ns, 848 ns and 1,036 ns, so settling_tc misses at ss_cold_lowres too. The variant's c_out was 26.3 fF to 28.3 fF. The prediction and model rows were not run on the variant, whose model would need its own characterisation.

## 5. Outcome

idd_10ua is out of reach for the two-stage string at the binding settling rows: the best attempt, 3, meets it at 9.38 uA and misses settling by 18 % (40 % with the card's factor), and the analysis of Section 3 leaves no K, width or switch that closes the gap. The committed design is unchanged, and plan:stretch:idd_10ua in signoff/pending states this with the figures above.
