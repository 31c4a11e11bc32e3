# weakloop-sizer

weakloop-sizer is a Tcl sizing tool and the analog block that it sizes. A request names a centre frequency, a Q and a current budget, and the tool turns it into a current-mode log-domain bandpass channel on IHP SG13G2: sg13_hv_pmos and sg13_hv_nmos in weak inversion with cap_cmim integrators. The channel is two cascaded second-order bandpass sections and a bias generator. It is drawn in xschem and Magic, extracted, and signed off at every corner of the specification. Users are audio front-end teams with a few microwatts per channel.

The first central cells are built so far:

| cell | contents |
|---|---|
| wl_quad | the four loop devices of one translinear loop, 32/2 um sg13_hv_pmos each, in common centroid with a dummy ring and a guard ring |
| wl_cap | the 5 pF cap_cmim integrating capacitor, four units in common centroid |
| wl_lpf1 | the first-order log-domain cell, loop and capacitor referred to an internal rail below vdd, with cascoded bias sources |

The cells are sized by hand in sizing/lpf1_hand.tcl until the sizing tool exists. The plan's other cells, benches, faults and views are listed in signoff/pending.

## First-order cell

wl_lpf1 is set for A = 1 and a 1 kHz corner, so Ib = 2 pi fc n Vt C = 1.26 nA at n = 1.55, 27 C and 5 pF, and Ia = 2 Ib. The lpf1_ac bench drives the extracted cell with ideal bias currents and a 100 nA input bias, and compares its -3 dB frequency with A Ib / (2 pi n Vt C), where n comes from a replica loop device swept in the same deck and C from a replica capacitor at the same corner. These figures come from `signoff run signoff/channel.toml` on 2026-12-20, over the five corners on the extracted netlists:

| row | limit | least | greatest |
|---|---|---|---|
| lpf1_gain | -1 to 1 dB | 0.177 dB (fs) | 0.221 dB (slow) |
| lpf1_f3db_error | -15 to 15 % | -8.6 % (fast) | -7.1 % (slow) |
| lpf1_headroom | at least 0 V | 0.393 V (slow) | 0.475 V (fast) |

The corner sits low because gate and wiring capacitance add to C. On the schematic the error is about -5 %, mostly the output device's gate capacitance that the diode-connected level shifter charges from the capacitor node. The extracted wiring adds about 2.5 points, most of it inside wl_quad. Magic's IHP extraction carries no n-well capacitance, so the two source wells on node z (about 157 um2) are missing from these figures.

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

## Commands

    make        # netlists, layouts and signoff run signoff/channel.toml
    make test   # unit tests (tcltest and pytest), then the same signoff run; CI calls this

`make netlist`, `make layout` and `make hand` build their parts alone into build/, and `make char` runs the characterisation again. `make lock` copies the locked specification into signoff/ and is never run by CI.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches at every corner |
| tclsh 8.6 with tcltest | the tool and its tests |
| xschem | schematics and netlists |
| Magic | layouts, drawn with the kit's device generators |
| ngspice | benches |
| Python 3.11 with pytest | bench post scripts and their tests |
| IHP SG13G2 PDK | under $PDK_ROOT, with PDK=ihp-sg13g2 |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

Every tool and package that the request names is served on this machine, so none is replaced.

## Layout of the repository

| folder | holds |
|---|---|
| bin/, tcl/ | the weakloop tool and its package |
| char/ | the characteriser's input list, crossings and tables |
| sizing/ | hand numbers, later the sizing records |
| xschem/ | schematics, symbols and xschemrc |
| layout/ | Magic Tcl, one cell per file |
| benches/ | ngspice decks and their post scripts |
| signoff/ | channel.toml, the copied limits and the pending list |
| doc/ | design review table |
| tests/ | tcltest in tests/tcl, pytest in tests/python, inputs in tests/cases and tests/fixtures |
