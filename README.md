# weakloop-sizer

weakloop-sizer is a Tcl sizing tool and the analog block that it sizes. A request names a centre frequency, a Q and a current budget, and the tool turns it into a current-mode log-domain bandpass channel on IHP SG13G2: sg13_hv_pmos and sg13_hv_nmos in weak inversion with cap_cmim integrators. The channel is two cascaded second-order bandpass sections and a bias generator. It is drawn in xschem and Magic, extracted, and signed off at every corner of the specification. Users are audio front-end teams with a few microwatts per channel.

The first central cells are built so far:

| cell | contents |
|---|---|
| wl_quad | the four loop devices of one translinear loop, 32/2 um sg13_hv_pmos each, in common centroid with a dummy ring and a guard ring; its pins are the loop's nets r, iin, z, g3, fd and iout, and each source column has one well |
| wl_cap | the 5 pF cap_cmim integrating capacitor, four units in common centroid |
| wl_lpf1 | the first-order log-domain cell, loop and capacitor referred to an internal rail below vdd, with cascoded bias sources |

The cells read their sizes from the sizing record sizing/fc1k_q4_1u.tcl. The plan's other cells, benches, faults and views are listed in signoff/pending.

## First-order cell

wl_lpf1 is set for A = 1 and a 1 kHz corner, so it takes the record's Ib = 2 pi fc n Vt C = 1.26 nA and Ia = 2 Ib. The lpf1_ac bench drives the extracted cell with ideal bias currents and a 100 nA input bias, and compares its -3 dB frequency with A Ib / (2 pi n Vt C), where n comes from a replica loop device swept in the same deck and C from a replica capacitor at the same corner. These figures come from `signoff run signoff/channel.toml` on 2026-12-20, over the five corners on the extracted netlists:

| row | limit | least | greatest |
|---|---|---|---|
| lpf1_gain | -1 to 1 dB | 0.179 dB (fs) | 0.223 dB (slow) |
| lpf1_f3db_error | -15 to 15 % | -6.7 % (fast) | -5.6 % (slow) |
| lpf1_headroom | at least 0 V | 0.393 V (slow) | 0.475 V (fast) |

The corner sits low because gate and wiring capacitance add to C. On the schematic the error is about -5 %, mostly the output device's gate capacitance that the diode-connected level shifter charges from the capacitor node. The extracted layout adds about 0.9 points at tt. Inside wl_quad each unit is strapped to four metal3 tracks between the active rows and to one riser in every column gap, so each of z, g3, iin and r carries 10 fF or less of wiring to nets that do not follow it, r the most at about 9.7 fF. The rest of their coupling is the capacitor's own plates and the loop devices' own gate to source, about 12.5 fF a device in Magic's extraction, nearly half of it from the gate area over the n-well, which the kit's extraction rules count as poly to well. Magic carries no n-well capacitance, so z's two wells (342 um2 and 123 um of edge, about 47 fF at tt from char/nwell.tsv) are missing from these figures.

## Characterisation

`bin/weakloop characterise` sweeps the gate of every geometry in char/devices.txt in ngspice at the five corners of the specification and the five crossings in char/crossings.toml, and writes one table for each geometry in char/. Each device is wired as the channel wires it, with the loop PMOS bulk at its source and mirror devices' bulk on their rail. A row gives I0 and n of I = I0 exp(Vgs/(n Vt)) fitted over two decades from 100 times the current at Vgs = 0, n at 1 nA and at 100 nA, the currents where the fit departs by 10%, the current at Vgs = 0, the junction leakage into the drain at the operating Vds, and the gate capacitance at 1 nA. The reference resistor (rppd, 4100 squares) and the n-well to substrate capacitance per um2 and per um have tables of their own. Runs are spread over one worker per core, each in its own folder under build/char.

The loop device (32/2 um in two units, Vsd 1 V for the sweep, 2.5 V for the leakage) gives, from `bin/weakloop characterise` on 2026-12-20:

| corner | n fitted | n at 1 nA | n at 100 nA | current at Vgs = 0 | drain leakage |
|---|---|---|---|---|---|
| tt | 1.575 | 1.553 | 1.605 | 0.14 pA | 0.40 pA |
| slow (ss, 85 C) | 1.609 | 1.636 | 1.647 | 8.0 pA | 6.4 pA |
| fast (ff, -40 C) | 1.536 | 1.492 | 1.580 | 0.0014 pA | 3.5 pA |
| sf | 1.563 | 1.546 | 1.596 | 0.24 pA | 2.4 pA |
| fs | 1.588 | 1.561 | 1.614 | 0.090 pA | 0.038 pA |
| ss, -40 C | 1.568 | 1.521 | 1.616 | 0.0010 pA | 0.00003 pA |
| ff, 85 C (3.0 V and 3.3 V) | 1.587 | 1.608 | 1.613 | 30 pA | 53 pA |

At ff and 85 C the drain leakage at 2.5 V is far above the 3 pA that the plan allows into a capacitor node, so the channel's loop devices must run at a much lower Vsd there. At -40 C the slope factor changes enough between 0.1 pA and 1 nA that the fit departs by 10% at 0.8 nA, so the sizing takes n at the current where a device runs.

## Sizing and predictions

`bin/weakloop size fc=1k q=4 budget=1u` writes the sizing record sizing/fc1k_q4_1u.tcl, and `bin/weakloop predict sizing/fc1k_q4_1u.tcl` writes the channel's figures at every corner and crossing beside it, in sizing/fc1k_q4_1u.predict.tsv. Both commands are also procs of the weakloop package in xschem and Magic. The record is Tcl that the schematics, the layout generators and the benches read through the array ::wl, so a size is written in one place only.

The sizing takes n and the gate capacitance of the loop device at 1 nA, the integrating capacitor and the reference resistor from the characterisation at tt, and works as follows.

- Each integrator's Ib is 2 pi fc n Vt C. The thesis chapter's (3.38), fc = 2 pi omega = 1/tau, is not used, because it would put fc off by 2 pi.
- Section 2's Q is 0.9, or half the request below Q = 1.8, and section 1's Q is solved so that the product of the two sections has the requested Q. For Q = 4, section 1's Q is 3.80.
- Section 1's input weight is one, so its gain at fc is its Q. The mirror between the sections scales by 1/(Q1 Q2) for unity gain at fc, and each section gets its own input DC bias.
- Every state keeps 20% of its DC value at a 30 nA peak input, at the corner where the PTAT tree (Vt ln K / R) runs lowest. A sizing that cannot is refused, naming the state.
- The lossy integrator takes (1 + 1/Q + sum of phi) Ib. The loop phase counts the gate capacitance of two loop devices on each of four nodes a section, the n-well of one loop device on two of them, and 10 fF of routing a node, which is an estimate until the layout exists.
- The supply is summed from the record's branches and the bias generator and scaled to each corner by Vt / R. A sizing over the budget at any corner of the specification is refused.

The predictions use only each corner's characterisation, its capacitor and resistor and these equations, and are keyed by process, temperature, supply and passives. benches/prediction.py reads them for bench post scripts. From `bin/weakloop predict sizing/fc1k_q4_1u.tcl` on 2026-12-20:

| corner | fc (Hz) | Q | gain at fc (dB) | supply (uA) |
|---|---|---|---|---|
| tt | 1000 | 4.00 | 0.00 | 0.661 |
| slow (ss, 85 C) | 776 | 3.81 | -0.56 | 0.708 |
| fast (ff, -40 C) | 1298 | 4.26 | 0.71 | 0.576 |
| sf | 1005 | 4.03 | 0.08 | 0.661 |
| fs | 995 | 3.97 | -0.07 | 0.661 |

The loop phase does not meet the plan's budget. Q times the sum of phi at the bcs capacitor comes to 0.93 against 0.1, because each level-shifter node carries two 32/2 loop gates of 111 fF at Ib. The Q current centres the design at tt, but Q then moves with the capacitor corner, as the fast corner shows. This stands in signoff/pending.

## Commands

    make        # netlists, layouts and signoff run signoff/channel.toml
    make test   # unit tests (tcltest and pytest), then the same signoff run; CI calls this

`make netlist`, `make layout` and `make record` build their parts alone into build/. `make char`, `make size` and `make predict` write the committed tables, record and predictions again. `make lock` copies the locked specification into signoff/ and is never run by CI.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches at every corner |
| tclsh 8.6 with tcltest | the tool and its tests |
| xschem | schematics and netlists |
| Magic | layouts, drawn with the kit's device generators |
| ngspice | benches |
| Python 3.11 with pytest and scipy | bench post scripts, the prediction reader and their tests, and the scipy.signal cross-check of the sizing |
| IHP SG13G2 PDK | under $PDK_ROOT, with PDK=ihp-sg13g2 |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

Every tool and package that the request names is served on this machine, so none is replaced.

## Layout of the repository

| folder | holds |
|---|---|
| bin/, tcl/ | the weakloop tool and its package |
| char/ | the characteriser's input list, crossings and tables |
| sizing/ | sizing records and their predictions |
| xschem/ | schematics, symbols and xschemrc |
| layout/ | Magic Tcl, one cell per file |
| benches/ | ngspice decks and their post scripts |
| signoff/ | channel.toml, the copied limits and the pending list |
| doc/ | design review table |
| tests/ | tcltest in tests/tcl, pytest in tests/python, inputs in tests/cases and tests/fixtures |
