# isochron-wire

isochron-wire re-characterises IHP SG13G2 standard cells at operating points that the kit's
`sg13g2_stdcell` Liberty does not ship. Every number in its Liberty comes from our own ngspice runs
on the kit's transistor netlist with the kit's `cornerMOSlv.lib` models. The method follows the
course "IC Design Challenges and Methods for Contemporary Technologies", section 4 (logic cell
characterization) and section 9 (IP blocks characterization speed-up).

## Set-up and use

On a new machine these two commands are the whole set-up:

    make          # builds .venv, characterises every built corner, writes lib/, signs off and writes reports/
    make test     # unit tests, wires, the rings and the six libraries together (two at a time), then the CI sample, `signoff run signoff/sg13g2.toml`, the timed paths and signoff/pending

The project needs these tools on `PATH`: ngspice with libngspice, OpenSTA (`sta`), Yosys, OpenROAD and
`signoff`, the sign-off command of this workplace. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. Today it ends in `SIGNOFF OPEN`, because its `arcs` check loads the three-state output of
`sg13g2_ebufn_2` without the declared capacitance that our load index adds, and those items stand
open as `tool:` rows in `signoff/pending` (finding T14 of `doc/design_review.rst`). The kit is found
at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

Single steps:

| command | what it does |
|---|---|
| `isochron characterise --corner NAME --cells ... --out FILE [--wire-load FILE] [-j N]` | one corner's Liberty, with progress on standard error; `--wire-load lib/wire_load.toml` adds the wire-load group |
| `isochron waveform --corner NAME --shape NAME` | the edge shape that signoff replays (`signoff/waveform.toml`): the driver's falling or rising edge, or their mean |
| `isochron stimulus --corners-list ... --cells ... --shape NAME --out FILE` | replayed edges against the driver chain, and the three candidate shapes against the replay; fails unless the shape given to signoff has the least worst row |
| `isochron report --corner NAME ...` | `reports/NAME.md` from a characterisation summary and signoff's report |
| `isochron paths --corner NAME --lib FILE [-j N]` | times whole paths in OpenSTA, in max and in min analysis, and in ngspice; fails past 10 %, and where a path past the 2 % allowance of its analysis does not stand in `signoff/pending` |
| `isochron paths-report --json ...` | `reports/paths.md` from the results of `isochron paths` |
| `isochron histograms --corner NAME ... --out FILE` | `reports/histograms_NAME.md` at each reference corner, table errors per arc class against the kit and signoff's ngspice runs; refuses a reference CSV of another corner |
| `isochron wires --corner NAME --tcl FILE [--json FILE] [--model FILE] [--report FILE]` | the corner's layer RC as `set_layer_rc` lines for OpenROAD; `sg13g2_buf_8` into 1 mm of Metal2 through the pi and through segments in ngspice, which must agree within 5 % or 2 ps; and the counter's placements, the wire-load model, its 10 % gate and the score of eleven other pin orders, whose missed aims must stand in `signoff/pending` |
| `isochron ring --corner NAME --lib FILE [--ring NAME] [--json FILE]` | the period of every ring of `rings.toml` (or of the one named) by OpenSTA and ngspice, each stage's delay, the same stages run alone from the operating point, and the bracket of min and max analysis; fails past 10 %, and where a period outside its bracket does not stand in `signoff/pending` |
| `isochron ring-report --json ...` | `reports/ring_period.md` and `reports/ring_period.csv` from the results of `isochron ring` |
| `isochron groups --cells ... --out cells/groups.toml` | groups the side states of every pin over every corner's probe points (`make groups`) |
| `isochron together --corners-list ... --libs ...` | loads every corner's library into one OpenSTA session and fails on any warning (`make together`) |
| `isochron centres --corners-list ... --libs ... --out FILE` | runs the centre of every grid cell of the enable tables against each library (`reports/enable_centres.md`) |
| `isochron pending signoff/pending` | prints the open items and refuses an accuracy gate among them |
| `make bench` | counts and times the runs, worker time and ngspice time per corner and cell at every corner (`reports/bench.md`, with the earlier `reports/bench_before.md` beside it) |
| `make bench-sequential` | the same for the flops at tt_1p20V_25C alone, with their setup and hold searches on a row of their own (`reports/bench_sequential.md`) |
| `make pincap-study` | times every candidate pin capacitance definition on the paths at every corner and chooses the written value and the two ends of each range (`reports/pin_capacitance.md`) |

## Using the libraries

Each new corner has its own library, and the library name inside a file is `isochron_sg13g2_CORNER`,
not the file's name. OpenSTA's `report_lib_cell` and `get_lib_cells` want that name (for example
`isochron_sg13g2_ss_1p08V_150C/sg13g2_inv_1`); the file name gives warning 118.

| corner | Liberty | layer RC for OpenROAD |
|---|---|---|
| ss_1p08V_150C | `lib/ss_1p08V_150C.lib` (`isochron_sg13g2_ss_1p08V_150C`) | `lib/ss_1p08V_150C.rc.tcl` |
| ss_1p14V_125C | `lib/ss_1p14V_125C.lib` (`isochron_sg13g2_ss_1p14V_125C`) | `lib/ss_1p14V_125C.rc.tcl` |
| ff_1p26V_m40C | `lib/ff_1p26V_m40C.lib` (`isochron_sg13g2_ff_1p26V_m40C`) | `lib/ff_1p26V_m40C.rc.tcl` |

The reference corners' files under `lib/reference/` are written the same way, but they only measure
our method against the kit and are no deliverable. A library holds NLDM delay and transition tables,
rise and fall pin capacitance with ranges that bound the timed paths, design rules taken from its own
indices (`default_max_transition`, each input's `max_transition`, each output's `max_capacitance` and
`default_max_capacitance`), and one wire-load group as its `default_wire_load`. It holds no power or
leakage tables and no CCS or LVF data. Its one sequential cell, `sg13g2_dfrbp_1`, has clock-to-output,
clear, preset, setup and hold groups, but no recovery, removal or pulse-width groups yet
(`signoff/pending`).

The corners of one design are loaded into one OpenSTA session like this, and every library carries
the same timing groups, so OpenSTA reads them without a warning:

    define_corners ss_1p08V_150C ff_1p26V_m40C
    read_liberty -corner ss_1p08V_150C lib/ss_1p08V_150C.lib
    read_liberty -corner ff_1p26V_m40C lib/ff_1p26V_m40C.lib
    read_verilog design.v
    link_design top
    set_wire_load_model -name isochron_counter
    report_checks -unconstrained -corner ss_1p08V_150C

`isochron/liberty/together.tcl` does the same for all six libraries with a netlist that holds every
cell, and `make test` runs it (`isochron together`). In OpenROAD, `source lib/CORNER.rc.tcl` sets the
layer RC of that corner for `estimate_parasitics`. The predicted ring period of every corner is in
`reports/ring_period.md`, with a column left for the shuttle's measured frequencies.

`make` and `make test` run one worker a core; `make JOBS=4` limits them.

## What is built

| corner | MOS | VDD (V) | T (C) | role | library |
|---|---|---|---|---|---|
| tt_1p20V_25C | mos_tt | 1.20 | 25 | reference, judged against the kit's typical tables; gives the driver edge | `lib/reference/tt_1p20V_25C.lib` |
| ss_1p08V_125C | mos_ss | 1.08 | 125 | reference, judged against the kit's slow tables | `lib/reference/ss_1p08V_125C.lib` |
| ff_1p32V_m40C | mos_ff | 1.32 | -40 | reference, judged against the kit's fast tables | `lib/reference/ff_1p32V_m40C.lib` |
| ss_1p08V_150C | mos_ss | 1.08 | 150 | new, extrapolated | `lib/ss_1p08V_150C.lib` |
| ss_1p14V_125C | mos_ss | 1.14 | 125 | new, hot slow | `lib/ss_1p14V_125C.lib` |
| ff_1p26V_m40C | mos_ff | 1.26 | -40 | new, cold fast | `lib/ff_1p26V_m40C.lib` |

The reference corners are never deliverables: they measure our method against the kit's own
tables. CI rebuilds the sample (`sg13g2_nand2b_1`, `sg13g2_xnor2_1`, `sg13g2_a221oi_1`,
`sg13g2_ebufn_2`) at tt_1p20V_25C and ss_1p08V_150C, with `sg13g2_dfrbp_1` at tt_1p20V_25C alone
because one corner of the flop costs about as much as the rest of the sample, and compares it with
`lib/sample/`. signoff judges the committed libraries of every corner, and the timed paths run at
every corner.

The cells are `sg13g2_inv_1`, `sg13g2_nand2_1`, `sg13g2_nand2b_1`, `sg13g2_xnor2_1`, `sg13g2_a221oi_1`,
`sg13g2_mux4_1`, `sg13g2_buf_8`, `sg13g2_ebufn_2` and the flip-flop `sg13g2_dfrbp_1`, with 10 x 10 NLDM tables of delay and slew and
rise and fall pin capacitance. `sg13g2_ebufn_2` has 13 slew points, the standard ten and the
midpoints of the last three intervals, because its enable delay falls steeply with a slow `TE_B`
(finding T16), and its enable group has an index of its own, 21 slews by 22 loads, which cuts the
slow and light part of that index in three (finding T18). The load index runs from 1 fF to 300 fF of external capacitor, and to
2.4 pF for `sg13g2_buf_8`. `sg13g2_ebufn_2` also has `three_state_enable` and `three_state_disable`
groups on `Z`. A disable is timed by the enabled output device's current falling to 10 %, and its
tables are checked against a second bench of another kind. `Z` carries its own charge-over-swing
capacitance with the driver off, which the index of its tables adds to the external capacitor
(`doc/three_state.rst`).
Every sensitising side state of a pin is first run at the first load of every slew and on its
cross (the middle load at every slew and the middle slew at every load). States of one sense whose
first loads and middle rows agree within 1 % or 0.5 ps at every corner of `corners.toml` merge into
one cube `when` and share one set of tables, taken from the state with the greatest delay there,
and every state is still checked at its own unseen points. That grouping is the committed file
`cells/groups.toml`, which `make groups` writes over every corner's probes and every
characterisation reads, so every corner's library holds the same timing groups. A group or cell
that misses at one corner is left out at every corner once its row stands in `signoff/pending`.

The shared tables are first filled from the cross by the course's separable fill,
D(S, C) = D(S, C0) + D(S0, C) - D(S0, C0), with S0 and C0 the middle points. The fill is checked
by direct runs at the four table corners, at four interior points (grid points off the cross and
off-grid points) and at the first loads that the probe ran. A table that misses any of them by
more than 5 % or 2 ps comes from its full grid instead, and so does the other table of its runs.
`characterise --full-grid` skips the fill. Each corner report lists the tables that were filled
and those that fell back, with the points run against a full grid. A pin with several
groups also gets a default group that bounds every state: at each table point its delay table
holds the greatest delay and its transition table, on its own, the greatest transition of the
pin's states (finding T4 of `doc/design_review.rst`). A default is checked against the greatest of
the states' direct runs at each unseen point. Every table also gets one more unseen point, at the
centre of the grid cell where the second differences of its own values predict the largest
bilinear error, and the corner reports give the worst of those per cell.

`sg13g2_dfrbp_1` takes its `ff` group, `clock : true`, the functions of `Q` and `Q_N` and each
group's `timing_type` and `timing_sense` from the kit Liberty, because they are logic, and every
number from our runs. A bistable cell has no operating point of its own, so each run starts with a
preamble that is part of the deck template (`isochron/spice/decks/sequential.sp`): `RESET_B` low
and released, then a fast clock edge that loads the opposite of the value to be captured. The
measured edge follows once the load has settled, and a run whose output does not start within 10 %
of the expected rail fails. The `rising_edge` groups on `Q` and `Q_N` and the `clear` and `preset`
groups from `RESET_B` go through the same sweep, fill and checks as every table. The `clear` and
`preset` groups are run from all four levels of `CLK` and `D` with a 1 stored, because the cell is
up to 16.5 % slower with `CLK` high (design review T25). States whose tables agree within 1 % or
0.5 ps merge, as for a combinational pin: each output gets a `when : "!CLK"` and a `when : "CLK"`
group and a default group that holds the greatest of the four states at each point, so max analysis
reads the slowest state and min analysis the fastest.

Setup and hold follow the course's restriction control by correct output switching and delay
degradation. `D` moves at a signed offset from the clock's 50 % point (setup positive before it,
hold positive after it), and the flop passes when `Q` reaches the captured value, keeps it within
10 % of the swing and its clock-to-output delay is at most 10 % above that at the far end of the
bracket. Each search first runs both ends of a bracket that spans both sides of the clock edge
(both edges' durations and 0.5 ns either way) and checks that one passes and the other fails, and
then bisects to 0.5 ps with a count fixed by the bracket. The runs use the second point of the
load index. Each table starts on 4 x 4 points of the slew index and is checked at the centre of
every grid cell, searched directly. The centres lie among slews at equal ratios, eight to each step
of the cell's slew index. A centre is searched over the values within 5 % or 2 ps of the table
there, to an eighth of that span, and one that finds no pass and fail there is searched from the
full bracket. Where a centre misses, the group's index gains that centre's slews in each axis
where the cell is at least four of those slews wide, for at most six rounds. A point that a round
adds is searched first within two bounds of the last round's table. A centre that met its bound
becomes a grid point when cells of its row and of its column miss, and it keeps its centre search,
found on the passing side to a quarter of the bound instead of to 0.5 ps. A group that still
misses is left out at every corner and listed in `signoff/pending` with its figure. The corner reports give
every table, its worst centre and the rounds.

Pin capacitance is an effective capacitance: the capacitor that, in the pin's place behind a kit
driver, reproduces the edge at the pin. At each corner three definitions of it are chosen on that
corner's timed paths (`make pincap-study`, `doc/pin_capacitance.rst`), because no one definition
serves the slow and the fast corners alike. The written value is our best estimate and is checked
by a second bench. Each pin's `rise_capacitance_range` and
`fall_capacitance_range` run from a bottom to a top definition over the pin's side states, so that
max analysis, which reads the top, is not optimistic on a setup check and min analysis, which reads
the bottom, is not pessimistic on a hold check.

`isochron paths` times a fanout-1
chain, a fanout-4 chain and a load path at every built corner through one `when` group of each
pin and sense, a fanout-4 chain of `sg13g2_inv_1` alone from driver edges of 50 ps and 400 ps, a
large-load path with `sg13g2_buf_8` into 2.4 pF and an enable path through
`sg13g2_ebufn_2` `TE_B` to `Z`, and a wired path whose stages drive 10 um, 100 um and 1000 um of
Metal2 and 100 um of Metal1. OpenSTA reads those wires once as our pi and Elmore delays and once as
SPEF, and times every path in max and in min analysis. It fails when OpenSTA and ngspice differ by
more than 10 % on any of them in either analysis. A path whose max analysis reads more than 2 %
short, or whose min analysis reads more than 2 % long, stands in `signoff/pending` with its figure.

Each corner also has its layer RC, `lib/CORNER.rc.tcl` (`lib/reference/` for the reference
corners), with `set_layer_rc` lines in OpenROAD's units (kohm/um and pF/um). A layer's capacitance
is the sum of the kit's Magic extraction-rule coefficients for a minimum-width wire at the
technology LEF's pitch, in the variant that `corners.toml` names (`nominal`, `high` or `low`): the
area term, the fringe of both edges in full and the sidewall to one neighbour. The neighbour's
shielding of the fringe is not taken off, so the value lies above what Magic extracts for that
wire. Its resistance is scaled from 27 C by the TC1 of the SG13G2 process specification, section
2.13. Each wire reaches OpenSTA
as the O'Brien-Savarino pi of its admittance, which includes the load pins, and the Elmore delay to
each load pin. ngspice and SPEF get the wire as eight symmetric segments.

Every library carries one `wire_load` group, `isochron_counter`, as its `default_wire_load`. Its
fanout lengths are the median half-perimeters of the internal nets of a 32-bit counter (`flow/`)
that Yosys maps and OpenROAD places, kept in `lib/wire_load.toml`, and its resistance and
capacitance a micron are the mean of Metal2 and Metal3 at the corner. Only a fanout with at least
10 internal nets is fitted (fanouts 1 and 4 today), and OpenSTA reads the others from the table
between them or along its slope. The model is judged on a second placement whose ports sit in the
same slots in an order shuffled with seed 1, where the median error over fanouts must stay within
10 %, and `isochron wires` fails past it. Eleven more orders are placed as a score, whose median
should be within 10 % and at least 9 of them, and a missed aim stands in `signoff/pending`
(`reports/wire_load.md`). `isochron paths` also maps the counter's
next-state logic with each library and times it in OpenSTA with that wire-load model. It maps the
whole counter onto each library alone too, with `dfflibmap` and `abc` and without `hilomap`, so
`RESET_B` of each flop stays the constant 1, and OpenSTA times it with a 10 ns clock, giving
register-to-register setup slack, hold slack where the library holds a hold check, and the worst
path's wire-load share.

`isochron ring` predicts the period of every ring in `rings.toml`, each a list of stages (cell,
switching pin, tied pins). The `inverting` ring has eleven stages of eight `sg13g2_inv_1`,
`sg13g2_nand2b_1`, `sg13g2_xnor2_1` and `sg13g2_a221oi_1`. The rings `nand2_a` and `nand2_b` have
eleven `sg13g2_nand2_1` each, switching through A with B high and through B with A high, so they
toggle the two devices of the NMOS stack in turn. Each stage drives a Metal2 wire of the wire-load
model's fanout-1 length. OpenSTA times each ring cut at its first stage, once with our pi and
Elmore delays and once with SPEF, and ngspice runs the closed ring from the kit's transistor
netlists. The prediction is timed on a copy of the library in the build folder whose ranges hold
the written values, and it must stay within 10 % of ngspice for every ring at every corner
(`reports/ring_period.md` and `.csv`, with each stage's delay). The library as written, in min and
in max analysis, gives the period's bracket, and a ring and corner whose ngspice period lies outside
it stands in `signoff/pending`. Every stage is also run alone from the operating point, with the
ring's own waveform replayed at its input, and the report gives how much faster or slower the ring
runs than those stages, because the tables start from the operating point too.

Everything else in the plan stands in `signoff/pending` with its reason.
The libraries, `lib/sample/` and `reports/` are generated and committed with the command that made them.

## Layout

| path | contents |
|---|---|
| `corners.toml` | corners and their RC scaling |
| `isochron/spice/` | libngspice session, result cache, deck templates (`decks/*.sp`), pull networks of three-state outputs |
| `isochron/stimulus/` | driver stage, spline edges, replay checks |
| `isochron/arcs/` | arc enumeration, side-state groups, measurement, tables, the unseen-point check, pin capacitance, three-state benches, the flop's preamble and its setup and hold searches |
| `isochron/liberty/` | header reader and Liberty writer |
| `isochron/paths/` | timed-path netlists, the OpenSTA script and the path gate |
| `isochron/ring/` | the rings of `rings.toml`, OpenSTA's period of each cut ring and ngspice's of the closed one, the stages from the operating point, the period table |
| `rings.toml` | the rings and their stages |
| `isochron/wires/` | layer RC from the extraction rules and technology LEF, the pi and Elmore delay, segments and SPEF, the pi check, the counter flow, the wire-load fit and the mapped design |
| `flow/` | the counter, its next-state logic, and the Yosys, OpenROAD and OpenSTA scripts |
| `signoff/` | `sg13g2.toml`, the generated `waveform.toml`, `pending` |
| `tests/` | pytest; `cases/` holds inputs we write |
| `doc/` | `design_review.rst`, `pin_capacitance.rst`, `three_state.rst` |
