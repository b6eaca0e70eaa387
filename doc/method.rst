Characterisation method
=======================

gorse-scale writes NLDM Liberty for sky130_fd_sc_hd cells from its own ngspice runs. A cell is
characterised at a reference corner on committed axes, in one ngspice session that runs every grid point
of every table with every side state, the input capacitance and input energy points and every leakage
state, with a second session for a three-state output's own capacitance. The axes come from a grid search
(``make axes``) that is run apart and kept in config/axes/CORNER.tcl. Each session loads the FET models of
the kit's tt section once (Model load, below) and includes the cell's subcircuit, copied from the kit's
SPICE netlist into build/netlists/ with ``#`` in node names replaced by ``_h`` (ngspice reads ``#`` as the
start of a branch name). The reference corners are tt_025C_1v80 (strong), tt_025C_0v90 (mixed) and
tt_025C_0v45 (weak).

Arcs and side states
--------------------

The arcs of an output follow from its Liberty function. For each input, a side state is an assignment of
the other inputs under which the output depends on that input, and the function on both sides gives the
sense. The side states of one sense form one timing group. Its ``when`` is their sum of products over the
side pins that the function uses, reduced exactly, and it is "1" where the group holds every assignment.
Every side state is simulated. Each delay entry holds the slowest side state's delay at that point, and the
transition entry beside it holds that same state's transition, because a timer takes the transition of the
arc whose delay it takes.

That transition can be optimistic for another state that the ``when`` allows: a state with a shorter delay
can have a longer transition. Where another state's transition at any grid point exceeds the written one
by more than the arc bound, 5 per cent of that state's own run or 2 ps (the error that signoff's arc check
and the proof measure), the state's edge is split off into a timing group of its own. That group holds
only that edge's delay and transition tables, shares the parent's template and its internal power, and
has the state's own ``when``. The parent's ``when`` for that edge drops the state, and the parent is
reduced again over the states it keeps, until no state it allows exceeds the bound. Where the two edges of
a parent keep the same states, one timing group holds both; otherwise the parent is written as one group
for each edge, each with its own ``when``. If every state of an edge exceeds the written transition
somewhere, the parent keeps the state that is slowest at the most grid points. STA takes the worst of the
groups that a pin pair has, so each split state reaches the timer with its own delay and transition. The
split is decided at the grid points of each table (lib/char/groups.tcl).

Splitting every group whose states differ would not fit a 50 KB file: at tt_025C_1v80 fa_1's states differ
by more than the bound in eight of its nine groups, and splitting all of them would need about 78 KB.
Only the edges with an optimistic transition are split. In the ``make ci`` run on this change's committed
axes, fa_1 had seven split parts at tt_025C_1v80, four at tt_025C_0v90 and five at tt_025C_0v45, mux2i_2
four, two and four, and no other cell any: their states' transitions agree within the bound. An earlier
method wrote the slowest state's transition raised toward any state whose delay lay within half the bound;
it could not serve where the states' delays are far apart and their transitions cross, as a random draw
of 60 off-grid points found on mux2i_2 (doc/design_review.rst).

Tables on one grid share one template, named after the cell, the grid's size and a digest of its printed
indices (``fa_1_7x7_9151febd`` at tt_025C_1v80), so the per-cell files of one corner merge without a
clash. A file that reaches the 50 KB limit at five significant digits is written at four, which moves no
value by more than 0.05 per cent (tests/groups.test); a file that still does not fit is left out and
listed.

``gorse states`` (in ``make lib``) reads each written file and the sweep of every cell at every reference
corner, evaluates each ``when`` on each state, and fails if any state's delay or transition at a grid point
lies more than the arc bound above that of a group whose ``when`` allows it, or if no written group allows
a state.

The table gives each cell's side states, the timing groups of its function, and the timing groups written
at each reference corner in that run (ebufn_4 is left out at tt_025C_0v45 for a search miss).

======== ============ ================ ============ ============ ============
cell     side states  function groups  tt_025C_1v80 tt_025C_0v90 tt_025C_0v45
======== ============ ================ ============ ============ ============
inv_1    1            1                1            1            1
buf_8    1            1                1            1            1
nand2_1  2            2                2            2            2
nor3_1   3            3                3            3            3
mux2i_2  6            4                10           8            10
a2bb2o_1 12           4                4            4            4
fa_1     18           9                21           17           19
ebufn_4  5            3                3            3            left out
======== ============ ================ ============ ============ ============

Every timing group carries ``related_pin``, ``timing_sense``, ``timing_type`` and ``when``. Pin names,
directions, functions, ``three_state`` strings, ``pg_pin`` groups and ``cell_footprint`` are read from the
kit's tt_025C_1v80 Liberty as text. Area is the LEF macro's width times height.

A three-state output (ebufn_4's Z, ``three_state : "(TE_B)"``) drops the side states that turn it off, so
its combinational group from A has ``when`` "!TE_B". Each pin of the ``three_state`` string adds a
``three_state_enable`` and a ``three_state_disable`` group, whose side states are those in which that pin
turns the output on and off. The enable group of TE_B is ``negative_unate`` and the disable group
``positive_unate``, and both have ``when`` "1" because both values of A are simulated. The output's edge
in an enable is that of the data it is turned on to. In a disable, ``cell_rise`` is the output that was
low moving toward the pull (0 to Z) and ``cell_fall`` the one that was high (1 to Z).

Header
------

The header of every written library is the kit's tt_025C_1v80 header. Units, thresholds, slew derate,
the normalized driver waveform with its template, ``voltage_map`` names and the default attributes are
kept as read. The library name, ``nom_voltage``, ``nom_temperature``, ``default_operating_conditions``,
the ``operating_conditions`` group and the non-zero ``voltage_map`` values are the corner's own. Wire-load
groups, their defaults and the kit's table templates are not copied. ``default_max_transition`` is set to
the largest slew of any cell's grid at the corner (5 ns at tt_025C_1v80, from buf_8), because the kit's
1.5 ns would be wrong for any corner whose transitions are longer, and because per-cell files of one corner
must share one header to be merged. Each input's ``max_transition`` is its own cell's largest slew.
At tt_025C_0v90 and tt_025C_0v45 every cell shares the corner's derived slew axis, so their
``default_max_transition`` is its top (Grid and refinement). The kit ships neither of these corners, so
signoff's check reference has no kit table to compare there, and no kit figure is claimed for them.

Delay and transition
--------------------

The switching input is a straight ramp between the rails whose time between the slew thresholds is the
table's slew times ``slew_derate_from_library``, so at 20 and 80 per cent its whole swing lasts slew/0.6.
The other inputs are held at their side state, and every output drives a capacitor of the table's load.
Each point starts from the DC operating point with the switching input at its starting rail.

===================== ============================================================================
figure                definition
===================== ============================================================================
delay                 output crossing of ``output_threshold_pct`` less input crossing of ``input_threshold_pct``
transition            time between the output's ``slew_lower`` and ``slew_upper`` thresholds, over the derate
inner-stage delay     crossing of half the supply by a switching inner node, less the input crossing
inner-stage slew      time between 20 and 80 per cent of the supply at that node, over the derate
===================== ============================================================================

All thresholds are read from the header. An inner node is a net of the subcircuit, not a port, that drives
a gate (buf_8 has a_27_47, a2bb2o_1 has a_76_199 and a_226_47, fa_1 has a_76_199 and a_995_47, ebufn_4
has a_27_47 and a_214_47). It is measured where the pilot shows it passing both the 20 and the 80 per cent
level of the supply, and its crossings are kept in build/char/CORNER/CELL.tcl for the scale model. Every measurement of
a point starts at the input edge's start (``td``), so nothing that moves earlier is taken for the edge.

Three-state arcs
~~~~~~~~~~~~~~~~

An enable starts from the DC point of the disabled state with the final data on A and the output free.
From one settling time after that the output is held at the opposite rail by a switch of 1 ohm to a source
at that rail, the switch opens 17 settling times in, with an edge as fast as the grid's fastest ramp, and
TE_B starts its edge at 18 settling times (or the same multiples of the fastest ramp, where that is
longer). The delay and transition are then measured as for any arc. The output must be free at the DC
point: with A high and the driver off, Z floats up to 0.83 V at 0.9 V, the node between ebufn_4's series
pull-ups follows it, and pulling Z down after the DC point leaves that node charged, as signoff's own
enable run does, while a Z held at the rail from the DC point leaves it at 0.24 V. Held from the DC point,
ebufn_4's TE_B to Z rise at tt_025C_0v90 (36 ps slew, 0.95 fF) came out 991 ps against signoff's 914 ps
in its check arcs; in probe decks run beside it, a hold after the DC point gave 893 ps for 30 ns and
832 ps for 2 ns, and at 1.8 V (16.5 ps, 2.6 fF) 45.1 to 45.8 ps against signoff's 45.15 ps. The value still drifts with the length of the hold as that node leaks away, so the
hold is a fixed number of settling times. A bus that idled long at the far rail is the slowest case, and
there the arc at 0.9 V is 5 to 10 per cent slower than the table (plan:char:enable_start_history). The
miss holds at tt_025C_1v80 too: with A high and TE_B falling at a 1.5 ns slew into 0.5 fF, Z held at its
far rail from the DC point rises later than the table by more than the arc bound (no run of the
project's own at 1.8 V).
The plan first drove the output to the opposite rail with an
enabled phase of the opposite data, then turned it off and changed the data. That was simulated and
dropped, because the data edge couples through the output devices' gates into the floating output: with
A rising while off, Z sat at -0.42 V at a 2.6 fF load before the enable, and the enable delay came out 18
per cent longer than from 0 V (53.6 against 45.4 ps at a 16.5 ps slew).

A disable starts from the enabled DC point with a pull resistor from the output to the opposite rail
(``disable_pull`` in config/grids.tcl): 50 kohm at 1.8 V, 1 Mohm at 0.9 V and 2 Gohm at 0.45 V, where the
enabled driver's current is smaller by orders. At 0.9 V 680 kohm is the least pull against which ebufn_4
holds its output within 0.05 of the supply (50 kohm leaves Z at 0.165 of it), at 0.45 V 1.5 Gohm, and at
0.45 V a 20 Gohm pull never moves Z past the far threshold within the pilot's windows. Its delay runs from TE_B's input threshold to the moment the
output has moved a tenth of the supply from its level at the start of the edge toward the pull. Its
transition is the output's time between the slew thresholds under the pull, over the derate, which is the
RC of the pull and the load, so a tool that propagates it sees a slow edge. Before the edge the enabled
driver must hold the output within 0.05 of the supply of its rail against the pull, or the run fails (a
10 kohm pull left ebufn_4's low output at 0.070 of the supply). A point whose output has already left its
rail when the edge starts prints its levels only, so that this check names the level. A disable that never moves the output
past the far slew threshold within the pilot's count of window growths fails with a message that TE_B
never turns Z off. signoff does not simulate disable arcs, so one point of each disable table is compared
with a second simulation in tests/tristate.test.

Windows and time step
~~~~~~~~~~~~~~~~~~~~~

The pilot runs every side state and edge at the fastest slew and at the lightest and heaviest loads. Its
first window is 40 settling times past the ramp, where the settling time is C V / I: the point's load
times the supply over the current that the arc's output delivers into a node held at half the supply
with the inputs at the levels that end the arc (decks/drive.sp, one DC session a cell). A disable's
current is half the supply over its pull. The window grows eight times for the points whose output has not
settled (past 98 per cent of its swing), at most six runs, after which the pilot fails with the path of
its last deck. A fixed 100 ns first window grown the same way ends at 3.3 ms, short of nor3_1's settling at
0.45 V and -40 C, and at tt_025C_0v45 it needed four or five of its growths for every cell. A sweep point's window is t0 + ramp + 4 s, where s is the pilot's delay plus
transition interpolated to the point's load and t0 = s/2 is the flat start of the input. Where the edge
also switches another output (fa_1's A, B or CIN with the other two inputs unequal moves both SUM and COUT),
the window runs to 4 s of the slowest of those outputs' arcs, because the run's energy counts their charge,
and the time step stays that of the point's own window. A point has settled once its output and every
other output that its edge switches are past 98 per cent of their swing and every inner node that it
measures is past its far slew level, since an inner node can finish after the output: at 0.9 V fa_1's a_995_47_h crossed
half the supply 3.9 ns after the input and had not reached 80 per cent when SUM had settled. A point
that has not settled is run again with its window doubled, at most four times, after which the run
fails. The corners of the ramp are breakpoints. The maximum time step is a four-hundredth of the window,
or where that is smaller a sixteenth of the pilot's output transition interpolated to the point's load;
a disable takes a 128th of the pilot's delay, interpolated the same way, in place of the transition's
sixteenth (``disable_steps`` in config/grids.tcl).
The second limit is needed because an output edge can come late in a window that is long beside it:
fa_1's B to SUM rise at a 23 ps slew and 0.5 fF has a 333 ps delay and a 23.2 ps transition, which a step
of a four-hundredth of a 3.8 ns window (9.5 ps) measured as 25.8 ps. A four-thousandth gave 23.25 ps, and
the present rule 23.3 ps. Tightening ngspice's ``trtol`` from 7 to 1 instead left 25.1 ps. A disable's
transition is the RC of its pull and load, 5 ns at 0.5 fF and 24 ns at 17 fF with the 1 Mohm of
tt_025C_0v90, against delays of 0.4 to 1.7 ns, and ngspice's charge tolerance (1e-14 C) lies above the
output's whole charge, so nothing shortens a step of a sixteenth of it: under that rule the committed
sample of ebufn_4 at tt_025C_0v90 was 5.3 per cent fast at 36 ps and 0.5 fF and 7.4 per cent slow at
4.6 ns and 17.1 fF against the deck of tests/disable.test at a 1 ps step, which runs those two points at
2 and 1 ps and compares the committed sample with them. A scaled corner's anchor and proof runs take the
same rule, with the delay at the fastest slew from the reference table times the largest stage factor, or
from the scaled table. An anchor run whose edge switches another output takes that output's s from its own
reference table at the point, times its own largest stage factor. tests/bench/disable_step.tcl runs every point of both disable tables of ebufn_4 on
the committed axes at the disable's step, at half of it and at a quarter. In its runs on this machine, each
one session beside other runs, halving the step moved no delay by more than 0.03 of the arc bound at
tt_025C_1v80 (144 points, 63 s at the step) or 0.11 at tt_025C_0v90 (148 points, 64 s), and halving it again
by 0.016 and 0.053. At tt_025C_0v45 (168 points, 65 s) the 1 to Z delay where it crosses zero, at a 3.13 us
slew and 2.1 fF, moved by 3.4 times the bound on halving and 1.8 on halving again (4.78 and 4.39 ns at a
256th and a 512th of the delay), so it has not converged there, where ebufn_4 is left out. Points are set
with ``alter`` on the sources and the load; ``alterparam`` with ``reset`` was measured to cost twice the
transient itself.

Grid and refinement
~~~~~~~~~~~~~~~~~~~

Each cell's grid at tt_025C_1v80 starts geometric, seven slews by seven loads, and spans the kit's index
range of that cell (config/grids.tcl). At tt_025C_0v90 and tt_025C_0v45 the kit's range would not serve,
since at 0.45 V inv_1's fastest output transition is 119 ns and its rise at 0.18 pF 145 us. Those grids
are derived from the cells' own pilots (``derived_grids`` in config/grids.tcl): every cell is first probed
on the tt_025C_1v80 grid with its slews scaled (4.3 times at 0.9 V, 12000 times at 0.45 V), the corner's
slew axis runs from the fastest output transition of any cell at its lightest load to 150 times that, the
span of 0.01 to 1.5 ns at 1.8 V, and each cell's load axis runs from 0.5 fF to the load at which its
slowest output transition, linear between the probe's two loads, equals the largest slew. A disable's
transition is its pull's and sets neither axis. Every cell of a corner shares the slew axis, so the
corner's ``default_max_transition`` is its largest slew.

Grids then belong to tables: each timing group has one grid for its rising-output tables and one for its
falling-output tables, and a split part takes its parent's. Tables whose grids are equal share a template.

Every interval of every table is checked by direct runs at its midpoint: slew midpoints at the table's
loads, load midpoints at its slews, and the centres of the cells. A check misses where the direct run
differs from the bilinear interpolation of the table by more than 2.5 per cent or 1 ps, whichever is
larger (half the arc bound). The misses of all tables of a file are ranked together by their error over
that bound, and the worst gain a point first. The parts of a table are checked apart, each against the
direct runs reduced to its own states, with the split decided at the table's grid points. While any
interval misses the arc bound itself, only those intervals gain points, so every interval reaches the arc
bound before any is taken to the half bound. A slew or load check adds its own midpoint. A centre adds the
midpoint of the axis whose edge midpoints around that cell of the same table and part miss more, not
both. Before each point is added, the file's growth is projected at ten bytes a value (one value in the
delay and the transition table of each part at every point of the other axis, and an index entry), twelve
bytes a row, and a template of its own for a table that leaves a shared grid, on a file that holds the
internal power tables, and refining stops when the projected file would come within 2 KB of the 50 KB
limit. Each round runs only points that no
earlier round ran, and there are at most four rounds, the last of which only checks. A cell whose
residual misses exceed the arc bound (5 per cent or 2 ps) is left out of the library and must stand on
signoff/pending by name.

Committed axes
~~~~~~~~~~~~~~

The search (``make axes``, ``gorse axes``) runs each cell's pilot and refinement at every reference corner
and writes its refined axes, its pilot and its residual misses over the arc bound to
config/axes/CORNER.tcl, which is committed. ``make reference`` and CI read that file and run every grid
point of it in one session, with windows and time steps from the recorded pilot, so CI runs no search and
no pilot. A cell whose search left a residual miss is left out with that miss. The file carries a stamp:

=================== =====================================================================================
part                what it holds
=================== =====================================================================================
ngspice             the version line of ``ngspice -v``
sources             the digest of lib/char/*.tcl, lib/liberty/*.tcl and the decks that the search runs
models              the digest of the section's parameter lines and of every model file the load reads
corner              the corner's supply, temperature and process
settings            the solver settings, the corner's disable pull and its starting or derived grids
cell (each)         the digest of the cell's netlist, its kit pins and the header
=================== =====================================================================================

``gorse characterise`` compares every part with the present one and fails with a message that names the
part that changed and ``make axes``. A committed file that is missing, has no entry for the cell, names a
table the cell does not have, lacks one it has, or holds an axis that does not increase fails the same way.

Internal power tables use one coarse template for each cell (``fa_1_power_4x4``): every other slew and
load of the starting grid, which every refined table keeps. The starting grid is kept in the committed
axes with the tables.

Input capacitance
-----------------

For each input, every assignment of the other inputs is run with a rising and a falling edge at the
grid's fastest slew and lightest load. These runs take a maximum time step of an eighth of the input ramp,
since a four-hundredth of their window (13 ps) against a 17 ps ramp left the disable energy of ebufn_4
1.2 per cent below a run at a tenth of that step. The charge delivered by the input's source, less its standing
current over the window, is divided by the supply. ``rise_capacitance`` and ``fall_capacitance`` are the
means over the assignments, and ``capacitance`` is the mean of the two.

A three-state output's capacitance is measured the same way with its driver off: every input state that
turns the output off is held, a source ramps the output pin itself, and no load is connected.

Internal power
--------------

The supply energy of a run is the energy that VPWR and VPB deliver over the window, less the power
standing at its start times the time of the input's 50 per cent crossing and the power standing at its
end times the rest of the window. For an arc run, the load's C V^2 is then taken out for every output
that rises, and what is left is shared equally among the outputs that switch, so that a tool that adds the
groups of every switching output counts it once (fa_1's A edge can switch SUM and COUT together). Each
combinational timing group has an ``internal_power`` group with its ``related_pin`` and ``when``, whose
``rise_power`` (output rising) and ``fall_power`` hold the mean of that energy over the group's side
states on the coarse template, in the library's energy unit (the capacitance unit times the voltage unit
squared, pJ here). A three-state output also has an ``internal_power`` group for its enable pin in each state of the
other inputs (``when`` "A" and "!A" on ebufn_4). The edge that the enable drives comes from the enable's
own arc runs. The other edge, the output turned off, comes from disable runs with no pull, so that only
the cell draws on the supply, run in the capacitance session at every point of the coarse template.
They are named as the disable tables are: with A high, ``rise_power`` is the enable to 1 and
``fall_power`` the disable from 1, and with A low the other way round.

The energy counts every output only if the window lets each of them settle, which is why a run whose
edge switches two outputs takes the window of the slower one (Windows and time step).
tests/bench/two_output_energy.tcl runs every such edge of fa_1 at the four corners of the coarse template
three ways: with the window of the point's own output alone, with the characteriser's window, and with the
latter eight times longer at the same time step. In its runs on the committed axes, three at once, the
worst table with the own window alone was 41.0 per cent below the long window at tt_025C_1v80 (SUM
``fall_power`` of A, 10 ps and 157 fF), 67.9 per cent at tt_025C_0v90 (COUT ``rise_power`` of B, 5.43 ns
and 0.5 fF) and 6.2 per cent at tt_025C_0v45 (COUT ``rise_power`` of CIN, 17.9 us and 0.5 fF). With the
characteriser's window no table was more than 1.5, 2.3 and 4.3 per cent below it. At tt_025C_0v45 the
tables whose own output is the slower one miss by as much (SUM ``fall_power`` of CIN, 4.3 per cent), so
there the remainder belongs to the window of 4 s itself, which was not run for edges that switch one
output. tests/power.test compares the committed samples at tt_025C_1v80 and tt_n40C_1v80 with a deck of
its own whose window is 20 or 40 ns long, at the fastest slew and largest load, within 3 per
cent.

An input pin's ``internal_power`` comes from the capacitance session. For every state of the other
inputs in which the pin's edge moves no output, the pin is run at each slew of the coarse template, and
``rise_power`` (pin rising) and ``fall_power`` hold the mean supply energy over those states. A pin whose
every edge moves an output, such as inv_1's A or ebufn_4's TE_B, has none, as in the kit. Negative entries
are kept: an input edge that turns a pull-up off couples charge back into VPWR through its gate.

Leakage
-------

Every input state is solved at DC. The leakage is the power delivered by all sources, supplies and
inputs, and is written as ``leakage_power`` with the state as ``when``. ``cell_leakage_power`` is the mean
of the states. In each state every output must sit within a tenth of the swing of the rail that its
function gives, or the run fails.

Solver settings
---------------

Every deck sets ``gmin=1e-16 method=gear reltol=1e-4`` (config/grids.tcl) and runs one thread. The kit's
netlists give the devices no junction areas, so gmin is the only conduction across the junctions. With
ngspice's default of 1e-12 S, nor3_1 leaks 2 to 70 times more at 1.8 V than with 1e-16 S, and at 0.40 V and
-40 C its output high sits at 0.27 of the supply. ``make gmin`` runs each cell's arc point at the centre
of its first table and every leakage state at each reference corner again at a tenth of the decks' gmin,
and fails a change over 1 per cent. In the run of commit b9d78a6 (reports/gmin.md) no delay, transition or
output level moved by more than 0.0005 per cent at any of the three corners, and the largest leakage change
was 0.63 per cent at 1.8 V (nor3_1), 0.69 at 0.9 V (inv_1) and 0.55 at 0.45 V (nor3_1), so 1e-16 S serves
the mixed and weak references as it is, and signoff's ``[spice]`` options keep it.

Device fits
-----------

The delay model reads k, Vt, n and I0 of the kit's devices from fits to their own ngspice I-V curves
(lib/device/, decks/device_iv.sp). Each device is swept with source and bulk at 0 V, the gate voltage magnitude from -0.5 to
1.8 V in 10 mV steps, at a drain bias equal to each distinct supply of the locked corners (1.8, 0.9, 0.6
and 0.45 V), in one ngspice session for each of -40, 0, 25, 85 and 125 C. A device has one parameter set
for each drain bias, and a corner reads the set at its own supply. At 25 C the weak current of
pfet_01v8_hvt at 1.8 V drain bias is about 3.8 times that at 0.45 V, so a single set could not serve
every supply.

=================== =========================== ====== ====== ===================================
device              kit subcircuit              W (um) L (um) size
=================== =========================== ====== ====== ===================================
nfet_01v8           sky130_fd_pr__nfet_01v8     0.65   0.15   the hd cells' most common pull-down
pfet_01v8_hvt       sky130_fd_pr__pfet_01v8_hvt 1.0    0.15   the hd cells' most common pull-up
nfet_01v8_lvt       sky130_fd_pr__nfet_01v8_lvt 0.42   0.15   smallest model bin
pfet_01v8_lvt       sky130_fd_pr__pfet_01v8_lvt 0.42   0.35   smallest model bin
pfet_01v8           sky130_fd_pr__pfet_01v8     1.0    0.15   the hvt pull-up's size
nfet_01v8_w0p42     sky130_fd_pr__nfet_01v8     0.42   0.15   a2bb2o_1 and fa_1
pfet_01v8_hvt_w0p42 sky130_fd_pr__pfet_01v8_hvt 0.42   0.15   a2bb2o_1 and fa_1
pfet_01v8_hvt_w0p94 sky130_fd_pr__pfet_01v8_hvt 0.94   0.15   ebufn_4
=================== =========================== ====== ====== ===================================

In strong inversion k and Vt come from a line of sqrt(Id) against Vgs over saturated points at or above
Vt + 2 n phi_t, weighted by 1/Id so that its residuals are relative. Vt is the line's intercept. In weak
inversion n comes from a line of ln(Id) against Vgs over points at or below Vt - 2 n phi_t whose drain
current is at least ten times the bulk current, where junction leakage and GIDL leave. I0 is the weak
law's current at Vt. The regions depend on the result, so the fit is repeated until they stop changing.
The weak law's current at Vt and the square law's at Vt + 2 n phi_t are reported as the gap between the
laws, which never meet at Vt.

Vt and n are linear in temperature and k and I0 follow a power of the absolute temperature, fitted over
-40, 25, 85 and 125 C. Before I0 is fitted, the I0 of each temperature is moved to the law's Vt along its
own weak line, since otherwise a Vt that strays from its line by 10 mV moves the weak current by about
25 per cent. The sweep at 0 C and every fifth point of each region are kept out of the fits. The fit error
of a point is ``|I_law - I_kit| / I_kit`` with the parameters of the temperature laws, and the
specification's bound is 15 per cent on the worst error in each region.

The fitted devices are played back in ngspice beside the kit's devices at the points kept out of the fit
(decks/playback.sp). The playback subcircuit holds equation 3 of the paper, with its drain term, below Vt
and equation 2, with its linear region, at and above Vt, with the temperature laws in ``temper``.
Equation 1 of the paper was not used, since its single prefactor and threshold cannot carry both the
fitted k and the fitted I0. Between Vt - 2 n phi_t and Vt + 2 n phi_t, where neither law holds, the
current is a straight line in ln(Id) from the weak law's current at the lower edge to the square law's at
the upper edge, so it rises with Vgs and has no step. The same join is used by the laws in Tcl.

The laws are also compared with the kit where the delay model reads them, at Vgs = Vds = Vdd and each
corner's own temperature (100 C is swept for this alone), and as the current ratio of each scaled corner
to its reference. The ratios of the 1.8 V corners are within 5.2 per cent, those of tt_125C_0v90 within
9.2, and that of tt_n40C_0v60 misses by up to 27.6 per cent on the hvt pull-ups.

``make fits`` writes build/fits/DEVICE.json, the plots of ln(Id) and sqrt(Id) in build/report/ and the
device-fit report, whose committed copy is reports/device_fit.md. Every device misses 15 per cent in at
least one region at one drain bias at least. The square law does not follow a 0.15 um device from
Vt + 2 n phi_t up to 1.8 V, and in the pMOS devices the band between about 0.2 V and 2 n phi_t below the
square-law intercept is still moderate inversion (the local slope factor of pfet_01v8_hvt rises from 1.35
to 2.3 across it at 25 C). The misses stand on signoff/pending with their errors.

Delay model
-----------

A stage of a cell is timed with the constant-current model of the paper on CMOS logic in weak, mixed and
strong inversion (section 5), evaluated with the fitted device parameters. lib/model/delay.tcl holds its
terms. Thresholds are magnitudes except in A_p, which takes the signed pMOS threshold as the paper writes
it.

=========================== =========================================================== ================
term                        expression                                                  procedure
=========================== =========================================================== ================
strong-inversion time       C V / (A k (V - Vt)^2)                                      strong_time
pull-down factor            A_n = 1 / (c - (c - 1) Vtn / V)                             a_n
pull-up factor              A_p = 1 / (c + (c - 1) Vtp / V), Vtp < 0                    a_p
50 per cent delay constant  c = ln((2 - x) / x) / 2 with x = V / (2 (V - Vt))           half_constant
weak-inversion current      I0 exp((Vgs - Vt) / (n phi_t)) (1 - exp(-Vds / phi_t))      weak_current
weak-inversion time         C (V + phi_t) exp((Vt - V) / (n phi_t)) / I0                weak_time
weak 50 per cent time       C V / 2 exp((Vt - V) / (n phi_t)) / I0                      weak_half_time
=========================== =========================================================== ================

The drain term of the weak current applies below a drain bias of 3 phi_t and is dropped above it. The
paper's constant 1.45 ends the linear-region discharge at a tenth of V - Vt, and integrates to
ln(19)/2 = 1.4722. The project's delay ends at half the supply instead, a fixed share of V rather than of
V - Vt, so its constant follows Vt / V. From Vt / V = 0.5 up the crossing lies within saturation and A is
2 (half_a_n, half_a_p). The weak 50 per cent time holds while half the supply is above 3 phi_t, which is
true at every locked corner. reports/constants.md gives each constant with its hand value, its
integration and a second simulation in ngspice.

The law that times an edge follows the conducting device's own threshold. The strong-inversion law holds
from Vt + 2 n phi_t up and the weak-inversion law up to Vt - 2 n phi_t. Between them edge_law fails, and
the corner is not scaled. Every input must be a finite number in its range and every result finite and
positive, so a supply at a threshold gives an error and never an infinite factor.

Regimes
-------

A corner is classified against the thresholds of the hd cells' pull-down (nfet_01v8) and pull-up
(pfet_01v8_hvt), fitted at a drain bias equal to the corner's supply and taken from their temperature laws
at the corner's temperature. A supply at or below 3 phi_t is refused. Below the lower threshold the corner
is weak, above the sum of the two thresholds it is strong, and between them it is mixed (classify in
lib/model/regimes.tcl). The paper states these bounds for equal thresholds. ``gorse classify`` writes
build/regimes.tcl and reports/regimes.md, which compares each class with the corner table of
config/corners.tcl. The suites keep their own thresholds in tests/cases/model/thresholds.tcl, so they run
without fits.

Scaled corners
--------------

A scaled corner is written from the reference corner of its own class, the device fits and one anchor
session of its own, and each of its cells is kept only when direct runs at points that the calibration
never read agree with the written tables. ``gorse scale -cell NAME -from REFERENCE -to CORNER`` writes the
candidate build/scaled/CORNER/CELL.lib with its stage plans, tables and anchors in CELL.tcl beside it, and
``gorse prove`` makes the direct runs and writes the cell to build/lib/CORNER/ or leaves it out. The class
comes from build/regimes.tcl, and a corner whose class has no reference in config/corners.tcl, or a
reference other than the one named, is refused. tt_100C_1v80 and tt_n40C_1v80 are scaled from
tt_025C_1v80, the other two scaled corners wait for their references.

Stage factors
~~~~~~~~~~~~~

The reference runs record the 50 per cent crossing and the transition of every inner node that switches on
an arc, so each reference entry of a side state splits into stages. The chain of stages is read from the
netlist going back from the output (stage_chain). A stage's edge names its conducting polarity, and its
pull network is every device of that polarity between the stage's node and its rail, through the inner
nodes of a series stack (pull_network). Its trigger is the latest signal that gates that network and turns
it on, the arc's input or an inner node that crossed before the stage did, and an inner node off the path
or crossing after the output is never a stage. Each device of the network, matched to its fit by model,
width and length, gives a delay factor and a transition factor, the target time over the reference time of
the delay model with the fitted parameters at each corner's supply and temperature. A delay uses the
project's 50 per cent constant, a transition the recomputed ln(19)/2, and the law is the conducting device's
own (see Delay model). The largest delay factor of a stage's candidates is taken, and with it that device's
transition factor. The output stage of a three-state disable is moved by the test's pull resistor, and
takes factors of 1.

A table's slew index at the target is the reference index times the transition factor of the edge that
drives its input: pfet_01v8_hvt for a rising input, nfet_01v8 for a falling one. Rise and fall tables of a
timing group therefore take different slew axes, and each keeps its own template. Every file of a corner
states the largest reference slew times the larger of the two factors as ``default_max_transition``.

=============== ====================== ====================
corner          rising input (pull-up) falling input (pull-down)
=============== ====================== ====================
tt_100C_1v80    0.962                  1.130
tt_n40C_1v80    1.022                  0.862
=============== ====================== ====================

Current-source model
~~~~~~~~~~~~~~~~~~~~

Every table of every listed cell is written from a chain of current-source models, one for each stage
of its arc (lib/scale/chain.tcl, stage.tcl, stagefit.tcl, stagescale.tcl). The chain of a job (an arc in
one side state and edge) is read from the netlist as for the stage factors (stage_chain): buf_8 A to X
passes a_27_47_h, a2bb2o_1's A1_N and A2_N arcs pass a_226_47_h and a_76_199_h, and fa_1's arcs pass
a_76_199_h, a_995_47_h or both, as the side state decides. The output stage of a three-state disable is
the network that the edge turns off, found through the node that turns it off (a_214_47_h for ebufn_4's
pull-down), and its output is moved by the test's pull resistor. A cell whose chain cannot be built, or
whose chain at the target's anchors passes other nodes than at the reference, fails with the arc and the
node. Each stage also records the node of a series stack that its output carries, if any: an inner node
that conducting devices join to the output and, but through the output, to neither rail, with the pins at
their levels before the edge (after it for a disable's output stage), the one fewest devices from the
output. nand2_1's Y carries a_113_47_h before B rises with A high, nor3_1's Y carries a_109_297_h before A
or B falls, and mux2i_2's Y with S low carries a_193_47_h with A1 high and a_361_297_h with A1 low. The
arcs that config/stage.tcl lists take that node as a second node of the stage (Second node, below).

Each stage has a current surface, its output's current in DC against its input and output voltages,
I(Vin, Vout), swept at the reference and at the target. The first stage's input is the switching pin and
the side inputs are held at their levels. A later stage's input is an inner node, forced by a source,
with the switching pin held at its final level. The sweep steps are 25 mV in Vin and in Vout at 1.8 V,
scaled with the supply, and Vout reaches a third of the supply beyond each rail, because table2D holds its
edge value outside its axes and the node overshoots the rails while the ramp couples into it.

A stage whose input and output are pins is swept on the cell's netlist in decks/surface.sp. Any other is
swept in decks/forced_surface.sp on a forced copy of the netlist, whose subcircuit exposes the forced inner
nodes as ports and whose supplies are sources of their own, so that the current of a forcing source never
enters another supply. The copy keeps only the devices of the output's pull networks, and those of any inner
node other than the input that gates them, since no other device carries DC current into the output. At a
DC point of fa_1's stage from a_76_199_h to a_995_47_h, the stage copy's surface and the whole forced copy
agree within 1e-4 of the current, and at a DC point of buf_8 the whole forced copy, its forcing source at
the original's own voltage, carries under 1 pA and leaves X's current and the supply's unchanged
(tests/chain.test, chain-2.4 and chain-2.5). A held pin
that gates none of the stage's devices is dropped from the surface's key, so fa_1's SUM inverter has one
surface for its twelve states. A sweep that does not finish, a value that is not a finite number, a
forced node that no device of the subcircuit connects, and a surface whose current after its input's edge
at half the supply has the wrong sign for the stage's edge each fail with the deck's path or the arc and
the node. A disable's last stage is left out of the sign check, since its pull moves its output. The
surfaces are written to build/surfaces/CORNER/CELL/ as table2D files and never committed.

decks/stage_model.sp plays a chain back. Each stage's surface, as an XSPICE table2D current source
(``%id(0 out)``, bilinear), drives a node that carries its capacitance C, and its input injects Cc dVin/dt
into that node through a capacitor whose current a source senses and an F source copies. C is therefore the
node's whole capacitance with the input held, and Cc the input's coupling. A grounded capacitor with a
coupling capacitor would need a negative grounded part wherever the coupling exceeds the node's whole
capacitance, as it does on inv_1 (C 0.49 fF against Cc 0.98 fF on its falling output). The first stage is
driven by the table's ramp, and each later stage by the node of the stage before it through a unity buffer,
because its C and Cc were fitted on a node that the next stage's coupling did not load. The last node
carries the table's load. A disable's last node also has the test's pull resistor to the far rail, and an
enable's starts at the far rail (``.ic``), as the arc deck holds it. Inner nodes are timed as the arc deck
times them, at half the supply and between 20 and 80 per cent, and the output with the library's
thresholds, a disable's delay to a tenth of the supply moved toward the pull. The deck runs at reltol 1e-6,
since 1e-4 left up to 0.35 of the bound against a finer run. Each job runs in a deck of its own, because an
idle table2D source still costs its lookups at every time step.

C and Cc of every stage of each arc, side state and edge are fitted on the reference's runs at the anchor
sub-grid of the reference axes (see Anchors), one stage deep at a time from the input (fit_chains). An inner
stage is fitted on its node's recorded crossing and slew, with no load on its node, and the last stage on
the table's delay and transition with the stages before it at their fitted values. Since an inner node
carries no load in the model, the runs of one slew share one transient. Each fit is damped Gauss-Newton on
the delays and transitions weighted by their bounds, starting from the node capacitance that the two
lightest loads of the fastest slew give for the last stage and from the stage's current half way up its
swing for an inner one. A step grows C or Cc by at most their sum, lets C at most halve and the coupling
fall by at most half the sum, and stops the coupling at its floor. The search runs from 1e-18 to 1e-12 F for
C and to 1e-13 F for Cc. A fit whose C
ends at either edge of its search, or whose Cc ends at its upper edge, or that does not settle in 30 rounds
fails with the arc and the stage. A Cc held at the floor of its search is kept, since no coupling is the
least that a capacitance can be, and the stage summary of the candidate marks it. The model is then run at
every point of the reference axes and of the target axes with the same capacitances.

The fitted values at tt_025C_1v80, over every job (arc, side state and edge) whose chain passes the node,
from the candidates of the ``make proof-full`` run of Results, are below. A node is an inner stage's output
or the cell's output, and the coupling's floor is 1e-18 F.

========= ============ ===== =============== =============== ========
cell      node         jobs  C (fF)          Cc (fF)         Cc at
                                                            floor
========= ============ ===== =============== =============== ========
inv_1     Y            2     0.49 to 0.50    0.68 to 0.98    0
nand2_1   Y            4     0.76 to 1.31    0.69 to 1.25    0
nor3_1    Y            6     1.01 to 3.08    0.10 to 1.80    0
buf_8     a_27_47_h    2     15.37 to 17.80  0.83 to 1.19    0
buf_8     X            2     8.65 to 9.46    3.16 to 7.56    0
a2bb2o_1  a_226_47_h   12    1.37 to 1.95    0.00 to 0.46    1
a2bb2o_1  a_76_199_h   24    2.39 to 3.38    0.00 to 0.74    2
a2bb2o_1  X            24    0.59 to 0.97    0.00 to 1.10    1
mux2i_2   Y            12    2.85 to 4.85    0.00 to 3.86    2
mux2i_2   a_27_47_h    2     3.97 to 4.63    0.32 to 0.36    0
fa_1      a_76_199_h   24    3.65 to 4.44    0.00 to 0.68    4
fa_1      COUT         12    0.56 to 0.97    0.00 to 1.04    1
fa_1      a_995_47_h   24    2.66 to 3.54    0.00 to 0.97    5
fa_1      SUM          24    0.55 to 1.08    0.00 to 1.87    2
ebufn_4   a_27_47_h    2     7.31 to 8.50    0.28 to 0.28    0
ebufn_4   Z            6     3.03 to 5.22    0.32 to 3.08    0
ebufn_4   a_214_47_h   2     4.24 to 4.36    0.00 to 0.68    1
========= ============ ===== =============== =============== ========

Second node
~~~~~~~~~~~

A stage whose output carries a series node can take that node as a second node of its model, the
multiple-current-source form. The node is then forced as well, on a forced copy that also keeps every
device whose channel ends at it, and the stage has two surfaces: the current into its output and the
current into the node, each against the input, output and node voltages, I(Vin, Vout, Vn). They are swept
in DC at 50 mV on all three axes at 1.8 V, scaled with the supply, the output and node axes reaching a
third of the supply past each rail. Each node voltage is one DC sweep of output and input, all appended to
one file, and each surface runs in a deck of its own. A sweep twice as fine on every axis moved nor3_1's
model of A falling at a reference point by 0.021 of the bound in delay and 0.007 in transition
(tests/second.test, second-7.2), under the tenth that the step must hold. The plan's 25 mV input and output
steps would take four times the points, and each stage deck reads its table3D files again: a short
transient with one table3D file took 1.3 s of one core at 73 by 121 by 61 points against 0.3 s at 37 by
61 by 61, measured by hand on this machine.

The stage deck carries the two surfaces in XSPICE table3D sources (trilinear, checked against the
lookup on a hand case in second-1.6), one into the output and one into a node of capacitance Cn. The node
starts from a ``.nodeset`` at the level where its current crosses zero with the input and output at their
levels before the edge, since a node that only leakage holds (nor3_1's a_109_297_h sits at 0.38 V before A
falls) otherwise leaves the operating point a nearly singular matrix. C, Cc and Cn are fitted together on
the same targets as C and Cc, Cn starting at half of C's start. A step lets C at most halve and lets Cc and
Cn fall by at most half the sum, and a coupling or node capacitance that would pass its floor stops there
while the others take their best step with it held (fit_step_node). Cn at its floor is kept and marked, as
Cc is. The sign check takes the output's current with the node a quarter of the supply ahead of the
output, since with the node at the output's voltage the series device carries nothing, and the node's own
current with the node a quarter behind, which must drive it the same way. The reference's and the
target's surfaces of a stage must lie on the same axes scaled with the supply, or the cell fails with the
arc and the node. A two-node surface whose file is missing, short or holds a value that is not a finite
number fails as a surface does.

Which arcs take the second node is chosen at the selection corner from the reference misfit alone. There
every arc whose chain carries a series node is modelled both ways. An arc takes the second node where its
one-node worst misfit on the reference (the model against the reference's own table over its whole grid)
is over the bound and the second node lowers it by more than a tenth of the bound (second_node_above and
second_node_margin in config/stage.tcl). ``second_node`` there lists the chosen arcs, ``gorse select``
fails when the selection chooses others, and the written corners model only the listed arcs with the
second node. A second node whose node surface does not drive it with the output after the edge is refused
for its arc alone before the fit, and a failed fit fails the cell's whole two-node model, as one fit of
fa_1 did (below). reports/stage_selection.md gives every arc's two misfits and its choice.

In the ``make proof-full`` run of Results, 70 arcs of six cells carry a series node, and 18 take the second
node: nand2_1's B rise with A high (reference misfit 1.76 times the bound with one node, 0.30 with two),
nor3_1's A and B falls (4.82 and 1.68, to 0.98 and 0.90), eleven of mux2i_2's twelve (2.58 to 5.92, to 0.59
to 1.61), a2bb2o_1's B1 fall with the other inputs high (1.33 to 1.23, just past the margin while the same
arc in its two other side states falls from 1.32 and is not taken), and three of ebufn_4's four (its
disable to a pulled-low Z with A high from 12.37 to 1.57). Six arcs of fa_1 were refused on the sign
check, whose nodes the edge cuts from the inner node they follow, and fa_1's whole two-node model then
failed on one fit (A fall to SUM rise with B high and CIN low, whose last stage did not settle in 30
rounds), so no arc of fa_1 takes a second node (plan:scale:second_node_fit_failure).

The fitted values at tt_025C_1v80 of the listed arcs, from the scaled summaries of that run:

========= ===================== ============ ========== ========== ==========
cell      arc                   second node  C (fF)     Cc (fF)    Cn (fF)
========= ===================== ============ ========== ========== ==========
nand2_1   B rise, A=1           a_113_47_h   0.89       0.55       0.92
nor3_1    A fall, B=C=0         a_109_297_h  1.36       0.58       1.54
nor3_1    B fall, A=C=0         a_109_297_h  1.43       0.53       0.77
a2bb2o_1  B1 fall, others 1     a_489_413_h  2.95       0.32       0.91
mux2i_2   A0 or A1, 8 arcs      four nodes   1.50-2.45  0.87-2.36  1.46-5.36
mux2i_2   S rise, A0=1 A1=0     a_361_297_h  3.84       1.46       2.99
mux2i_2   S rise, A0=0 A1=1     a_193_47_h   3.59       0.00       5.08
mux2i_2   S fall, A0=0 A1=1     a_193_297_h  3.78       0.94       3.41
ebufn_4   TE_B fall, A=1        a_320_309_h  3.86       0.76       0.62
ebufn_4   TE_B rise, A=0        a_393_47_h   1.17       0.88       6.95
ebufn_4   TE_B rise, A=1        a_320_309_h  0.44       0.89       11.61
========= ===================== ============ ========== ========== ==========

ebufn_4's disables put most of their capacitance on the node, which the pull discharges through the
conducting pull-up while its header turns off, and both still miss (Results).

Three tests hold the model against direct runs of the cell. C, Cc and Cn are fitted on direct runs at the
plan's anchors of the committed tt_025C_1v80 axes, and the model is run at the second slew and load, off
the anchors, where the node's level at the output's crossing is read from both decks.

=========================================== ============== ============== ===================
arc                                         delay (bound)  transition     node, model against
                                                           (bound)        direct (V)
=========================================== ============== ============== ===================
nor3_1 A fall to Y rise (second-7.1)        +0.10          +0.26          1.404 against 1.401
mux2i_2 A0 rise, A1=0 S=0 (second-8.1)      -0.40          -0.89          1.589 against 1.387
mux2i_2 A0 fall, A1=1 S=0 (second-8.2)      -0.03          -0.73          0.733 against 0.783
=========================================== ============== ============== ===================

second-8.1 misses its node check (within 5 per cent of the supply) by 0.20 V, and stands on
signoff/pending as a listed miss: the fit trades the node's level for the output's timing with Cn 5.35 fF.
A constant-current pair into two capacitors (second-3.2) gives the output's 20 to 80 per cent transition
within 1 per cent of (C + load) dV / I1 and the node at the output's crossing at 1.1248 V against 1.125 V
by hand.

The two-node surfaces' wall seconds, from the run folders of that run and the runs before it, each
surface a deck of its own with as many decks at once as the cell had surfaces: nor3_1 14 to 20 s a
surface, nand2_1 7 to 14 s, a2bb2o_1 13 to 52 s, mux2i_2 51 to 93 s, ebufn_4 30 to 76 s and fa_1 128 to
142 s. A written corner sweeps the listed arcs' surfaces only: two for nor3_1, one for nand2_1 and
a2bb2o_1, seven for mux2i_2 and two for ebufn_4, at the reference and at each target. Alone on one core a
deck of nor3_1's two surfaces at tt_025C_1v80 took 19.9 s with few other runs beside it, and a deck of
one surface on the whole unpruned cell at 25 mV on the input and output axes took 29.8 s by hand.

The written entry at a target grid point is the model's value there with its misfit on the reference at
the same grid point carried over, a delay's as the difference (reference minus model) and a transition's as
the ratio (reference over model), corrected at the anchors as the factor model is: a delay by its residual
and a transition by its ratio, linear in slew and in the logarithm of load. Each side state is modelled and calibrated on its own anchors,
and the table is then reduced over its states with the rule of Arcs and side states. This form and the
anchor rule were chosen at the selection corner (below). A cell whose stage model fails at a corner keeps
the factor model in its candidate, so that its proof still measures it, and is never written there.

Factor model
~~~~~~~~~~~~

The factor model writes no table. It is reported beside the current-source model on every table, and it
writes the candidate of a cell whose stage model failed, so that the proof still measures that cell. It is evaluated
along each reference column, one side state at one load over every reference
slew, so a stage's reference delay and transition are known as functions of its own input slew. The
column is read as a straight line between its points, held at its first value below its fastest slew and
extended along its last interval above its slowest.

================================ ======================================================================
share                            target value
================================ ======================================================================
step                             delay factor times the stage's delay at the column's fastest slew
ramp share of the delay          g_ref / g_target times the reference's rise in delay from the fastest slew,
                                 both taken at the ramp times g_target / g_ref
switching threshold              (x_target - x_ref) times the target input ramp, added for a rising stage
                                 input and subtracted for a falling one
transition                       transition factor times the reference transition at the ramp over that
                                 factor
================================ ======================================================================

g is the transconductance of the stage's equivalent inverter at its switching threshold, whose devices are
the worst candidates of its two pull networks with k divided by the devices in series on the way to the rail
(section 6 of the paper), both saturated: 2 kn (VT - Vtn) + 2 kp (V - VT - Vtp) with the square law, and I / (n phi_t) of each device
with the weak law (switching_conductance). x is that threshold over the supply, from equation 9 of the paper
with both devices strong and equation 10 with both weak (switching_share). With one device strong and the
other weak neither equation holds and the stage is refused. The ramp's full duration is its slew over the
share of the swing between the slew thresholds, so slew / 0.6. A stage's input slew is the predicted
transition of the stage before it, and the first stage's is the table's slew. The table keeps the slowest
side state at each point, with the transition rule of the reference (see Grid and refinement).

The ramp share is not scaled with the stage's own factor. A light load behind a slow ramp moves once the
input passes the switching threshold, by a lag that grows as the square root of C T / g, while the crossing
itself follows the ramp. Taking the reference at the ramp times g_target / g_ref and multiplying by
g_ref / g_target leaves the crossing alone and scales the lag by sqrt(g_ref / g_target). Time scaling with
the conducting device's own factor, as first built, left inv_1's fall delay at tt_n40C_1v80 up to 2.6 times
the bound in its full proof (1.9 with this form), and buf_8's rise delay at tt_100C_1v80 1.5 times (0.58).

Anchors and calibration
~~~~~~~~~~~~~~~~~~~~~~~

decks/anchor.sp runs, in one ngspice session for each cell and corner, every arc, edge and side state at
the anchor sub-grid of its table, the input capacitance and input energy points, the unpulled disable energy and every leakage state,
each point as its reference deck would run it. A three-state output's own capacitance needs a source on the
pin and runs in a second session, and a point that did not settle runs again with its window doubled.
Capacitance, leakage and internal energy of the written file come from this session, the output energy on
each table's anchor sub-grid with a template of its own.

Two anchor rules are candidates, each on the table's target axes. The plan's rule gives an axis of up to
seven points three anchors (its first, middle and last value) and a longer axis four, spread evenly (index
round(k (n - 1) / 3)); the other gives every axis three. config/stage.tcl fixes three on every axis, as the
selection corner chose (see Selection of the form), and the selection corner runs the anchors of both rules,
so that each can be scored on the same unseen points.

The calibration reads only the anchors. A current-source table is corrected as its section says. For the
factor model, first the output stage's delay and transition factors of each
table are multiplied by anchor over model at its anchor of fastest slew and heaviest load, where the output
stage's own current sets both, and the model is evaluated again. Then a delay is corrected by the residual
at the anchors and a transition by their ratio, interpolated linearly in slew and in the logarithm of
load, so the written table equals the anchor runs at the anchors. A delay keeps an additive residual because
it can cross zero. A transition's error grows with its value, and an additive residual spread in the
logarithm of load from buf_8's 5 pF anchor put its transition 25 per cent low at 0.23 pF. The anchors are
never written as a table of their own.

Proof
~~~~~

``gorse prove`` runs, in one session a cell and corner (two from 400 points up), eight points of every
table at the target with every side state of its group and keeps the slowest, as signoff does. The points
are drawn with the proof seed of config/seeds.tcl plus the table's position in the cell, never at an
anchor.

========================= ==============================================================================
points                    which
========================= ==============================================================================
grid, fixed               (second slew, first load), (first slew, second load), (last slew but one, first load)
grid, drawn               one more
midpoint, fixed           the centre of the first cell, the slew midpoint of the last slew interval at the
                          first load
midpoint, drawn           one in the last load interval, and one more of any sort
========================= ==============================================================================

Beside its draw, the proof runs again the points of config/proof_points/CORNER/CELL.tcl, the three of each
table that were furthest from their direct runs in the last ``make proof-full``, which writes that file. A
cell that a full proof found missing is therefore left out by a direct run in every later proof, CI
included, until its tables pass there. A recorded point at an anchor, outside its table or in a table
that the cell does not have is refused.

The points of slow ramp and light load were added after a signoff run of an earlier build found
a2bb2o_1's B2 to X fall transition at 735 ps and 0.5 fF 10.5 per cent off while its proof passed, since the
full proofs put the model's largest errors there. A table passes when its worst error is within 5 per cent
or 2 ps, whichever is larger, and a cell when every table does. A passing cell is copied to
build/lib/CORNER/, any other leaves a .left file with its worst error, and ``make lib`` fails unless
signoff/pending lists it by name. A corner whose written library lacks inv_1 or nand2_1 is left out whole.
Its passing cells are set aside with it, build/lib/CORNER.left says why, signoff/gorse.toml gives the corner
no lib, and ``make lib`` fails when the configuration and the written libraries disagree
(sta/check_corners.tcl).
``make proof-full`` runs every grid point and midpoint of every table with every side state instead, at
the selection corner and at every written scaled corner, and ``gorse prove -seed N`` a draw with another
seed. Neither is in CI. At a written corner the full proof writes config/proof_points/CORNER/CELL.tcl with
its verdict, the three worst points of each table and a stamp of what it ran on:

=================== =====================================================================================
part                what it holds
=================== =====================================================================================
model               the digest of lib/scale, lib/model and lib/device, the anchor rule and comparison of
                    lib/proof, config/stage.tcl, config/devices.tcl, config/corners.tcl, and the anchor,
                    arc, surface, stage-model and device decks
reference           the digest of the reference's build/lib/REFERENCE/CELL.lib
axes                the digest of the reference's committed axes
netlist             the digest of build/netlists/CELL.spice
ngspice             the version line of ``ngspice -v``
=================== =====================================================================================

The full proofs of this change ran 70 ngspice sessions of direct runs: 22 at tt_060C_1v80 (3455 s), 24 at
tt_100C_1v80 (4380 s) and 24 at tt_n40C_1v80 (4268 s), the wall seconds that each single-thread session's
run folder records, with up to eight at a time on eight cores, so about 3.4 core-hours. fa_1's sessions are
the longest, 744 to 822 s each. ``make proof-full JOBS=8`` took 34 minutes on eight cores with the selection
corner's sessions already in the run cache from its first run, which had taken 11 minutes.

A cell is written at a scaled corner only when its last full proof passed and the proof of the same build
in CI passes too. ``gorse prove`` and ``make lib`` (``gorse stamps``) fail on a missing record or on a stamp
that differs from the present build, naming the parts that changed and ``make proof-full``.

Selection of the form
~~~~~~~~~~~~~~~~~~~~~

The current-source model's form and its anchor rule were fixed on the selection corner tt_060C_1v80
(``selection_corners`` in config/corners.tcl) before any written corner was proven with them. The
selection corner is scaled and fully proven as a written corner is, but never written, and its anchor
session runs the anchors of both rules. Every candidate is scored on every grid point and midpoint of
every current-source table there, a table by its worst error over the bound:

=========== ================================================================================
form        written entry before the anchors
=========== ================================================================================
additive    the model plus its reference misfit, a delay's as a difference, a transition's as a ratio
carried     the model plus its reference misfit times the output stage's factor of the kind
model       the model alone
=========== ================================================================================

``gorse select`` (the last step of ``make proof-full``) writes reports/stage_selection.md and fails when
the best candidate, by the most tables within the bound, then the least worst error, is not the one that
``stage_choice`` in config/stage.tcl fixes.

With the second nodes, the scores at tt_060C_1v80 over the 132 tables of the eight cells, from the full
proofs of the ``make proof-full JOBS=8`` run of Results, are:

=========== =========== ================ ========== ===========
form        anchor rule tables within    worst      median
                        the bound        (per cent of the bound)
=========== =========== ================ ========== ===========
additive    plan        132 of 132       82         40
additive    three       132 of 132       82         41
carried     plan        132 of 132       82         40
carried     three       132 of 132       84         41
model       plan        127 of 132       135        49
model       three       118 of 132       180        55
=========== =========== ================ ========== ===========

The carried form with the plan's anchors is the one that config/stage.tcl now fixes. It ties with the
additive form with the plan's anchors on the worst table (0.822 of the bound) and wins on the median, 0.4020
against 0.4027. That median moves with the fixed form, whose tables decide the side states that every
candidate splits off, and with the reference tables. With the additive form and three anchors fixed, as the
one-node model had chosen, the carried form with the plan's anchors scored best by a median of 0.4045
against 0.4047; with that fixed, the additive form with the plan's anchors by 0.4031 against 0.4050; and
with that fixed, on ebufn_4's present reference tables, the carried form with the plan's anchors by 0.4021
against 0.4032, which this run keeps.
The one-node model had left three tables over the bound here, nor3_1's rising transitions on A and B and
mux2i_2's on S, all through series stacks.

Every one of those runs also proved every cell at both written corners, so the written corners' points are
unseen by the calibration and the selection, and not by the developers: the earlier full proofs with the
carried form and the plan's rule and with the additive form and three anchors, and development full proofs
of several cells while the chain was built, were run and seen. No form is chosen from a proof at a written
corner.

The proof gives two baselines from the same anchors beside the model: one least-squares factor for each
table, as a k-factor derating would, and the ratio of anchor to reference interpolated as the residual is,
not computed for a table whose reference values come within 2 ps of zero, and the factor model calibrated at
the same anchors beside the current-source model. reports/scale_proof.md gives them from the full proofs
with each model's error before calibration at the anchors, and gnuplot draws the histograms into
build/report/.

Results
~~~~~~~

inv_1, nand2_1, nor3_1, buf_8, a2bb2o_1 and mux2i_2 pass their full proofs at both strong scaled corners,
fa_1 passes at tt_n40C_1v80 and misses at tt_100C_1v80, and ebufn_4 misses at both. tt_100C_1v80 is
written with six cells and tt_n40C_1v80 with seven. Every cell that misses stands on signoff/pending with
its worst error. The figures below come from ``make proof-full JOBS=8`` on this machine with the sources of
this change before its commit on top of commit 133fbe2 (fa_1's arc windows covering both of its outputs,
the second nodes of config/stage.tcl, the carried form with the plan's anchors), on the committed axes of tt_025C_1v80, followed by ``make samples`` and
``make ci``. An entry is one delay or transition of one table part at one point, every grid point and
midpoint that is not an anchor, each with every side state of its group.

============ ========= ============ ========== ==============
corner       cell      full proof   entries    worst, times
                       entries      over bound the bound
============ ========= ============ ========== ==============
tt_100C_1v80 inv_1     2468         0          0.49
tt_100C_1v80 nand2_1   3760         0          0.62
tt_100C_1v80 nor3_1    4188         0          0.91
tt_100C_1v80 buf_8     2084         0          0.63
tt_100C_1v80 a2bb2o_1  2756         0          0.70
tt_100C_1v80 mux2i_2   8192         0          0.59
tt_100C_1v80 fa_1      8688         1          1.04
tt_100C_1v80 ebufn_4   2666         10         1.28
tt_n40C_1v80 inv_1     2468         0          0.63
tt_n40C_1v80 nand2_1   3760         0          0.68
tt_n40C_1v80 nor3_1    4188         0          0.77
tt_n40C_1v80 buf_8     2084         0          0.60
tt_n40C_1v80 a2bb2o_1  2756         0          0.66
tt_n40C_1v80 mux2i_2   8192         0          0.62
tt_n40C_1v80 fa_1      8048         0          0.95
tt_n40C_1v80 ebufn_4   2666         5          1.75
============ ========= ============ ========== ==============

The worst error of each model over its full proof, in times the bound, with the count of entries over it,
all calibrated at the same anchors:

============ ========= ========== ============== ============== ============== ==============
corner       cell      kind       current-source factor model   one factor     ratio transfer
============ ========= ========== ============== ============== ============== ==============
tt_100C_1v80 inv_1     delay      0.45 (0)       0.82 (0)       13.68 (310)    0.80 (0)
tt_100C_1v80 inv_1     transition 0.49 (0)       0.87 (0)       3.25 (627)     1.37 (25)
tt_100C_1v80 nand2_1   delay      0.46 (0)       0.64 (0)       18.38 (611)    15.19 (44)
tt_100C_1v80 nand2_1   transition 0.62 (0)       0.90 (0)       3.46 (893)     1.61 (50)
tt_100C_1v80 nor3_1    delay      0.50 (0)       1.40 (5)       3.54 (355)     2.97 (55)
tt_100C_1v80 nor3_1    transition 0.91 (0)       1.43 (19)      4.90 (511)     2.02 (48)
tt_100C_1v80 buf_8     delay      0.58 (0)       0.72 (0)       30.71 (645)    0.90 (0)
tt_100C_1v80 buf_8     transition 0.63 (0)       1.21 (6)       2.31 (286)     0.85 (0)
tt_100C_1v80 a2bb2o_1  delay      0.45 (0)       0.47 (0)       3.89 (443)     0.83 (0)
tt_100C_1v80 a2bb2o_1  transition 0.70 (0)       2.03 (37)      2.47 (377)     1.28 (16)
tt_100C_1v80 mux2i_2   delay      0.55 (0)       0.75 (0)       15.13 (1052)   14.58 (173)
tt_100C_1v80 mux2i_2   transition 0.59 (0)       1.46 (18)      3.92 (1612)    2.00 (108)
tt_100C_1v80 fa_1      delay      0.78 (0)       0.99 (0)       2.79 (1047)    0.75 (0)
tt_100C_1v80 fa_1      transition 1.04 (1)       1.92 (54)      3.29 (1359)    1.17 (9)
tt_100C_1v80 ebufn_4   delay      1.28 (10)      3.04 (54)      96.80 (605)    7.37 (32)
tt_100C_1v80 ebufn_4   transition 0.97 (0)       0.64 (0)       5.50 (450)     0.95 (0)
tt_n40C_1v80 inv_1     delay      0.63 (0)       1.31 (22)      8.43 (496)     0.86 (0)
tt_n40C_1v80 inv_1     transition 0.35 (0)       0.72 (0)       4.74 (413)     1.93 (56)
tt_n40C_1v80 nand2_1   delay      0.68 (0)       1.10 (10)      11.69 (795)    17.76 (45)
tt_n40C_1v80 nand2_1   transition 0.44 (0)       0.86 (0)       5.08 (833)     2.29 (58)
tt_n40C_1v80 nor3_1    delay      0.43 (0)       1.20 (27)      10.39 (704)    9.69 (104)
tt_n40C_1v80 nor3_1    transition 0.77 (0)       0.82 (0)       7.32 (419)     2.18 (41)
tt_n40C_1v80 buf_8     delay      0.55 (0)       1.47 (16)      24.80 (540)    0.70 (0)
tt_n40C_1v80 buf_8     transition 0.60 (0)       1.14 (3)       3.34 (307)     1.25 (18)
tt_n40C_1v80 a2bb2o_1  delay      0.41 (0)       0.56 (0)       3.99 (469)     0.48 (0)
tt_n40C_1v80 a2bb2o_1  transition 0.66 (0)       1.22 (6)       3.30 (235)     0.91 (0)
tt_n40C_1v80 mux2i_2   delay      0.58 (0)       1.27 (43)      5.84 (1411)    2.91 (86)
tt_n40C_1v80 mux2i_2   transition 0.62 (0)       0.89 (0)       6.10 (1279)    2.48 (171)
tt_n40C_1v80 fa_1      delay      0.62 (0)       0.81 (0)       3.49 (1049)    0.77 (0)
tt_n40C_1v80 fa_1      transition 0.95 (0)       1.64 (31)      4.26 (846)     1.88 (28)
tt_n40C_1v80 ebufn_4   delay      1.03 (1)       2.28 (23)      77.59 (505)    1.08 (6)
tt_n40C_1v80 ebufn_4   transition 1.75 (4)       0.74 (0)       10.59 (407)    1.16 (3)
============ ========= ========== ============== ============== ============== ==============

The ratio transfer is not computed on the delay tables whose reference values come within 2 ps of zero,
so its counts there cover fewer entries. The tables of the arcs that took a second node, against the
same tables with one node a stage in the full proofs behind the stamps of commit d43dc46 (the additive form
with three anchors), in times the bound:

============ ========= ========================== ========= ========= ========== =========
corner       cell      table                      one node  two nodes one factor ratio
============ ========= ========================== ========= ========= ========== =========
tt_100C_1v80 nand2_1   B to Y fall delay          1.05      0.38      8.33       15.19
tt_100C_1v80 nor3_1    A to Y rise transition     3.16      0.59      4.90       2.02
tt_100C_1v80 nor3_1    B to Y rise transition     1.91      0.52      3.74       1.74
tt_100C_1v80 mux2i_2   S to Y rise transition     2.49      0.59      3.92       2.00
tt_100C_1v80 ebufn_4   disable to Z fall delay    1.61      1.28      88.24      none
tt_100C_1v80 ebufn_4   disable to Z fall slew     1.43      0.97      2.64       0.28
tt_n40C_1v80 nor3_1    A to Y rise transition     1.51      0.40      7.32       1.66
tt_n40C_1v80 nor3_1    A to Y rise delay          1.43      0.25      2.43       0.50
tt_n40C_1v80 mux2i_2   S to Y rise delay          1.42      0.42      2.35       0.75
tt_n40C_1v80 mux2i_2   S to Y rise transition     1.39      0.41      6.10       2.48
tt_n40C_1v80 ebufn_4   disable to Z fall delay    2.21      1.03      77.59      none
tt_n40C_1v80 ebufn_4   disable to Z fall slew     1.36      1.75      3.03       0.24
============ ========= ========================== ========= ========= ========== =========

Every table of nand2_1, nor3_1 and mux2i_2 is now within the bound at both corners. ebufn_4's disable to a
pulled-low Z still misses with its second node, and its transition there got worse at tt_n40C_1v80 (1.36
to 1.75), while the ratio transfer keeps it within a quarter of the bound; fa_1's COUT transition on CIN
falling, which has no second node, misses at tt_100C_1v80 by 1.04 and the ratio transfer gives 0.97 there.
Where the chained model misses, the factor model and both baselines are reported beside it and no table is
written from a model chosen after its proof.

reports/scale_proof.md gives the same full proofs by cell and arc class for every table, with the
uncalibrated anchor error of both models, and ``make proof`` writes the same report of the CI proof (the
proof seed's draw and the recorded worst points) to build/report/scale_proof_ci.md.

Costs
~~~~~

The anchor points of a scaled cell stay under a quarter of the points of a direct characterisation of the
same cell on the same committed axes. Every side state runs at every point of its table in both, so the
ratio is the same with or without them. The counts below are those of tt_100C_1v80 on the committed axes of
tt_025C_1v80 with three anchors on every axis, with the CI proof's points (the proof seed's draw and the
recorded worst points) of ``make -j8 ci`` beside them. The stage fits also run on the reference's runs at
the plan's anchor sub-grid of the reference axes, which the reference characterises anyway.

========= ======== ============ ================= =============== ==================
cell      tables   grid points  anchor points     proof points    anchors over grid
========= ======== ============ ================= =============== ==================
inv_1     2        342          18                22              0.053
nand2_1   4        531          36                44              0.068
nor3_1    6        600          54                64              0.090
buf_8     2        292          18                22              0.062
ebufn_4   6        400          54                65              0.135
a2bb2o_1  8        420          72                87              0.171
mux2i_2   8        718          72                87              0.100
fa_1      18       917          162               192             0.177
========= ======== ============ ================= =============== ==================

The core seconds (user and system, ngspice included) of ``gorse scale`` (the surfaces, the fits and the
chained model on both axes, and the anchor session) and of the CI proof, against a direct session of the
same cell at tt_100C_1v80 on the same committed axes (every grid point with every side state, the
capacitance and leakage points, as ``gorse characterise`` runs them, without the Liberty writer), were
measured in one run of ``tclsh tests/bench/scale_cost.tcl build tt_100C_1v80 CELL`` for each cell, eight at
a time on eight cores while a clean-clone .ci/run shared them, each from an empty run cache in a build
folder of its own, with the sources of commit 7d6f49d. A second target then reuses the reference's part (its
surfaces, the fits and the model on the reference axes) through the run cache, so ``gorse scale`` to
tt_n40C_1v80 was run afterwards in each cell's folder, up to five cells at a time, and its core seconds are
the second target's share.

========= ============ =============== ============== ============== ==================
cell      scale (s)    CI proof (s)    direct (s)     second target  scaled over direct
                                                      (s)
========= ============ =============== ============== ============== ==================
inv_1     15           2               8              7              2.1
nand2_1   24           3               15             14             1.8
nor3_1    39           4               33             22             1.3
buf_8     48           8               106            22             0.53
ebufn_4   92           16              88             48             1.2
a2bb2o_1  383          36              119            131            3.5
mux2i_2   120          18              148            69             0.93
fa_1      657          93              337            286            2.2
========= ============ =============== ============== ============== ==================

The bench was not run again with the second nodes, whose surfaces and fits add to the scale step of
nand2_1, nor3_1, a2bb2o_1, mux2i_2 and ebufn_4 (Second node gives the surfaces' wall seconds). The last
column is scale and CI proof over direct. Over the eight cells the first target took 1378
core-seconds of scaling against 854 for the direct sessions, and a second target 599. The same bench with
every run in HSPICE compatibility mode and the fit step held to half of C and Cc together (commit 9726a93's
sources, every core busy) had given 2824, 956 and 1326. A scaled corner is still dearer than a direct one on
every cell but buf_8 and mux2i_2, and a second target costs less than its direct session on every cell but
a2bb2o_1 (131 against 119 core-seconds). The second target pays its own surfaces, its model runs on the target axes, its anchor session and the
scale step's Tcl, which alone took 74 core-seconds for fa_1 with every ngspice run cached in the earlier
bench.
No aim is set for a target's share, and the batched stage deck is not built
(plan:scale:batched_stage_deck). By hand on one fit deck of inv_1 at tt_025C_1v80,
sixteen transients of one point each took 0.14 to 0.16 s of one core, and four transients of four loads
each took 0.16 s with the largest of their time steps and 0.76 s with the smallest. On a deck of eighteen
points of fa_1, 288 of its 42047 Newton iterations were operating points. The time of a stage deck lies
in its time steps, which a batch adds up rather than shares, so the batch is not expected to pay.

In a ``make proof-full`` run on eight cores of the sources of commit 841f393 before the device decks took
their abstol, whose ``gorse scale`` commands were timed one by one, the scale steps of the eight cells to
tt_060C_1v80, tt_100C_1v80 and tt_n40C_1v80 together took 2455 core-seconds: fa_1 1462, a2bb2o_1 406,
mux2i_2 204, ebufn_4 159, buf_8 77, nor3_1 72, nand2_1 48 and inv_1 27. Each cell's steps to tt_060C_1v80
and tt_100C_1v80 ran side by side from an empty run cache, and its step to tt_n40C_1v80 after them.
A scaled corner's worth therefore still lies in the corners it serves without characterisation, and not in
its core time at 1.8 V.

Model load
----------

Every deck loads the part of the tt section of libs.tech/combined/sky130.lib.spice that FETs need: the
section's own ``.param`` lines and its includes of the FET, resistor and capacitor parameter files,
models_global.spice and models_fet.spice, each by its absolute path (lib/char/models.tcl). The bipolar,
diode, passive and legacy discrete files are left out, since no listed cell and no fitted device
instantiates them. The section's lines are read from the kit's file, never typed in, and a section that
lacks one of the kept files fails. Before a session runs, every subcircuit that the cell's netlist
instantiates must be defined by a loaded file, or the run fails with the device's name.

An ngspice session that loads the models, includes inv_1 and solves one operating point took 0.31 to 0.46 s
with this load against 14.3 to 16.0 s with the whole section, three runs each with the machine's eight
cores busy with other sessions (load average 10). tests/models.test runs one arc point, one capacitance
point and both leakage states of inv_1 under both loads and requires the same delay, transitions, energy,
charge and leakage to a part in a million.

Every run folder's .spiceinit asks for one thread and sets no compatibility mode. The kit's own spinit sets
``ngbehavior=hsa``, which reads W against nf on devices with fingers; no listed cell has a device with
fingers, and ``gorse netlists`` fails on one, naming the cell and the line. In hs mode ngspice took 136878
Newton iterations and 5.4 s of one core for one DC surface of fa_1 (121 output voltages by 73 forced
input voltages, from a_76_199_h to a_995_47_h at tt_100C_1v80), against 29120 iterations and 1.6 s
without it, with every current within 6e-4 of the other run's. The same fa_1 deck of twelve surfaces took
84 s against 13 s. A transient arc sweep of nor3_1 at tt_025C_1v80 gave the same delay, transition and
energy to six digits in both modes and the same leakage to five, at the same cost. In the device sweep at
-40 C (reltol 1e-4) every drain current above 100 pA agreed within 1e-4 across the two modes, while
currents near ngspice's default abstol of 1 pA came out up to 5 per cent apart (pfet_01v8_lvt at 10 pA),
which moved the playback of the fitted laws from 0.0005 to 4.5 per cent of them. The device sweeps and
their playback therefore run at abstol 1e-15 A (config/devices.tcl), where every current above 1 pA agrees
with the hs mode's within 1e-4 at the same cost. Those runs were made by hand on decks of a ``make ci``
run. tests/models.test holds one arc point of inv_1 within a part in 10^5 and both its leakage states
within a part in 10^4 across the two modes, tests/device.test the device decks' abstol, and the run's key
covers the .spiceinit, so a run of the other mode is never reused.

Runs and cache
--------------

Every deck runs in its own folder build/runs/KEY/, which holds the deck, its log and a ``done`` mark. KEY is
the SHA-256 of the filled deck, of every file that it reads (following ``.include`` and ``.lib`` through
the kit's model tree), of the run's .spiceinit and of the ngspice version, so a changed netlist, model,
template or init runs again. A
failed measurement, a missing or garbled point line or an ngspice error fails the run with the path of its
deck. No value is defaulted.

Measured costs
--------------

The cost of a point below is the wall time of each cell's reference session over its points, from the
``seconds`` that the run folder records, on the committed axes of commit b9d78a6. The sessions ran with
``make -j8 reference`` (or, where their decks were unchanged, in the earlier runs of the same decks that
the cache kept), eight at a time on eight cores. A session's model load is 0.3 to 0.5 s of it (Model
load), and its capacitance and leakage points are counted with its arc points. ebufn_4 at tt_025C_0v45
is left out by its search and runs no reference session in the flow; its row is from the session that ran
before that rule. ebufn_4's row predates the disable's time step of Windows and time step: with it, its
session at tt_025C_1v80 took 104.2 s for 450 points in the ``make proof-full JOBS=8`` run of Results, and
at tt_025C_0v90 92.3 s for 394 points in the ``make samples`` run after it, eight sessions at a time.
fa_1's row predates the windows that cover every output of an edge: with them, its session took 204.0 s
for 1866 points at tt_025C_1v80 in the ``make proof-full JOBS=8`` run of Results, and 185.7 s for 1796
points at tt_025C_0v90 and 142.4 s for 1824 points at tt_025C_0v45 in the ``make samples`` run after it,
where the other cells' sessions came from the cache, so fewer ran beside it.

========= ====================== ====================== ======================
cell      tt_025C_1v80           tt_025C_0v90           tt_025C_0v45
          points, s, s a point   points, s, s a point   points, s, s a point
========= ====================== ====================== ======================
inv_1     346, 11.1, 0.032       182, 4.3, 0.024        230, 3.4, 0.015
nand2_1   583, 16.2, 0.028       403, 10.4, 0.026       425, 7.6, 0.018
nor3_1    662, 28.7, 0.043       494, 26.3, 0.053       480, 17.7, 0.037
buf_8     296, 86.4, 0.292       102, 9.5, 0.094        102, 9.4, 0.092
ebufn_4   442, 49.9, 0.113       372, 55.6, 0.149       446, 38.3, 0.086
a2bb2o_1  1460, 112.0, 0.077     1376, 108.7, 0.079     1397, 76.5, 0.055
mux2i_2   1140, 146.1, 0.128     834, 67.5, 0.081       969, 68.4, 0.071
fa_1      2006, 328.8, 0.164     1796, 300.1, 0.167     1824, 213.6, 0.117
all       779 s                  582 s                  435 s
========= ====================== ====================== ======================

A point costs about as much at 0.45 V as at 1.8 V, because the window and the time step follow the
pilot's delay and transition, so a transient of microseconds takes as many steps as one of picoseconds.
A point costs most where the output edge is fast against its window, since the time step then follows
the output transition (buf_8 at its light loads, fa_1 behind two inner stages), and where the cell is
large. The grid search that ``make axes`` runs is not part of the flow.

CI time
~~~~~~~

.ci/run on a clean clone of commit 452c27c held to two cores (``taskset -c 0,1``, ``CI=true``, an empty
HOME), while a second clean clone of the same commit ran .ci/run on the other six cores, took 2658 s, 44.3
minutes, and ended green in SIGNOFF OPEN. Its flow scaled the fixed sample at both strong corners, with
nor3_1's two second nodes, and held the other four cells there. The six-core run took 1509 s (tests 320 s,
flow 1039 s, ``signoff run`` 149 s).

==================== ======== ========
stage                commit   commit
                     452c27c  841f393
==================== ======== ========
install              0        0
tests                417      244
flow (``make ci``)   2040     2585
``signoff run``      199      183
report               2        1
all                  2658     3013
==================== ======== ========

The tests grew by the two-node files, whose direct runs, fits and surfaces at two node steps take about
three and four and a half minutes of one core (tests/second.test and tests/second_mux.test). The run of
commit 841f393 scaled every cell with one node a stage, while the other six cores ran little more than one
test file at low priority.

The same CI on a clean clone of commit 9726a93 had taken 4767 s on two cores while the other six ran
measurements (tests 534 s, flow 3980 s, ``signoff run`` 250 s). Four changes took it down, each measured
in doc/design_review.rst (Cases found while cutting the CI time): the runs left HSPICE compatibility mode,
whose DC sweeps took 4.7 times the Newton iterations; a fit's step lets C at most halve, which also shortened
the fits; a later target waits for the reference's part of the first instead of running it beside it; and
the test files run side by side. In a ``make ci`` run on eight cores whose commands were timed one by one,
the flow took 7070 core-seconds before these changes. The total on two cores was past the 50 minutes at
which the plan has CI scale a fixed sample of cells at the scaled corners, so ``make ci`` now scales and
proves only the cells of config/ci.tcl there (inv_1, nor3_1, buf_8 and fa_1: a single stage, a series
stack, two stages and the largest cell). Every other cell at a scaled corner is held by ``gorse hold``: its
full proof's stamp must match the build, and a cell that passed it is written from its committed sample in
liberty/, whose digest must equal the candidate that the full proof proved (recorded in
config/proof_points/), while a cell that missed is left out with the full proof's reason. The CI proof
report lists the held cells with their full verdicts (tests/stamp.test, stamp-2.1 to 2.6). The older runs
below are kept for their split of the flow.

The whole CI was timed in a run of .ci/run on a clean clone of commit c64d717 held to two cores
(``taskset -c 0,1``, ``CI=true``, an empty HOME), while another clone ran on two other cores.

==================== ========
stage                seconds
==================== ========
install              0
tests                209
flow (``make ci``)   1600
``signoff run``      154
report               1
all                  1964
==================== ========

That is 32.7 minutes, within the 50 at which the plan brings the CI scope back. The current-source model
added to that flow: in a run of .ci/run on a clean clone of commit 2d507ac held to the same two cores, the
tests took 327 s and the flow reached its mapping step after 2130 s, where it stopped on a missing folder
that the next commit creates. In that flow the current surfaces took 12 sessions and 189 s, the stage
decks 180 sessions and 382 s, the anchor sessions of the two strong scaled corners 16 sessions and 443 s,
and their CI proofs 16 sessions and 338 s, each session's own wall seconds. The closing run's stage times
are given where the change is closed. In the flow the sessions'
own wall seconds, which overlap because two to six sessions share the two cores, add up as follows.

=============================================== ========= ======== ==============
sessions                                        sessions  points   seconds (wall)
=============================================== ========= ======== ==============
references, tt_025C_1v80                        8         6935     899
references, tt_025C_0v90                        8         5559     607
references, tt_025C_0v45 (ebufn_4 left out)     7         5427     425
device I-V and playback, run side by side       11        12473    1328
anchors of the two strong scaled corners        16        2592     353
proofs of the two strong scaled corners         16        1992     304
gmin check and small sessions, three corners    49        371      12
=============================================== ========= ======== ==============

fa_1 at tt_025C_1v80 is the longest single session, 503 s for 2006 points. The fault rebuild in
``signoff run`` now searches nor3_1 again before it rebuilds it (tests/faults/double_length.tcl), and its
check faults took 102 s of the 154.

Against the kit's own tt_025C_1v80 tables, the median error of the eight cells' delays and slews is
14.45 per cent in the signoff run of the build of commit ffea1aa on eight cores (signoff's check
reference, plain netlists, bound 25 per cent). In the same run signoff's check arcs passed all 807 items
at tt_025C_1v80, tt_025C_0v90 and tt_025C_0v45, logic 26 of 26, rebuilt 23 of 23 and faults 3 of 3.
reports/kit.md gives each cell's
median and the distribution.

The Liberty parser reads the kit's 12.8 MB tt_025C_1v80 file, 428 cells, in 2.9 s, against 0.83 s for
OpenSTA's ``read_liberty`` of the same file, each one run of ``tclsh tests/bench/parse_speed.tcl`` with
a load average of 1.9 on eight cores.
