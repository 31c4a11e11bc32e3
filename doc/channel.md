# Channel

The channel is two cascaded constant-Q bandpass sections with a current mirror between them. Each section follows the constant-Q section of the thesis chapter (Current-Mode Filterbank Frontend, section 3.8). It is built from PMOS first-order cells as wl_lpf1 draws them (doc/lpf1.md), with every loop device of the record's loop geometry (64/2 um for the default request) and its bulk at its own source.

We use the chapter's simplification of Figure 3.9. The lossless integrator's follower MB2 takes its gate from the lossy integrator's level-shifter node g1, so Ix never flows as a current. Both feedback terms are written in the lossless follower's current Iy = Iout Ib / Ix, and the lossless cell needs no level shifter and no matched source and sink of its own. Both integrators and their capacitors are referred to the section's rail r.

## Cells

| cell | contents |
|---|---|
| wl_section | one constant-Q bandpass section with its lossy and lossless integrators, both feedback terms, the Q current source, the Ib sink and its own input DC bias |
| wl_section_q4 | wl_section as section 1 (Q 3.80), with its currents coming in on its pins |
| wl_section_q1 | wl_section as section 2 (Q 0.90), with its currents coming in on its pins |
| wl_mirror | the 24:7 cascoded NMOS mirror between the sections, with end dummies |
| wl_channel | section 1, the mirror and section 2, whose output device drives iout |

All five are drawn as schematics only.

## Feedback terms

A negative term at an integrator's input must be injected into its capacitor node, so the injecting device's source has to sit above that node. Each term therefore has a flipped follower. MF carries a fixed current with its gate on the capacitor node, so its source node e follows that node one Vsg higher. MS, a PMOS from vdd, holds MF's current, and its gate follows MF's drain f one Vsg higher through a level shift (MLS). ME, with its source on e and its drain on the capacitor node, closes the four-transistor loop.

| term | devices | loop | injected current |
|---|---|---|---|
| -Ix into z1 | MF1 (Ib), ME1 (gate z2), MS1 | MF1, MC1 against ME1, MB2 | Ib^2 / Iy = Ix Ib / Iout |
| -IDC into z2 | MH (diode from r, IDC/8), MJ (Ib), MF2 (8 Ib), ME2 (gate hp), MS2 | MH, MF2, MB2 against MJ, ME2, MD | IDC Iy / Iout = IDC Ib / Ix |

## Devices

Section 1's devices and currents at tt are listed below, with section 2's in brackets where they differ. The currents are the biases of the sizing record sizing/fc1k_q4_1u.tcl, written by `bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs`. The rail currents of Mrail are not in the record, and the run that gave them is not recorded.

| device | role | nets (source, gate, drain) | current |
|---|---|---|---|
| Mrail | internal rail, rail geometry 20/1 | vdd, r, r | 390 nA (140 nA) |
| MA | input diode | r, iin, iin | iin1 244.5 nA (iin2 + ratio idc1 = 100.8 nA) and signal |
| MB | lossy follower, behind the follower cascode | z1, iin, fd1 | Iin Ib / Iout |
| MC | level shifter | z1, g1, g1 | Ib 2.54 nA |
| MD | output device | r, g1, iout | idc1 163.6 nA (idc2 43.0 nA) and signal |
| MB2 | lossless follower, behind the follower cascode | z2, g1, fd2 | Iy = Iout Ib / Ix |
| MF1, ME1 | flipped follower of the -Ix term | e1, z1, f1 and e1, z2, z1 | Ib and Ib^2 / Iy |
| MH, MJ | IDC reference | r, h, h and hp, h, vss | idc1 / 8 = 20.5 nA (5.4 nA) and Ib |
| MF2, ME2 | flipped follower of the -IDC term | e2, z2, f2 and e2, hp, z2 | 8 Ib and IDC Iy / Iout |
| MQ, MQc | Q current into z1, the record's Ia source (20/20 um) under its self-cascode | vdd, iq, z1 | iq1 3.80 nA (iq2 5.95 nA) |
| MG, MGc | Ib sink at g1, the record's Ib sink (16/25 um) under its self-cascode | vss, ib, g1 | Ib |
| MI, MIc | input DC bias at iin, 16 times the ibias pin | vss, ibias, iin | iin1 (iin2) |
| MS1, MS2 | hold devices (regulators) of the flipped followers, 1/10 um (record hold), gate on the level shift | s1 or s2, fs1 or fs2, e1 or e2 | Ib + Ix', 8 Ib + I'DC |
| MLS1, MLS2 | level shifts, PMOS source followers from f to the hold device's gate, 1/10 um (record shift), bulk on vdd | fs1 or fs2, f1 or f2, vss | Ib |
| MPS1, MPS2 | the level shifts' Ib from pb, the record's Ia source under its cascode | vdd, pb, fs1 or fs2 | Ib |
| ML1, ML2 | limiters, 32 Ib each under a cascode | vdd, pb, s1 or s2 | off in operation |
| MSK, MSU, MSP | start-up aid of z2 | see Start-up and other states, below | off in operation |

Each follower sits behind the record's follower cascode (256/0.5 um), with the cascode's gate on the follower's gate and its well on the follower's drain, lifted above vss by two diode-connected 1/10 um NMOS. Every source and sink is a self-cascode from the record's geometries. Both capacitors are wl_cap (10 pF) from the capacitor node to r. How the hold devices and their level shifts came to be is told in doc/top.md.

## Pins

| pin of wl_section | meaning |
|---|---|
| iin | input, the lossy integrator's input diode, where the section adds its own input DC bias |
| iout | the output device's drain |
| ib | Ib, sourced into the pin |
| iq | the Q current (1 + 1/Q + sum of phi) Ib, sunk from the pin |
| ibias | a sixteenth of the section's input DC bias, sourced into the pin |
| idc | an eighth of the section's IDC, sourced into the pin |
| vdd, vss | supplies |

wl_channel has iin, iout, vdd, vss and the four bias pins of each section, ib1 to idc2. The ac and class_a benches run wl_channel without wl_bias. They feed these pins from ideal sources that follow Vt ln K / R, with R a replica of the reference resistor at the corner, so that the currents follow the tree as the tool assumes.

## Results on the schematic

The ac bench prints the peak of |Iout/Iin|, Q from the half-power points and the gain at the peak. It compares fc with the tool's prediction for the run's corner and with the requested 1 kHz. These figures come from `signoff sim signoff/channel.toml ac --schematic` on 2026-12-21, with the 1/10 um hold devices and their level shifts:

| corner | fc (Hz) | predicted | fc error | Q | predicted | Q error | gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 936.6 | 1000 | -6.3 % | 3.00 | 4.00 | -25 % | -2.8 |
| slow | 733.9 | 776.0 | -5.4 % | 2.90 | 3.78 | -23 % | -3.4 |
| fast | 1212.6 | 1295.9 | -6.4 % | 3.18 | 4.29 | -26 % | -1.8 |
| sf | 941.0 | 1004.7 | -6.3 % | 3.03 | 4.03 | -25 % | -2.7 |
| fs | 932.7 | 995.3 | -6.3 % | 2.99 | 3.97 | -25 % | -2.8 |

fc_error holds at every corner. q misses at slow and fs, where Q falls just under the row's 3. With the first 0.5/80 um hold devices Q was 3.00 to 3.37 (`make test` on 2026-12-20).

The class_a bench drives 1.2 times the 30 nA target peak at the channel's peak. It prints the least input, output and lossless state current of each section over the last 20 ms, with the lossless state taken as Ix = Iout Ib / Iy. The sizing counts the loop phase in the lossy integrator's DC gain, so Ix sits at Iin - (1/Q + phi) IDC. From `signoff sim signoff/channel.toml class_a --schematic` on 2026-12-21:

| corner | least state, section 1 (nA) | least state, section 2 (nA) |
|---|---|---|
| tt | 66.4 | 19.3 |
| slow | 81.0 | 23.8 |
| fast | 40.5 | 11.8 |
| sf | 65.2 | 19.0 |
| fs | 67.4 | 19.5 |

The states stay positive with margin at every corner.

## Where the tool misses the schematic

The tool misses its own targets against the schematic at every corner, which are fc within 5 % and Q within 10 %. Two terms are missing from the prediction:

- The level-shifter node g1 carries the gates of the output device, the lossless follower and its cascode, which the level shifter charges from z1, and z2 carries ME1's and MB2's gates. They add to the two integrators' C and lower fc. The first-order cell's prediction counts its own nodes this way, but the channel's counts only the capacitor's wiring.
- iq1 and iq2 add the loop phase of the drawn wl_lpf1, with the routing and the n-wells that the extraction and the loop-phase check find. The schematic carries neither, so both sections are damped more than the prediction assumes, and Q sits about a fifth low. On the layout this term is what centres Q.

## Crossings

The crossings come from `python3 benches/by_hand.py ac CROSSING` and `python3 benches/by_hand.py class_a CROSSING`, which run a bench's deck and post script on the schematic netlists with the crossing's models, in build/hand/. These are runs of 2026-12-21 with the 1/10 um hold devices and their level shifts:

| crossing | fc (Hz) | predicted | fc error | Q | predicted | Q error | gain (dB) | least states (nA) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 807.7 | 852.7 | -5.3 % | 2.93 | 3.59 | -18 % | -3.0 | 1.97, 0.58 |
| fast_hot_3v0 | 1096 | 1179 | -7.0 % | 3.16 | 4.68 | -32 % | -2.2 | 106.2, 29.6 |
| slow_bcs | 1079 | 1159 | -7.0 % | 3.05 | 4.50 | -32 % | -2.7 | 113.8, 31.6 |
| fast_wcs | 826.6 | 869.2 | -4.9 % | 3.03 | 3.66 | -17 % | -2.5 | 3.61, 0.53 |
| fast_hot_bcs | 1100 | 1179 | -6.7 % | 3.25 | 4.68 | -31 % | -1.8 | 99.1, 28.1 |

Without the level shifts Q was lower at the two fast hot crossings (doc/top.md).

At the two cold crossings with wcs passives the tree runs at 0.713 of tt, against the 0.871 that the biases are set at. The states therefore keep only the few nanoamps in the table, as the listed crossings in the record foresee (doc/tool.md). At the hot crossings the prediction raises Q with the loop phase of the bcs capacitor, which the schematic does not carry.

## Start-up and other states

A flipped follower can latch with its source node at vdd. A lossless state pushed far below r stops, since every current into its capacitor node then vanishes together. The limiters cap each hold device at 32 Ib. The start-up aid lifts z2 whenever the lossless follower carries less than about Ib / 8. MSK senses the follower's lift diodes and releases MSU, a 1/10 um NMOS from vdd to z2, which is held off in operation with its gate at vss.

The benches start Newton's method from a tt solution (benches/channel.nodeset) and fall back to a 300 ms pseudo-transient with a ramped supply.
