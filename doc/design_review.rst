Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below is a case that fails under the unreviewed plan, worked
through step by step. The fix is the one now in the plan. The last column names the test or run of this
project that covers it, or the row of signoff/pending that stands for it while its part is not built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A written inv_1 library keeps the kit's ``default_wire_load`` with no wire-load group, and away
       from tt_025C_1v80 its ``default_operating_conditions`` names the wrong corner. OpenSTA warns on both.
     - serious
     - The operating conditions are corner values. Wire-load groups and their defaults are dropped, and
       each grid has its own template name.
     - tests/header.test (OpenSTA reads a corner header of another corner with no warning),
       sta/check_libs.tcl in ``make lib``, tests/samples.test, signoff check liberty
   * - buf_8 A to X fall scaled with one factor per table misses the heaviest load by 13 per cent, and
       the weak corner by far more, because its two stages move in opposite directions with temperature.
     - serious
     - Reference and anchor decks record inner-stage crossings, and each stage is scaled by its own edge.
     - the arc deck records the crossing and slew of every switching inner node (build/char/), not yet
       used; plan:scale:command and plan:proof:unseen_points
   * - ebufn_4 enable and disable arcs cannot be measured with only a capacitor on Z, since the output
       holds its charge or floats.
     - serious
     - The enable starts from the opposite rail, and the disable uses a stated resistive pull, compared
       with a second simulation.
     - signoff check arcs on ebufn_4's enable tables; tests/tristate.test (a second simulation of one point
       of each disable table, and Z's capacitance with the driver off). The enable's starting rail is now
       held by a switch, which the review of the eight-cell changes below explains.
   * - fa_1 with one timing group for each side state comes to 66 to 91 KB, over the 50 KB limit.
     - serious
     - Side states of one sense share a group whose entries hold the slowest state. Indices live in the
       templates, and values have five significant digits.
     - tests/arcs.test (fa_1 gives 9 groups over 18 states), tests/samples.test and sta/check_libs.tcl
       (a file over 50 KB is refused), tests/refine.test (a file at the limit less its margin takes no point);
       liberty/tt_025C_1v80/sky130_fd_sc_hd__fa_1.lib is 44 KB after refinement
   * - The nfet_01v8 fit defines Vt where the weak and strong laws meet, which never happens above the
       intercept.
     - serious
     - Vt is the square-law intercept, I0 the weak law's current there, and the gap is reported.
     - tests/device.test (device-1.1 recovers k, Vt, n and I0 of a synthetic square-law and exponential
       device, device-1.3 and 1.4 the gap and where the laws meet, by hand calculation); the gap table of
       reports/device_fit.md
   * - The doubled-length fault edits the built nor3_1 netlist, but a cache keyed on the deck text alone
       reuses every old run.
     - serious
     - The key hashes the filled deck, every file that it reads and the ngspice version.
     - tests/cache.test (one width changed in a copied netlist gives a new key), the double_length
       ``[[fault]]`` in signoff/gorse.toml
   * - CI on two cores was undercounted, and a picosecond step over a microsecond window cannot finish.
     - serious
     - The budget was recounted, the time step follows the window, and the cost of a point is measured.
     - .ci/run prints each stage's time; doc/method.rst (Measured costs) holds the measured cost of a point
       for the eight cells at 1.8, 0.9 and 0.45 V
   * - At the weak corner the kit's 0.01 to 1.5 ns slew axis puts every later stage of a path far past
       the last index.
     - serious
     - The slew axis of each reference corner spans its own transitions, and a lookup outside a table is
       an error.
     - tests/table.test (a lookup just past the last point of either axis fails); the weak grids are on
       gorse:liberty:tt_025C_0v45/present
   * - With hvt pull-ups a supply between Vtn and \|Vtp\| is timed with the strong-inversion law, whose
       factor is infinite at V = \|Vtp\|.
     - serious
     - Each edge follows its conducting device's own threshold, and a corner within 2 n phi_t of a
       threshold is not scaled.
     - tests/regimes.test (regimes-2.1 to 2.5: Vtn below and above \|Vtp\| with a supply between them,
       and a supply at \|Vtp\| that gives the edge no law rather than an infinite factor);
       tests/model.test (delay-2.2, delay-4.1 to 4.4, and delay-5.1 with no time or factor infinite, zero
       or negative at the seven corners)

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Failing case
     - Fix and cover
   * - The first point of a sweep has no expected delay to size its window.
     - A pilot run at the fastest slew and the extreme loads sizes every window (lib/char/characterise.tcl,
       proc pilot), and a window that proves short is doubled at most four times.
   * - The regime suite would read fitted thresholds that a clean checkout lacks.
     - The suite keeps its own thresholds in tests/cases/model/thresholds.tcl.
   * - The A_n sign fault is absorbed by the anchor calibration.
     - Only the delay-model suite and the uncalibrated anchor error are claimed. The an_sign fault of
       signoff/gorse.toml is caught by tests/model.test (delay-1.1); the anchor error waits for the scale
       step (plan:scale:anchor).

Cases of the second review
--------------------------

These cases were found by reading the plan. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Result
     - Run and fix
     - Covered by
   * - The solver's default gmin (1e-12 S across every junction) sets the output level, delay and leakage
       at the weak corners.
     - held
     - nor3_1 with all inputs low at 0.40 V and -40 C sits at 0.27 of the supply with the default gmin
       and 0.92 with gmin of 1e-16 S. The kit's netlists give no junction areas, so gmin is the only
       conduction across the junctions. Leakage at 1.8 V and 25 C was 2 to 70 times too high, and the
       A to Y rise at 0.60 V and -40 C was 4.6 per cent fast. Every deck now sets gmin to 1e-16 S, where a
       further tenth changed no delay, slew, level or leakage by more than 0.63 per cent.
     - config/grids.tcl (spice_options); ``make gmin`` at every reference corner (reports/gmin.md)
   * - Scaled corners have no source for leakage, internal energy or pin capacitance, so they would be
       copied from 25 C.
     - not built yet
     - The scale step is not built. Its rule is that these values are measured directly at every scaled
       corner.
     - plan:scale:power_and_capacitance
   * - The temperature study's fixed slew can reverse the sign of d(delay)/dT that it reports.
     - not built yet
     - The study is not built. Its rule is that each point is driven by a driver cell at the same supply
       and temperature, with one fixed load at all supplies.
     - plan:study:driven_inputs
   * - Low-voltage libraries inherit the kit's 1.5 ns ``default_max_transition``.
     - fixed
     - Each written library states the largest slew of any cell's grid at its corner as
       ``default_max_transition``, and each input pin's ``max_transition`` is its own cell's largest slew.
     - liberty/tt_025C_1v80/ samples; the OpenSTA path check is plan:paths:max_transition

Review of the changes made while building the reference corner
---------------------------------------------------------------

The changes to the plan made in the first build (gmin in every deck, ``alter`` in place of
``alterparam`` and ``reset``, the pilot and its windows, refinement at the reference corner, the written
``default_max_transition``, the capacitance and leakage definitions, and the inner-stage nodes) were
given with the requirements and the plan to one reviewer who had no part in them. Cases 1, 2 and 5 were
shown with ngspice runs, cases 3 and 4 partly by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The decks run at gmin 1e-16 S and signoff at ngspice's default. nor3_1 A to Y rise at 0.5 fF
       differs by 7.2 per cent at 0.45 V and 25 C and by 5.2 per cent at 0.60 V and -40 C, so the
       light-load entries at the weak corners would miss signoff's bound.
     - serious
     - signoff/gorse.toml gives signoff the same gmin in its ``[spice]`` options.
     - tests/grids.test (gmin-signoff compares the two settings); ``make gmin`` at tt_025C_0v90 and
       tt_025C_0v45 (reports/gmin.md), and signoff's check arcs at both corners
   * - ebufn_4 with TE_B high floats Z at 0.43 V (A low) and 1.48 V (A high) at 1.8 V, so the leakage
       run's rail check would fail the cell.
     - serious
     - An output whose ``three_state`` expression is true in a state is not held to a rail there.
     - tests/limits.test (hold-3.3 and hold-3.4); ebufn_4 itself is on its present row
   * - fa_1's nine groups at the grid sizes that the four built cells needed come to about 105 KB, and a
       residual miss after refinement was kept only in the results file.
     - serious
     - A cell whose table still misses a direct midpoint run by 5 per cent or 2 ps after refinement is left
       out of the library, and ``make lib`` fails unless signoff/pending lists it by name. Grids belong to
       timing groups and output edges, the misses of all tables are ranked together, and the file's growth
       is projected before each point is added.
     - tests/limits.test (bound-4.1 to 4.5, leftout-5.1 to 5.3), tests/refine.test
   * - With the grid search in CI, the full cell list at three references would take about 66 to 85
       minutes on two cores.
     - serious
     - The refined axes are committed data (config/axes/CORNER.tcl, written by ``make axes``), so CI
       rebuilds every cell at the three references without the search, in one session a cell and corner.
     - .ci/run's stage times (doc/method.rst, Measured costs); tests/axes.test
   * - The pilot's window grows from 100 ns by eight times at most six runs, to 3.3 ms, while nor3_1 at
       0.45 V and -40 C settles 7 to 163 ms after its input edge.
     - serious
     - The pilot's first window is 40 times C V / I, the point's load times the supply over the arc's
       output current into half the supply, measured in a DC session of the cell.
     - tests/deck.test (simulation-5.3: the seed of inv_1 against the drain current of its pull-down in a
       hand deck), tests/limits.test (pilot-2.1, 2.2); the searches of tt_025C_0v45

Review of the changes for the eight-cell reference corner
---------------------------------------------------------

The changes made while the reference corner grew from four to eight cells (the enable's held start, the
disable's pull and its definition, internal power, refinement by table and its size projection, and one
``default_max_transition`` for every file of a corner) were given with the requirements and the plan to
one reviewer who had no part in them. Each case was shown with short ngspice runs of ebufn_4 unless it says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The disable delay and transition follow the pull, not the cell. At 1.8 V and 0.225 pF the delay is
       1363, 2662 and 5259 ps with a pull of 50, 100 and 200 kohm, and the transition at the top load is
       15.9 ns, three times the corner's 5 ns ``default_max_transition``. The kit's disable delay is
       about 41 ps and flat in load.
     - serious
     - Not fixed in this build. The disable is defined with a resistive pull, as the plan gives it, and the
       pull's value is written in doc/method.rst. Neither reading of a current that the reviewer tried gave
       a delay free of the pull at every load, so a definition by the cell's own turn-off needs its own
       probe first.
     - plan:char:disable_definition
   * - 50 kohm cannot hold Z within 0.05 of the supply at the mixed and weak corners: 0.165 of the supply
       at 0.9 V, where about 0.68 Mohm is needed, and 4.4 Gohm at tt_n40C_0v60. Since the delay follows the
       pull, a scaled disable table and its direct proof run would not agree either.
     - serious
     - The pull is a value of each corner (``disable_pull`` in config/grids.tcl), and a corner without one
       stops with a message. The rail check runs on every disable run and fails it, so no corner can use a
       pull that its driver cannot hold. Values for 0.9 and 0.45 V wait for those corners.
     - tests/tristate.test (the rail check just inside and past 0.05 at both rails);
       plan:char:disable_pull_low_supply
   * - TE_B's energy was dropped: enable and disable groups had no internal power and every TE_B edge
       moves Z, so the library held nothing for TE_B (27.6 fJ for an enable and -13.7 fJ for a disable
       with A low at 2.6 fF).
     - serious
     - Z has an ``internal_power`` group for TE_B in each state of A, from the enable's own runs and from
       disable runs with no pull.
     - tests/tristate.test (library-6.1 places each table); signoff check arcs, energy items of ebufn_4
   * - One ``max_transition`` per input pin cannot bound two slew axes that scale apart: at tt_n40C_0v60
       a rising input's axis grows 3.3 times and a falling one's shrinks to 0.14 times, so a timer would
       extrapolate 23.6 times past a falling table's last index without a warning (worked from the plan's
       numbers, not simulated).
     - serious
     - Not built yet, since no scaled corner is. Each edge's slew axis must reach the pin's
       ``max_transition`` at a scaled corner.
     - plan:paths:max_transition, plan:scale:command
   * - A hold switch whose control swings with the supply never closes at 0.45 V.
     - minor
     - The control source swings from 0 to 1 V at every corner. An enable whose output has left the held
       rail at the start of its edge fails with a message that the enable pin never turns the output off.
     - tests/tristate.test (damaged-9.1)
   * - A's input energy while Z is off depends on Z floating (11.9 against 16.2 fJ with Z held) and on
       the window, since the standing power at the window's end has not settled.
     - minor
     - Not changed. A quiet run leaves the off output floating, and the standing power at the window's
       end is subtracted.
     - plan:char:quiet_energy_floating
   * - A scaled corner has no starting grid from which the coarse energy template could be taken, and the
       energy runs outnumber the timing anchors.
     - minor
     - Not built yet. The energy slews are to come from each edge's scaled axis, and their runs are to be
       counted in the budget of a scaled corner.
     - plan:scale:power_and_capacitance
   * - ``default_max_transition`` of 5 ns departs from the kit header's 1.5 ns.
     - minor
     - The plan makes it the largest slew of the corner. doc/method.rst says so, and every output keeps
       its ``max_capacitance``.
     - tests/samples.test, tests/edit.test (merge-2.13)

Cases found while building the eight cells
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 38 30

   * - Case
     - Run and fix
     - Covered by
   * - An enable that starts from an enabled phase with the opposite data does not start at the rail.
     - With A rising while ebufn_4 was off, the coupling through the output devices' gates left Z at
       -0.42 V at 2.6 fF, and the enable delay 18 per cent long against signoff's run from 0 V. The output
       is now held at the rail by a switch until just before the enable.
     - signoff check arcs, enable items of ebufn_4
   * - A time step of a four-hundredth of the window is too coarse for an output edge that comes late.
     - fa_1's B to SUM rise at 23 ps and 0.5 fF gave a 25.8 ps transition against 23.2 ps converged, and
       signoff's 23.4 ps. The step is now at most a sixteenth of the expected output transition, and the
       window four settling times.
     - signoff check arcs; doc/method.rst gives the runs
   * - A transition taken as the largest of any side state does not belong to the slowest delay.
     - signoff compares the transition of the state with the slowest delay, and the tables now hold that.
     - tests/char.test (worst-5.6 and 5.7, in both orders)

Cases found while building the device fits and the delay model
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 38 30

   * - Case
     - Run and fix
     - Covered by
   * - An unweighted line of sqrt(Id) follows the largest currents of a 0.15 um device.
     - On nfet_01v8 at 1.8 V drain bias its intercept came out at 0.524 V against a tangent of 0.626 V,
       and the worst strong error at the region's lower edge was 260 per cent. The line is now weighted
       by 1/Id, so its residuals are relative, and the worst error is 30 per cent.
     - the fit run (reports/device_fit.md); tests/device.test (device-3.5, a weighted line by hand)
   * - The weighted line divided by the integer sum of integer weights.
     - With weights 1, 1 and 4 the slope came out 1.2 instead of 11/7. The fits' own weights are floating
       point, so no fit was affected. The sum is now taken as a double.
     - tests/device.test (device-3.5)
   * - A threshold that strays from its straight temperature law reaches the weak current exponentially.
     - A Vt 10 mV off its line at 85 C moves the weak current about 25 per cent through
       exp(-Vt / (n phi_t)). The I0 of each temperature is now moved to the law's Vt along its own weak line
       before the I0 law is fitted, which leaves the weak law within 0.4 per cent in that case.
     - tests/device.test (device-3.7)
   * - pfet_01v8_lvt has no weak point with Vgs from 0 V at 85 and 125 C.
     - Its square-law intercept is 0.15 V at 25 C and falls about 2 mV/K. The gate is now swept from
       -0.5 V, and the device is fitted at every temperature.
     - the fit run
   * - Equation 1 of the paper cannot be played back with the fitted parameters.
     - Its single prefactor and threshold cannot carry both k and I0, whose ratio I0 / (k (2 n phi_t)^2)
       ranges from 0.2 to 1.7 over the devices. The playback subcircuit holds equation 3 below Vt and
       equation 2 above it.
     - tests/device.test (device-5.1, ngspice against the laws in Tcl); the playback table of
       reports/device_fit.md
   * - The weak region up to Vt - 2 n phi_t still holds moderate inversion in the pMOS devices.
     - The local slope factor of pfet_01v8_hvt at 25 C and 1.8 V drain bias is about 1.35 from 0.2 to
       0.4 V and 2.3 at 0.6 V, while Vt - 2 n phi_t is 0.64 V, so the weak law misses by up to 121 per
       cent. No fix yet, since the band of each law belongs to the regime rule of the plan and to the
       scale step.
     - plan:fits:pfet_01v8_hvt and the other fit rows

Review of the device fits and the delay model
---------------------------------------------

The device fits departed from the plan in five ways: a parameter set for each drain bias at the corners'
supplies, a strong-inversion line weighted by 1/Id, I0 moved to the law's Vt before its temperature law
is fitted, a playback subcircuit of equations 2 and 3 in place of equation 1, and a constant for the
50 per cent delay that follows Vt / Vdd. One reviewer who had no part in them was given the requirements,
the plan and a description of the changes with their measured results, and ran its own I-V decks of
nfet_01v8 and pfet_01v8_hvt at W 0.42 um and their cell sizes, a replica of the fits and a playback deck.
It found the algebra of the 50 per cent constant sound (continuous at Vt = Vdd / 2, and ln(19)/2 at the
paper's end point).

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The playback current of nfet_01v8 at 25 C and 1.8 V drain bias fell from 3.52e-7 A at Vgs 0.58 V
       to 1.62e-8 A at 0.59 V, just past Vt, where the square law starts from zero. The kit gives 3.64e-7 A.
     - serious
     - Between Vt - 2 n phi_t and Vt + 2 n phi_t the law is a straight line in ln(Id) from the weak law's
       current at the lower edge to the square law's at the upper edge, in Tcl and in the subcircuit. It
       rises whenever I0 / (k (2 n phi_t)^2) is below e^2, and the fitted ratios are 0.2 to 1.7.
     - tests/device.test (device-5.1, ngspice at a point of the join against the Tcl law; device-5.2,
       rising across the band at three drain biases and continuous at both ends of the join)
   * - Only one width of each hd device was fitted, while a2bb2o_1 has 5 of its 6 hvt pull-ups and fa_1
       12 of 14 of each kind at W 0.42 um, and ebufn_4 has hvt pull-ups at W 0.94 um. At Vgs = Vds = 0.45 V
       and 25 C the W 0.42 pull-up carries 1.64 times the current per um of W 1.0, and its current ratio
       from tt_025C_0v45 to tt_n40C_0v60 is 0.697 against 0.471.
     - serious
     - nfet_01v8 at W 0.42 um and pfet_01v8_hvt at W 0.42 and 0.94 um are fitted as devices of their own
       (nfet_01v8_w0p42, pfet_01v8_hvt_w0p42, pfet_01v8_hvt_w0p94). The scale step must read the set of a
       stage's own width.
     - the fit run (reports/device_fit.md); plan:scale:command for the choice by width
   * - The weak law of pfet_01v8_hvt misses the kit at the weak corners' own operating point
       (Vgs = Vds = Vdd), because its region reaches into moderate inversion and n is curved in T. The
       reviewer's replica gave -13.5 per cent at tt_025C_0v45 and -25.3 at tt_n40C_0v60, and a ratio
       error of -13.6 per cent between them.
     - serious
     - The device-fit report now compares the laws with the kit at every corner's operating point and the
       ratio of every scaled corner to its reference. The project's fits give -29.0 and -48.5 per cent and
       a ratio error of -27.5 per cent. Taking the stage currents from the kit's own points, as the
       reviewer proposes, is left to the scale step.
     - reports/device_fit.md (operating points); tests/device.test (device-8.1 to 8.4);
       plan:fits:operating_points
   * - The weighted strong fit is worst where the step law reads it. At 1.8 V drain bias and 25 C
       k (Vdd - Vt)^2 overstates the on-current of nfet_01v8 by 27 per cent.
     - serious
     - Reported at every operating point as above (+25.8 per cent at tt_025C_1v80, +30.9 at tt_n40C_1v80);
       the ratios to tt_025C_1v80 are within 5.2 per cent for every device.
     - reports/device_fit.md (operating points); plan:fits:operating_points
   * - A supply that is not one of the locked corners has no fitted set, and taking the nearest one would
       move the weak current by 1.8 times between 0.6 and 0.9 V.
     - minor
     - A drain bias that was not fitted is refused with the list of fitted ones, never rounded to the
       nearest.
     - tests/device.test (device-3.3)
   * - The weak 50 per cent time takes the current at Vds = Vdd throughout the swing, while drain-induced
       barrier lowering cuts it as the output falls: by the reviewer's arithmetic the time is 12 per cent
       longer at 0.45 V and 17 at 0.6 V, a 4 per cent ratio error.
     - minor
     - Not fixed. The scale step's uncalibrated anchor error will show it first.
     - plan:model:weak_drain_bias
   * - The region iteration can cycle on one point at a region's edge (nfet_01v8 at W 0.42 um, 125 C,
       1.8 V drain bias in the reviewer's replica).
     - minor
     - A cycle is closed by fitting the points common to its passes, and the fit fails if that moves any
       other point. In the project's run eight sweeps closed such a cycle.
     - tests/device.test (device-4.8, a cycling sweep of the project's deck that ends with its edge
       point left out); plan:fits:cycle_start for a second starting point

Review of the scale command, its anchor session and the proof
-------------------------------------------------------------

The scale step departed from the plan in four ways: the share of a stage's delay that follows its ramp
is scaled through the ratio of the equivalent inverter's transconductance at its switching threshold, each
table's output-stage factors are first set from its anchor of fastest slew and heaviest load, a transition
is corrected by a ratio rather than a residual, and the proof always holds the slow-ramp, light-load points.
One reviewer who had no part in the change was given the requirements, the plan and a description of the
change with its measured results, read the code and scored the stored direct runs against the tables with
scripts of its own. It ran no ngspice deck. It found the side-state handling, the classifier's margins at
the four planned scaled corners and the forms of equations 9 and 10 sound.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The stages of an arc were every inner node that switched, in the order they crossed, whether or not
       it drove the output. fa_1 COUT with B rising took a_995_47_h, which crosses 158 ps after COUT, as
       its last inner stage, and ebufn_4's enable put a_214_47_h ahead of Z, whose pull-up TE_B gates
       directly, so the Z stage's delay reached -139 ps.
     - serious
     - The chain is built from the netlist: going back from the output, each stage's trigger is the latest
       signal that gates its conducting network and turns it on, the input or an inner node that crossed
       before it (stage_chain). A stage's candidate devices are those of its whole pull network.
     - tests/scale.test (stages-5.6, 5.7, 5.13, 5.14), the proofs of fa_1 and ebufn_4 in make proof
   * - Cells were written while the project's own full proofs found points over the bound: inv_1 1.41
       times at tt_100C_1v80 and 1.93 at tt_n40C_1v80, nand2_1 1.42 and 1.58, buf_8 1.16. Scored against
       the same tables, a draw with seed 2601 failed inv_1 and nand2_1 at tt_100C_1v80 and mux2i_2 at
       tt_n40C_1v80, three of the nine cells that the seed 1301 draw had passed.
     - serious
     - ``make proof-full`` records the three points of each table furthest from its direct runs in
       config/proof_points/, committed, and ``make proof`` runs them again beside its draw. A cell that a
       full proof found missing is then left out in every later run by a direct run of its own, until
       its tables pass there.
     - tests/scale.test (scale-4.1 to 4.7); make proof in CI; signoff/pending names each cell left out
   * - The form of the stage model was chosen by comparing proof results of the seed 1301 draw and of full
       proofs that contain those points, so they score the choice, not unseen points.
     - serious
     - The choice and the points it was made on are stated in doc/method.rst and reports/scale_proof.md.
       A check seed was written into config/seeds.tcl before it was run, and its draw is reported apart.
     - plan:proof:model_choice; doc/method.rst (Proof)
   * - The anchor and proof sessions of the two strong corners took about 20 core-minutes of wall seconds,
       against 12 to 20 in the plan for all four scaled corners, on top of a CI run of 41 minutes.
     - serious
     - Measured on two cores in .ci/run: 51.3 minutes for commit 0ab4c0a, the flow stage 396 to 568 s longer
       than without the scaled corners. Not cut here. The plan's remedies (committed axes, decks that load
       only the FET models) came with the mixed and weak references.
     - .ci/run stage times (doc/method.rst, Measured costs)
   * - A 3 by 3 anchor sub-grid is 18 per cent of a 7 by 7 table, more than the tenth that the plan allows,
       on 40 of 54 tables at tt_100C_1v80.
     - minor
     - Not fixed. The ratio of each cell is in doc/method.rst. Refining those axes is left to the committed
       axes of the next reference work.
     - plan:scale:anchor_ratio
   * - The switching threshold and transconductance were taken from single devices, not the equivalent
       inverter, so nor3_1's threshold moved 0.0194 of the supply from 25 to 100 C against 0.0040 with its
       three pull-ups in series.
     - minor
     - A device's k is divided by the devices in series on the way to its rail (pull_network).
     - tests/scale.test (stages-5.14)
   * - The stage curve is read past the reference's slowest slew, up to 1.34 times it for a falling input
       at tt_100C_1v80.
     - minor
     - Not fixed. The extension is along the reference's last interval, where a stage follows its ramp,
       and the anchors at the last slew correct it. doc/method.rst states it.
     - tests/scale.test (stages-5.9, 5.10)
   * - A proof file did not name the tables it was run on, so a report could pair a proof with later
       tables.
     - minor
     - ``gorse prove`` writes a stamp of the scaled files beside each proof, and the report refuses a
       proof whose stamp differs.
     - tests/scale.test (scale-3.1, 3.2)

Findings of the review of the plan's changes after the first reference corner
-----------------------------------------------------------------------------

The plan was changed after the first four cells were built at tt_025C_1v80, and one reviewer who had no
part in the changes was given the requirements, the whole plan and the change. Three of its findings are
covered by the committed axes, the refinement order and the measured CI stages.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a deck, netlist, option or ngspice change, nor3_1's tables are rebuilt on unchanged committed
       axes. signoff samples one between-point a table, so an interval that drifted past the bound is
       seldom seen.
     - serious
     - config/axes/CORNER.tcl carries a stamp: the ngspice version, the digest of the characteriser's
       sources and search decks, the digest of the FET model files that the decks load, the corner's
       supply, temperature, solver settings, disable pull and starting grids, and for each cell the digest
       of its netlist, its kit pins and the header. ``gorse characterise`` compares it with the present
       one and fails with a message that names ``make axes`` and the part that changed.
     - tests/axes.test (axes-1.3: one width changed in a copied netlist fails, axes-1.4: the unchanged
       copy passes, axes-1.5: another source digest fails)
   * - fa_1's first refinement round would want about 93 KB, and refining until the size limit would leave
       the groups reached last at 7 by 7, with up to 15 per cent between points.
     - serious
     - Misses of all groups are ranked together, and while any interval misses the arc bound only those
       gain points, so every interval reaches the arc bound before any is taken to the half bound. The
       size is projected with the internal power tables counted, 2 KB under the limit.
     - tests/refine.test (additions-4.1 to 4.7, ratio just past the arc bound in both orders); the refined
       fa_1 file at each reference corner under 50 KB in ``make lib``
   * - The CI budget assumed 17 core-minutes for tt_025C_1v80, but the four new cells carry most of the side
       states and fa_1 costs four times nor3_1 a point, and a smaller CI sample cannot work because
       signoff judges every listed cell at every corner.
     - serious
     - CI reads committed axes and windows, runs no search and no pilot, and runs one session for each
       cell and corner (a second one for a three-state output's own capacitance). Decks load the FET
       models only. Every cell stays built.
     - .ci/run's stage times and the measured costs in doc/method.rst

Cases found while building the mixed and weak references
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Case
     - Result
     - Run and fix
     - Covered by
   * - ebufn_4's enable held at its opposite rail from the DC point leaves the node between its series
       pull-ups at a lower level than a free output pulled to that rail afterwards, so the enable is slower.
     - fixed
     - signoff's check arcs found TE_B to Z rise at tt_025C_0v90 8.4 per cent slow (991 against 914 ps)
       and the fall 7.4 per cent. The output is now free at the DC point and held for sixteen settling
       times after it; all 807 arcs items then passed.
     - tests/tristate.test (timed-3.1, 3.4, setup-3.4, and the hand decks of simulation-7.5, 7.6 and 8.2,
       which hold Z the same way); signoff check arcs at both corners
   * - At 0.9 V an inner node of fa_1 passes half the supply and stops short of 80 per cent inside the
       output's settling window, so its slew measurement found no crossing and the run failed.
     - fixed
     - An inner node is measured where the pilot shows it passing both slew levels, and a point settles
       only once every measured inner node is past its far level.
     - tests/limits.test (moved-2.4, 2.5), tests/deck.test (arc-2.6); the search of fa_1 at tt_025C_0v90
   * - At 0.45 V ebufn_4's disable from 1 to Z crosses zero delay at slow ramps, where the arc bound's
       5 per cent of a few ns cannot be met by interpolation, while its 2 ps floor is nothing at that scale.
     - listed
     - The search leaves ebufn_4 out at tt_025C_0v45 with its measured miss (5.4 per cent, 0.77 ns at
       2.5 us and 0.5 fF). The bound is the specification's and is not widened.
     - signoff/pending (gorse:liberty:sky130_fd_sc_hd__ebufn_4/tt_025C_0v45/present)

Review of the committed axes and the mixed and weak references
--------------------------------------------------------------

One reviewer who had no part in the change was given the requirements, the plan and a description of the
change, read the code and the committed axes, and ran short decks of its own on ebufn_4, nor3_1 and
inv_1. It found the FET model load, the slew floor at 0.45 V, the pilot's reach and the gmin setting
sound.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ebufn_4's TE_B to Z rise at tt_025C_0v90 after the change's hold is 829 ps at 0.5 fF and 1543 ps
       at 5 fF, against 923 and 1624 ps with Z parked at its rail from the DC point, where a bus ends up
       after a long idle. The value rises with the hold's length (792 ps for 3.8 ns, 900 ps for 34 us) as
       the node between the series pull-ups leaks away, and the hold is 16 settling times, so it also
       moves along the load axis.
     - serious
     - Not fixed. A start held from the DC point is the slowest case, but signoff's check arcs found it
       8.4 per cent slow against its own run, whose output is pulled to the rail after the DC point. No
       definition that both accept is built.
     - plan:char:enable_start_history
   * - The derived load axes end where a cell's slowest transition reaches the corner's top slew: nor3_1
       reaches 3.06 fF at 0.9 V and 5.17 fF at 0.45 V against 52.2 fF at 1.8 V, below two inv_1 inputs
       (1.6 fF each at 0.9 V). The top slew is 150 times the fastest transition of the probe, whose ramp
       follows the typed slew_scale.
     - serious
     - Not fixed. The fix is a stated load need for every cell (the 1.8 V range, or fan-out and wire) and
       a slew top taken from the slowest transition over it.
     - plan:char:derived_load_range
   * - Refinement stops after four rounds, a count, so ebufn_4 at tt_025C_0v45 is left out with one miss
       while its file at 0.9 V is 17.8 KB, far from the size limit.
     - serious
     - Not fixed. The miss lies where the disable delay crosses zero, where the 2 ps floor is the bound,
       and whether more rounds meet it was not run.
     - plan:char:refine_rounds; signoff/pending names ebufn_4 at tt_025C_0v45
   * - The largest output transition at a cell's heaviest load passes the corner's top slew by up to
       0.5 per cent (nand2_1 18000 ns against 17908 ns at 0.45 V), since the reach is solved from the
       probe at the fastest ramp.
     - minor
     - Not fixed.
     - plan:char:derived_slew_top
   * - The stamp did not hold the cell list, while a derived grid follows the probes of every listed cell.
     - minor
     - The corner's stamp holds the listed cells.
     - tests/axes.test (axes-1.9)
   * - ``make gmin`` runs each cell's first arc only, so it never runs an enable or a disable point.
     - minor
     - Not fixed. The reviewer's own run of the held enable at a tenth of gmin moved it from 1624.28 to
       1624.31 ps.
     - reports/gmin.md states which point is run

Cases of the split of timing groups by side state
-------------------------------------------------

A random draw of 60 off-grid points of the eight written cells at tt_025C_1v80 (seed 20261220), each run
directly in every side state of its group, and the latest review's finding 15 changed the plan's grouping
rule. The last three rows were found while the rule was built. Split counts and file sizes are those of the
``make ci`` run on this change's axes.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 59 of the draw's 60 points were within 5 per cent or 2 ps. mux2i_2 A1 to Y ``when`` S, rise
       transition at 0.907 ns and 0.79 fF: the table gave 146 ps, the transition of A0 high (delay 287 ps,
       transition 147 ps), while A0 low gives 230 ps and 199 ps, so a timer that takes this group for a
       circuit with A0 low takes a transition 27 per cent short. The earlier blend (the slowest state's
       transition raised toward states whose delay lay within half the bound) cannot serve when the
       states' delays are far apart and their transitions cross.
     - serious
     - The delay entry is the slowest state's, with that state's transition. A state whose transition at
       any grid point exceeds the written one by more than the arc bound is split into a group of its own
       with that edge's tables, and the parent's ``when`` for that edge drops it. mux2i_2 has four split
       parts at tt_025C_1v80 and tt_025C_0v45 and two at tt_025C_0v90.
     - tests/groups.test (mux-6.1 runs both states of A0 at the draw's point against the committed sample;
       split-1.* on case tables just past, just inside and below the bound in both orders);
       ``gorse states`` in ``make lib`` (every state of every written cell at every grid point of the
       three references); tests/states.test
   * - Finding 15 of the latest review: fa_1 at tt_025C_1v80, grid point 0.1225 ns and 8.85 fF, differs
       between states by more than the bound in eight of its nine groups (B to SUM by 28.8 per cent in
       delay), and splitting every such group needs 17 groups, about 78 KB against the 50 KB limit.
     - serious
     - Only the edges with an optimistic transition are split, sharing the parent's template and internal
       power; a file over the limit at five significant digits is printed at four, and one that still
       does not fit is left out and listed. fa_1 has seven split parts at tt_025C_1v80 (21 timing groups,
       47.6 KB at five digits), four at tt_025C_0v90 and five at tt_025C_0v45.
     - tests/groups.test (digits-5.1 and 5.2: four digits move no value by more than 0.05 per cent;
       written-3.* place the parent and split groups); the fa_1 files under 50 KB in ``make lib``
   * - With one template for each table, fa_1's seven split parts made the projected file 50.9 KB
       (52,100 bytes) on the starting 7 by 7 grid, so refinement stopped in its first round with three
       COUT fall transition intervals at 1.07 times the arc bound, and fa_1 would have been left out.
     - serious
     - Tables on one grid share one template, named after the cell, the grid's size and a digest of its
       printed indices (45.8 KB at the same point), and the size projection counts a template of its own
       for a table that leaves a shared grid. The search of fa_1 then ran four rounds with no residual
       miss.
     - tests/groups.test (template-7.1, 7.2); config/axes/tt_025C_1v80.tcl (fa_1 with no misses)
   * - A centre miss chose its axis from the edge misses recorded under the same indices, whichever table
       had been recorded there last, since the table was not part of the lookup (found by reading).
     - minor
     - Edge misses are kept by table and part.
     - tests/refine.test (wanted-3.6, 3.7)
   * - At a scaled corner the proof reduces its direct runs to the parts that the candidate split, so a
       state whose own transition lies past the bound above its parent's table was never reported (found
       by reasoning; the scaled corners are left out whole, so no written table depended on it).
     - serious
     - Each parent state whose own direct transition lies past the bound above the written one is a proof
       record of its own, with its run as the direct value.
     - tests/scale.test (states-7.1 to 7.4)

Findings of the review of the current-source scaling and the group split
------------------------------------------------------------------------

The plan was changed after the scaled strong corners were built and every cell missed its full proof. One
reviewer who had no part in that change was given the requirements, the plan and the built project and
ran short ngspice decks. Finding 15, the size of fa_1's split groups, is covered in the section above. The
rows below give how this project meets the other findings and the minor findings, and the cases found while
the current-source model was built.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 16: anchors plus eight proof points a table came to 0.34 of the committed grid points of
       fa_1 and a2bb2o_1, over the plan's quarter.
     - serious
     - The quarter counts anchor points only; proof points and the measured core time stand beside it.
     - doc/method.rst, Costs (anchors over grid for each cell, proof points, core seconds)
   * - Finding 17: a form chosen on the points of the written corners leaves them no unseen point, and the
       additive and factor-carried forms differ most at the weak corners.
     - serious
     - The form and the anchor rule are chosen on the selection corner tt_060C_1v80, which is never
       written; ``gorse select`` fails when config/stage.tcl fixes another. Development full proofs of
       inv_1, nand2_1, nor3_1 and mux2i_2 at both written corners with the additive form were seen before
       the selection ran, and reports/scale_proof.md says so.
     - reports/stage_selection.md; tests/select.test (scores in both orders, a tie, just past the bound)
   * - Finding 18: the eight-point draw passed cells whose full proofs missed.
     - serious
     - A cell is written only when its last full proof passed; config/proof_points/CORNER/CELL.tcl holds the
       stamp, verdict and worst points, and ``gorse prove`` and ``make lib`` fail on a stale stamp naming
       ``make proof-full``. CI reruns the recorded points and the seeded draw.
     - tests/stamp.test (one model source changed, a missing record, a record without stamp);
       tests/scale.test (scale-4.*); ``make proof`` in CI
   * - Finding 19: integrating the stage model in Tcl and fitting C and Cc on every reference point would
       cost 2 to 16 core-minutes a corner and 29 to 57 a reference.
     - serious
     - The model is a deck (decks/stage_model.sp) run by ngspice; C and Cc are fitted on the anchor
       sub-grid of the reference axes. The fit and the model's grids are decks of their own rather than
       part of the anchor session, because a table2D source reads its surface when the circuit is parsed,
       after the session that sweeps it. Each job runs in its own deck, since six idle table2D sources in
       one deck made nor3_1's points 80 ms each against 20 ms alone.
     - doc/method.rst, Costs; .ci/run's stage times
   * - Minor: a flipped A_n moves the transition factor at tt_100C_1v80 by 2.0 per cent, within the
       uncalibrated medians.
     - minor
     - Only the delay-model suite is claimed to catch it (signoff/gorse.toml, fault an_sign).
     - tests/model.test delay-1.1
   * - Minor: a netlist copy that forces an inner node drew 345 uA from a shared VPWR.
     - minor
     - Single-stage surfaces force only the output, in a deck of their own with its own supply sources, so
       no surface current enters a session's leakage or energy. Forced inner nodes belong to the
       inner-stage issue.
     - decks/surface.sp
   * - Minor: the reviewer doubted the scope of a fast review run.
     - minor
     - Not a fault; the plan names the commit.
     - none needed
   * - Fitted with a grounded capacitor and a coupling capacitor, inv_1's best fit put the grounded part
       below zero (-0.48 fF beside a coupling of 0.97 fF on the falling output), so every arc would have
       failed the rule that a negative capacitance fails.
     - serious
     - C is the node's whole capacitance with the input held, and the ramp injects Cc dVin/dt through a
       sensed capacitor and an F source. The same fit gives C 0.49 fF and Cc 0.98 fF, and the rule still
       fails a fit at the edge of its search.
     - tests/stage.test (constant current by hand, the coupling's delay by hand, fit recovery, a fit at
       the edge)
   * - mux2i_2's A0 fall to Y rise with A1 and S low fits Cc at the lower edge of its search at every
       corner, so its best coupling is below zero.
     - serious
     - The cell is left out at each corner with that failure, its candidate keeps the factor model so that
       its proof still measures it, and signoff/pending lists it.
     - ``gorse scale`` of mux2i_2; signoff/pending
   * - Two targets of one reference write that reference's surfaces at the same time in ``make -j``.
     - minor
     - Each writer renames a file of its own into place.
     - lib/scale/stage.tcl (write_shared)
   * - ``surface_current`` assumed equal steps, so a hand-made surface with unequal steps gave the wrong
       current (found by the stage tests).
     - minor
     - The interval is searched.
     - tests/stage.test stage-1.5
   * - A fit that ran into the lower edge of C reported that it did not settle instead of its edge (found
       by the stage tests).
     - minor
     - The edge is checked first.
     - tests/stage.test stage-5.9
   * - The plan leaves a corner out whole only when its library lacks inv_1 or nand2_1, because Yosys
       cannot map onto it. With inv_1 and nand2_1 alone, the written libraries of both strong scaled corners,
       ABC in Yosys derives no gate library from the Liberty ("The current library is not available"), so
       ``abc -liberty`` fails; the same two cells with nor3_1 or with buf_8 map.
     - serious
     - ``make map`` lets that ABC failure pass only while signoff/pending lists the corner
       (plan:mapping:yosys:CORNER), and fails when a listed corner maps. The corners are written, since
       their Liberty is proven and OpenSTA reads it.
     - ``make map`` in CI; signoff/pending
   * - On the single-stage cells the scaled corner costs more core time than a direct session on the same
       axes (inv_1 30 against 11 core-seconds), because the surfaces, the fit and the model on both axes
       cost more than the FET-only sessions they replace.
     - minor
     - Stated in doc/method.rst, Costs; the reference's part is shared among targets through the run cache.
     - tests/bench/scale_cost.tcl

Cases found while chaining the stage model through inner nodes
---------------------------------------------------------------

The current-source model was extended from single-stage arcs to a chain of one stage model for each stage
of every arc, so that every table of the eight cells is written by it, as the plan's Scaling section
describes. The plan itself did not change, so no review was run. These cases were found while the chain
was built, each by the run or test named.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Inner stages fit their coupling at the floor of its search: a2bb2o_1's a_226_47_h on A2_N fall
       with A1_N and B2 low and B1 high, and ebufn_4's a_214_47_h on the enable to a falling Z. Under the
       rule that a fit at an edge fails, every multi-stage cell but buf_8 would have been left out by its
       fit before any proof. The best coupling there lies at or just below zero, where the node moves no
       later than its DC current gives.
     - serious
     - A coupling held at its floor (1e-18 F) is kept and marked in the candidate's stage summary; C at
       either edge and Cc at its ceiling still fail. The proof decides what is written. mux2i_2's A0 fit,
       which had failed the same way, now reaches its proof.
     - tests/stage.test (stage-4.11 held at the floor, stage-4.12 a coupling of 0.05 fF recovered,
       stage-5.12 the ceiling, stage-5.9 and 5.10 C's floor)
   * - With the coupling held at its floor, the Gauss-Newton step of C still assumed that the coupling
       moved, so fa_1's SUM stage of A rise with B high and CIN low did not settle in 30 rounds.
     - serious
     - A step that would take the coupling past its floor stops there, and C takes the best step with the
       coupling held.
     - tests/stage.test stage-4.11 (settles in under 30 rounds); ``gorse scale`` of fa_1
   * - fa_1's stage from a_76_199_h to a_995_47_h gave no current at half the supply: the copy of the
       netlist listed its exposed nodes in one order and the deck's instance in the other, so the two
       forced nodes were swapped.
     - serious
     - Both take the order of one list.
     - tests/chain.test chain-2.5 (the stage copy's surface against the whole forced copy at one point,
       and the sign of its current)
   * - A surface for each held state repeated fa_1's SUM and COUT inverters twelve times each, and a DC
       point of fa_1's whole forced copy cost several times one of the inverter's devices.
     - minor
     - A held pin that gates none of the stage's devices is dropped from the surface's key, and the copy
       keeps only the devices of the stage's networks and of the inner nodes that gate them.
     - tests/chain.test (chain-1.7 to 1.9, chain-2.5)
   * - The chain of a disable found no stage through a_214_47_h, because the network that moves the
       output is the one that turns off, and the pull moves the output.
     - serious
     - stage_chain takes the network that held the output and the signal that turns it off for a
       disable's output stage; the stage deck carries the test's pull resistor, and the sign check skips
       that stage.
     - tests/chain.test (chain-1.4, chain-1.5)
   * - A chain that no switching node could trigger stopped ``gorse scale`` with a plain error, which
       would have stopped the flow rather than leave the cell out.
     - minor
     - The error names the arc and is a stage failure, so the cell is left out and listed.
     - tests/chain.test chain-1.6
   * - With every table on the chained model, the selection corner tt_060C_1v80 scored the additive form
       with three anchors on every axis best (129 of 132 tables within the bound, against 128 for the carried
       form with the plan's rule, which config/stage.tcl had fixed), so ``gorse select`` failed the first
       ``make proof-full``. With the chosen form nand2_1 misses at tt_100C_1v80 (1.05 times the bound) where
       the first run's carried form had passed it, and the corner is left out whole. The candidates differ
       by one table at tt_060C_1v80, whose output-stage factors (0.97 to 1.06) lie nearer 1 than those of
       the written corners (0.86 to 1.13), so the strong selection corner barely separates the anchor rules.
     - serious
     - None in the method: the choice follows the selection corner, and no form is chosen from a proof at a
       written corner. The plan accepts tt_060C_1v80 for the strong reference; a selection corner that
       moves the factors as far from 1 as the written corners, as the mixed and weak references must have,
       is not built for it.
     - reports/stage_selection.md; signoff/pending (gorse:liberty:tt_100C_1v80/present, plan:proof:model_choice)

Findings of the review of the load reach, the series-stack node, the low-voltage selection corners and the scaling cost
-----------------------------------------------------------------------------------------------------------------------

The plan was changed after the first scaled cells were written at the strong corners, and one reviewer who
had no part in the change was given the requirements and the whole plan, ran short ngspice decks and Yosys
on subsets of the kit's Liberty, and recomputed the budgets. The rows below give how this project meets the
five findings so far. The minor findings of that review are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 20: the CI table had no line for the stage model, whose playback and surfaces took the
       total to 58 to 94 minutes on two cores.
     - serious
     - The flow's stage times are measured command by command, and the two-core CI run is timed by stage
       (doc/method.rst, CI time). The batched stage deck was measured by hand on one fit deck of inv_1 and
       one of fa_1 and is not built, since the time of a stage deck lies in its time steps.
     - .ci/run's stage times; doc/method.rst, Costs and CI time; signoff/pending
       plan:scale:batched_stage_deck
   * - Finding 21: a corner with inv_1, nand2_1 and one more cell is not always mappable, since ABC's
       ``&nf`` stops without a buffer and skips three-state cells.
     - serious
     - synth/map.tcl maps a library without a buffer with ABC's ``map``; a corner's mapping row stays on
       signoff/pending until it holds a third combinational cell.
     - tests/map.test (map-1.10: {inv_1, nand2_1} and {inv_1, nand2_1, ebufn_4} fail in ABC, {inv_1,
       nand2_1, nor3_1} and {inv_1, nand2_1, buf_8} map; map-1.5); ``make map`` at every written corner
   * - Finding 22: the weak selection corner tt_n10C_0v50 moves inv_1's pull-down factor a twelfth as far
       from 1 as the written corner does.
     - serious
     - Not built: the mixed and weak scaled corners and their selection corners are not scaled yet.
     - signoff/pending gorse:liberty:tt_125C_0v90/present and gorse:liberty:tt_n40C_0v60/present
   * - Finding 23: mux2i_2's second node lies in the unselected data input's branch, not in the conducting
       stack.
     - serious
     - The second node is the series node that the stage's output carries in the arc's side state
       (series_node), chosen for each side state, and the arcs that take it are chosen at the selection
       corner from the reference misfit (doc/method.rst, Second node).
     - tests/chain.test (chain-5.1 to 5.8); tests/second.test second-7.1 (nor3_1 A fall to Y rise against
       a direct run); tests/second_mux.test second-8.1 and 8.2 (mux2i_2 A0 with S low, A1 low and high);
       reports/stage_selection.md
   * - Finding 24: inv_1's target still pays a playback point an entry, and nor3_1's two table3D surfaces
       about 35 s, so the aim of half a direct session cannot be met as planned.
     - serious
     - No aim is set for a target's share. The share is measured beside the direct session.
     - tests/bench/scale_cost.tcl (doc/method.rst, Costs)

Cases found while cutting the CI time
-------------------------------------

.ci/run held to two cores took 79.5 minutes on a clean clone of commit 9726a93, over the specification's 60.
The flow's core time was taken command by command in a ``make ci`` run on eight cores (7070 core-seconds,
118 minutes of user and system time), and the costliest decks were run again alone. The plan did not
change, so no review was run. These cases were found by the runs or tests named. With their fixes, .ci/run
on a clean clone of commit 841f393 took 50.2 minutes on two cores (doc/method.rst, CI time).

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every run's .spiceinit set ``ngbehavior=hsa``, as the kit's spinit does, and in hs mode a DC sweep
       took 4.7 times the Newton iterations: one fa_1 surface 5.4 s against 1.6 s of one core, and its deck
       of twelve surfaces 84 s against 13 s. The surfaces and the device sweeps are DC sweeps.
     - serious
     - The runs set no compatibility mode. The mode's only purpose in the kit's spinit is the reading of W
       on devices with fingers, which no listed cell has, and ``gorse netlists`` fails on such a device.
       The run's key covers the .spiceinit. The committed axes were searched again (``make axes``): the
       grids are the same, with pilot figures moved in their fifth or sixth digit. Out of hs mode the
       device sweeps' currents near ngspice's default abstol of 1 pA moved by up to 5 per cent, and the
       playback of the fitted laws by 4.5 per cent of them, so the device decks run at abstol 1e-15 A,
       where they agree with the hs mode's within 1e-4 above 1 pA.
     - tests/models.test (init-1.1 an arc point of inv_1 within a part in 10^5 in both modes, init-1.2 both
       leakage states within a part in 10^4, init-1.3 the key); tests/char.test (netlist-13.1, 13.2);
       tests/device.test device-5.3; the playback column of reports/device_fit.md
   * - After that change a2bb2o_1's output stage of A2_N rise to X fall, with A1_N and B1 low and B2 high,
       ended its fit with C at the floor of its search, and the cell was left out at tt_100C_1v80. The
       step from C = Cc = 5.1 fF was held to half the sum of C and Cc, which let C itself fall to zero; the
       floor scored better than the start (cost 49 against 515) and the nudges there moved nothing, so
       the fit stopped at the edge. The earlier runs, in hs mode, had fitted the same job without failing;
       their fitted values were not kept.
     - serious
     - A step lets C at most halve. The same fit then settles at C 0.75 fF and Cc 0.70 fF (cost 2.5).
     - tests/stage.test (stage-4.13 to 4.15, with stage-5.9 and 5.10 still ending at C's floor where the
       targets need C below zero); ``gorse scale`` of a2bb2o_1 to tt_100C_1v80
   * - The two strong targets of one cell ran side by side from an empty run cache, so both ran the
       reference's surfaces, fits and model where only one had to (fa_1's two targets took 1208 and 935
       core-seconds, against 671 for a second target that finds the reference's part in the cache).
     - minor
     - A later target of one reference, and its selection corner, wait for the earlier target of the same
       cell (an order-only prerequisite in the Makefile).
     - the command times of ``make ci`` (doc/method.rst, CI time)
   * - The tests ran one file after another, 484 s on one core of the 534 s that the tests took in the
       two-core run.
     - minor
     - tests/all.tcl runs the test files as runAllTests does, each in a child of its own, as many at once
       as the machine has cores, and adds up their summaries; a file that ends without its summary fails.
     - tests/runner.test (runner-1.1 to 1.3)

Cases found while building the second node
------------------------------------------

The second node is built as the plan describes it, so no review was run. These cases were found by the
runs and tests named.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - nor3_1's first two-node stage deck stopped on ngspice's "singular matrix" at series_0: before A
       falls the node is cut from VPWR and joined to Y only through a pull-up that is off in subthreshold,
       so its current is about 0.1 pA and flat against its voltage, and the operating point needed gmin
       stepping to find the node at 0.38 V.
     - serious
     - The deck sets a ``.nodeset`` at the level where the node's current crosses zero with the input and
       output at their levels before the edge (series_start). The point gives the same delay and
       transition as with gmin stepping, and the log check keeps failing any singular matrix.
     - tests/second.test (second-4.3 the start by hand; the two-node decks of second-3.2 and second-7.1,
       whose logs the run check reads)
   * - The output's sign check, taken with the node at the output's level as for one node, found nor3_1's
       output current after A falls at -0.15 pA: with the node forced to Y's voltage the series pull-up
       carries no current.
     - serious
     - The output's current is checked with the node a quarter of the supply ahead of the output, and the
       node's own current with the node a quarter behind it.
     - tests/second.test (second-4.1, 4.2)
   * - At the selection corner fa_1's two-node model stopped on the sign check of one arc (B fall to COUT
       fall with A low and CIN high), whose node a_208_47_h is cut from a_76_199_h by the edge and carries
       -0.03 pA where it should follow the node, and that one arc took every other arc of the cell with it.
     - serious
     - A second node that its surfaces do not drive with the output is refused for its arc alone before
       the fit, and reports/stage_selection.md lists it. A failure of the fit itself still fails the
       cell's two-node model as a whole: fa_1's did, on one arc's last stage (A fall to SUM rise with B
       high and CIN low) not settling in 30 rounds, so no arc of fa_1 takes a second node.
     - reports/stage_selection.md; signoff/pending plan:scale:second_node_fit_failure
   * - Sweeping a cell's two-node surfaces in one deck ran them one after another (fa_1's deck of six took
       150 s), and a deck that changes with the set of stages swept misses the run cache.
     - minor
     - Each two-node surface runs in a deck of its own.
     - the command times of ``make proof-full``
   * - With the second nodes the additive and carried forms left every table at the selection corner within
       the bound, with the same worst error (0.795 of the bound with the plan's anchors), so the choice fell
       to the median. The scores depend on the form that config/stage.tcl fixes, because its tables decide
       the side states split off for every candidate: with the additive form and three anchors fixed, the
       carried form with the plan's anchors scored best (median 0.4045 against 0.4047), and with that fixed,
       the additive form with the plan's anchors (0.4031 against 0.4050).
     - minor
     - config/stage.tcl fixes the form and anchor rule that score best under their own splits in the last
       ``make proof-full`` run, and ``gorse select`` still fails any other choice. The rule was not changed.
       The full proofs of the written corners under the earlier choices were run and seen before this one
       was fixed.
     - reports/stage_selection.md; signoff/pending plan:proof:model_choice


Case found in the disable time step
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ebufn_4's disable tables at tt_025C_0v90 missed 1 ps runs by -5.3 and +7.4 per cent: the step
       followed the pull's RC.
     - serious
     - A disable's step is its fastest-slew delay over 128.
     - tests/disable.test; tests/bench/disable_step.tcl

Case found in the energy of two-output edges
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - fa_1 energies of edges switching SUM and COUT were up to 68 per cent low: the window ignored
       the later output.
     - minor
     - The window covers every switched output.
     - tests/power.test simulation-8; tests/bench/two_output_energy.tcl

Case found in the documents of enables and timed paths
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The long-idle enable miss was stated at 0.9 V only; timed paths read as unmeasured, though
       written libraries already fail them.
     - minor
     - Both texts state the misses.
     - plan:char:enable_start_history; plan:paths:timed
