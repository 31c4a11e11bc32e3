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

## Commands

    make        # netlists, layouts and signoff run signoff/channel.toml
    make test   # unit tests (tcltest and pytest), then the same signoff run; CI calls this

`make netlist`, `make layout` and `make hand` build their parts alone into build/. `make lock` copies the locked specification into signoff/ and is never run by CI.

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
| tcl/ | the weakloop package |
| sizing/ | hand numbers, later the sizing records |
| xschem/ | schematics, symbols and xschemrc |
| layout/ | Magic Tcl, one cell per file |
| benches/ | ngspice decks and their post scripts |
| signoff/ | channel.toml, the copied limits and the pending list |
| doc/ | design review table |
| tests/ | tcltest in tests/tcl, pytest in tests/python, inputs in tests/cases and tests/fixtures |
