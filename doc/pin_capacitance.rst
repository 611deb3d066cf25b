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
driver's input.

A pin with several side states gets one fit per state. The range spans those states and the
written value is their mean. The spread over drivers and slews is a property of the fit, not of
the cell, so it goes in the corner report and never into the range (finding R14).

The code is ``isochron/arcs/capacitance.py`` with the deck ``isochron/spice/decks/pincap.sp``.
It is part of the cache key, so a change to it runs every pin again.

How it was chosen
-----------------

We tried 42 definitions on the paths of ``isochron paths``: the delay fit, the slew fit and the
joint fit of delay and slew, behind ``sg13g2_inv_1`` and ``sg13g2_inv_4``, each at seven slews of
the grid from 18.6 ps to 2507.4 ps. Each candidate library holds the same tables and differs only
in its pin values. OpenSTA times every path with each of them, against one ngspice run a path.
``make pincap-study`` repeats the whole study at the six corners of ``corners.toml``, writes
``reports/pin_capacitance.md``, and fails if the winner is not the definition in the code.

A definition is kept if every path comes within 10 %, the fanout-1 chain within 3 % and the second
bench (below) within its bound at every corner. The kept definition with the least worst path error
over the six corners wins, and if none were kept, the least worst of those that meet the other two
would win and each corner where its fanout-1 chain misses would stand in ``signoff/pending``. Some
rows of the run that chose it (``reports/pin_capacitance.md``) are:

.. list-table::
   :header-rows: 1

   * - definition
     - fanout-1, worst corner
     - fanout-4, worst corner
     - worst path
     - kept
   * - delay, ``sg13g2_inv_1`` at 1454.1 ps (chosen)
     - +2.31 % (ff_1p32V_m40C)
     - -7.41 % (ss_1p08V_125C)
     - 7.41 %
     - yes
   * - delay, ``sg13g2_inv_4`` at 1454.1 ps
     - +2.22 % (ff_1p32V_m40C)
     - -7.92 % (ss_1p08V_125C)
     - 7.92 %
     - yes
   * - joint, ``sg13g2_inv_4`` at 164.46 ps
     - -1.51 % (ss_1p08V_125C)
     - -8.30 % (ss_1p08V_125C)
     - 8.30 %
     - yes
   * - joint, ``sg13g2_inv_4`` at 843.25 ps
     - +3.88 % (ff_1p32V_m40C)
     - -4.88 % (ss_1p08V_125C)
     - 5.20 %
     - no, fanout-1 over 3 %
   * - joint, ``sg13g2_inv_4`` at 1454.1 ps (chosen before)
     - +4.84 % (ff_1p32V_m40C)
     - -3.44 % (ss_1p08V_125C)
     - 6.33 %
     - no, fanout-1 over 3 %
   * - delay, ``sg13g2_inv_1`` at 18.6 ps
     - -3.32 % (tt_1p20V_25C)
     - -12.08 % (ff_1p26V_m40C)
     - 12.08 %
     - no

The definition chosen before was picked at tt_1p20V_25C and ss_1p08V_150C only. At the fast
corners its fanout-1 chain reads +4.48 % and +4.84 %, so at six corners it is no longer kept. The
definitions that keep the fanout-1 chain within 3 % everywhere are all smaller values, and they
leave the fanout-4 chain 6 to 8 % short. For comparison, ``isochron paths`` on the libraries of
commit e1c3707, which carried the charge over the whole edge, timed the fanout-1 chain +11.3 %
long at tt and +11.0 % at ss_1p08V_150C.

The fanout-1 and fanout-4 chains pull in opposite directions, so no single value serves both
exactly. A pin on a slow, heavily loaded net takes more of its Miller charge before the net's 50 %
point, and it also stretches the net's tail, which OpenSTA sees only through the driver's output
slew. Delay fits match the 50 % time of a lightly loaded net and leave the fanout-4 chain short,
while slew fits behind a slow driver overshoot both chains.

Note that the paths load every output that is off the path (the last stage and the fanout-4
copies) with 3.55 fF. An open output switches so fast that its input's Miller charge far exceeds
that of any gate in a real netlist, and the study would then have favoured larger values.

The second bench
----------------

Every written value is checked by a second simulation, because the path gate cannot see a doubled
or swapped pin value on its own (finding R11). ``characterise`` reads the values back from the
Liberty text that it has just made, runs the chosen driver into a capacitor of that value, and
compares the driver's 50 % delay with its delay into the real pin, rise and fall apart. The two
must agree within 5 % or 2 ps, whichever is larger, and a cell whose pin misses is left out of the
library. The written value is the mean over side states, so it is held against the mean of their
delays. The spread of the states is reported with the range.

The delay fit matches the driver's 50 % time by construction, so on a right value the bench reads
only the mean over side states and the step of the capacitor sweep (a ratio of at most 0.02 in the
study). A doubled value reads far past the bound, and a swapped rise and fall value is caught
where the two edges differ enough, as on an NMOS gate used as a pin (9.53 fF rise, 10.72 fF fall),
which ``tests/test_pin_capacitance.py`` uses.

A probe at tt read the bench off the capacitor sweep for 58 inputs of 23 kit cells behind the
definition chosen before (the joint fit behind ``sg13g2_inv_4`` at 1454.1 ps). Two miss the bound with values fitted correctly, ``sg13g2_inv_2`` A (ratio 1.11)
and ``sg13g2_einvn_8`` TE_B (1.17). Neither cell is in this release. The closest pins of the
release are ``sg13g2_buf_8`` A and ``sg13g2_ebufn_2`` TE_B (0.83 each), and ``sg13g2_mux4_1`` S0
(0.71). A later cell whose pin misses will be left out and listed until the fit or the bench is
revisited (finding T2). The probe was a one-off script and is not part of the project.

What signoff sees
-----------------

signoff's ``arcs`` check compares each pin with its own charge over swing within a factor of
1.35. In ``signoff run signoff/sg13g2.toml`` that charge was 1.20 to 1.25 times our values at both
corners (the largest charge where signoff gives a span), so the configuration needs no
``differs`` entry.
