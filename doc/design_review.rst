Design review
=============

The plan's design review found R1 to R10 before design work began, a second review of the first cells, the characteriser and the sizing tool found R11 to R17, and reviews of the channel on its schematic and of the tool's repairs found R18 to R24. Each changed the plan. This table carries every finding into the project and names the test or run that holds it. Tests that belong to parts not built yet are said to be so, and each such part has its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With the first plan's biases (150 nA input, 100 nA IDC a section) section 2's lossless state sits at 0 nA at tt and 27 C, and section 1 clips near 10 nA of input.
     - high
     - The class A conditions are part of the sizing, which refuses a sizing that breaks them. Each section gets its own input DC bias, and the supply budget was rebuilt at about 650 nA.
     - The sizing test that refuses the first plan's biases and names the state that goes negative (tests/tcl/size.test). The sizing also holds class A at the crossings, and lists where it cannot (R15). The class_a bench prints each section's least state current at 1.2 times the 30 nA target peak at every corner, on the schematic of wl_channel, and the rows class_a_section1 and class_a_section2 hold it above zero. Not done yet: the same at 1.2 times the 1% THD amplitude, which waits for the dr bench's search.
   * - R2
     - A pole inside a two-integrator loop removes damping. One node at C/20 in each integrator gives a channel Q of 6.3, and Magic's IHP extraction leaves out every n-well capacitance.
     - high
     - A loop-phase budget, Q times the sum of (Cp/C)(Ib/I) at most 0.1 at the bcs capacitor, and a Q current of (1 + 1/Q + sum) Ib, with well capacitance added from the kit's diode values.
     - The sizing record carries the sum of phi from the characterised gate and n-well capacitance of the section's loop nodes (layout/wl_section.nodes.tsv, from its schematic until it is drawn). In the record written by ``bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0`` (sizing/fc1k_q4_1u.tcl), Q times that sum at the bcs capacitor is 0.33 at the sized fc and at both ends of the span (phase_product, phase_low, phase_high), against 0.1, which stands in signoff/pending. Before R19 it was 1.09, 1.03 and 1.90 with wl_lpf1's routing and wells. The loop-phase check on the extracted netlist and its tests are written (R11, R12). The q, tune_q_low and tune_q_high rows run at the five corners on the schematics of wl_channel and wl_top (doc/channel.md, doc/top.md), and their runs on the layout wait for it. The missing well capacitance stands in signoff/pending as a row starting with 'tool:'.
   * - R3
     - The first plan's 43 dB rested on a swing that the class A path cannot carry, and an earlier wording of the definition referred the noise to the input frequency by frequency.
     - high
     - The limits divide the integrated output noise by the gain at fc where that gain is below one. Noise comes from ngspice .noise over fc/4 to 4 fc with the output device's shot and flicker noise, and the output is section 2's output device itself.
     - Not written yet: the dr bench at every corner, and the noise integral compared once with a flat spectrum.
   * - R4
     - A tuning range fixed in volts loses about a third of its decades from -40 C to 85 C, so ff at 85 C with bcs passives stops at 297 Hz. Widening it puts the slow corner where each 32/2 PMOS leaks 4 to 12 pA and 1/Q moves by 2 to 9%.
     - high
     - The tuning input is a fraction of an on-chip span that scales with Vt. Leakage into each capacitor node stays below 3 pA at 85 C, with cascodes holding Vsd low and off branches held off by gate drive. The corner study adds ff at 85 C with bcs passives.
     - The characteriser's drain leakage column at every corner and crossing (char/). At 2.5 V a 32/2 loop device leaks 6.4 pA at the slow corner and 53 pA at ff and 85 C, so the Vsd of the channel's loop devices must be held low. The bias bench on the schematic of wl_bias, with the 200 Mohm tuning divider connected, scales each corner's predicted fc by the master current at both ends of the span (rows bias_tune_low and bias_tune_high), and was run once at the crossings, where ff at 85 C with bcs passives reaches 172 Hz. The tune bench runs wl_top's schematic at every corner (doc/top.md). Not done yet: the corner study of the channel at the crossings, which were run once on the schematics (plan:study:corners).
   * - R5
     - At ss and 85 C a fixed 10 pA to 2 nA fit window returns n = 1.76 to 1.81 against a local 1.64, and the prediction sits 7 to 11% low.
     - medium
     - The fit window starts at 100 times the corner's current at Vgs = 0, every sized geometry is characterised as wired, and n is given at the Ib and the IDC level.
     - The fit test on a synthetic exponential with a 10 pA floor (tests/tcl/characterise.test), and the slow corner's row of char/loop_p16x2m2.tsv, where n at 1 nA is 1.636. The lpf1_ac bench also takes n locally at the Ib level from a replica loop device at each corner.
   * - R6
     - rhigh at 85 C sits 12.6% below its wcs sheet value, so a prediction from sheet values is off by +22% at the slow corner and -18% at the fast one.
     - medium
     - rppd by default, and the prediction takes the resistor from an operating point at the corner's temperature.
     - The characteriser's resistor table (char/ref_rppd.tsv), compared with a hand calculation from the kit's sheet resistance, tc1 and tc2 at 85 C and -40 C in tests/tcl/characterise.test. The bias bench holds the reference of wl_bias within 5% of Vt ln(8) / R, R from that table at the run's corner (row bias_reference, 1.4% to 1.5% on the schematic). fc_error runs at the slow and fast corners on the schematic of wl_channel (doc/channel.md), and its run on the layout waits for it.
   * - R7
     - A crossing run such as the slow corner at -40 C would read the 85 C prediction.
     - medium
     - Predictions are keyed by process, temperature, supply and passives, and a combination that was not characterised is an error that names it.
     - The prediction reader's tests with an uncharacterised temperature and with two corners in both orders (tests/python/test_prediction.py), and the predict test with an uncharacterised crossing (tests/tcl/size.test). The lpf1_ac post script also takes Vt from SIGNOFF_TEMP, not from the corner's name.
   * - R8
     - Halving a capacitor through the sizing record moves the prediction with it, halving a section 2 capacitor moves the peak by only 0.9 to 2.4%, and a widened loop device cannot fail fc_spread.
     - medium
     - Patches touch the schematic and the layout generator, never the record, and the halved capacitor is one of section 1's. The widened device keeps its fc_spread entry as an expected miss, and a second entry must fail the locked row fc_band.
     - Not written yet: signoff's faults check with all entries. Each entry is added with the part that it tests, and until then stands in signoff/pending.
   * - R9
     - With hv NMOS at 2.8% per pair the first plan's Q-path sizes give sigma(Q)/Q of 14.5 to 18.7% against the 10% stretch row.
     - medium
     - At most 1.8% error at each capacitor node, which needs Q-path NMOS near 550 um2 and PMOS near 400 um2. The area budget carries them.
     - The q_spread row over 40 samples runs on the schematic of wl_channel (4.4% at tt), and the sizing chooses the Q-path devices for it and predicts 9.2% (R17). The run on wl_top waits for its layout.
   * - R10
     - In the thesis chapter's first-order cell built in PMOS (Current-Mode Filterbank Frontend, section 3.7) the capacitor node sits 176 mV below the loop's rail, which leaves no room for a cascoded source.
     - high
     - The loop and its capacitor are referred to an internal rail about 0.5 V below vdd, and every current source into a capacitor node keeps at least 8 Vt plus 100 mV of headroom.
     - wl_lpf1 is built this way. Its lpf1_ac bench prints the Ia source's headroom, and the row lpf1_headroom holds it above 8 Vt plus 100 mV at the five corners after extraction. The headroom bench holds the saturation margin of every current source, cascode and loop device of wl_top at span_lo, the sized fc's tap and span_hi (row headroom, benches/headroom.toml). With the 20/1 um rail it missed at span_hi, where section 2's 8 Ib sink MN2c left saturation (R18). With the 2/2 um rail the least margin on the schematic is 68 mV (slow, section 2's ME1 at span_lo) to 325 mV (fast). At the crossings, run once by hand, it is 76 to 397 mV, but -41 mV at fast_hot_bcs, on section 1's MF1 at span_lo, and fast_hot_3v0 finds no operating point (doc/top.md).
   * - R11
     - wl_quad ran all twelve device pins on metal3 over every unit, so the extracted wl_lpf1 carried 65 fF on g3 and 82 fF on z of coupling to nets that do not follow them, against about 10 fF.
     - high
     - The quad's pins are the loop's six nets. Each unit is strapped locally, one riser runs in every column gap so every unit sees the same metal, and no wire crosses another device's gate.
     - The loop-phase check (rules/loop_phase.py) as bench lpf1_loop at the five corners, with the row lpf1_loop_routing holding each node at the Ib level to 10 fF; `make loop-phase` prints every node's table after the signoff run.
   * - R12
     - The sizing counted two loop gates on each level-shifter node where only the output device's lags, counted two of the four wells on z, and took routing as a fixed 10 fF.
     - high
     - phi counts only capacitance to nets that do not follow a node, which each cell states beside its layout (layout/wl_lpf1.loop.toml), every drawn well on the node, and the routing read from the extraction. The sizing reads the check's node table (layout/wl_lpf1.nodes.tsv) and weighs each node at its own current.
     - The check's tests (tests/python/test_loop_phase.py), a simulation of 100 fF added from g3 to r against the check's count (tests/python/test_loop_phase_sim.py), and the row lpf1_f3db_prediction, which holds the extracted cell's -3 dB frequency within 5% of the tool's prediction that counts these nodes.
   * - R13
     - The follower's drain sat on vss, 2.56 V from its well on z, and its junction leaked 6.4 pA at the slow corner and 53 pA at ff and 85 C into the capacitor node, against 3 pA.
     - high
     - The follower's drain is cascoded by a 256/0.5 um PMOS with its gate on iin and its well on its own source, its drain lifted by two NMOS diodes, which holds the follower's Vsd near 0.15 V. The characteriser tables the junction at that Vsd and the n-well leakage to the substrate.
     - char/follower_p32x2m2.tsv and char/nwell.tsv, with a hand check of the n-well leakage against the kit's diode card (tests/tcl/characterise.test); the row lpf1_leakage holds the leakage into z at 3 pA at the five corners.
   * - R14
     - A sizing record with ib changed from 1.26 to 1.36 nA, or an exponent raised by one, was accepted and written to the benches.
     - medium
     - Loading a record derives every computed value again from its inputs and refuses a departure beyond one part in a million, naming the key, both values and the file.
     - tests/tcl/record.test: ib raised by 0.1 nA, iq1 and iin1 with their exponents raised, and ib off by half and by twice the tolerance.
   * - R15
     - At the slow-cold and fast-wcs crossings the tree scale is 0.713 against the 0.871 that the biases were set at, so the states keep 2.2% of their DC value instead of 20%, and nothing was said.
     - medium
     - Class A and the budget are held at every corner and crossing. A sizing that breaks one at a crossing is refused naming it, unless the request lists that crossing, which then stands in the record and in signoff/pending.
     - tests/tcl/size.test: the default request refused without its list, one crossing listed of two, a listed crossing in the record, and a request (fc 2.5 kHz, Q 6) that fails at the hot crossings only. The rows plan:crossing:slow_cold and plan:crossing:fast_wcs.
   * - R16
     - Raising the loop nodes' currents to cut phi multiplies the source and sink error at the capacitor nodes and breaks the supply at the top of the tuning range.
     - medium
     - Capacitance comes down before any current goes up. No node current is raised in the first-order cell; the loop phase is weighed at each node's own current.
     - The loop-phase check and the sizing's loop-phase product in the record, with the product at span_lo and span_hi (phase_low, phase_high), equal now that every loop node of the section carries a current that follows Ib. The tune bench on wl_top shows Q at both ends (doc/top.md), and the q_span bench on wl_channel at six Ib scales (doc/channel.md).
   * - R17
     - The first-order cell's own self-cascode mirrors, 2/8 um lower devices of 16 um2, gave its corner 8.5% sigma over 40 mismatch samples, against 5% for the whole channel.
     - high
     - The sizing chooses the Ib sinks from their share of sigma(fc)/fc and the Ia sources with them from sigma(Q)/Q, using the kit's mismatch library, and predicts each sigma.
     - tests/tcl/size.test: each share just inside and just past its figure, and the kit's figures read from its library. The record's lpf1_sigma_f3db against a 40-sample run of the lpf1_ac bench (doc/lpf1.md).

Cases from a second review of the plan
--------------------------------------

A second review of the plan raised three cases by reading, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - case
     - finding
     - test or run
   * - 1
     - The supply row can pass at the sized fc while the block draws over 1 uA at the top of its tuning range, because the Ib and Q copies follow the tuning input.
     - benches/supply.sp runs wl_top at span_lo, the sized fc's tap and span_hi with the 200 Mohm divider, and the row supply_span_hi of the project's own holds the largest. On the schematic it comes to 1.93 to 2.34 uA, and the row stands in signoff/pending with that figure (doc/top.md).
   * - 2
     - A user's divider across span_lo and span_hi loads a span of megohms and loses the top of the range, while a bench on ideal sources passes.
     - The lowest divider resistance, 200 Mohm, is stated in doc/bias.md and is the record's divider_min, the span is sized with it, and the bias, supply, tune and startup benches each drive tune through that divider. The datasheet, which would carry it to a user, is not written yet (plan:view:datasheet).
   * - 3
     - The n-wells on a capacitor node leak to the substrate, and nothing counted it. The kit's ddnwpsub card gives 10 fA per um2 and 56 fA per um of edge at 85 C, so the wells on z of the first-order cell leak about 11 pA against 3 pA.
     - char/nwell.tsv with its hand check, and the row lpf1_leakage, which stands in signoff/pending with its figure. On the extracted cell the wells on z leak 16.2 pA at 85 C (doc/lpf1.md).


Review of the channel on the schematic and of the repairs
---------------------------------------------------------

A third review ran wl_channel, wl_bias and wl_top on their schematics with decks derived from the benches, and a fourth tried the tool and the build as a new user would.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R18
     - On ideal tree sources at tt, Q fell from 3.00 at the sized Ib to 2.29 at 12.2 Ib and 1.59 at 14.4 Ib, because section 2's flipped follower source e2 rose to 3.26 V, its hold device went into the triode region with 33 mV across it, and the 8 Ib sink MN2c left saturation.
     - high
     - The rail is set lower by a real device, a 2/2 um diode in place of 20/1 um, chosen by the sizing as the widest diode that leaves the e nodes 3 Vt + 30 mV under vdd at span_hi and the flipped followers 4 Vt + 30 mV of Vsd at span_lo at every corner, from the tabled gate voltages of the rail, loop, hold and shift devices (doc/tool.md, Rail). A lower rail from a 1/2 um diode gave the headroom too but cost Q at span_hi through the diode's impedance.
     - The headroom bench (row headroom) holds every held current source, cascode and loop device of wl_top at span_lo, the tap and span_hi at the five corners. The tune bench gives Q at both ends of the span (rows tune_q_low, tune_q_high) and the q_span bench Q at six Ib scales on wl_channel (doc/channel.md, doc/top.md). At fast_hot_3v0 and fast_hot_bcs the flipped followers keep 72 mV at span_lo by the sizing's estimate, and the default request lists both crossings (plan:crossing rows in signoff/pending).
   * - R19
     - The Q current cancelled an estimated phi of 0.231, from wl_lpf1's routing and wells, where the schematic's effective phi was about 0.14, so Q sat 25 % low, and 1 % of Q current moves Q by about 4 %.
     - high
     - The lossless follower's cascode takes its gate from iin, off g1. Its gate-to-drain overlap had coupled g1 to its lift node, which swings with ln Iy, and that path alone moved Q by a fifth. The Q current centres the section's own loop phase, 0.070 at tt, counted from its schematic by rules that added capacitors on the schematic showed (doc/channel.md, Loop phase). Smaller followers and feedback devices moved Q by under 1 % and were not kept.
     - The ac bench at five corners (row q, Q 3.65 to 3.94 within 3.5 to 7.2 % of the prediction). The q_span bench holds the tool's Q against the simulation at 0.1, 1, 3, 6, 12.2 and 14.4 times Ib (row q_span_model, within 10 %), which misses above 6 times Ib, where the simulated Q falls by up to 15 % and the model's does not move (signoff/pending). Q times the sum of phi before and after is in doc/channel.md.
   * - R20
     - The supply peaked at 243 uA on the startup deck at fast while the limiters' 59,000 um2 of gate charged from Ib, the trajectory depended on netlist details, and a latched state was seen.
     - high
     - Not made yet: a designed power-on path in place of the limiters.
     - Open. The startup bench and the plan's operating-point check stand in signoff/pending (plan:size:limiters, plan:check:operating_point).
   * - R21
     - At slow the block drew 1025.8 nA at the tap, and the tool's supply sum was 30 % under the schematic.
     - medium
     - The generator's own current comes down and the tool counts every branch. Not made yet; R19's smaller loop phase lowered the input biases, so the block now draws 0.92 to 0.98 uA at the tap on the schematic.
     - Open for the tool's sum (supply_prediction in signoff/pending). The supply bench at the five corners (rows supply, supply_prediction).
   * - R22
     - The Ib-proportional part of the channel, about 45 Ib, draws some 1.6 uA at span_hi before the class A bias and the generator.
     - medium
     - None within this topology. The project's row supply_span_hi stays printed as unmet with its analysis and attempts.
     - The supply bench's row supply_span_hi with its out_of_reach record in signoff/channel.toml, listed in signoff/pending.
   * - R23
     - A drawn capacitor, a geometry name, an edited log and a re-used record name were taken as they came, and the package read its defaults from the working folder.
     - medium
     - Every drawn value and name is derived again on load, sweeps must rise and n be at least 1, record names are unique with no overwrite without -force, and defaults come from the package's own root.
     - tests/tcl/record.test, tests/tcl/characterise.test and tests/tcl/command.test, a case each.
   * - R24
     - The Makefile's own PDK setting hid another kit in the environment, a record with an unknown key, another kit or a cut last digit loaded, a record's node capacitances could be forged consistently, -force without -out rewrote the committed record, and Q 8 to 10 was refused with no value offered.
     - medium
     - Not made yet.
     - Open (issue on the fourth review's repairs).
