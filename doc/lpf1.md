# First-order cell

wl_lpf1 is the first-order log-domain cell from which the channel's integrators are built. Its translinear loop and its integrating capacitor are referred to an internal rail r below vdd (design review R10, in doc/design_review.rst), its bias sources are self-cascoded, and a cascode sits under the follower's drain. Its rail diode stays 20/1 um (the record's lpf1_rail), as the cell spans no tuning range; the sections' rail is chosen for theirs (doc/tool.md). The cell is set for A = 1 and a 1 kHz corner, so it takes the record's Ib = 2 pi fc n Vt C = 2.54 nA and Ia = 2 Ib.

Two subcells are drawn as their own layouts:

- wl_quad holds the four loop devices of one translinear loop. They are sg13_hv_pmos of the loop geometry that the sizing chooses (64/2 um for the default request), each in two units, placed in common centroid with a dummy ring and a guard ring. Each source column has one well. The pins are the loop's nets r, iin, z, g3, fd and iout.
- wl_cap is the integrating capacitor, four cap_cmim units in common centroid, 10 pF for the default request.

## Follower cascode

The follower loop device (source z, gate iin) drains into a cascode (design review R13). The cascode is a 0.5 um sg13_hv_pmos with 16 times the loop device's W/L, 256/0.5 um in 32 fingers, with its gate on iin and its well on its own source yf. Two diode-connected 1/10 um sg13_hv_nmos lift its drain clear of vss. The follower's Vsd is then the difference of two weak-inversion Vsg at one current, so yf follows z and no bias branch is needed.

## Layout

The cell is 102.5 x 238.8 um (layout/areas.tsv, written by `make areas`). The bias devices stand in two rings below the loop, the Ia pair on the left and the Ib pair on the right. Each pair is a diode column and an output column, with the cascode above the mirror. A tap between the two mirrors of each pair keeps the 20/20 um Ia sources within the latch-up rule's 20 um of a tie and gives both mirrors of a pair the same surroundings. The rail diode lies over the Ia cascodes and the lifts over the Ib cascodes. The follower cascode stands turned in its own ringed well west of the loop, and yf runs over the loop to its fd riser. The loop stands with its g3 riser straight over the Ib output column.

## Bench

The lpf1_ac bench drives the extracted cell with ideal bias currents and a 100 nA input bias. It compares the -3 dB frequency with the bare equation A Ib / (2 pi n Vt C) and with the tool's prediction, which also counts the drawn loop nodes. n is taken from a replica loop device swept in the same deck and C from a replica capacitor at the same corner. The bench also prints V(z) - V(yf), and two rows hold the follower's Vsd between 4 Vt at the corner's temperature and 0.5 V.

## Results

These figures come from `make test` on 2026-12-20, over the five corners on the extracted netlists:

| row | limit | least | greatest |
|---|---|---|---|
| lpf1_gain | -1 to 1 dB | 0.222 dB (slow) | 0.395 dB (fast) |
| lpf1_f3db_error | -15 to 15 % | -8.50 % (fast) | -5.92 % (slow) |
| lpf1_f3db_prediction | -5 to 5 % | -1.40 % (fast) | 0.31 % (slow) |
| lpf1_headroom | at least 0 V | 0.357 V (slow) | 0.453 V (fast) |
| lpf1_follower_vsd | at most 0.5 V | 0.142 V (fast) | 0.160 V (slow) |
| lpf1_follower_saturation | at least 0 V | 0.036 V (slow) | 0.062 V (fast) |
| lpf1_leakage | at most 3 pA | 0.00006 pA (fast) | 18.9 pA (slow), not met |
| lpf1_loop_routing | at most 10 fF | 43.6 fF (z), not met | |

The -3 dB frequency sits 6 to 8.5 % below the bare equation. Each loop node's capacitance to nets that do not follow it adds to the cell's time constant, by Cp / C at a node carrying Ib.

## Loop-phase check

rules/loop_phase.py is the project's own check of the loop nodes. It reads an extracted netlist, the n-wells of each net from the drawn layout (through KLayout's connectivity on build/gds), and the characterised gate and n-well capacitance at the run's corner. Which nets follow which is stated beside the cell in layout/wl_lpf1.loop.toml. For every loop node the check prints the capacitance to nets that do not follow it, split into extracted coupling, gates and wells, together with the node's current, phi = (Cp / C)(Ib / I) and the sum. For a capacitor node it also prints the leakage of its wells and of the drain junctions on them.

The check runs inside the signoff run as the bench lpf1_loop, with the rows lpf1_loop_routing and lpf1_leakage, and `make loop-phase` prints its table after the run. It also writes the node table layout/wl_lpf1.nodes.tsv that the sizing reads, and `make test` fails when the committed table is stale.

`make loop-phase` in the same run of 2026-12-20 gives, at tt:

| node | extracted coupling | gates | wells | phi |
|---|---|---|---|---|
| z | 43.6 fF | 223 fF, the follower's gate to iin | 73 fF | 0.034 |
| g3 | 35.1 fF | 223 fF, the output device's gate to r | none | 0.026 |
| iin, at 100 nA | 78.8 fF | 670 fF | none | 0.002 |
| r, at 200 nA | 121 fF | 481 fF | 73 fF | 0.001 |

The follower's gate and the output device's gate add about equally, and together they make three quarters of the shift. z's wells (576 um2 and 187 um of edge) are missing from the extracted netlist, because Magic's IHP extraction carries no n-well capacitance, and the check adds them from char/nwell.tsv. The tool's prediction counts these nodes and lands within 1.4 % of the extracted cell at every corner.

The check's count was held once against a simulation. 100 fF added from g3 to r in the schematic moves the -3 dB frequency down by the fraction that the check counts for it (tests/python/test_loop_phase_sim.py).

## Mismatch

Over 40 mismatch samples at tt on the extracted cell (`signoff sim signoff/channel.toml lpf1_ac --corner tt --samples 40` on 2026-12-20), the -3 dB frequency runs from 887 to 1001 Hz with a sigma of 21.9 Hz, 2.3 % of its mean. The sizing predicts 2.1 % from the kit's mismatch figures (lpf1_sigma_f3db in the record). The first cell's 2/8 um mirrors gave 8.5 % (design review R17). The run that gave that figure is not recorded.

## Misses

**Loop routing.** The extracted coupling on z and g3 is over the 10 fF that the loop nodes are held to. The same run's extraction splits it as follows.

| node | own gate over its well | other parts | wiring |
|---|---|---|---|
| z, 43.6 fF | 19.9 fF, the follower | 14.8 fF from the capacitor's top plate to the substrate, 4.4 fF from the Ia output cascode's own strips | 4.5 fF |
| g3, 35.1 fF | 20.7 fF, the output device | 4.4 fF from the Ib output cascode's own strips | 9.9 fF, of which 9.1 fF inside wl_quad |

The kit's extraction rules count each gate over its well as poly to well, on top of the gate capacitance that the device model already carries (signoff/pending, plan:check:gate_over_well).

**Leakage.** The leakage into z at 85 C is six times the plan's 3 pA. The wells on z leak 16.2 pA to the substrate at ss and ff alike, because the kit's ddnwpsub card has no process corner. The drain junctions of the follower and the level shifter add 1.35 pA each at 0.15 V. These figures come from the same run's loop-phase check.
