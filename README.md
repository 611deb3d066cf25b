# isochron-wire

isochron-wire re-characterises IHP SG13G2 standard cells at operating points that the kit's
`sg13g2_stdcell` Liberty does not ship. Every number in its Liberty comes from our own ngspice runs
on the kit's transistor netlist with the kit's `cornerMOSlv.lib` models. The method follows the
course "IC Design Challenges and Methods for Contemporary Technologies", section 4 (logic cell
characterization) and section 9 (IP blocks characterization speed-up).

## Set-up and use

On a new machine these two commands are the whole set-up:

    make          # builds .venv, characterises every built corner, writes lib/, signs off and writes reports/
    make test     # unit tests, the CI sample, `signoff run signoff/sg13g2.toml`, the timed-path gate, then signoff/pending

The project needs these tools on `PATH`: ngspice with libngspice, OpenSTA (`sta`), Yosys, OpenROAD and
`signoff`, the sign-off command of this workplace. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. Today it ends in `SIGNOFF OPEN`, because its `arcs` check loads the three-state output of
`sg13g2_ebufn_2` without the declared capacitance that our load index adds, and those items stand
open as `tool:` rows in `signoff/pending` (finding T14 of `doc/design_review.rst`). The kit is found
at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

Single steps:

| command | what it does |
|---|---|
| `isochron characterise --corner NAME --cells ... --out FILE [-j N]` | one corner's Liberty, with progress on standard error |
| `isochron waveform --corner NAME --shape NAME` | the edge shape that signoff replays (`signoff/waveform.toml`): the driver's falling or rising edge, or their mean |
| `isochron stimulus --corners-list ... --cells ... --shape NAME --out FILE` | replayed edges against the driver chain, and the three candidate shapes against the replay; fails unless the shape given to signoff has the least worst row |
| `isochron report --corner NAME ...` | `reports/NAME.md` from a characterisation summary and signoff's report |
| `isochron paths --corner NAME --lib FILE [-j N]` | times whole paths in OpenSTA and ngspice and fails past 10 % |
| `isochron paths-report --json ...` | `reports/paths.md` from the results of `isochron paths` |
| `isochron histograms --corner NAME ... --out FILE` | `reports/histograms_NAME.md` at each reference corner, table errors per arc class against the kit and signoff's ngspice runs; refuses a reference CSV of another corner |
| `isochron pending signoff/pending` | prints the open items and refuses an accuracy gate among them |
| `make bench` | counts and times the runs, worker time and ngspice time per corner and cell at every corner (`reports/bench.md`, with the earlier `reports/bench_before.md` beside it) |
| `make pincap-study` | times every candidate pin capacitance definition on the paths (`reports/pin_capacitance.md`) |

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
`sg13g2_ebufn_2`) at tt_1p20V_25C and at the three new corners and compares it with `lib/sample/`;
signoff judges the committed libraries of every corner, and the timed paths run at every corner.

The cells are `sg13g2_inv_1`, `sg13g2_nand2b_1`, `sg13g2_xnor2_1`, `sg13g2_a221oi_1`,
`sg13g2_mux4_1`, `sg13g2_buf_8` and `sg13g2_ebufn_2`, with 10 x 10 NLDM tables of delay and slew and
rise and fall pin capacitance. `sg13g2_ebufn_2` has 13 slew points, the standard ten and the
midpoints of the last three intervals, because its enable delay falls steeply with a slow `TE_B`
(finding T16). The load index runs from 1 fF to 300 fF of external capacitor, and to
2.4 pF for `sg13g2_buf_8`. `sg13g2_ebufn_2` also has `three_state_enable` and `three_state_disable`
groups on `Z`. A disable is timed by the enabled output device's current falling to 10 %, and its
tables are checked against a second bench of another kind. `Z` carries its own charge-over-swing
capacitance with the driver off, which the index of its tables adds to the external capacitor
(`doc/three_state.rst`).
Every sensitising side state of a pin is first run at the first load of every slew and on its
cross (the middle load at every slew and the middle slew at every load). States of one sense whose
first loads and middle rows agree within 1 % or 0.5 ps merge into one cube `when` and share one
set of tables, taken from the state with the greatest delay there, and every state is still
checked at its own unseen points.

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
the states' direct runs at each unseen point. Pin capacitance is an effective capacitance, chosen
on whole timed paths and checked by a second bench (`doc/pin_capacitance.rst`). `isochron paths` times a fanout-1
chain, a fanout-4 chain and a load path at every built corner through one `when` group of each
pin and sense, a large-load path with `sg13g2_buf_8` into 2.4 pF and an enable path through
`sg13g2_ebufn_2` `TE_B` to `Z`. It fails when OpenSTA and ngspice differ by more than 10 % on any
of them.
Everything else in the plan stands in `signoff/pending` with its reason.
The libraries, `lib/sample/` and `reports/` are generated and committed with the command that made them.

## Layout

| path | contents |
|---|---|
| `corners.toml` | corners and their RC scaling |
| `isochron/spice/` | libngspice session, result cache, deck templates (`decks/*.sp`), pull networks of three-state outputs |
| `isochron/stimulus/` | driver stage, spline edges, replay checks |
| `isochron/arcs/` | arc enumeration, side-state groups, measurement, tables, the unseen-point check, pin capacitance, three-state benches |
| `isochron/liberty/` | header reader and Liberty writer |
| `isochron/paths/` | timed-path netlists, the OpenSTA script and the path gate |
| `signoff/` | `sg13g2.toml`, the generated `waveform.toml`, `pending` |
| `tests/` | pytest; `cases/` holds inputs we write |
| `doc/` | `design_review.rst`, `pin_capacitance.rst`, `three_state.rst` |
