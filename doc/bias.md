# Bias generator

wl_bias makes every bias current of the channel from one weak-inversion beta multiplier. Its NMOS pair has the bulks on vss, so the reference runs at Vt ln(8) / R, with R the record's 0.5/2050 um rppd. A span of stacked bulk-at-source PMOS diodes gives two pins, span_lo and span_hi, whose difference is n Vt ln(144). The user's tuning input taps that span. A pair of bulk-at-source PMOS devices multiplies the master current by exp((V(tune) - V(tap)) / (n Vt)), where the tap is a third diode chain at 2 x 5 units, and the tuned master feeds the Q-path banks.

The cell is drawn on its schematic only. Its sizes come from the record (`tree_units`, `master_div`, `tail_div`, `span_div`, `span_upper`, `span_lower`, `tap_upper`, `tap_lower`, `divider_min` and the values derived from them).

| block | devices | current at tt |
|---|---|---|
| reference | NMOS diode 8 x 6/2 um and 64 x 6/2 um with a cascode, rppd 0.5/2050 um, PMOS self-cascode mirror 4 x (8/4 + 8/2) um a side | 2 x 52.4 nA |
| cascode biases | two stacked NMOS diodes 2/8 um fed from the PMOS gate, and two stacked PMOS diodes 4/4 um fed from the NMOS gate | 4.3 and 5.7 nA |
| start-up | 16 PMOS 0.5/50 um in four diode levels, a 6/2 um NMOS that holds the start node low once the reference runs, and two 2/2 um NMOS that pull the gates and the NMOS cascode bias | 1.8 nA |
| span | three chains of two stacked bulk-at-source PMOS diodes with a unit of 28/3.5 um, 1 and 1 (span_lo), 12 and 12 (span_hi) and 2 and 5 (the sized fc's tap), each sunk by a cascoded copy of the reference | 3 x 13 nA |
| tuning source | PMOS pair 24/6 um in one well on the tail node, with a tail of i_ref / 2 from the reference's mirror, a 4/4 um NMOS shunt on the tail driven by the tune-side drain, im = i_ref / 32 sunk from that drain by 2 x 6/2 um units eight in series, and 0.6 pF cap_cmim on the drain | 26 nA |
| tuned banks | NMOS 22/25 um unit (record qpath_n) for the master diode, the flip to the PMOS bank and the iq1 and iq2 outputs, each scaled in width, and PMOS 20/20 um (record qpath_p) for the two Ib outputs, with 4 um cascodes on every output | Ib = 2.54 nA an output |
| untuned outputs | PMOS copies of the reference's self-cascoded mirror (8/4 um under 8/2 um), scaled in width, for a sixteenth of each section's input DC bias and an eighth of its IDC | ibias1 15.3, idc1 20.5, ibias2 3.3, idc2 5.4 nA |

The table does not name the run of its currents. The reference and start-up currents agree with the bias bench's tt row below, and the span, tail and output currents are the record's. The run that gave the two cascode bias currents is not recorded.

## Outputs

wl_bias has one output pin for each bias of each section.

- ib1 and ib2 are sourced by the PMOS bank into the section's NMOS diode, which copies Ib to the section's four sinks.
- iq1 and iq2 are drawn from the section's PMOS diode.
- ibias1, ibias2, idc1 and idc2 are sourced at a sixteenth of the input DC bias and an eighth of IDC into the section's NMOS diodes, which copy them up 16 and 8 times (record `ibias_div`, `idc_div`). No current over 21 nA crosses from the generator to the channel.

Ib and the Q currents follow the tuning input. The input DC biases and the IDCs follow the reference only.

## Tuning span and divider

The sized fc sits at ln(10) / ln(144) = 0.463 of the span, so Ib runs from a tenth to 14.4 times the sized Ib. That covers 780 Hz to 8 kHz at the slow corner, where the sized fc is lowest, and 1300 Hz down to 200 Hz at the fast one.

A PMOS diode and its chain are a few megohms, so the user's divider loads the span. **The divider across span_lo and span_hi must be at least 200 Mohm** (record `divider_min`). It then draws about 1 nA, a thirteenth of the current that each end's chain carries. The span shrinks by 5 % and the tap of the sized fc moves by 0.6 mV, which puts Ib 1.4 % high. The span is sized with that divider connected, and every bench that uses tune connects it. At 100 Mohm the span shrinks by 10 % and fast_hot_bcs loses its margin at span_lo. Dividers up to 2 Gohm were simulated, and above some 10 Gohm the gate leakage of the tune side moves the tap.

**The user also connects at least 1 pF from tune to vss**, which a pad gives. The tuning source's loop (MA, the tail, Mf driven from the tune-side drain, C1 on that drain) closes through the divider's resistance at tune. With no capacitance there, its phase margin is small, and under mismatch the tuning source can oscillate, which moves Ib and fc with it. The project's benches connect no capacitance to tune.

## Operating point

ngspice does not find this operating point by Newton iteration with gmin and source stepping at every corner. The benches therefore take each operating point as the end of an 80 ms transient from all nodes at zero (`optran 0 0 0 20u 80m 0`). The 20 us step holds at every corner and crossing, where 50 us and 100 us each failed somewhere. The span_lo point needs most of the 80 ms, because its tuned nodes charge the Q-path gates at a tenth of Ib.

## Results on the schematic

These figures come from `make test` on 2026-12-21, on the schematic (bench bias). The end frequencies scale the corner's predicted fc by the master current, and the generator's current includes its six outputs.

| corner | reference (nA) | span_lo, tap, span_hi (V) | Ib at span_lo, span_hi (x at the tap) | fc at the ends (Hz) | start-up branch (nA) | generator at the tap (nA) |
|---|---|---|---|---|---|---|
| tt | 52.4 (+1.4%) | 2.294, 2.380, 2.480 | 0.115, 12.14 | 120, 12670 | 1.77 | 235 |
| slow | 56.2 (+1.4%) | 2.417, 2.522, 2.647 | 0.123, 11.94 | 101, 9796 | 1.75 | 252 |
| fast | 45.7 (+1.5%) | 2.175, 2.240, 2.316 | 0.112, 12.26 | 151, 16421 | 1.91 | 206 |
| sf | 52.4 (+1.4%) | 2.342, 2.428, 2.528 | 0.115, 12.15 | 121, 12726 | 2.22 | 235 |
| fs | 52.4 (+1.4%) | 2.245, 2.331, 2.433 | 0.115, 12.12 | 120, 12614 | 1.39 | 235 |

The start-up of the whole block is shown on the startup bench of wl_top (doc/top.md).

## Crossings

The crossings were run once with `python3 benches/by_hand.py bias CROSSING` on 2026-12-21:

| crossing | fc at span_lo, span_hi (Hz) |
|---|---|
| slow_cold | 101, 10500 |
| fast_hot_3v0 | 158, 15180 |
| slow_bcs | 145, 14900 |
| fast_wcs | 104, 10840 |
| fast_hot_bcs | 172, 15090 |

In the same runs the start-up branch draws 0.48 nA (slow_cold) to 3.6 nA (fast_hot_bcs), and the generator with its outputs draws 167 nA (slow_cold) to 310 nA (fast_hot_bcs). At fast_hot_bcs the low end keeps 14 % of margin, because junction leakage into the tuned master at 85 C lifts Ib at span_lo.

## Misses

The generator's own current is above the plan's budget. Of the current that it draws at the tap in the table above, some 50 nA are its six outputs, so about 185 nA is its own against the plan's 100 to 150 nA. The three span chains (39 nA) and the tuning pair's tail (26 nA) make the excess. This stands in signoff/pending (plan:budget:bias_generator).
