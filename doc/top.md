# Top block

wl_top is wl_bias (doc/bias.md) and wl_channel (doc/channel.md) with the pins of the plan's ports table (xschem/wl_top.sch and .sym). It is the block that is signed off, and it is drawn on its schematic only until the layouts exist.

| pin | meaning |
|---|---|
| iin | the channel's input |
| iout | the channel's output, section 2's output device |
| span_lo, span_hi | the ends of the tuning span, across which the user connects a divider of at least 200 Mohm |
| tune | the tuning input, taken from the user's divider, with at least 1 pF from tune to vss, which a pad gives; without it the tuning source's loop closes through the divider's resistance and can oscillate (doc/bias.md) |
| vdd, vss | supplies |

## Benches

Four benches run wl_top at the five corners of the specification. Each has the user's divider of 200 Mohm across span_lo and span_hi, with tune on the divider's tap and no ideal source on the span's ends. No bench puts capacitance on tune.

| bench | deck | prints | rows |
|---|---|---|---|
| supply | benches/supply.sp | the supply current at span_lo, at the sized fc's tap and at span_hi, and any current that the block draws from the output's load | supply (at the tap), supply_span_hi (the largest of the three, issue 6 case 1), supply_prediction |
| tune | benches/tune.sp | fc, Q and the peak gain at span_lo and at span_hi | tune_low, tune_high, tune_q_low, tune_q_high, tune_low_prediction, tune_high_prediction |
| startup | benches/startup.sp | the time until Ib and the supply current stay within 10 % of the operating point, from a 1 ms supply ramp and from a reference held at zero current | startup, startup_zero |
| headroom | benches/headroom.sp | the least saturation margin of the held devices at span_lo, at the sized fc's tap and at span_hi, and the device and point where it is least | headroom |

Each operating point starts Newton's method from the tt solution at its tap (benches/top.nodeset, written by `python3 benches/nodeset.py top`) and falls back to a 250 ms pseudo-transient with a ramped supply, in 5 us steps at span_hi, where 10 us steps stop at the fast corner. The supply, tune and headroom decks add a 10 fF shunt on each node (`cshunt=1e-14`). Without it ngspice stops in the reference's turn-on at the fast corner or at the -40 C crossings, and 0.1 fF and 1 fF each failed at one of them. On a loop node the shunt is 0.1 % of the capacitor and some 4 % of the node's own parasitic capacitance. The startup deck needs 30 fF at fast and fs. The post scripts (benches/supply_post.py, tune_post.py, startup_post.py, headroom_post.py) refuse a log that lacks a value, holds one that is not a number, or ends before the block settles.

## Results on the schematic

These figures come from `signoff sim signoff/channel.toml BENCH --schematic` for each bench on 2026-12-21, with the 2/2 um rail diode, both follower cascodes on iin and the Q current centred on the section's own loop phase (doc/channel.md). The fast corner's startup figures come from the signoff run of `bash .ci/run` on a fresh clone the same day, after the change to the ramp's operating point in its deck.

| corner | supply at span_lo, tap, span_hi (uA) | fc at span_lo, span_hi (Hz) | Q at span_lo, span_hi | peak gain at span_lo, span_hi (dB) | settle, ramp and zero (ms) | against the tool: supply, fc at span_lo, fc at span_hi (%) |
|---|---|---|---|---|---|---|
| tt | 0.819, 0.916, 2.243 | 112, 11594 | 3.77, 3.35 | -0.3, -2.5 | 15.1, 12.8 | +31.3, +12.0, -19.5 |
| slow | 0.899, 0.984, 2.388 | 93, 9149 | 3.78, 3.31 | -0.4, -2.7 | 12.7, 10.3 | +31.6, +20.3, -18.1 |
| fast | 0.724, 0.806, 1.977 | 141, 14879 | 3.95, 3.43 | 0.4, -2.2 | 18.6, 14.9 | +32.5, +9.0, -20.3 |
| sf | 0.826, 0.917, 2.244 | 113, 11651 | 3.81, 3.37 | -0.2, -2.5 | 14.6, 11.9 | +31.6, +12.0, -19.5 |
| fs | 0.816, 0.914, 2.242 | 112, 11539 | 3.75, 3.33 | -0.4, -2.6 | 15.4, 13.2 | +31.1, +12.1, -19.5 |

The tuning range, Q at both ends of the span and the supply at the tap hold at every corner, and the block starts within 20 ms, at fast with 1.4 ms to spare. Before this design Q at span_hi was 1.89 to 2.28 with 7.5 to 9.9 dB of loss, and the block drew 1.026 uA at the tap at slow.

Q at span_hi sits some 11 % under Q at the tap. On wl_channel with ideal tree sources the same fall grows steadily with the Ib scale (q_span bench, doc/channel.md), and a series resistance added to the rail diode deepened it at span_hi, so the rail diode's impedance is one part of it. The tool's model of Q does not move across the span.

On its way up the supply peaks at 11.9 uA (slow) to 19.2 uA (fast), some 3 to 5 ms after the ramp starts, in the same runs. Before this design it peaked at 39 to 243 uA. The limiters still load pb while it comes up (plan:size:limiters).

## Saturation margins

The headroom bench takes the operating point at span_lo, at the sized fc's tap and at span_hi, and dumps every MOS of wl_top with ngspice's `show`. A device's margin is its Vds less the saturation voltage vdss that the PSP model reports at the corner's temperature. PSP gives both with the PMOS signs folded in and, for a device whose drain sits below its source, after swapping the two. It then sets sdint to -1, and the post script counts that Vds as negative.

Every MOS and the reference's rppd has a class in benches/headroom.toml, by cell and schematic name. The margin is held on three classes:

- source, the device of a mirror, copy or tail whose drain feeds a node. In a self-cascode this is the upper device.
- cascode, with a gate of its own, and the follower cascodes.
- loop, a translinear loop device whose drain leaves the loop (MD, MF1, MF2, MJ, ME1, ME2), because its current follows its Vgs only while it is saturated.

The other classes are not held, each for its own reason in the table. The lower device of a self-cascode is the largest group. Its Vds is set by the size ratio to about Vt ln(1 + S_upper / S_lower), whatever the node. That is 4.6 Vt for the sections' 100:1 NMOS sinks, 23 to 34 mV under PSP's vdss at tt, and 1.1 Vt for the generator's 2:1 PMOS mirrors. The post script fails on a device of the run that the table lacks, and on a device of the table that the run lacks. A device added, removed or renamed in a schematic is therefore entered in the table in the same change.

The hand check in tests/python/test_headroom_sim.py runs the deck at tt. It holds the margins of wl_bias's T1 (the PMOS bank's Ib sink) and P1 (section 1's Ib source) within 15 mV of their node voltages less 4 Vt, and T1's vdss against the knee of a swept replica.

These figures come from `signoff sim signoff/channel.toml headroom --schematic` at each corner on 2026-12-21, with 68 held devices at each point:

| corner | least at span_lo (mV) | least at the tap (mV) | least at span_hi (mV) |
|---|---|---|---|
| tt | 194 | 281 | 233 |
| slow | 68 | 174 | 116 |
| fast | 325 | 391 | 338 |
| sf | 171 | 257 | 209 |
| fs | 218 | 305 | 257 |

At span_lo and the tap the least is section 2's ME1, whose Vsd is MF1's Vsg. At span_hi at slow it is wl_bias's tuning tail Mtc. With the 20/1 um rail section 2's 8 Ib sink MN2c left saturation at span_hi at every corner, 77 to 119 mV inside it, because its hold device MS2 was left 34 mV at tt and ran in the triode region.

The bench takes some 5 s a corner, except at fast, where Newton's method fails from the tt nodeset at all three points and the pseudo-transients take several minutes.

## Tuning ends by hand

The record's span is n Vt ln(144) = 0.2006 V at tt, so n Vt = 40.4 mV. On the supply bench at tt in the same run, with the 200 Mohm divider, the chains sit at 2.2936 V (span_lo), 2.3796 V (the tap's chain) and 2.4805 V (span_hi), so the span shrinks to 0.187 V. The master current then runs exp(-0.0860 / 0.0404) = 0.119 and exp(0.1009 / 0.0404) = 12.2 times its value at the tap, and exp(0.187 / 0.0404) = 103 from end to end. wl_bias's own bench at tt gives nearly the same, 105 from end to end (doc/bias.md). With the ac bench's fc at tt at the tap (doc/channel.md), the ends by hand are 111 Hz and 11.4 kHz, against the tt row of wl_top above.

## Misses at the corners

These do not hold:

- supply at span_hi at every corner, 1.98 to 2.39 uA. Every Ib and Q copy runs 12.2 times the tap's there, and each section's second flipped follower alone carries 8 Ib. The row is out of reach in this topology (design review R22).
- The tool's targets of supply within 10 % and tuning ends within 15 %. The supply is 31 to 33 % over the prediction, because the tool's sum leaves out branches that the schematic has (signoff/pending, supply_prediction). The ends lie away from the predicted fc times the span's factors, in part because the divider loads the span (Tuning ends by hand, above), and fc at span_hi also follows the fall of Q there.

## The hold devices and their level shifts

The first wl_top runs used 0.5/80 um hold devices (MS1, MS2) from the follower study. At span_hi each must carry 8 Ib + IDC with about 0.2 V across it, and they could not. The flipped followers' f nodes fell to vss, the start-up aid lifted z2, and the channel left its state, with fc at 841 to 2474 Hz, Q near 0.1 and 36 dB of loss.

Four stronger hold devices were tried with the tune and ac benches at every corner. These were `signoff sim` runs on 2026-12-21, before the level shifts, with the decks' earlier 0.1 fF node shunts and 20 us steps, so some runs did not converge.

| hold (um) | fc at span_hi (Hz) | Q at span_hi | Q at span_lo | Q at the sized fc (ac bench, wl_channel) |
|---|---|---|---|---|
| 0.5/80 | 841 to 2474 | 0.08 to 0.15 | 1.59 to 3.28 | 3.00 to 3.37 |
| 1/10 | 8911 to 13895 | 2.19 to 2.41 | 1.52 to 3.24 | 2.87 to 3.28 |
| 1/20 | 7893 to 9810 (fast did not converge) | 1.42 to 1.74 | 0.95 to 2.02 | 2.95 to 3.30 |
| 2/40 | 7711 to 9895 (fast did not converge) | 1.37 to 1.43 | 0.88 to 2.11 | 3.02 to 3.21 (fast did not converge) |
| 4/40 | 8100 to 12414 | 1.75 to 2.34 | 1.36 to 3.37 | 3.03 to 3.29 (fast did not converge) |

1/10 um kept the tuning range and the highest Q at span_hi, but Q at span_lo fell to 1.5 to 1.7. There the hold devices carry a few nanoamps, and the 1/10 um device needs only some 0.6 V of Vsg for that, so f rose close to e. At tt, section 1's MF1 kept 22 mV across it (e1 2.764 V, f1 2.741 V), where the 0.5/80 um device left it 126 mV. The run that gave these node voltages is not recorded. MF1 then left saturation, and the -Ix term's loop no longer held. A capacitor of 0.2 or 1 pF from f to e changed neither Q nor the gain at span_lo at tt (a debug run of the tune deck), so the cause was the followers' headroom and not their dynamics.

The same device also cost two other figures:

- section 1's least state at fast, 0.39 nA (class_a bench in `make test` on 2026-12-21) against 5.2 nA with the 0.5/80 um device (`make test` on 2026-12-20).
- Q at the fast hot crossings, 2.2 (`python3 benches/by_hand.py ac CROSSING` on 2026-12-21) against 3.3 with the 0.5/80 um device (the same command on 2026-12-20).

One device cannot both drop a large Vsg at a few nanoamps, which MF needs at span_lo, and carry 8 Ib + IDC with 0.2 V across it at span_hi. Each flipped follower therefore now drives its hold device's gate through a level shift. MLS is a 1/10 um PMOS source follower from f with its bulk on vdd, fed Ib by MPS from the section's pb mirror. f then sits one Vsg of MLS below the hold device's gate, and MF keeps its Vsd at span_lo. The two level shifts add 2 Ib a section to the supply. With them, Q at span_lo, Q at the sized fc and section 1's least state at fast are those of the results above and of doc/channel.md.

## Crossings

The crossings were run once with `python3 benches/by_hand.py BENCH CROSSING` for the tune, headroom and supply benches on 2026-12-21, with the 2/2 um rail:

| crossing | supply at span_lo, tap, span_hi (uA) | fc at span_lo, span_hi (Hz) | Q at span_lo, span_hi | least saturation margin (mV) |
|---|---|---|---|---|
| slow_cold | 0.581, 0.653, 1.577 | 96, 9658 | 3.78, 3.33 | 397, P1 of wl_bias at span_hi |
| fast_hot_3v0 | no operating point | no operating point | no operating point | no operating point |
| slow_bcs | 1.091, 1.198, 2.952 | 132, 13619 | 3.86, 3.33 | 76, section 2's ME1 at span_lo |
| fast_wcs | 0.595, 0.662, 1.602 | 99, 10025 | 3.85, 3.40 | 320, section 2's ME1 at span_lo |
| fast_hot_bcs | 1.310, 1.234, 2.961 | 163, 13856 | 3.32, 3.39 | -41, section 1's MF1 at span_lo |

Q holds at both ends of the span at every crossing that runs. At fast_hot_3v0 (ff, 85 C, 3.0 V) ngspice finds no operating point from the tt nodeset or the pseudo-transient on any of the three benches. At fast_hot_bcs section 1's flipped follower MF1 sits 41 mV inside saturation at span_lo. The sizing foresees both: with the 2/2 um rail the flipped followers keep 72 mV of Vsd at span_lo there by its estimate, and the default request lists the two crossings (plan:crossing rows in signoff/pending). At the hot crossings the block draws 1.20 to 1.23 uA at the tap, over the 1 uA budget, where the tree runs 1.31 times its tt currents.

None of this gates CI. The crossings are the plan's corner study (plan:study:corners), which is still open.
