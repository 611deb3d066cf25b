Input pin capacitance
=====================

STA loads a net with the pin capacitance of every input on it, so the value we write is the load
that a driver sees, not the charge that the pin takes. Charge over the whole input edge counts the
Miller charge that flows after the driver has crossed 50 %, and with it a fanout-1 chain of
``sg13g2_inv_1`` timed 14 % long in OpenSTA (finding T1 of ``doc/design_review.rst``).

The definition
--------------

We write an effective capacitance. A kit ``sg13g2_inv_1`` is driven by our own driver-stage edge of
1454.1 ps (20 to 80 %) and drives the real pin, with the cell held in one sensitising side state
and its output loaded by 3.55 fF, about one pin. The same driver also drives a sweep of 24 linear
capacitors from 0.25 fF to 50 fF, which every pin of the corner shares. The written capacitance is
the capacitor that gives the same 50 % delay through the driver as the pin does. Rise and fall are
fitted apart, and the driver is an inverter, so a rising pin is measured with a falling edge at the
driver's input. A pin with several side states gets one fit per state, and the written value is
their mean.

One value cannot time every net. A pin takes more of its Miller charge before the net's 50 % point
when its edge is slow, and a fanout-4 net has slower edges than a fanout-1 net, so the value that
times a fanout-1 chain leaves a fanout-4 chain short. OpenSTA reads the greatest value of
``rise_capacitance_range`` and ``fall_capacitance_range`` in max analysis and the least in min
analysis, and we use that to bound. Each pin's range runs from a bottom to a top:

.. list-table::
   :header-rows: 1

   * - part
     - definition
     - over the side states
     - read by
   * - ``rise_capacitance``, ``fall_capacitance``, ``capacitance``
     - delay fit behind ``sg13g2_inv_1`` at 1454.1 ps
     - mean
     - tools that read no range, and our ring prediction
   * - bottom of the range
     - delay fit behind ``sg13g2_inv_1`` at 1454.1 ps
     - least
     - OpenSTA in min analysis (hold)
   * - top of the range
     - joint fit of delay and slew behind ``sg13g2_inv_1`` at 1454.1 ps
     - greatest
     - OpenSTA in max analysis (setup)

The joint fit is the capacitor that matches the pin's 50 % delay and its 20 to 80 % slew behind the
driver by least relative squares. A slow pin stretches the tail of its net, which only the slew
sees, so the joint fit reads larger than the delay fit. The writer refuses a pin whose written
value lies outside its range. The three-state output ``Z`` keeps a range of one point equal to its
declared value, because the index of its tables adds that value (finding R12).

The code is ``isochron/arcs/capacitance.py`` with the deck ``isochron/spice/decks/pincap.sp``.
It is part of the cache key, so a change to it runs every pin again. The three choices live in
``isochron/arcs/chosen.py``, outside the key.

How they were chosen
--------------------

We tried 42 definitions on the paths of ``isochron paths``: the delay fit, the slew fit and the
joint fit, behind ``sg13g2_inv_1`` and ``sg13g2_inv_4``, each at seven slews of the grid from
18.6 ps to 2507.4 ps. ``make pincap-study`` characterises the six corners of ``corners.toml``
with one candidate library per definition, whose tables are the same and whose pins carry that
definition's mean and side-state range. OpenSTA times every path with each candidate, against one
ngspice run a path, and ``reports/pin_capacitance.md`` holds every figure. The study fails if any
of its three choices is not the one in the code.

* **Written value.** Each candidate is timed on a copy whose ranges hold its written values. A
  definition is kept if every path is within 10 %, the fanout-1 chain within 3 % and the second
  bench (below) within its bound at every corner, and the kept definition with the least worst
  path error wins. The delay fit behind ``sg13g2_inv_1`` at 1454.1 ps wins with a worst of 8.39 %
  (fanout-4 chain at ss_1p08V_125C), and its fanout-1 chain reads -0.95 % to +1.77 % (study run at
  03cdeca, with ``sg13g2_nand2_1`` in the chains).
* **Top.** Each candidate as written, in max analysis. A definition meets the top if max analysis
  reads at most 2 % short on every path at every corner, every path stays within the 10 % gate,
  and its greatest side state lies at or above the written value at every pin. Of those, the one
  of least values wins, measured by the geometric mean over every pin, edge and corner. The joint
  fit behind ``sg13g2_inv_1`` at 1454.1 ps wins. With it no path reads short in max analysis at
  any corner. The least figure in ``reports/paths.md`` is +0.07 %, the wired path at
  ss_1p14V_125C.
* **Bottom.** Each candidate as written, in min analysis, with the mirror rule: at most 2 % long
  on every path, every path within the gate, its least side state at or below the written value,
  and the greatest values win. The written definition itself wins, with min analysis at most
  +1.71 % long (the enable path at ff_1p32V_m40C).

A delay fit cannot serve as the top even at the slowest slew of the grid. Behind ``sg13g2_inv_1``
at 2507.4 ps the fanout-4 chain still reads -5.28 % to -6.84 % in max analysis at the four slow
and typical corners (finding R26).
Smaller bottoms keep min analysis short as well, but the least ones take the fanout-4 chain past
the 10 % gate in min analysis (the delay fit at 18.6 ps reads it -13.22 % at tt_1p20V_25C), and the
rule takes the greatest bottom that meets the allowance.

Where no definition meets an end, the study takes the one that misses it least, and each path
past the allowance stands in ``signoff/pending`` as ``isochron:paths:PATH/ANALYSIS/CORNER`` with
its figure. ``isochron paths`` checks those rows on every run. No path misses today.

What the ranges do to the paths
-------------------------------

``isochron paths`` times every path in both analyses. The libraries of commit 52fa33a carried the
range over the side states of the written definition. The figures below are the start that reads
shortest in max analysis and the one that reads longest in min analysis. Before is
``isochron paths`` of commit c476b29 on the libraries of 52fa33a, and after is
``reports/paths.md``, on the libraries of commit c476b29.

.. list-table::
   :header-rows: 1

   * - corner
     - fanout-1 max, before
     - after
     - fanout-4 max, before
     - after
     - fanout-1 min
     - fanout-4 min
   * - tt_1p20V_25C
     - +0.20 %
     - +4.42 %
     - -6.47 %
     - +1.37 %
     - -0.47 %
     - -7.78 %
   * - ss_1p08V_150C
     - -0.15 %
     - +3.72 %
     - -6.91 %
     - +0.53 %
     - -0.73 %
     - -8.15 %
   * - ss_1p14V_125C
     - -0.10 %
     - +3.98 %
     - -6.86 %
     - +0.95 %
     - -0.79 %
     - -8.14 %
   * - ff_1p26V_m40C
     - +1.47 %
     - +5.32 %
     - -4.73 %
     - +2.13 %
     - +0.68 %
     - -6.08 %
   * - ss_1p08V_125C
     - -0.46 %
     - +3.54 %
     - -7.41 %
     - +0.29 %
     - -1.08 %
     - -8.65 %
   * - ff_1p32V_m40C
     - +2.12 %
     - +5.78 %
     - -3.69 %
     - +2.73 %
     - +1.29 %
     - -5.11 %

Min analysis is unchanged, because the bottom of each range is the same least side state as
before. Before, the fanout-4 chain, the enable path and the wired paths read more than 2 % short in
max analysis at the slow corners and tt (up to -7.41 %, -3.49 % and -2.44 %). Now every path reads
long in max analysis, the enable path the most (+7.70 % at ff_1p32V_m40C), which is the price of a
top that also covers the fanout-4 chain.

The ring's prediction is timed on a copy of the library whose ranges hold the written values, so
it is unchanged by the ranges. The library as written, in min and in max analysis, brackets it.
The ngspice period lies below the bracket at every corner, because the stage tables read the ring
long (finding T19) and the bottom of the ranges is the written definition's least side state.
Each corner stands in ``signoff/pending`` with its figures (``reports/ring_period.md``).

The second bench
----------------

Every written value is checked by a second simulation, because the path gate cannot see a doubled
or swapped pin value on its own (finding R11). ``characterise`` reads the values back from the
Liberty text that it has just made, runs the chosen driver into a capacitor of that value, and
compares the driver's 50 % delay with its delay into the real pin, rise and fall apart. The two
must agree within 5 % or 2 ps, whichever is larger, and a cell whose pin misses is left out of the
library. The written value is the mean over side states, so it is held against the mean of their
delays. The bench checks the written value only. The range's ends are judged on the paths.

The delay fit matches the driver's 50 % time by construction, so on a right value the bench reads
only the mean over side states and the step of the capacitor sweep (a ratio of at most 0.02 in the
study). A doubled value reads far past the bound, and a swapped rise and fall value is caught
where the two edges differ enough, as on an NMOS gate used as a pin (9.53 fF rise, 10.72 fF fall),
which ``tests/test_pin_capacitance.py`` uses.

A probe at tt read the bench off the capacitor sweep for 58 inputs of 23 kit cells behind an
earlier definition (the joint fit behind ``sg13g2_inv_4`` at 1454.1 ps). Two miss the bound with
values fitted correctly, ``sg13g2_inv_2`` A (ratio 1.11) and ``sg13g2_einvn_8`` TE_B (1.17).
Neither cell is in this release. The closest pins of the release are ``sg13g2_buf_8`` A and
``sg13g2_ebufn_2`` TE_B (0.83 each), and ``sg13g2_mux4_1`` S0 (0.71). A later cell whose pin
misses will be left out and listed until the fit or the bench is revisited (finding T2). The
probe was a one-off script and is not part of the project.

What signoff sees
-----------------

signoff's ``arcs`` check compares each pin with its own charge over swing within a factor of
1.35. Our values are effective capacitances, so ``signoff/sg13g2.toml`` declares them under
``[models] differs`` with the spread that such a run measures, and the second bench and the
timed-path gate stand behind them.
