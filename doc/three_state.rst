Three-state outputs
===================

``sg13g2_ebufn_2`` drives ``Z`` to the level of ``A`` while ``TE_B`` is low and lets it float
while ``TE_B`` is high. Its output stage is two stacks. The pull-up is ``XP2`` (gate ``TE_B``) in
series with ``XP3`` (gate ``net1``, the inverse of ``A``), and the pull-down is ``XN3`` (gate
``net3``, the inverse of ``TE_B``) in series with ``XN2`` (gate ``net1``). The Liberty cell has
three kinds of timing group on ``Z``:

.. list-table::
   :header-rows: 1

   * - group
     - related pin
     - sense
     - tables
   * - data, ``combinational``
     - ``A``, with ``TE_B`` low
     - ``positive_unate``
     - delay and transition, both edges
   * - ``three_state_enable``
     - ``TE_B`` falling
     - ``negative_unate``
     - ``cell_rise`` and ``rise_transition`` for Z to 1 (``A`` high), ``cell_fall`` and
       ``fall_transition`` for Z to 0
   * - ``three_state_disable``
     - ``TE_B`` rising
     - ``positive_unate``
     - ``cell_rise`` and ``rise_transition`` for 0 to Z (``A`` low), ``cell_fall`` and
       ``fall_transition`` for 1 to Z

The arcs come from the ``function`` and ``three_state`` strings of the kit Liberty
(``isochron/arcs/logic.py``). A data pin is timed only in states that keep the driver on at both
of its levels, and a pin that toggles ``three_state`` gets one enable and one disable arc in each
state of the other inputs. After a disable the output floats and has no edge of its own, so the
disable's transition tables hold the fall time of the enabled device's current, from 90 % to 10 %
of its on value. OpenSTA warns on a disable group without transition tables, and no timed path
reads them, because the paths disable every disable arc.

Enable index
------------

With a slow ``TE_B`` the output stage turns on while ``TE_B`` is still ramping, so the enable delay
falls through zero as the slew grows and rises steeply with load. Between the points of the cell's
13-point slew index the enable cell_rise table missed the centres of its grid cells by up to 3.37
times the 5 % or 2 ps bound (design review T18). The enable group therefore has an index of its
own, 21 slews by 22 loads: the cell's points with the last four slew intervals (843 ps to
2507 ps) and the first six load intervals (1 fF to 44.8 fF) cut in three. Its tables run on the
full grid, and ``isochron centres`` (``reports/enable_centres.md``) reads every cell centre of the
written tables against our own bench at every corner. Two points of an earlier probe at
ff_1p26V_m40C, 1200 ps with 8 fF and 1650 ps with 6 fF of external capacitor, are fixed unseen
points of the enable group at that corner, and its corner report gives their table and direct
values.

Benches
-------

Every three-state output in the cell bench has a pull network: a resistor to a voltage source at
either rail, through a voltage-controlled switch (``isochron/spice/pull.py``). The runs set it as
follows.

.. list-table::
   :header-rows: 1

   * - run
     - pull
     - why
   * - data arc
     - open for the whole run
     - the driver is on and nothing should load it
   * - enable
     - 10 kohm to the rail opposite to ``A``, opened as the input edge starts
     - the output starts at the other rail and the pull never fights the driver
   * - disable
     - 50 ohm to the rail opposite to ``A`` for the whole run, checked again at 100 ohm
     - the enabled device carries a current that we can watch fall

The enable pull is switched out because a resistor left in place costs accuracy either way. In a
trial at ss_1p08V_150C into 300 fF (``A`` high, 18.6 ps ramp), the switched pull gave 1377.4 ps.
Left in place, 10 Mohm let the output's leakage start ``Z`` 42 mV off the rail and gave 1277.4 ps
(-7.3 %), 1 Mohm gave 1370.4 ps (-0.5 %), and 100 kohm fought the driver and gave 1408.8 ps
(+2.3 %).

A disable is timed from the 50 % point of ``TE_B`` to the moment at which the channel current of
the enabled device (``XP2`` for Z high, ``XN3`` for Z low) falls to 10 % of its value before the
edge. The current is PSP's ``ids`` of the device, which ngspice reads as
``@n.xdut.xp2.nsg13_lv_pmos[ids]``. The enabled device is found in the netlist as the device of
the output stack whose gate is ``TE_B`` or a net that a stage of ``TE_B`` drives, and a stack with
no such device or more than one is refused. The output node's own move cannot serve as a
criterion, because behind a pull resistor it is set by the resistor (design review S1).

The disable pull has to be strong. With a 10 kohm pull the enabled device works in its linear
region, its current is the supply over the resistor, and the 10 % point comes where the device's
resistance reaches nine times the pull. In a trial with ramp inputs into 300 fF, doubling a
10 kohm pull moved the Z-high disable delay by 37 % to 43 % at tt and by 57 % to 68 % at
ss_1p08V_150C. With 50 ohm the output sits within 20 mV of the opposite rail, the device is
saturated and its current follows its gate alone. In the same trial, going from 50 to 100 ohm
moved every delay above 1 ps by 0.57 % at most, and the delays under 1 ps by less than 0.01 ps.
The Z-high disable is under 1 ps at the fastest slews, where 1 % is below the time step, so the
bound is 1 % or 0.5 ps, whichever is larger, the rule by which two of our tables agree. Every
disable table, delay and transition, is run at both values and a cell that moves by more is left
out.

Output capacitance
------------------

STA adds a three-state output's own capacitance to its net. We write it as the charge over swing
into ``Z`` while ``TE_B`` is high and a second driver moves ``Z``, with a sense source at ``Z``
and the swing that ``Z`` actually made. The driver is the reference driver of the input pins'
written value at the corner (``doc/pin_capacitance.rst``), and the written value is the mean over
the states that turn the driver off (``A`` low and high). The bench also runs the other drivers and
slews of the characterisation, and the corner report gives the spread.

Each range is a single point equal to the written value. STA adds the greatest value of a range in
max analysis and the least in min, while the tables can be indexed by one value only (finding
R12). The tables keep the external capacitors of 1 fF to 300 fF, and the index is written as the
external capacitor plus ``rise_capacitance`` in rise tables and plus ``fall_capacitance`` in fall
tables, each in a template of its own (finding R1). A negative external capacitor is refused with
the cell and table named.

Second bench of the disable tables
----------------------------------

signoff does not simulate ``three_state_disable`` groups, so we check them with a second
simulation of another kind. It splits the instant into a static and a dynamic part.

1. A DC sweep of ``TE_B`` over the supply, with ``Z`` pulled as in the table's bench, gives the
   enabled device's current against its gate voltage. The gate voltage at which the current is
   10 % of its value with the driver on is the device's off level.
2. A transient with the table's input edge on ``TE_B`` and ``Z`` held at its on level by an ideal
   voltage source gives the gate's waveform. The delay is the time from the 50 % point of ``TE_B``
   to the gate's crossing of the off level.

The PSP model is quasi-static, so the channel current at any moment is the DC current at the
terminal voltages of that moment. The two benches time the same instant as long as the device's
other terminals sit where the DC sweep had them, which the strong pull gives, and as long as the
gate's waveform does not depend on the load, which holds for ``TE_B`` itself (``XP2``) and for the
inverter output ``net3`` (``XN3``). The check reads the gate instead of the current, through a DC
analysis and a held output instead of a loaded transient. It is held against the table at the
largest load, for both edges and every slew, within 5 % or 2 ps.

We also tried the current into a held ``Z`` as the second bench. At the fastest slew it fell to
10 % 15 to 20 ps after the device current did at tt and 22 to 28 ps after it at ss_1p08V_150C,
because the internal nodes of the stack discharge through the series device after the enabled one
has turned off, so it does not time the same instant.

signoff
-------

signoff simulates the data and enable groups again, the enable from the other rail, but it puts
the whole load index on ``Z`` as an external capacitor and leaves out the declared capacitance that
the index adds. It therefore runs ``Z`` about 5.1 fF heavier than the table point, and its ``arcs`` check
fails the ebufn tables at the small loads. Those items stand open as ``tool:`` rows in
``signoff/pending`` (design review T14). The unseen-point check and the timed paths stand in.

Paths
-----

No path crosses a disable arc, because ``Z`` floats after it in ngspice and the next stage never
switches (finding R13). The data arc ``A`` to ``Z`` is a stage of the chains like any other arc,
and the enable arc is timed on a path of its own, whose one start edge makes ``TE_B`` fall at each
enable stage.
