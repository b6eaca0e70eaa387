Characterisation method
=======================

gorse-scale writes NLDM Liberty for sky130_fd_sc_hd cells from its own ngspice runs. A cell is
characterised at a reference corner in four ngspice sessions: a pilot, the sweep with its refinement
rounds, the input capacitance and the leakage. Each session loads the kit's models once
(``.lib libs.tech/combined/sky130.lib.spice tt``) and includes the cell's subcircuit, copied from the kit's
SPICE netlist into build/netlists/ with ``#`` in node names replaced by ``_h`` (ngspice reads ``#`` as the
start of a branch name).

Arcs and side states
--------------------

The arcs of an output follow from its Liberty function. For each input, a side state is an assignment of
the other inputs under which the output depends on that input, and the function on both sides gives the
sense. The side states of one sense form one timing group. Its ``when`` is their sum of products over the
side pins that the function uses, reduced exactly, and it is "1" where the group holds every assignment.
Every side state is simulated, and each table entry holds the slowest side state at that point, both for
the delay and for the transition.

======== ============ ==============
cell     side states  timing groups
======== ============ ==============
inv_1    1            1
buf_8    1            1
nand2_1  2            2
nor3_1   3            3
======== ============ ==============

Every timing group carries ``related_pin``, ``timing_sense``, ``timing_type`` (combinational) and
``when``. Pin names, directions, functions, ``pg_pin`` groups and ``cell_footprint`` are read from the
kit's tt_025C_1v80 Liberty as text. Area is the LEF macro's width times height.

Header
------

The header of every written library is the kit's tt_025C_1v80 header. Units, thresholds, slew derate,
the normalized driver waveform with its template, ``voltage_map`` names and the default attributes are
kept as read. The library name, ``nom_voltage``, ``nom_temperature``, ``default_operating_conditions``,
the ``operating_conditions`` group and the non-zero ``voltage_map`` values are the corner's own. Wire-load
groups, their defaults and the kit's table templates are not copied. ``default_max_transition`` is set to
the largest slew characterised at the corner, because the kit's 1.5 ns would be wrong for any corner whose
transitions are longer.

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
a gate (buf_8 has a_27_47). It is measured where the pilot shows it switching by more than half the supply.

Windows and time step
~~~~~~~~~~~~~~~~~~~~~

The pilot runs every side state and edge at the fastest slew and at the lightest and heaviest loads, in a
100 ns window that grows eight times for the points whose output has not settled (past 98 per cent of its
swing), at most six runs. A sweep point's window is t0 + ramp + 10 s, where s is the pilot's delay plus
transition interpolated to the point's load and t0 = s/2 is the flat start of the input. A point whose
output has not settled is run again with its window doubled, at most four times, after which the run
fails. The maximum time step is a four-hundredth of the window, and the corners of the ramp are
breakpoints. Points are set with ``alter`` on the sources and the load; ``alterparam`` with ``reset`` was
measured to cost twice the transient itself.

Grid and refinement
~~~~~~~~~~~~~~~~~~~

Each cell's grid at tt_025C_1v80 is geometric, seven slews by seven loads, and spans the kit's index range
of that cell (config/grids.tcl). After the grid, every interval is checked by direct runs at its midpoint:
slew midpoints at the grid's loads, load midpoints at the grid's slews, and the centres of the cells. Where
a direct run differs from the bilinear interpolation of the table by more than 2.5 per cent or 1 ps,
whichever is larger, the midpoint joins that axis. A centre point that misses adds both midpoints. Each
round runs only points that no earlier round ran, and there are at most three rounds. The residual misses
are kept with the results in build/char/CORNER/CELL.tcl.

Input capacitance
-----------------

For each input, every assignment of the other inputs is run with a rising and a falling edge at the
grid's fastest slew and lightest load. The charge delivered by the input's source, less its standing
current over the window, is divided by the supply. ``rise_capacitance`` and ``fall_capacitance`` are the
means over the assignments, and ``capacitance`` is the mean of the two.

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
-40 C its output high sits at 0.27 of the supply. At 1e-16 S a further tenth of gmin changed no delay,
slew, output level or leakage by more than 0.63 per cent.

Runs and cache
--------------

Every deck runs in its own folder build/runs/KEY/, which holds the deck, its log and a ``done`` mark. KEY is
the SHA-256 of the filled deck, of every file that it reads (following ``.include`` and ``.lib`` through
the kit's model tree) and of the ngspice version, so a changed netlist, model or template runs again. A
failed measurement, a missing or garbled point line or an ngspice error fails the run with the path of its
deck. No value is defaulted.

Measured costs
--------------

Model loading dominates a run. The cost of one point was measured with ``tclsh tests/bench/point_cost.tcl``
at tt_025C_1v80, as the time of a deck holding every job at all 49 grid points less that of a deck holding
one point a job, over the difference in points. Each deck ran in a fresh run folder, one cell at a time,
with a load average of about 1 to 2 on eight cores from other work.

======== ====== ============ ================ ===============
cell     jobs   grid points  model load (s)   one point (s)
======== ====== ============ ================ ===============
inv_1    2      98           9.3              under 0.02
nand2_1  4      196          10.4             under 0.01
nor3_1   6      294          9.0              0.032
buf_8    2      98           8.9              0.105
======== ====== ============ ================ ===============

For inv_1 and nand2_1 the points cost less than the one-second spread of the model load between runs, so
only a bound is given (a second run gave 0.014 s and -0.0002 s). buf_8's points cost most because its
heaviest load is 5 pF and its windows are long.

The whole characterisation was timed in a CI run on a clean clone held to two cores
(``taskset -c 0,1 bash .ci/run``), from the ``seconds`` that every run folder records. Each cell ran five
sessions (the pilot, three refinement rounds and the capacitance), and the four leakage sessions took
32 s together. In that run the test stage took 58 s, the flow stage 335 s and ``signoff run`` 210 s of
wall time, 10 minutes in all.

======== ==================== ========================
cell     final grid            sessions (s of one core)
======== ==================== ========================
inv_1    16 slews, 19 loads    71
nand2_1  13 slews, 17 loads    112
nor3_1   13 slews, 18 loads    168
buf_8    14 slews, 19 loads    201
======== ==================== ========================

Against the kit's own tt_025C_1v80 tables, the median error of the four cells' delays and slews is
11.3 per cent in the same run (signoff's check reference, plain netlists, bound 25 per cent).

The Liberty parser reads the kit's 12.8 MB tt_025C_1v80 file, 428 cells, in 2.9 s, against 0.83 s for
OpenSTA's ``read_liberty`` of the same file, each one run of ``tclsh tests/bench/parse_speed.tcl`` with
a load average of 1.9 on eight cores.
