# weakloop-sizer

weakloop-sizer is a Tcl sizing tool and the analog block that it sizes. A request names a centre frequency, a Q and a current budget. The tool turns it into a sizing record for a current-mode log-domain bandpass channel on IHP SG13G2, built from sg13_hv_pmos and sg13_hv_nmos in weak inversion with cap_cmim integrators, and predicts the channel's figures at every corner. The channel is two cascaded second-order bandpass sections with a bias generator and a tuning input. wl_quad, wl_cap and wl_lpf1 are drawn in xschem and Magic and extracted; the other cells are schematics only. Nothing is signed off yet: `signoff run` ends SIGNOFF OPEN, and signoff/pending lists every row, cell and view that is not met or not built, among them rows that wl_top's schematic fails. It is meant for audio front-end teams with a few microwatts per channel.

| cell | drawn as | contents | design notes |
|---|---|---|---|
| wl_quad | layout and schematic | the four loop devices of one translinear loop, in common centroid | doc/lpf1.md |
| wl_cap | layout and schematic | the integrating capacitor, cap_cmim units in common centroid | doc/lpf1.md |
| wl_lpf1 | layout and schematic | the first-order log-domain cell | doc/lpf1.md |
| wl_section | schematic only | one constant-Q bandpass section | doc/channel.md |
| wl_section_q4, wl_section_q1 | schematic only | wl_section as section 1 and section 2 | doc/channel.md |
| wl_mirror | schematic only | the cascoded NMOS mirror between the sections | doc/channel.md |
| wl_channel | schematic only | section 1, the mirror and section 2 | doc/channel.md |
| wl_bias | schematic only | the bias generator with its tuning span | doc/bias.md |
| wl_top | schematic only | wl_bias and wl_channel with the block's ports, the block that is signed off | doc/top.md |

For the default request the cells read their sizes from the sizing record sizing/fc1k_q4_1u.tcl. How the tool characterises, sizes and predicts is described in doc/tool.md, and the design review's findings with the test or run that holds each are in doc/design_review.rst. The plan's other cells, benches, faults and views are listed in signoff/pending.

## Install

These tools must be on PATH:

- signoff, the project's sign-off tool
- tclsh 8.6 with tcltest
- xschem
- Magic
- ngspice
- Python 3.11 with the packages that the tests and post scripts import

The Python packages are installed with

    python3 -m pip install pytest==9.2.0 scipy==1.17.1 klayout==0.30.12

The IHP SG13G2 PDK must be installed under $PDK_ROOT, with PDK=ihp-sg13g2. xschem needs a `~/.xschem` folder, which `mkdir -p ~/.xschem` creates.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

## Build and test

    make        # netlists, layouts and the signoff run for the default request
    make test   # unit tests, layouts, the signoff run and the loop-phase table
    make unit   # tcltest and pytest alone

`make` builds the default request, fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0. It writes the netlists and layouts into build/ and runs `signoff run signoff/channel.toml`. `make test` runs the unit tests, draws the layouts, runs the same signoff run and prints the loop-phase table. CI calls it through `bash .ci/run`. `make netlist`, `make layout` and `make record` build their parts alone.

The specification's table lands in build/signoff/channel/spec/table.md and values.csv, and signoff's report.json in build/signoff/channel/.

## A request of your own

A request is sized and built in a tree of its own with

    make REQUEST="fc=500 q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0"

Each request gets its own tree, named from the parsed request, so this one is built under build/requests/fc500_q4_1u/. The tree holds:

| path | contents |
|---|---|
| fc500_q4_1u.tcl | the sizing record |
| fc500_q4_1u.predict.tsv | its predictions at every corner |
| record/params.spice | the record's parameters for the benches |
| netlist/*.spice | the schematic netlists |
| mag/*.mag, gds/*.gds | the layouts |

One bench deck of signoff/channel.toml (ac, class_a, q_span, bias, supply, tune, startup, headroom or lpf1_ac) is run with its post script on that tree's schematic netlists with

    make sim REQUEST="fc=500 q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0" BENCH=ac CORNER=tt

which prints the bench's figures. CORNER is a corner of the specification or a crossing of char/crossings.toml. The run is placed in build/requests/NAME/hand/BENCH/CORNER/.

The tool can also be run directly:

    bin/weakloop size fc=500 q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0 -out build/mine
    bin/weakloop predict build/mine/fc500_q4_1u.tcl
    bin/weakloop name fc=500 q=4 budget=1u

The first writes the record build/mine/fc500_q4_1u.tcl and prints how each value was read and which listed crossings the request does not meet. The second writes the predictions beside it, and the third prints the record's name. `bin/weakloop` with no command prints the forms. Paths given on the command line are read from the caller's folder, and the tool's own tables come from its own tree. An existing record is not overwritten without `-force`.

A request must lie within these limits:

| key | range |
|---|---|
| fc | 50 Hz to 20 kHz |
| q | 0.5 to 10 |
| budget | positive, at most 10 uA |

Within these limits the tool sizes fewer requests than it reads. The tuning span moves every Ib from a tenth to 14.4 times its value at the sized fc. At Q 4 and a 1 uA budget, requests from 400 Hz to 2 kHz are sized with the four crossings above listed. Below that the loop devices carry less at the low end of the span than their characterisation covers at 85 C, and above it the flipped followers' 8 Ib leaves it at the high end, and the refusal names the device, its current and the corner.

Numbers take the SPICE suffixes f, p, n, u, m, k, meg and g. Note that M and m are both milli, so mega is written meg.

When a request cannot be met, the tool refuses it. It prints one failure a line, the binding condition first, and ends with what can be changed. Every refused request exits with status 2. For example, fc=1k q=4 budget=1u alone is refused at four crossings: at the two cold crossings with wcs passives (slow_cold and fast_wcs) the class A margin falls short, and at ff and 85 C (fast_hot_3v0 and fast_hot_bcs) the flipped followers keep too little Vsd at the low end of the tuning span. The refusal names `-list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0`, which accepts them as listed misses. The record and the summary then say which crossings were listed and why.

## In xschem and Magic

The tool is also a Tcl package that xschem and Magic can load:

    lappend auto_path /path/to/weakloop-sizer/tcl
    package require weakloop
    weakloop::size::size fc=500 q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0 -out mine
    weakloop::predict::predict mine/fc500_q4_1u.tcl
    weakloop::record::publish mine/fc500_q4_1u.tcl

Relative paths are read from the folder that the program was started in, as on the command line. `weakloop::record::load` returns the record as a dict, and `weakloop::record::publish` sets the array ::wl, which the schematics' attributes and the layout generators read. A record is loaded only when every derived value is what its inputs give and every input is what the tool's design choices, the kit's mismatch library, char/devices.txt and the characterisation give. Otherwise it is refused, naming the key, both values and the file.

A layout generator is run from the project's root, with WL_RECORD naming the record and WL_TREE the folder that receives mag/:

    WL_RECORD=build/mine/fc500_q4_1u.tcl WL_TREE=build/mine magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/wl_quad.tcl

xschem and make refuse to run when PDK is not ihp-sg13g2. xschem sends its own output to /dev/null when its input is not a terminal, so in a batch run the refusal shows only as exit status 1.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches at every corner |
| tclsh 8.6 with tcltest | the tool and its tests |
| xschem | schematics and netlists |
| Magic | layouts, drawn with the kit's device generators |
| ngspice | benches |
| Python 3.11 with pytest, scipy and klayout | bench post scripts, the prediction reader, the loop-phase check and their tests, and the scipy.signal cross-check of the sizing |
| IHP SG13G2 PDK | under $PDK_ROOT, with PDK=ihp-sg13g2 |

## Working on the project

- `python3 benches/by_hand.py BENCH CORNER` runs one of the channel's decks and its post script on the schematic netlists at a corner or at a crossing of char/crossings.toml, in build/hand/ (`make sim` runs it on a request's tree, through WL_TREE). signoff sim reaches a crossing only where the passives are those of a corner (`--at temp=-40`).
- The Python benches and checks read the record through benches/sizing_record.py, from the JSON copy that `make record` writes beside the benches' parameters (build/record/record.json).
- One test file runs alone with `tclsh tests/tcl/size.test` or `python3 -m pytest tests/python/test_loop_phase.py`. Each file works in its own folder under build/, and `make test` fails if a run leaves anything changed outside build/.
- A new cell gets a schematic and symbol in xschem/, and a generator in layout/ that draws it with the kit's device generators and labels its ports on metal. It is added to CELLS in the Makefile and to `cells` in signoff/channel.toml, and its plan:cell row comes out of signoff/pending.
- A new bench is a plain ngspice deck in benches/ with a title line that prints `name = value` lines, and a [[bench]] entry in signoff/channel.toml. A post script in Python is added where a figure needs more than ngspice's measures. A row is a [[spec]] entry that names the bench's figure. A row that cannot be met yet is listed in signoff/pending with its figure and the reason.
- After a geometry changes, `make char size predict` characterises it again and remakes the sizing record and the predictions, which are committed.
- After a layout change, `make test` (or `signoff run signoff/channel.toml --only drc,lvs,pex`) extracts it, and `make nodes size predict` remakes the loop-node table that the sizing reads.
- A MOS added, removed or renamed in wl_section, wl_mirror or wl_bias gets its class in benches/headroom.toml in the same change. The headroom bench fails on a device that the table lacks or names in vain, and tests/python/test_headroom_post.py holds the table against the schematic netlists.
- After a change to wl_section, wl_bias or the record, `python3 benches/nodeset.py` writes benches/channel.nodeset, benches/span.nodeset and benches/top.nodeset again from tt, so that Newton's method starts near the block's own state.
- After a change to wl_section's devices, `make nodes size predict` writes the section's loop-node table from its schematic again (layout/wl_section.nodes.tsv) and the record and predictions from it; `make test` fails while the table is stale.
- While working on one bench, `signoff run signoff/channel.toml --only spec` runs the benches alone, and `signoff sim signoff/channel.toml BENCH --corner tt` prints everything that one run prints.
- `bash .ci/run` on a fresh clone with an empty HOME took 1067 s on two cores (`taskset -c 0,1`) on 2026-12-21, at the commit that added the startup deck's operating point at zero supply. The fast corner's pseudo-transients on the supply, tune, headroom and startup benches take most of it. CI must end within 60 minutes on two cores.
- `make lock` copies the locked specification into signoff/. CI never runs it.

## Layout of the repository

| folder | holds |
|---|---|
| bin/, tcl/ | the weakloop tool and its package |
| char/ | the characteriser's input list, crossings and tables |
| sizing/ | sizing records and their predictions |
| rules/ | the project's own layout checks in Python with KLayout (the loop-phase check) |
| xschem/ | schematics, symbols and xschemrc |
| layout/ | Magic Tcl, one cell per file, with each cell's loop nodes (.loop.toml) and the node table that the check writes from them (.nodes.tsv) |
| benches/ | ngspice decks and their post scripts |
| signoff/ | channel.toml, the copied limits and the pending list |
| doc/ | the engineering notes lpf1.md (first-order cell), channel.md (channel), bias.md (bias generator), top.md (top block) and tool.md (characterisation, sizing and predictions), and design_review.rst (the design review table) |
| tests/ | tcltest in tests/tcl, pytest in tests/python, inputs in tests/cases and tests/fixtures |
