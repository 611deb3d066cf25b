Design review findings
======================

The findings on the plan (*isochron-wire architecture*) come from *Design review of the
architecture* (R1 to R10, R11 to R14 on pin capacitance and timed paths, R15 from a trial of
the wire-load flow, R16 to R20 on wires, wire-load models and the ring, R21 to R24 on grouping
for every corner, the driver of the pi check and the library size, and R25 to R29 on bounding
capacitance ranges, NAND-stage rings, sequential cells and RC corners) and from *Cases from a
second review of the plan* (S1 to S3, its cases 1 to 3). T1 is the trial of timed paths that
started the pin capacitance repair, and T2 a weakness that we
found while choosing the new definition. T3 to T6 came up when ``sg13g2_xnor2_1`` and
``sg13g2_a221oi_1`` joined the library and the timed paths, T7 to T10 with ``sg13g2_mux4_1``, and
T11 to T14 with ``sg13g2_ebufn_2``, T15 and T16 with the corners ss_1p14V_125C,
ff_1p26V_m40C, ss_1p08V_125C and ff_1p32V_m40C, and T17 to T19 with the wire-load models, the
enable tables' own index and the ring. T20 came up when the wire-load counter was widened, T21
with the NAND-stage rings, T22 to T26 with ``sg13g2_dfrbp_1``, T27 with the description of
the layer RC files, and T28 with the fanout-4 chain of ``sg13g2_inv_1``.
The table holds every finding with the failing case, its
severity, the fix and the test or run that covers it. A finding whose part is not built yet says
so, and that part has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The lowest load points of ``sg13g2_ebufn_2`` (1, 1.89 and 3.55 fF) lie below its declared Z
       capacitance (4.5 fF rise, 7.4 fF fall at tt). Taking that capacitance off the index asks for
       external capacitors of -3.5 to -0.7 fF in three or four columns of every table. One offset
       shared by both edges would also leave rising Z 1.45 fF too light, which is 6.9 % of a 63 ps
       delay.
     - External capacitors run from 1 fF to 300 fF in every table. The index is written as the
       external capacitor plus ``rise_capacitance`` in rise tables and plus ``fall_capacitance`` in
       fall tables, and a negative external capacitor is refused (*isochron-wire architecture*,
       "Tables and the speed-up").
     - Built in ``isochron/liberty/writer.py``. Each table's index is the external capacitors plus
       the output's offset for the table's edge, in a template of its own, and the writer refuses
       a negative external capacitor with the cell, pin, arc and table named. Our ``Z`` is 5.13 fF
       rise and 5.10 fF fall at tt (``doc/three_state.rst``). ``tests/test_threestate.py`` writes
       4.5 fF and 7.4 fF and reads 5.5 fF and 8.4 fF back as the first index point of the rise and
       fall tables.
   * - R2
     - high
     - A copy of the shipped header brings along ``default_operating_conditions``,
       ``default_wire_load`` and ``default_wire_load_selection``, which name groups that our
       libraries do not contain. OpenSTA warns about each of them and signoff's ``liberty`` check
       allows no warning, so every library would fail.
     - Only thresholds, slew derate and units are taken from the shipped header. An attribute that
       names a group is generated from the groups we write or is left out (*isochron-wire
       architecture*, "Liberty header").
     - Built. The writer (``isochron/liberty/writer.py``) writes ``default_operating_conditions``
       only for the ``operating_conditions`` group that it writes, and it writes no wire_load
       attribute. ``tests/test_writer.py`` reads a written library into OpenSTA and fails on any
       warning. In a run of ``signoff run signoff/sg13g2.toml`` the ``liberty`` check read both
       committed libraries without a warning.
   * - R3
     - high
     - CI rebuilt three cells into a corner file and ``[[rebuilt]]`` compared it with the committed
       seven-cell file. The two could not be equal, so CI would fail on every landing. The tt
       reference library that signoff's ``reference`` check needs had not been committed.
     - A sample library per corner, made by the same writer, is committed and ``[[rebuilt]]``
       points at it. The tt reference library is committed for signoff (*isochron-wire
       architecture*, "CI").
     - Built. CI rebuilds the sample into ``build/sample`` and ``[[rebuilt]]`` compares it with
       ``lib/sample``. The committed ``lib/reference/tt_1p20V_25C.lib`` is judged by signoff's
       ``reference`` check.
   * - R4
     - medium
     - Timed with the worst side state merged, ``sg13g2_a221oi_1`` A1 rise reads 0.135 ns instead of
       the 0.113 ns of the ring's own state (B1 = B2 = 0). OpenSTA also times the default
       ``non_unate`` arc of ``sg13g2_xnor2_1`` next to its ``when`` arc. Worked out on the kit
       tables, the ring period comes out 3.4 % to 3.9 % long at three corners and 5.8 % long with
       both effects, a third of the 10 % gate.
     - One ``when`` group per side state, merged by the rule of R10, plus a default group. In the
       ring STA the tied pins get ``set_case_analysis`` and ``sta_cond_default_arcs_enabled`` is 0
       (*isochron-wire architecture*, "Arcs" and "Ring prediction").
     - Built for the cells, not yet for the ring. ``isochron/arcs/groups.py`` writes one ``when``
       group per merged group of side states and a default group that is the latest state at each
       point with that state's transition, and checks every ``when`` against the cell's function
       (``tests/test_groups.py``). The timed paths tie each stage's side pins to a state of its own
       ``when`` group and disable the default groups, and ``time_path.tcl`` also puts
       ``set_disable_timing`` on every edge that the case analysis disables (T5, T10). The ring
       has a row in ``signoff/pending``.
   * - R5
     - medium
     - The cache key held only the deck text and the top-level model file. A change to how the
       disable point is measured in Python, or a kit update inside a nested model file
       (``sg13g2_moslv_mod.lib``, included by ``cornerMOSlv.lib``) or in ``psp103.osdi``, would
       bring back stale numbers, and cells that were not run again would reach ``lib/`` unchecked.
     - The key also depends on every nested model file, on each OSDI module and on the measurement
       code with its parameters (*isochron-wire architecture*, "Simulation session").
     - Built. The key in ``isochron/spice/cache.py`` holds the deck text, the alter and analysis
       lines, the ngspice version, a digest of every model file reached through nested ``.lib``
       and ``.include`` lines, each OSDI module, and a digest of the measurement code and
       parameters. ``tests/test_cache.py`` changes a nested model file, an OSDI file and the
       measurement digest in turn and expects a new key each time. ``tests/test_characterise.py``
       characterises a corner twice and expects zero runs on the second pass and an identical
       library.
   * - R6
     - medium
     - ``global_placement`` has no seed option and gives the same placement each time, so a second
       placement "with another seed" either stops with an error or repeats the first. The median
       wire-load error is then 0 % by construction and the gate cannot fail.
     - The second placement uses another target density and another pin arrangement, and a check
       asserts that the two sets of half-perimeters differ (*isochron-wire architecture*,
       "Wires"). R15 changed how the pins are placed.
     - Built with R18 in ``isochron/wires/``. The two sets of half-perimeters must differ, or
       ``isochron wires`` fails (``check_distinct``, tested on two equal placements in
       ``tests/test_wireload.py``).
   * - R7
     - medium
     - The separable fill was budgeted as a fourfold saving. With the kit tables as a stand-in and
       the unseen-point check at the table corners, 1 of 49 timing groups passes at tt, and a table
       that falls back costs 106 runs (19 + 8 + 75 + 4) against 108 for a checked full grid.
     - Every arc is budgeted at full-grid cost. The table corners are run first, so a miss falls
       back at once, and the sign fault is caught on an analytic separable table
       (*isochron-wire architecture*, "Tables and the speed-up" and "Budgets").
     - Built in ``isochron/arcs/tables.py`` and ``isochron/arcs/sweep.py`` (``TableSweep``).
       Each group's tables are filled from the cross of the state that gives them. The fill is
       checked at the four table corners, two grid points off the cross, two off-grid points
       and the first load of every slew, which the probe runs anyway for the merge. A miss at
       any of them sends both tables of those runs to the full grid, whose rows reuse every
       point already run, and the off-grid points are then checked on the full grid too.
       ``characterise --full-grid`` skips the fill. At 2db1989 the fill held for 19 to 23 of the
       106 to 112 shared grids of a corner: the select pins of ``sg13g2_mux4_1`` and the disable
       tables of ``sg13g2_ebufn_2``. Every other table missed at one of its four corners,
       ``sg13g2_inv_1`` by 34 to 67 times the bound. The fill saved 8.7 % to 10.9 % of the table points. At
       tt the bench ran 14,114 runs in 352 s with the fill against 15,289 runs in 423 s with
       the full grid (*Benchmark*, "Fill against the full grid"). The filled tables lie within
       0.89 of the bound of the previous full-grid tables, but the error is one-sided at slow
       inputs and light loads. The kit median moved from 1.52 % to 1.51 % at tt, from 1.44 %
       to 1.45 % at ss_1p08V_125C and from 1.73 % to 1.76 % at ff_1p32V_m40C. With the
       previous full-grid values put back in the filled ``sg13g2_mux4_1`` tables, the fast
       corner reads 1.72 %, so the fill accounts for its rise. With the default groups of T4
       the libraries read 1.49 %, 1.44 % and 1.72 %, each below its figure before the fill.
       ``tests/test_fill.py`` fills an
       analytic separable table exactly without the fall-back, which catches the sign fault
       (``tests/faults/fill_sign.patch``).
   * - R8
     - medium
     - A 4 ns window was assumed for every run. ``sg13g2_a221oi_1`` A1 rise at 2.5074 ns and 300 fF
       at slow 1.08 V and 125 C needs at least 10 ns (a 4.18 ns ramp, a 5.08 ns delay and a 5.75 ns
       slew). About 23 % of its rise points would not reach 80 %, and the cell would be dropped.
     - The stop time is set from the neighbouring point's delay and slew plus three output slews.
       A run that does not complete is repeated with the window doubled, up to four times, and the
       point then fails (*isochron-wire architecture*, "Simulation session").
     - Built in ``isochron/arcs/cellrun.py``, where the neighbouring smaller load gives the delay
       and slew and the window is scaled by the load ratio. ``tests/test_characterise.py`` checks
       that a point which does not complete fails with the cell, corner and load named and leaves
       no cache row. At ss_1p08V_150C the 2.5 ns, 300 fF points of both cells completed, and so
       did the slowest point of ``sg13g2_buf_8`` (2.5074 ns and 2.4 pF), with delays of 1.794 ns
       rising and 1.613 ns falling and slews of 1.862 ns and 1.528 ns.
   * - R9
     - medium
     - The CI sample (``sg13g2_nand2b_1``, ``sg13g2_xnor2_1``, ``sg13g2_ebufn_2``) had no pin with
       several side states of one sense. The latest-of-states path, which 106 of 192 tables use,
       was therefore not rebuilt in CI.
     - ``sg13g2_a221oi_1`` is added to the sample, which then takes about 35 minutes on two cores
       (*isochron-wire architecture*, "CI").
     - Built. The CI sample is ``sg13g2_nand2b_1``, ``sg13g2_xnor2_1`` and ``sg13g2_a221oi_1``
       at both built corners, rebuilt into ``build/sample`` and compared with ``lib/sample`` by
       ``[[rebuilt]]``. The time-step limit now follows the output edge only (the input's knots
       are breakpoints), which cut ``sg13g2_a221oi_1`` at ss_1p08V_150C from 2439 s to 616 s of
       worker time and moved no table by more than 0.25 %. With the shared grids split by slew
       row and the shorter runs of T7 and T8, ``.ci/run`` on a clean clone of commit b2f6886 on two
       cores (``taskset -c 0,1``) took 30.9 minutes. The sample took 9.5 of them (303 s at tt and
       270 s at ss_1p08V_150C, against 525 s and 465 s at commit 822d3ee), and the timed paths,
       now 40 stages long with ``sg13g2_mux4_1``, took 16.5. ``sg13g2_ebufn_2`` joined the sample
       at commit d41c2c2, and ``.ci/run`` on a clean clone of that commit took 45.0 minutes on
       cores 0 and 1 while other characterisation and path runs used cores 2 to 7. The sample
       took 410 s at tt and 432 s at ss_1p08V_150C, and the paths 600 s and 812 s.
   * - R10
     - medium
     - A ``when`` group for each full side state of ``sg13g2_mux4_1`` gives 38 groups and about
       355 kB per corner, and 433 kB once the grid grows. That is over the 400 kB budget.
     - Side states whose tables agree within 1 % or 0.5 ps are merged into one cube ``when`` (the
       unselected data inputs of the mux, as the kit writes them). The budget is 300 kB per corner
       (*isochron-wire architecture*, "Arcs" and "Budgets").
     - Built. The largest cubes of side states that agree are taken first, and a cube is taken
       only when every state that its ``when`` allows is a sensitising state of the group
       (``isochron/arcs/groups.py``). States are compared at their probe points before any full
       grid is run (T7). ``tests/test_groups.py`` merges two states 0.9 % apart and keeps them
       apart at 1.1 %, and ``tests/test_probes.py`` keeps apart the one state of a three-input
       toy function that differs in one point. ``sg13g2_mux4_1`` gets 23 groups at both built
       corners. The four data pins each merge all 8 of their states into one group without a
       ``when``, and S1 merges its 16 states into four cubes of 4, as the kit writes them. S0
       keeps 13 ``when`` groups, because its states differ by more than 1 % with the unselected
       data pair. The library is 273.2 kB at tt and 274.3 kB at ss_1p08V_150C (T9). No states of
       ``sg13g2_xnor2_1`` or ``sg13g2_a221oi_1`` merge.
   * - S1
     - high
     - A disable delay of ``sg13g2_ebufn_2`` taken through the pull resistor follows the resistor,
       so the three-state disable tables would ship the bench resistor. The case held. At tt and
       300 fF the 10 % delay was 326 ps with 10 kohm and 662 ps with 20 kohm, against 315 ps and
       630 ps from the hand figure 0.105 RC. Without a resistor the output transistors carry only
       leakage before the edge, so a current criterion needs the resistor as well.
     - Every disable point is timed by the current of the enable device (XP2 for Z high, XN3 for
       Z low) falling to 10 %, with the resistor stated. The comparison with the second bench is
       made at the largest load. With a resistor this current fell to 10 % after 5 to 8 ps
       (Z high) and 40 to 41 ps (Z low) at both loads and both resistors.
     - Built in ``isochron/arcs/cellrun.py`` and ``isochron/arcs/threestate.py``. The enabled
       device is found in the netlist and its PSP channel current is read in every disable run.
       The 10 kohm pull of the case did not hold when doubled, and the pull is now 50 ohm (T11).
       A second bench of another kind, a DC sweep of the device's current and a transient of its
       gate, is held against the table at the largest load (``doc/three_state.rst``).
       ``tests/test_threestate.py`` covers the 10 % point on hand-made traces of both signs, a
       missing current vector, and the table point against the second bench at one slew.
   * - S2
     - high
     - Used as the wire itself, the reduced pi leaves too little resistance ahead of the far
       capacitance, so wires delivered this way would ship 44 % short. The case held in direction
       but not in size. For 400 ohm and 100 fF into a 100 fF pin, the distributed line gave
       43.6 ps at 50 % and the O'Brien-Savarino pi 24.5 ps. The 35 ps quoted in the case is the
       Elmore figure of the pi.
     - The pi serves only as the driver's load, and the wire is built from symmetric C/2n, R/n,
       C/2n segments. With n = 2 these came within 1 % of the line.
     - Built in ``isochron/wires/`` and ``isochron/paths/``. OpenSTA gets the pi as the driver's
       load and the Elmore delay to each load pin. ngspice and SPEF get eight symmetric segments,
       and at every corner doubling from four moves the far end's delay of the 1000 um check wire
       by less than 0.5 % (``isochron wires``). ``tests/test_wires.py`` holds the Elmore delay of a
       two-segment line by hand and the segment rule just past its 0.5 %.
   * - S3
     - medium
     - Wire resistance is taken at 27 C for every corner. The case held. The kit's Magic extraction
       rules carry no temperature, while the SG13G2 process specification (section 2.13) gives a
       TC1 of 3400 ppm/K for Metal1, 3500 ppm/K for Metal2 to Metal5, 3700 ppm/K for TopMetal1 and
       3800 ppm/K for TopMetal2 at 27 C. For Metal2 the resistance is 1.43 times as large at 150 C
       and 0.77 times at -40 C.
     - Each layer's resistance is scaled by 1 + TC1 (T - 27 C), and the result is checked against
       a hand calculation at one hot and one cold corner.
     - Built in ``isochron/wires/layers.py``, with the coefficients kept in one table that cites
       the specification. ``tests/test_wires.py`` checks the factor by hand at 150 C and -40 C
       for Metal1, Metal2 and TopMetal2, and that temperature leaves capacitance alone.
   * - T1
     - high
     - A fanout-1 chain of nine ``sg13g2_inv_1`` started by a kit ``sg13g2_buf_2`` timed 14.0 %
       long in OpenSTA at tt (232.8 ps against 204.2 ps in ngspice) and 13.9 % long at
       ss_1p08V_150C. The last stage, which drives no pin, was within 1.5 %, so the tables were
       right and the pin load was wrong: ``sg13g2_inv_1`` A was written as 3.75 fF, the charge over
       the whole input edge, which counts the Miller charge that flows after the driver's 50 %
       crossing. The kit writes 2.92 fF with ranges up to 3.27 fF and times the chain +0.4 %.
     - Input pin capacitance is an effective capacitance, the linear capacitor that reproduces the
       edge at the pin behind a reference driver, fitted to its 50 % time and its slew together.
       The driver, slew and fit were chosen on whole timed paths, and ``isochron paths`` gates
       every corner at 10 % (*isochron-wire architecture*, "Arcs" and "Timed paths").
     - Built. ``isochron/arcs/capacitance.py`` fits the capacitors, and ``make pincap-study``
       times 42 candidate definitions on the paths and chooses the driver, slew and fit at each
       corner (``reports/pin_capacitance.md``, explained in ``doc/pin_capacitance.rst``).
       ``make test`` runs the gate.
   * - R11
     - high
     - The path gate cannot catch a wrong pin capacitance on its own. On a ring timed from the
       kit's tables, doubling one pin moves the period by +2.7 % to +5.6 %, inside 10 %. A rise and
       fall value swapped cancels to first order in a rise-plus-fall sum, and once ``differs`` is
       declared signoff compares no pin.
     - Every written pin value gets a second bench: the reference driver into the real pin
       against the same driver into a capacitor of the written value, rise and fall apart, within
       5 % or 2 ps.
     - Built. ``characterise`` reads the values back from the Liberty text it has just made and
       leaves out a cell whose pin misses. The corner reports list every pin's bench.
       ``tests/test_pin_capacitance.py`` shows that the bench fails a doubled value (ratio 9.3)
       and swapped rise and fall values (ratio 1.8) on an NMOS-gate pin whose edges differ
       (9.53 fF rise, 10.72 fF fall), and passes the fitted values (ratio 0.59). signoff's
       capacitance check passes on charge over swing within its own factor, so no ``differs``
       entry was needed.
   * - R12
     - high
     - A range on ``Z`` of ``sg13g2_ebufn_2`` breaks R1's index. STA adds the range's greatest
       value in max and its least in min analysis, while the index holds one value, so one
       analysis reads the table 1.8 to 2.9 fF off, 8 to 10 % of a 63 to 66 ps delay.
     - Z's capacitance is charge over swing with the driver off, and each range is one point
       equal to the value that the index adds. The spread is reported.
     - Built. ``Z`` is written as the charge over swing with ``TE_B`` high behind the reference
       driver, the mean over ``A`` low and high, and each range is that one value. The spread over
       ``A``, drivers and slews is in the corner reports.
   * - R13
     - high
     - A chain through every arc kind would cross ``three_state_disable``. OpenSTA times the next
       stage from it, but in ngspice Z floats and that stage never switches, so the gate would
       fail at every corner.
     - Paths never cross a disable arc, and the path script puts ``set_disable_timing`` on it.
       The disable arc keeps its own bench.
     - Built in ``isochron/paths``, which leaves disable arcs off every path and disables them in
       ``time_path.tcl``. ``tests/test_paths.py`` builds paths from a library with enable and
       disable arcs (``tests/cases/paths_when.lib``). The disable tables keep their own benches
       (S1, T11).
   * - R14
     - medium
     - A range over drivers and slews biases max paths long. ``sg13g2_inv_1`` A fitted behind
       two drivers at two slews spans 2.64 to 3.29 fF, and max analysis takes 3.29 fF where
       2.9 fF timed the chain within 0.3 %.
     - Ranges span side states only, fitted at one condition chosen on the timed paths, and the
       written value is their mean. The spread over drivers and slews goes in the corner report.
       One path per corner is also timed for min delay.
     - Built, and changed by R26 and T28. Each end of a range is one definition (a driver, a
       slew and a fit) chosen at each corner, and spans the side states. The spread of the
       written fit over ``sg13g2_inv_1`` and ``sg13g2_inv_4`` at the characterisation's slews is
       in ``reports/<corner>.md`` and not in the library. Every path is timed in min and in max
       analysis at every corner (``reports/paths.md``).
   * - R15
     - high
     - In the installed OpenROAD ``place_pins -random -random_seed`` is obsolete. It warns, places
       no pin, and ``global_placement`` then stops on an unplaced clock port.
     - The second placement uses another target density and places the pins one by one with
       ``place_pin`` in an order drawn with a fixed seed. The check that the two sets of
       half-perimeters differ stays.
     - Built in ``flow/place.tcl``. The first placement runs ``place_pins`` and writes the slots it
       chose. The second puts the ports into the same slots one by one with ``place_pin``, in an
       order shuffled with seed 1, and ``tests/test_flow.py`` runs both and checks that their
       half-perimeters differ.
   * - R16
     - high
     - Wire capacitance taken for a lone wire over substrate is far too low for a routed wire.
       The area and fringe terms of the kit's extraction rules give 73 aF/um for Metal2 and
       65 aF/um for Metal3, where the OpenROAD flow's correlated values are 169 aF/um and
       183 aF/um, and one neighbour at the 0.48 um pitch adds 166 aF/um by the rules' own
       sidewall term. The wire-load groups and the ring wires would inherit the low value, and no
       gate would see it, because OpenSTA and ngspice would take the same value.
     - The written capacitance per micron is the sum of the rules' area, fringe and sidewall
       terms for a wire with one neighbour at the routing pitch, 239 aF/um for Metal2. The report gives the bounds, the wire alone and with both
       neighbours, and sets the flow's correlated values beside them as a reference
       (*isochron-wire architecture*, "Wires").
     - Built in ``isochron/wires/layers.py``. ``isochron wires`` writes each corner's layer RC
       for OpenROAD from that sum (Metal2 239.1 aF/um at nominal), and
       the corner report gives the wire alone, with both neighbours and the flow's values
       beside it. ``tests/test_wires.py`` holds Metal2 against the hand figure
       ``18.18 * 0.2 + 2 * 34.798 + 40.981 / (0.28 - 0.033)``, its area term against a parallel
       plate and the wire alone against Sakurai and Tamaru's line over a plane, both from the
       ITF's dielectric stack, and reads the written script back through OpenROAD's
       ``report_layer_rc``. The planted fault ``layer_capacitance_unit`` takes the rules' aF for
       fF and fails the hand figure.
   * - R17
     - high
     - CI at four or more corners would not fit in 60 minutes. Two corners took 30.9 minutes on
       two cores, 16.5 of them on the timed paths (320 s and 533 s a corner on 8 workers), while
       the budget had counted a few runs of one second.
     - The budget gives the measured path cost and allows the timed paths about 3 minutes a
       corner on two cores in CI, to be reached by shorter windows and chains and not by fewer
       corners (*isochron-wire architecture*, "Budgets").
     - Measured. T15 made the path runs cheaper, with trtol 1, steps of at most 20 ps and each
       first window from an OpenSTA pass, and CI kept every corner. At commit b99dd20
       ``.ci/run`` on two cores, with the sample at four corners and signoff and the timed paths
       at six, took 47 min 14 s, within the 60 minutes, and the timed paths took 140 s to 154 s
       a corner (*Benchmark*, "CI on two cores").
   * - R18
     - high
     - A second placement at another density moves every length at once. The counter's total
       half-perimeter was 1269 um at 0.6 and 1146 um at 0.75 (-9.7 %), so the 10 % wire-load
       gate would measure the density setting rather than the model. Nets to ports run to the
       die edge, and in the counter they are most of the nets of fanout 3 to 5.
     - The second placement keeps the floorplan and the density of the first and changes only
       the pin order drawn with a fixed seed. The model is fitted and judged on internal nets,
       port nets are reported apart, and the sensitivity to density is reported as a figure
       (*isochron-wire architecture*, "Wires"). This replaces the other target density of R6
       and R15.
     - Built in ``isochron/wires/``. The second placement keeps the first one's floorplan,
       density and port slots, and only the order of the ports in those slots changes (R15).
       The model is fitted on the 88 internal nets of the 120-cell counter, the 35 port nets are
       reported apart, and ``reports/wire_load.md`` gives the density figure (2666 um of total
       half-perimeter at 0.6 against 2384 um at 0.75). The median error on the second
       placement is 5.3 %. How much that figure owes to the draw of the order is T17.
   * - R19
     - high
     - The plan's "Arcs" section still timed the three-state disable to a 10 % move of the
       output through a pull resistor, which S1 had rejected (326 ps with 10 kohm and 662 ps
       with 20 kohm, against 5 ps to 41 ps for the device current). Built as written, every
       disable table would fail its own second bench.
     - The disable delay ends when the enabled device's current falls to 10 %. The pull
       resistor is stated, doubling it must move no table by more than 1 %, and a second
       simulation of another kind is held against the table at the largest load.
     - Built with S1 and T11. Every disable point is timed by the enabled device's current, and
       every disable table is run at a 50 ohm pull and again at 100 ohm, within 1 % or 0.5 ps.
       The second simulation is a DC sweep of the device's current against its gate and a
       transient of the gate with ``Z`` held, and it is held against each disable table at the
       largest load for both edges and every slew, within 5 % or 2 ps (*Three-state outputs*,
       "Second bench of the disable tables"). ``tests/test_threestate.py`` checks the comparison
       just past its bound, the off level between sweep points and a current that never falls,
       and the table point of ``sg13g2_ebufn_2`` against the second bench at one slew.
   * - R20
     - high
     - Nothing would check our Elmore pi. OpenSTA reduces SPEF on its own and ngspice runs
       segments, so a pi with ``C_near`` and ``C_far`` swapped, or with ``R_pi = 25 R / 12``,
       would pass CI.
     - OpenSTA takes our pi and Elmore delays through ``sta::set_pi_model`` and
       ``sta::set_elmore``. A cell drives about 1 mm of Metal2 in ngspice once into the pi and
       once into the segments, and the two must agree at the driver output within 5 % or 2 ps.
       A planted fault swaps ``C_near`` and ``C_far`` (*isochron-wire architecture*, "Wires").
     - Built in ``isochron/wires/``. ``isochron wires`` runs ``sg13g2_buf_8`` into 1000 um of
       Metal2 at every corner, once into the pi and once into eight segments, and fails past the
       bound. The pi reads at most 0.10 of the bound (ss_1p14V_125C) and the pi with its
       capacitors swapped at least 3.86 bounds (ff_1p26V_m40C), from ``make wires-lib``. The
       planted fault ``pi_swap`` fails ``tests/test_wire_check.py`` through that ngspice check.
       ``tests/test_wires.py`` also holds the pi of a bare line against the closed form and the
       moments of a loaded line against 2000 segments. The wired path of ``isochron paths``
       gives OpenSTA the pi and Elmore delays through ``sta::set_pi_model`` and
       ``sta::set_elmore``, and the same wires again as SPEF.
   * - R21
     - high
     - A cell or group left out at one corner undoes a shared grouping. A copy of the
       ss_1p14V_125C library without the ``sg13g2_xnor2_1`` A default brings back OpenSTA warning
       1111 in a session with several corners, and one without ``sg13g2_a221oi_1`` stops
       ``link_design`` (error 1112).
     - A cell or group that misses at any corner is left out at every corner, and its pending
       row names the corner and the error (*isochron-wire architecture*, "Arcs").
     - Built in ``isochron/characterise.py`` (``every_corner``) and ``isochron/arcs/model.py``.
       With ``--pending``, a row ``isochron:arc:CELL/CORNER/PIN->OUT/default`` leaves that
       default group out at every corner, and a row ``sg13g2:liberty:CELL/*/present`` leaves
       the cell out, which
       ``tests/test_every_corner.py`` checks at a corner other than the row's.
       ``tests/test_together.py`` loads a copy of a library that lacks one timing group
       (warning 1111) and one that lacks a cell (error 1112), and both fail. No cell or group
       misses at any corner today.
   * - R22
     - high
     - "Every built corner" depended on the local cache. On a clean clone a characterisation of
       ``sg13g2_mux4_1`` grouped S0 over its own corner alone, and the committed libraries had 13
       to 16 groups of S0, so OpenSTA warned 1111 twelve times with three of them loaded together.
     - The grouping is a committed file generated over every corner of ``corners.toml``, read by
       every characterisation, the CI sample and a sharded build, and ``make test`` loads all six
       libraries into one OpenSTA session and fails on any warning.
     - Built in ``isochron/arcs/grouping.py``. ``make groups`` (``isochron groups``) writes
       ``cells/groups.toml`` from every corner's probe points, where two states merge only if
       they agree at every corner: 18 pins in 53 groups, 15 of them for ``sg13g2_mux4_1`` S0.
       A characterisation whose merged states no longer agree stops and names the group and
       corner. ``make together`` loads the six libraries with ``define_corners`` and a netlist
       of every cell. ``tests/test_grouping.py`` takes two corners that allow different merges,
       in both orders, and refuses a file that names a state the cell lacks or is garbled.
   * - R23
     - high
     - The pi check behind a weak driver cannot catch its planted fault. 1 mm of Metal2 (440 ohm,
       239 fF) behind a linear 3 kohm driver moves the driver's 50 % time by 2.4 % when
       ``C_near`` and ``C_far`` swap (0.8 % at 8 kohm), inside the 5 % bound, and our
       ``sg13g2_inv_1`` tables put that cell at 3.2 to 4.0 kohm at tt.
     - The check's driver is ``sg13g2_buf_8`` (about 0.5 kohm), and at every corner the swapped
       pi must move the driver's 50 % time by at least twice the bound.
     - Built in ``isochron/wires/check.py``. ``isochron wires`` fails a corner where the swapped
       pi moves the 50 % time by less than two bounds. The least at any corner was 3.86 bounds
       (ff_1p26V_m40C), from ``make wires-lib``, and ``tests/test_wire_check.py`` asserts it at tt.
   * - R24
     - medium
     - The fast corners' libraries were 294,965 and 295,772 bytes. Design rules add about 0.65 kB
       and a refined table a few kB, so the 300 kB budget would go without anything checking it.
     - ``make test`` checks every committed library's size, and value rows lose their
       indentation before any table gains points.
     - Built. ``tests/test_library_size.py`` fails on a committed library past 300,000 bytes
       and checks the bound a byte either side. The writer puts value rows at the start of the
       line. With the wire-load group, design rules and the refined enable tables of T18 the six
       libraries hold 269,194 to 278,075 bytes.
   * - R25
     - high
     - A hold or removal search that begins after the clock edge does not find the point where
       the flop fails. At tt, with a 516 ps ``D`` slew and an 18.6 ps clock, ``sg13g2_dfrbp_1``
       still keeps its value when ``D`` moves back 200 ps before the edge and loses it only at
       300 ps, and ``RESET_B`` released 200 ps before the edge still holds ``Q`` in reset. In
       the kit's typical tables 26 of the 32 hold entries and 15 of the 16 removal entries are
       negative, so the cell would fail at every corner.
     - Constraint offsets are signed. Each search starts from a bracket that spans both sides of
       the related edge (the two slews plus the clock-to-output delay either way), runs both
       ends, and bisects only when one end passes and the other fails. A search that finds no
       such bracket, or does not converge within its count of runs, fails the table
       (*isochron-wire architecture*, "Sequential cells").
     - Built for setup and hold in ``isochron/arcs/constraints.py`` (``search``), with the
       bracket's passing end as the reference delay of the degradation rule.
       ``tests/test_constraints.py`` finds a hold of -137.3 ps on a toy with a known threshold in
       a count of runs fixed by its bracket, fails a bracket that passes at both ends, fails at
       both ends or has its ends swapped, and holds the 10 % rule at 9.9 % and 10.1 %. At tt the
       hold tables run from -339.8 ps to +205.5 ps, and 24 of the 32 entries of the 4 x 4 start are
       negative. Recovery and removal are not built yet
       (``isochron:cell:sg13g2_dfrbp_1/recovery_removal``).
   * - R26
     - high
     - A range whose top is the pin's delay fit at the slowest slew cannot make max analysis long.
       Behind ``sg13g2_inv_1`` at 2507 ps that candidate times the fanout-4 chain -5.0 % to -6.5 %
       short at four corners, 3 to 4.5 points past the 2 % allowance, and its bottom at 18.6 ps
       reads -11.3 % to -13.2 %.
     - The top and the bottom of each range are each a candidate definition chosen on the paths
       at every corner: the top is the one of least values with which max analysis reads at most
       2 % short on every path, and the bottom the one of greatest values with which min analysis
       reads at most 2 % long, both inside the 10 % gate (*isochron-wire architecture*, "Arcs").
     - Built in ``isochron/paths/study.py`` (``choose_ends``) and ``isochron/arcs/chosen.py``.
       ``make pincap-study`` (``reports/pin_capacitance.md``) chooses both ends at each corner
       (finding T28), and ``reports/paths.md`` gives every path in both analyses on the libraries
       of that choice. ``tests/test_study.py`` picks each
       end from two candidates in both orders, just inside and just past the allowance, and
       refuses an end on the wrong side of the written value. ``tests/test_ranges.py`` lists a
       path 2.1 % past the allowance and not one 1.9 % past it, in both analyses, and takes each
       end of a written range from two side states in both orders.
   * - R27
     - medium
     - The release did not fit the 300 kB budget. ``sg13g2_nand2_1`` adds about 8.6 kB,
       ``sg13g2_dfrbp_1`` about 16.5 kB and four wire-load groups 0.9 kB, which would put
       ff_1p32V_m40C at about 304 kB and tt at 300 kB before ``sg13g2_dlhq_1``, with the value
       rows already in column 0.
     - Value rows are written without the space after each comma, and each new cell is sized
       from the writer before it lands (*isochron-wire architecture*, "Budgets").
     - Built in ``isochron/liberty/writer.py``. The six libraries went from 269,194 to 278,075
       bytes down to 244,535 to 253,414 bytes. ``tests/test_writer.py`` checks a packed value
       row and loads a written library into OpenSTA, which must give no warning, and into Yosys.
       ``tests/test_library_size.py`` still holds every committed library under 300,000 bytes.
       ``sg13g2_nand2_1`` was sized from the writer at tt before it landed (7.7 kB). With it
       the six libraries hold 252,104 to 261,216 bytes (written at bbc0c04). ``sg13g2_dfrbp_1`` adds 9,440 bytes to the tt
       library (257,136 to 266,576) with its setup group on 6 x 6 points and without its hold,
       clear and preset groups, and the six libraries hold 261,277 to 270,759 bytes (written at
       0f04a9b). With every group of the flop and its constraint tables checked at the centre of
       every grid cell (T26), they hold 277,507 to 285,039 bytes (committed at 87f54b1), and with
       each corner's own pin capacitance definitions (T28) 277,494 to 285,032 bytes (committed at
       ee08d9a).
   * - R28
     - medium
     - The register path of the wire-load counter cannot be run in ngspice on the whole counter.
       Its worst path, the carry into the top bit, switches only from state 0x7FFE, which the
       counter reaches 32,766 cycles after reset. The mapping also ties ``RESET_B`` high through
       ``sg13g2_tiehi``, a cell that our libraries do not hold, so OpenSTA cannot link the
       mapped counter on one of our libraries alone.
     - The register path is a path netlist of its own, like those of ``isochron paths``. It
       holds the launching and the capturing ``sg13g2_dfrbp_1`` and the mapped cone between
       them. The other count bits and the enable are tied to the state that sensitises the
       path, and OpenSTA is given the same ties under ``set_case_analysis``. The counter is
       mapped without ``hilomap``, and ``RESET_B`` then stays a constant that OpenSTA reads
       (*isochron-wire architecture*, "Sequential cells").
     - The mapping is built in ``isochron/wires/counter.py``. Yosys maps the counter onto each
       corner's library alone with ``dfflibmap`` and ``abc``, every ``RESET_B`` stays ``1'h1``, and
       ``isochron paths`` fails unless there are exactly 32 ``sg13g2_dfrbp_1`` and OpenSTA gives no
       warning. On the libraries of ee08d9a OpenSTA times the path ``count[0]`` to ``count[31]``
       with a 10 ns clock at every corner, with setup slack from 1577.2 ps (ss_1p08V_150C) to
       6627.1 ps (ff_1p32V_m40C), hold slack on ``count[0]`` from 229.4 ps (ff_1p32V_m40C) to
       551.6 ps (ss_1p08V_125C) and a wire-load share of 13.5 % to 17.6 % (``reports/paths.md``).
       ``tests/test_counter.py`` maps the counter onto a made-up flop
       and checks the wire-load share by hand from the two arrivals. The register path against
       ngspice is not built yet and stands in ``signoff/pending`` as
       ``isochron:paths:register``. The counter is now 32 bits wide (T17). Mapped with
       our libraries, its next-state logic's worst path ran from ``count[0]`` to ``next[31]`` at
       b07a144, and from ``en`` to ``next[31]`` since ``sg13g2_nand2_1`` joined them (f5b418f).
       The carry into the top bit rises only when the low 31 bits are all ones, about 2^31
       cycles after reset.
   * - R29
     - medium
     - The budgets had no row for the flop or for the new ring rows. A flop run with a short
       preamble took 0.43 s, against 0.06 s for a 4 ns run of ``sg13g2_a221oi_1``. A corner
       holds about 4,000 sequential runs, which would add 280 s to 380 s and take five corners
       past their 10-minute budget. Ninety ring rows at 12.5 s to 20 s each would add 9 to 14
       minutes to a CI run of about 40 minutes.
     - The preamble's edges are fast whatever slew is measured. Sequential runs and ring runs
       have budget rows of their own, measured by ``make bench``. CI runs every ring at each
       MOS corner's default RC corner and every RC corner at ss_1p08V_150C (30 rows), and
       ``make`` runs every pair (*isochron-wire architecture*, "Budgets").
     - The rings are built. ``isochron ring`` times each of its ngspice runs, and
       ``reports/ring_period.md`` gives the seconds of every ring and corner, with those of its
       stages from the operating point, so CI's log measures them too. The rings are not rows of
       ``make bench``. ``make bench-sequential`` counts and times ``sg13g2_dfrbp_1`` at
       tt_1p20V_25C from an empty cache, with its setup and hold searches on a row of their own
       (``reports/bench_sequential.md``). At 87f54b1 with four workers the flop took 7,632 runs,
       990 s of wall time and 3,884 s of worker time, at 506 ms of ngspice a run, and 6,881 of
       those runs were its setup and hold searches. Every other sequential cell of the kit
       stands in ``signoff/pending`` as not built.
   * - T2
     - low
     - The joint fit trades the pin's 50 % time against its slew, so on a strongly nonlinear or
       large pin a correctly fitted value can miss the second bench's 5 % on the driver's 50 %
       time. A probe at tt read the bench off the capacitor sweep behind the chosen driver for 58
       inputs of 23 kit cells. ``sg13g2_inv_2`` A (ratio 1.11) and ``sg13g2_einvn_8`` TE_B (1.17)
       missed, and neither cell is in the release.
     - None needed for this release. Its closest pins are ``sg13g2_buf_8`` A and
       ``sg13g2_ebufn_2`` TE_B (0.83 each). A later cell whose pin misses is left out and listed
       until the fit or the bench is revisited.
     - Probe figures in ``doc/pin_capacitance.rst``. The probe script is not kept. The cells of
       this release read +2.93 % at most (ratio 0.59) in ``reports/tt_1p20V_25C.md``.
   * - T3
     - high
     - The first path run with ``sg13g2_xnor2_1`` and ``sg13g2_a221oi_1`` timed the fanout-1 chain
       10.28 % long at tt (max delay, fall start). Both start edges were one ngspice run, so the
       fall start found every stage right after its first edge. In a stack the inner nodes then
       sit near a threshold voltage instead of at the rail that the operating point gives them.
       A probe at tt and 3.12 fF put ``sg13g2_a221oi_1`` A1 falling 7.9 % faster after one
       toggle than from the operating point (B1 = B2 = 0), 6.8 % with B1 = 1, B1 3.8 % and C1
       0 %. The tables and signoff's own ``arcs`` runs both start from the operating point.
     - Each start edge of a path is its own run from the operating point, as every table point
       is. The tables stay as they are, so a stage that toggled a moment before can be up to
       about 8 % faster than the table says.
     - Built in ``isochron/paths/simulate.py``. With T5 the chain reads +2.43 % at tt and
       +1.35 % at ss_1p08V_150C, and the worst path of each corner is in ``reports/paths.md``.
       A later ring, which toggles every stage all the time, meets this effect in full and must
       measure it.
   * - T4
     - medium
     - The default group of ``sg13g2_xnor2_1`` misses its unseen points on its transition tables,
       by +27.98 % on A to Y fall_transition at tt (616 ps, 10.0 fF) and by +138.24 % on B to Y
       rise_transition at ss_1p08V_150C. Its two states are close in delay and far apart in
       slew (252.5 ps and 158.6 ps against 258.8 ps and 79.7 ps at the tt point), so the latest
       state and its transition change inside one grid cell and no interpolation follows them.
     - A default group bounds every state of its pin (*isochron-wire architecture*, "Arcs"): at
       each table point its delay table holds the greatest delay and its transition table, on
       its own, the greatest transition of the states. Both tables are continuous where two
       states cross. It is checked against the greatest of the states' direct runs at each
       unseen point, and a default that still misses is left out by name with its error.
     - Built in ``isochron/arcs/groups.py``. Every default group of every cell is written at
       every built corner, the worst at 0.62 of the bound (``sg13g2_xnor2_1`` A cell_rise at
       ss_1p08V_125C, +3.10 % at 26.8 ps and 8.65 fF). At the point where the old B default
       read +137.7 %, the new one reads 228.1 ps against 229.3 ps, the greater of the two
       states' transitions (``tests/test_default_bound.py``, which also finds the old
       definition 18 % off there). ``tests/test_groups.py`` takes the transition from the state
       that is not the latest, in both orders, judges a kink inside a grid cell just inside and
       just past the bound, and refuses a state without its table. A default that misses does
       not gain index points yet (``signoff/pending``).
   * - T5
     - high
     - OpenSTA 3.1.0 leaves a ``when`` group that the case analysis disables out of the arrivals,
       but still carries its slew to the next stage. On the fanout-1 chain at tt the
       ``sg13g2_inv_1`` after ``sg13g2_xnor2_1`` B (``when A``) read 45 % long in max analysis,
       because the disabled ``!A`` group's 60 ps slew reached it instead of the 30 ps of its
       own group.
     - ``time_path.tcl`` puts ``set_disable_timing`` on every timing edge that OpenSTA reports as
       disabled by a constant or by ``sta_cond_default_arcs_enabled``.
     - Built. In ``tests/test_paths.py`` the ``!B`` group and the default of a hand-made
       ``sg13g2_xnor2_1`` get 200 ps and 500 ps transitions, and the stage tied to B = 1 must hand
       on the 20 ps of its own group in max and min analysis. Without the disable it hands on
       200 ps.
   * - T6
     - medium
     - signoff replays one normalised shape, the falling edge of the tt driver stage, for every
       edge at every corner. The plan bounds the difference that this makes at 1 %. With
       ``sg13g2_a221oi_1`` in the stimulus check, its rising inputs at ss_1p08V_150C read
       -1.04 % to -1.32 % against our own rising edge (843 ps, 23.8 fF). Every other row stays
       within 1 %, the closest being ``sg13g2_xnor2_1`` A rising at ss_1p08V_150C (-0.99 %). The
       rising edge's upper tail differs from the falling one, and at 1.08 V the NMOS stack turns
       on late in the edge.
     - ``isochron stimulus`` replays three candidate shapes on every row of both edges at every
       built corner: the falling edge, the rising edge and their mean share at each time, each
       scaled to the row's slew. The one whose worst row is least is given to signoff, and the
       command fails when ``signoff/waveform.toml`` holds another.
     - Built in ``isochron/stimulus/check.py``. Over 264 rows the falling shape's worst row reads
       1.40 % (17 rows past 1 %), the rising shape's 1.68 % (20 rows) and the mean's 1.02 %
       (1 row), so signoff gets the mean (``SHAPE`` in the ``Makefile``). The one row past 1 % is
       ``sg13g2_xnor2_1`` B falling at ss_1p08V_125C (+1.02 %), which stands in
       ``signoff/pending`` as ``isochron:stimulus:ss_1p08V_125C``; every other corner's row has
       left the list. ``tests/test_stimulus_bounds.py`` chooses the shape in both orders of the
       rows, and ``tests/test_stimulus_replay.py`` keeps the mean between the two shapes. The
       rows are in ``reports/stimulus.md``.
   * - T7
     - high
     - A full grid for every one of the 64 sensitising states of ``sg13g2_mux4_1`` took 13,866
       runs and 7,597 s of worker time at tt (548 ms a run, 972 s on 8 workers), and 6,458 s at
       ss_1p08V_150C. That is more than the other four cells together, and a corner would not
       fit the plan's 10 minutes.
     - Each state and input edge first runs its probe points, the first load of every slew and
       its cross (the middle load at every slew and the middle slew at every load), which are
       points of its full grid. When every probe of a pin is in, the states merge on their first
       loads and middle rows by the rule of R10, and each group takes its tables from the state
       with the greatest summed delay there: filled from its cross where the fill holds (R7),
       else from the rest of its full grid, split into one task a slew row. Every state still
       runs its own unseen points, and a group's tables are checked against every state that it
       covers, so a merge that hides a slower state fails the cell.
     - Built in ``isochron/arcs/sweep.py`` (``TableSweep``) and ``isochron/arcs/cellrun.py``.
       ``sg13g2_mux4_1`` took 6,876 runs and 3,051 s of worker time at tt and 6,965 runs and
       2,941 s at ss_1p08V_150C, and the whole corner 482 s and 468 s on 8 workers
       (``reports/bench.md`` gives the bench). The groups are the same cubes as those of the
       full-grid merge at both corners, and the shared tables are within 0.95 % of the
       latest-of-states tables of that run. The tables of the other four cells moved by 0.030 %
       at most. ``tests/test_probes.py`` covers the merge just inside and just past the bound,
       the shared grid with a pool that runs each task at once, a failed row, the choice of the
       greatest state in both orders, and a group check that fails on a covered state other
       than the first.
   * - T8
     - medium
     - Every run went on until the input had finished its edge, because the pin charge is taken
       over the whole edge. For slow inputs the output has settled long before, and the rest of
       the run kept the output edge's fine time step. Only one point a state and edge needs the
       charge.
     - A run now ends with its window, except at the charge point. Each slew row runs outward
       from its middle load, and each point takes its window and time step from the point
       before it. A step guessed from a neighbour whose output is more than 1.5 times slower is
       run again with the point's own slew. The waveform up to the stop does not depend on the
       stop, so the measured values do not change.
     - Built in ``isochron/arcs/cellrun.py``. ``tests/test_characterise.py`` measures one point
       both ways and gets the same delay and slew. A probe and two rows of ``sg13g2_mux4_1`` S0
       took 19.9 s instead of 29.6 s with the same values. A loose step limit outside the output
       edge was also tried, with breakpoints or a cubic crossing, and moved slews by 0.35 % to
       0.7 %, so it was not taken.
   * - T9
     - medium
     - With ``sg13g2_mux4_1`` the library at tt came to about 327 kB, over the 300 kB budget.
       Every table carried its own ``index_1`` and ``index_2``, about a quarter of its text.
     - The index goes into the ``lu_table_template``, one template for each pair of indices in
       the library, and the tables name their template only.
     - Built in ``isochron/liberty/writer.py``. ``tests/test_writer.py`` reads the index back
       from the template, and gives two cells with different loads a template each. The
       libraries are 273.2 kB at tt and 274.3 kB at ss_1p08V_150C, and signoff's ``liberty``
       check reads them.
   * - T10
     - high
     - The first path run with ``sg13g2_mux4_1`` found no path at tt. With
       ``sta_cond_default_arcs_enabled`` at 0, OpenSTA 3.1.0 dropped the stage through A0 to X,
       whose only group has no ``when``. It marks that group as a conditional default because
       S0 and S1 have ``when`` groups to the same output, and it does the same with the kit's own
       library.
     - ``time_path.tcl`` reads which edges OpenSTA marks as defaults, disables only those that
       share their pins with a ``when`` group, and then turns ``sta_cond_default_arcs_enabled``
       back on. A lone group is timed, and a real default group stays out.
     - Built. ``tests/test_paths.py`` times a toy two-input mux whose A0 and A1 have one group
       each beside the ``when`` groups of S. The test fails without the change. The fanout-1
       chain at tt now passes every ``sg13g2_mux4_1`` pin (``reports/paths.md``).
   * - T11
     - high
     - The 10 kohm pull of S1 leaves the enabled device in its linear region, where its current is
       the supply over the pull and falls to 10 % when the device's resistance reaches nine times
       the pull. With ramp inputs into 300 fF, doubling the pull moved the Z-high disable of
       ``sg13g2_ebufn_2`` by 37 % to 43 % at tt and by 57 % to 68 % at ss_1p08V_150C.
     - The disable bench pulls through 50 ohm, which holds the enabled device in saturation, and
       every disable table is run again with 100 ohm. A point may move by 1 % or 0.5 ps, the rule
       by which two of our tables agree, because the Z-high disable is under 1 ps at the fastest
       slews. The enable bench pulls through 10 kohm and a switch that opens as the input edge
       starts, so that pull never fights the driver.
     - Built in ``isochron/spice/pull.py`` and ``isochron/arcs/outcome.py`` (``pull_checks``).
       ``tests/test_threestate.py`` checks the bound just past 1 %, under the floor and with the
       worst point at either corner of the table. The corner reports give the worst move of each
       disable table.
   * - T12
     - high
     - ``set_disable_timing -from TE_B -to Z`` on the library cell, which the path script used to
       keep every path off the disable arc, also disables the enable arcs of the same pins, and
       OpenSTA then found no path through an enable stage.
     - The script disables only the timing edges whose role is ``tristate disable``, one by one,
       and stops with an error on such an edge that the Python reading of the library did not list.
     - Built in ``isochron/paths/time_path.tcl``. The enable path of ``tests/test_paths.py`` is
       timed through both enable stages.
   * - T13
     - medium
     - OpenSTA 3.1.0 does not use a case-analysis constant on ``A`` to choose the edge of an
       enable arc, because both enable arcs leave the falling ``TE_B``. With ``A`` tied high,
       ``report_checks -through`` the enable stage reported ``Z`` falling, the enable to 0.
     - The path script names the expected edge at every through pin (``-rise_through`` and
       ``-fall_through``). The figures of the existing paths did not move.
     - Built in ``isochron/paths/sta.py`` and ``time_path.tcl``. ``tests/test_paths.py`` times the
       enable path's Z-rise and Z-fall stages against hand figures from tables whose rise and fall
       differ.
   * - T14
     - high
     - signoff's ``arcs`` check failed 13 of the 16 delay and slew items of ``sg13g2_ebufn_2`` at
       tt and 14 of 16 at ss_1p08V_150C, with tables 5.8 % to 41 % fast against its ngspice runs
       (A to Z fall at 489 ps and 6.98 fF: 178.9 ps against 195.9 ps). Its decks put the whole
       load index on Z as an external capacitor (``alter cload_z = 6.1277e-15`` for the first
       index point, 1 fF plus the declared 5.13 fF), so it simulates Z about 5.1 fF too heavy.
       OpenSTA adds the declared capacitance to the net (its ``report_net`` shows it) and the
       kit's own index adds it too, so the tables are right and signoff's load is not.
     - None in the design, which R1 and R12 set. The items stand in ``signoff/pending`` as
       ``tool:`` rows, so signoff ends in SIGNOFF OPEN, and ``isochron pending`` accepts an arcs
       row only with such a reason. The unseen-point runs of every Z table and the data and
       enable paths through OpenSTA stand in.
     - A probe read each of the 32 delay and slew items of ``sg13g2_ebufn_2`` in signoff's
       ``report.json`` and looked our table up at signoff's load plus the declared capacitance of
       the item's edge. Every item then met signoff's own ngspice figure within 0.48 of the 5 %
       or 2 ps bound. The probe script is not kept. ``tests/test_pending.py`` refuses an arcs row
       whose reason does not start with ``tool:``. Read the same way on the libraries with the
       enable group's own index (T18), 93 of the 96 items lie within 0.90 of the bound. Three
       enable-rise items at a slow ``TE_B`` at the fast corners do not: signoff's ngspice reads
       5 ps to 9 ps below our table there, while our own bench at the same external loads reads
       within 0.7 ps of the table with our driver edge and within 2.1 ps with signoff's mean
       shape. signoff's deck of the first of them holds Z at 0 V only until 1.96 ns and starts
       the ``TE_B`` edge at 6.46 ns, so Z floats for 4.5 ns first. Its outputs of that run are
       not kept, so Z's level at the edge was not read. The figures stand in the delay row of
       ``signoff/pending``.
   * - T15
     - medium
     - Six corners in CI did not fit 60 minutes on two cores. At two corners CI took 41.8 min,
       of which the CI sample took 12.6 min and the timed paths 21.6 min. Paths ran with the cell
       bench's time-step control (trtol 0.15, steps of at most 2 ps) and doubled a window that
       was short, so a fanout-4 chain at tt cost 4 runs and 823 s of ngspice time. The cell runs
       took steps of at most a 25th of the guessed output slew.
     - Cheaper runs, with the sample kept whole. Path runs use trtol 1 and steps of at most
       20 ps, and each first window comes from a first OpenSTA pass on the library. The window
       only sets how long a run lasts, and a short window still doubles. Cell runs take steps
       of at most a tenth of the guessed output slew.
     - Measured at tt_1p20V_25C against the old settings. The fanout-4 chain's rise start read
       5492.6 ps against 5486.6 ps (+0.11 %) in 118 s against 266 s. The load path read
       11723.9 ps against 11714.9 ps (+0.08 %) in 29 s against 125 s, and the fanout-1 chain
       2871.0 ps against 2867.4 ps (+0.13 %) in 18 s against 37 s. At ss_1p08V_150C the
       fanout-4 fall start read 9076.5 ps against 9066.6 ps (+0.11 %) in 123 s against 433 s.
       In the cell runs, the tables of ``sg13g2_xnor2_1`` and ``sg13g2_a221oi_1`` moved by
       0.05 % at the median and by at most 0.55 % (a transition of ``sg13g2_xnor2_1``). That is
       0.11 of the 5 % or 2 ps bound, and the two cells took 100 s against 149 s and 156 s
       against 210 s. The probe scripts are not kept. ``.ci/run`` on a clean clone of commit
       90716e7 on cores 0 and 1 (``taskset -c 0,1``), with the sample at four corners and
       signoff and the paths at six, took 43.8 minutes: 3.5 for the unit tests, 21.2 for the
       sample (308 s to 335 s a corner), 8.8 for signoff and 13.6 for the paths (115 s to
       148 s a corner), while other runs used cores 2 to 7 (``reports/bench.md``). With the
       denser slew index of ``sg13g2_ebufn_2`` (T16) it took 47.2 minutes at commit b99dd20.
   * - T16
     - medium
     - At the kit's fast corner (ff_1p32V_m40C) the ``three_state_enable`` cell_rise table of
       ``sg13g2_ebufn_2`` (TE_B to Z with A high) missed its unseen point at 1108 ps and
       9.93 fF by -19.74 %: 21.30 ps against 26.54 ps in ngspice. With a slow TE_B the
       output's pull-up turns on early in the edge, so the delay falls steeply with the slew,
       and bilinear lookup between the slew points 843 ps and 1454 ps missed it. The cell was
       left out of that library at commit 5141fa3.
     - ``sg13g2_ebufn_2`` takes a slew index of its own: the standard ten points and the
       geometric midpoints of the last three intervals (642 ps, 1107 ps and 1909 ps), in
       templates of its own (``DENSE_SLEWS`` in ``isochron/arcs/grids.py``). Its unseen slews
       are drawn from its own index.
     - Built at commit ff33877. The cell is written at all six corners. The worst unseen
       point of its enable tables is 0.71 of the 5 % or 2 ps bound at ff_1p32V_m40C (769 ps,
       9.93 fF) and at most 0.55 elsewhere. ``tests/test_characterise.py`` checks the
       index. The tables are not yet probed at 1108 ps, the old miss, because the unseen
       slews of the new index fall elsewhere. A probe read signoff's enable items at its load
       plus the declared Z capacitance (T14). One item at ff_1p26V_m40C (566 ps, 6.6 fF) still
       reads 1.39 of the bound for the delay and 1.10 for the slew. There the reading falls
       between our two lightest load points, so the load index may need a point there too.
       Every other item lies within 0.91. The probe is not kept. Read again on the libraries
       of issue 16, with the mean shape given to signoff, the same item reads 1.14 for the
       delay and 0.84 for the slew, and every other item lies within 0.85.
   * - T17
     - medium
     - The wire-load gate on the 16-bit counter measures the draw of the pin order about as much as
       the model. The counter has 4 internal nets of fanout 2 and 6 of fanout 4, so one pin order
       moves those medians by 10 % to 40 %. With the ports shuffled over the first placement's
       slots, seed 1 reads 0.7 % and seeds 2 to 12 read 6.9 % to 22.3 %, and 3 of those 11
       are within the 10 % bound. With the ports spread over all four die edges instead of
       ``place_pins``'s slots, seed 1 read 20.2 %.
     - The counter is 32 bits wide (120 kit cells, 88 internal nets). A fanout is fitted only
       from 10 internal nets, which fanouts 1 and 4 reach with 65 and 17. The others are left out
       of the fit and read from the written table as OpenSTA reads it, and the report sets each
       reading beside its placed nets (fanout 2 reads +1.7 % against the first placement's two
       nets). The gate stays on seed 1. Seeds 2 to 12 are a score whose median should be within
       10 % and at least 9 of 11 orders, and a missed aim stands in ``signoff/pending``
       (``isochron:wires:score/``). Before choosing 32 bits, which the plan names, we also placed
       24 and 48 bits in a trial outside the repository, whose script was not kept. They gave 10 and 6 of 11 orders within 10 %, and the width was not chosen
       by those figures.
     - ``tests/test_wireload.py`` fits a fanout of 10 nets and leaves out one of 9, reads the
       table by hand between fanouts, past the last and below the first, and takes the score's
       median of unequal figures in both orders. ``tests/test_flow.py`` holds the placed tables of
       the wider counter and fails a counter that Yosys cannot read with the file named. Run by
       ``isochron wires`` at d834640 (``reports/wire_load.md``, the same figures as at b07a144).
       The gate reads 5.3 %. The score's median is 4.3 %, and 8 of 11 orders are within 10 %, one
       short of the aim, so ``isochron:wires:score/within`` stands in ``signoff/pending``.
   * - T18
     - high
     - The enable tables of ``sg13g2_ebufn_2`` miss between their points where the delay falls
       through zero with a slow ``TE_B``. Run at the centre of every grid cell on the libraries of
       issue 16, the ``three_state_enable`` cell_rise table read up to 3.37 times the 5 % or
       2 ps bound at ff_1p32V_m40C (2208 ps, 18.2 fF), 3.35 at ff_1p26V_m40C, 1.70 at
       tt_1p20V_25C, 1.51 at ss_1p08V_150C and 1.43 at ss_1p14V_125C, with 19 cells past the
       bound at slews from 975 ps and loads from 1.4 fF to 34 fF. Halving those intervals left
       one cell at 1.01 (2348 ps, 20.6 fF at ff_1p32V_m40C), which the new curvature point of
       that table found first.
     - The enable group has an index of its own (``KIND_GRIDS`` in ``isochron/arcs/grids.py``):
       the cell's 13 slews and 10 loads with the last four slew intervals and the first six load
       intervals cut in three, 21 by 22 points in templates of their own. Every table also gets
       an unseen point at the centre of the cell where its second differences predict the largest
       bilinear error (``isochron/arcs/curvature.py``), and the two points of the issue's probe at
       ff_1p26V_m40C are fixed unseen points of that group.
     - Built. ``isochron centres`` (``reports/enable_centres.md``) runs every cell centre of the
       enable tables of the written libraries at all six corners, and every one of the 10,080
       centres is within the bound, the worst at 0.71 (ff_1p32V_m40C, 386 ps, 3.2 fF). At the two
       fixed points of ff_1p26V_m40C the enable cell_rise table reads 31.08 ps against 31.21 ps
       (1200 ps, 8 fF) and -50.15 ps against -49.86 ps (1650 ps, 6 fF). ``tests/test_curvature.py``
       checks the picker on known peaks along either axis, ties in either order, a flat table
       and a garbled value, and holds its prediction against the exact bilinear error of a
       quadratic.
   * - T19
     - medium
     - In the ring every stage toggles all the time, so the inner nodes of a stack do not start
       where the operating point puts them (T3 in full). ``sg13g2_a221oi_1`` A1 with Y rising reads
       +9.8 % to +13.1 % in OpenSTA against the ngspice ring over the six corners, while its falling
       edge reads +0.6 % to +2.5 % and the inverter stages -5.1 % to +6.0 %. Stage errors of both
       signs partly cancel, and the period errs by +0.30 % to +3.48 %.
     - None to the tables, which start from the operating point as signoff and every table point
       do. The period is judged whole, and the stage table of each corner shows every stage's part.
     - Measured by ``isochron ring`` at every corner (``reports/ring_period.md``). The kit's own
       libraries timed the same ring -5.23 % (typical), -5.01 % (slow) and -3.51 % (fast) against
       the same ngspice rings while the pi of each wire held the kit's single pin values. Since
       the pi carries the end of each range that its analysis reads (R26), they read -0.66 %,
       -1.07 % and +1.83 % in max analysis at b07a144, because the kit's ranges are wide.
       Since f5b418f every stage is also run alone from the operating point, with the ring's
       waveform replayed at its input (``reports/ring_period.md``, "Stages from the operating
       point"). In the ring the ``sg13g2_a221oi_1`` stage with Y rising is 9.2 % to 11.1 %
       faster than alone, which puts its delay alone 10.1 % to 12.5 % above its ring delay.
       That is about what OpenSTA reads it long, so the stage error is the history of its
       stack and not the table. The inverting ring runs 1.35 % to 1.67 % faster than
       its stages alone.
   * - T20
     - high
     - ``isochron wires`` printed FAIL when the wire-load model missed its 10 % gate on the second
       placement but exited with status 0, so ``make test`` and CI would have passed a missed
       accuracy gate. It was found while the score of the wider counter was added.
     - A gate past its bound is one of the run's problems, and the run exits with status 1.
     - ``tests/test_flow.py`` fails a median of 10.01 % and passes 10.0 %.
   * - T21
     - medium
     - In the NAND rings the ngspice period lies below the bracket of the library as written:
       ``nand2_b`` at every corner (by pi at ss_1p08V_125C only, where min analysis reads
       +0.02 %) and ``nand2_a`` at the two fast corners (+0.62 % and +1.30 %). The pins of
       ``sg13g2_nand2_1`` have one side state each, so the bottom of each range is the written
       value, and min analysis reads the prediction itself. Through B the ring runs 1.34 % to
       1.52 % faster than its stages alone from the operating point, which the tables cannot
       see, and through A 0.23 % to 0.30 % slower.
     - None to the tables or the ranges. Each ring and corner outside its bracket stands in
       ``signoff/pending`` as ``isochron:ring:bracket/RING/CORNER`` with its figures. The 10 %
       gate holds: by pi ``nand2_a`` reads -1.86 % to +1.30 % and ``nand2_b`` +0.02 % to +4.03 %,
       and by SPEF -1.97 % to +1.39 % and -0.12 % to +3.52 %.
     - ``isochron ring`` at every corner at f5b418f (``reports/ring_period.md``).
   * - T22
     - high
     - The hold tables of ``sg13g2_dfrbp_1`` miss their unseen points. Hold bends with both
       slews, and many of its entries lie near zero, where the 2 ps floor of the bound governs.
       After two rounds of added points the hold tables stand on 8 x 8 points. At tt the
       ``fall_constraint`` table reads 21.56 ps at a ``D`` slew of 55.3 ps and a ``CLK`` slew of
       283.6 ps, where a direct search finds 24.14 ps (1.29 of the bound). The same point misses
       at the three slow corners (1.67 to 1.92 of the bound) and holds at the two fast ones (0.86
       and 0.75). The setup tables hold their unseen points after one round, on 5 x 5 points at
       the slow corners and 6 x 6 at the others, at 0.85 of the bound at most.
     - The tables gain index points where their checks miss, on slews between those of the
       index (T26). The ``hold_rising`` group is written at every corner.
     - The corner reports' "Setup and hold" sections at 87f54b1. ``tests/test_constraints.py``
       leaves out a group whose unseen point reads 1.01 of its bound and keeps one at 0.99.
   * - T23
     - medium
     - A clock-to-output run under the heaviest load began its measured edge before ``Q`` had
       reached the rail that the preamble's clock edge sent it to, so the measured edge would
       have started part way.
     - The measured edge begins ``preamble_settle`` seconds a farad of load after the end of the
       preamble (15 ps a fF), and every run checks that the output starts within 10 % of the
       swing of the expected rail and fails otherwise.
     - ``sequential.check_rail`` in every flop run; ``tests/test_constraints.py`` fails an output
       left on the other rail and one 0.13 V off the low rail, and passes one 0.11 V off it.
   * - T24
     - medium
     - In a hold run whose data edge leaves before the clock, the captured value rested for one
       preamble edge (20 ps) before a slow data edge left it again, so the search measured hold
       against a value that had barely arrived, not with setup held generous.
     - The captured value rests for the clock edge's duration and 0.5 ns before the clock and
       before the data edge leaves it.
     - ``tests/test_constraints.py`` places the data edge of each kind and edge at its signed
       offset from the clock on straight edges.
   * - T25
     - high
     - The ``clear`` group of ``Q`` and the ``preset`` group of ``Q_N`` were timed with ``CLK``
       low alone. signoff's ``arcs`` check times a group without ``when`` from its slowest side
       state, and with ``CLK`` high and ``D`` low the clear reads longer, so max analysis would
       read short of ngspice. In ``signoff run signoff/sg13g2.toml`` at 3d16059 the clear missed
       at ss_1p08V_150C (-12.7 %) and ff_1p32V_m40C (-13.6 %, and -5.9 % between points) and
       at ss_1p14V_125C between points (-5.8 %), and the preset at every corner but tt, by -6.6 %
       to -16.5 %. Every ``rising_edge`` table passed.
     - The clear and the preset are timed from every level of ``CLK`` and ``D`` with a 1 stored.
       Each output gets a ``when : "!CLK"`` group, a ``when : "CLK"`` group and a default group
       with the greatest state at each point, and both are written at every corner.
     - ``signoff run signoff/sg13g2.toml`` at 87f54b1. ``tests/test_constraints.py`` times the
       clear from all four levels of ``CLK`` and ``D``.
   * - T26
     - high
     - Constraint tables were checked at two unseen points. At ss_1p08V_150C grid-cell centres
       missed by up to 12.47 bounds.
     - Every cell's centre is searched, and a miss adds its slews.
     - ``tests/test_constraints.py``, corner reports.
   * - T27
     - medium
     - The README called a layer's capacitance a wire of the kit's Magic rules beside one
       neighbour. It is the rules' coefficient sum, fringe unshielded, above Magic's extraction.
     - The README and each layer RC file say so.
     - README, ``lib/*.rc.tcl``.
   * - T28
     - high
     - A fanout-4 chain of ``sg13g2_inv_1`` read 12.50 % short in min analysis at
       ss_1p08V_125C, and no one definition for every corner mends it.
     - Definitions are chosen at each corner.
     - ``tests/test_study.py``, ``reports/pin_capacitance.md``, ``reports/paths.md``.
