Input pin capacitance
=====================

STA loads a net with the pin capacitance of every input on it, so the value we write is the load
that a driver sees, not the charge that the pin takes. Charge over the whole input edge counts the
Miller charge that flows after the driver has crossed 50 %, and with it a fanout-1 chain of
``sg13g2_inv_1`` timed 14 % long in OpenSTA (finding T1 of ``doc/design_review.rst``).

The definition
--------------

We write an effective capacitance. A kit inverter, the reference driver, is driven by our own
driver-stage edge and drives the real pin, with the cell held in one sensitising side state and its
output loaded by 3.55 fF, about one pin. The same driver also drives a sweep of 24 linear
capacitors from 0.25 fF to 50 fF, which every pin of the corner shares. A fit picks the capacitor
that gives the pin's edge behind the driver: its 50 % delay (the delay fit), its 20 to 80 % slew
(the slew fit), or both by least relative squares (the joint fit). Rise and fall are fitted apart,
and the driver is an inverter, so a rising pin is measured with a falling edge at the driver's
input. A pin with several side states gets one fit per state, and the written value is their mean.
A definition is a driver, the slew of its input edge and a fit.

One value cannot time every net. A pin takes more of its Miller charge before the net's 50 % point
when its edge is slow, and a slow pin stretches the tail of its net, which only the slew sees. So
the value that times a fanout-1 chain leaves a fanout-4 chain short, and OpenSTA reads the greatest
value of ``rise_capacitance_range`` and ``fall_capacitance_range`` in max analysis and the least in
min analysis. Each pin therefore carries three values:

.. list-table::
   :header-rows: 1

   * - part
     - over the side states
     - read by
   * - ``rise_capacitance``, ``fall_capacitance``, ``capacitance``
     - mean
     - tools that read no range, and our ring prediction
   * - bottom of the range
     - least
     - OpenSTA in min analysis (hold)
   * - top of the range
     - greatest
     - OpenSTA in max analysis (setup)

Each part has its own definition at each corner (``isochron/arcs/chosen.py``):

.. list-table::
   :header-rows: 1

   * - corner
     - written value
     - bottom
     - top
   * - tt_1p20V_25C
     - joint, ``sg13g2_inv_4`` at 1454.1 ps
     - joint, ``sg13g2_inv_4`` at 843.2 ps
     - joint, ``sg13g2_inv_1`` at 843.2 ps
   * - ss_1p08V_150C
     - joint, ``sg13g2_inv_4`` at 2507.4 ps
     - joint, ``sg13g2_inv_4`` at 1454.1 ps
     - joint, ``sg13g2_inv_1`` at 1454.1 ps
   * - ss_1p14V_125C
     - joint, ``sg13g2_inv_4`` at 2507.4 ps
     - joint, ``sg13g2_inv_4`` at 2507.4 ps
     - joint, ``sg13g2_inv_1`` at 1454.1 ps
   * - ff_1p26V_m40C
     - joint, ``sg13g2_inv_4`` at 843.2 ps
     - joint, ``sg13g2_inv_4`` at 283.6 ps
     - joint, ``sg13g2_inv_1`` at 489.0 ps
   * - ss_1p08V_125C
     - joint, ``sg13g2_inv_4`` at 2507.4 ps
     - joint, ``sg13g2_inv_4`` at 2507.4 ps
     - joint, ``sg13g2_inv_1`` at 1454.1 ps
   * - ff_1p32V_m40C
     - joint, ``sg13g2_inv_4`` at 489.0 ps
     - joint, ``sg13g2_inv_4`` at 164.5 ps
     - joint, ``sg13g2_inv_4`` at 843.2 ps

The written value is the joint fit behind ``sg13g2_inv_4`` at every corner, at a driver slew that
grows from the fast corners to the slow ones. The writer refuses a pin whose written value lies
outside its range. The three-state output ``Z`` keeps a range of one point equal to its declared
value, because the index of its tables adds that value (finding R12).

The code is ``isochron/arcs/capacitance.py`` with the deck ``isochron/spice/decks/pincap.sp``.
It is part of the cache key, so a change to it runs every pin again. The choices live in
``isochron/arcs/chosen.py``, outside the key, and a corner without a choice there cannot be
characterised. ``make pincap-study`` writes each corner's own library beside the candidates, so a
new corner first gets a provisional choice, and the study fails until that choice is the one that
the study makes.

How they were chosen
--------------------

``make pincap-study`` tries 42 definitions on the paths of ``isochron paths``: the delay fit, the
slew fit and the joint fit, behind ``sg13g2_inv_1`` and ``sg13g2_inv_4``, each at seven slews of
the grid from 18.6 ps to 2507.4 ps. It characterises the six corners of ``corners.toml`` with one
candidate library per definition, whose tables are the same and whose pins carry that definition's
mean and side-state range. OpenSTA times every path with each candidate, against one ngspice run a
path, and ``reports/pin_capacitance.md`` holds every figure. At each corner the rules below pick
three definitions on that corner's paths, and the study fails where a pick is not the one in the
code.

* **Written value.** Each candidate is timed on a copy whose ranges hold its written values. A
  definition is kept if every path is within 10 %, the fanout-1 chain within 3 % and the second
  bench (below) within its bound, and the kept definition with the least worst path error wins.
* **Top.** Each candidate as written, in max analysis. A definition meets the top if max analysis
  reads at most 2 % short on every path, every start of every path stays within the 10 % gate,
  and its greatest side state lies at or above the written value at every pin. Of those, the one
  of least values wins, measured by the geometric mean over every pin and edge.
* **Bottom.** Each candidate as written, in min analysis, with the mirror rule: at most 2 % long
  on every path, every start within the gate, its least side state at or below the written value,
  and the greatest values win.

The choice is made at each corner because no one definition serves every corner. With any of the
42, paths read longer at the fast corners than at the slow ones, by about five points on the
enable path. So every definition that keeps the fanout-4 chain of ``sg13g2_inv_1`` within 10 % in
min analysis at the slow corners takes the enable path at ff_1p32V_m40C more than 2 % long there
(+3.35 % at the least, with the joint fit behind ``sg13g2_inv_4`` at 489.0 ps).

In the study at 08345ca the worst path of the written values reads -3.32 % (tt_1p20V_25C),
-3.56 % (ss_1p08V_150C), -3.51 % (ss_1p14V_125C), +3.75 % (ff_1p26V_m40C, the enable path),
-4.67 % (ss_1p08V_125C) and -4.53 % (ff_1p32V_m40C), and the fanout-1 chain +1.99 % to +2.76 %.
With the tops, max analysis reads at most 0.67 % short at the slow and typical corners and 1.97 %
short at ff_1p32V_m40C. With the bottoms, min analysis reads at most 1.98 % long
(ss_1p14V_125C). Picking the bottom of greatest values and the top of least values puts each end
close to the 2 % allowance by design.

Where no definition meets an end, the study takes the one that misses it least, and each path
past the allowance stands in ``signoff/pending`` as ``isochron:paths:PATH/ANALYSIS/CORNER`` with
its figure. ``isochron paths`` checks those rows on every run. No path misses today.

The ring's prediction is timed on a copy of the library whose ranges hold the written values. The
library as written, in min and in max analysis, brackets it (``reports/ring_period.md``).

The second bench
----------------

Every written value is checked by a second simulation, because the path gate cannot see a doubled
or swapped pin value on its own (finding R11). ``characterise`` reads the values back from the
Liberty text that it has just made, runs the chosen driver into a capacitor of that value, and
compares the driver's 50 % delay with its delay into the real pin, rise and fall apart. The two
must agree within 5 % or 2 ps, whichever is larger, and a cell whose pin misses is left out of the
library. The written value is the mean over side states, so it is held against the mean of their
delays. The bench checks the written value only. The range's ends are judged on the paths.

The joint fit also matches the pin's slew, so it overstates the driver's 50 % delay, by 4 % to 5 %
on the pins that read worst. A doubled value reads far past the bound, and a swapped rise and fall
value is caught where the two edges differ enough, as on an NMOS gate used as a pin (9.53 fF rise,
10.72 fF fall), which ``tests/test_pin_capacitance.py`` uses.

The study keeps a written value only if the bench, read off the capacitor sweep, is within its bound
at every pin. In the study's characterisation at 08345ca the worst pin of each corner reads 0.82 to
0.95 of the bound, except ``sg13g2_ebufn_2`` TE_B falling at ff_1p32V_m40C, which reads +4.99 %
(0.997 of the bound). A probe at tt once read the bench for 58 inputs of 23 kit cells behind the
joint fit behind ``sg13g2_inv_4`` at 1454.1 ps, and two pins missed with values fitted correctly,
``sg13g2_inv_2`` A (ratio 1.11) and ``sg13g2_einvn_8`` TE_B (1.17). Neither cell is in this
release. A later cell whose pin misses will be left out and listed until the fit or the bench is
revisited (finding T2).

What signoff sees
-----------------

signoff's ``arcs`` check compares each pin with its own charge over swing within a factor of
1.35, and every pin passes it at every corner, so ``signoff/sg13g2.toml`` declares no difference
for capacitance. In ``signoff run --only arcs`` at 0fd723a all 144 capacitance items passed. The
charge over swing that they print over the side states lies between 0.70 and 1.38 times the
capacitance that they print, its greatest state 0.71 to 1.25 times the range's top and its least
0.76 to 1.31 times the range's bottom.
