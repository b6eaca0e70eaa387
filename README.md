# gorse-scale

gorse-scale is a Tcl 8.6 Liberty toolkit for sign-off engineers who will not trust a corner they did not
simulate. It characterises sky130_fd_sc_hd cells with its own ngspice decks and writes NLDM Liberty. It
scales a reference corner to other temperatures with a current-source model of each stage, the paper's
constant-current model on CMOS logic in weak, mixed and strong inversion with the stage's own DC current in
place of the constant one, calibrated by one anchor session a cell and corner, and proves every scaled table
against direct ngspice runs at every grid point and midpoint before the cell is written. The kit (sky130A under
`PDK_ROOT`) is read and never written. Every number in a written table comes from the project's own ngspice
runs.

## Use

On a fresh machine two commands are needed.

| command | what it does |
|---|---|
| `make` | installs what is missing, characterises the listed cells at the reference corners tt_025C_1v80, tt_025C_0v90 and tt_025C_0v45 on their committed axes, scales them to tt_100C_1v80 and tt_n40C_1v80 and proves them, writes the Liberty of every cell that passes under build/lib/, runs `signoff run signoff/gorse.toml` and prints signoff/pending |
| `make test` | runs the tcltest suites in tests/, as many files at once as the machine has cores |

The embedded default is sky130A from `PDK_ROOT`, the cells of config/cells.tcl and the corners of
config/corners.tcl. The refined axes of every cell at every reference corner are committed data in
config/axes/CORNER.tcl, written by `make axes`, which runs the grid search (a pilot, the refinement rounds
and, at tt_025C_0v90 and tt_025C_0v45, a probe of every cell that sets the corner's grid). `make reference`
and CI read those axes and the pilot's windows and run no search. Each file carries a stamp of the
characteriser's sources, the decks, the model files, the corner's settings, each cell's netlist and the
ngspice version, and `gorse characterise` fails with a message that names `make axes` when the stamp no
longer matches. Other targets are `make netlists`, `make header`, `make reference`, `make merge`, `make gmin`
(one arc point and every leakage state of each cell again at a tenth of the decks' gmin),
`make lib`, `make map`, `make fits`, `make regimes`, `make constants`, `make scale` (the candidates of the
scaled corners), `make proof` (their CI proof, with its report build/report/scale_proof_ci.md),
`make proof-full` (every grid point and midpoint of every table at the selection corner tt_060C_1v80 and
at the written scaled corners, not in CI; it renews the copies of reports/stage_selection.md and
reports/scale_proof.md in build/report/ and
the committed config/proof_points/, whose stamp `make lib` and `make proof` check and whose worst points
`make proof` runs again; it must run before a change to the scale model lands), `make ci` (the fixed sample that CI
builds, which includes the fits, regimes, constants and the proof; at the scaled corners it scales and proves
only the cells of config/ci.tcl, and holds every other cell there by its last full proof and its committed
sample in liberty/), `make signoff`, `make report` (the
kit comparison from signoff's last run; `make report REPORT=reports/kit.md RUN="..."` renews the committed
one) and `make samples` (copies the built Liberty of every built corner into liberty/ for the rebuilt
comparison). The fits, regimes, constants and proof write their reports into build/report/, and
`make -B fits regimes constants REPORTS=reports RUN="..."` renews the committed reports/device_fit.md,
reports/regimes.md and reports/constants.md, and `make proof-full REPORTS=reports RUN="..."` renews
reports/stage_selection.md and reports/scale_proof.md.

Each per-cell file holds the corner's header, one template for each grid that its tables use, a
coarse power template, and the cell: area, leakage in every state, pin capacitances (a three-state
output's with its driver off), delay and transition tables with their `when`, three-state enable and
disable groups, and internal power for input pins and for every related pin of an output. A table holds
the slowest side state's delay and that state's transition; a side state whose transition exceeds the
written one by more than the arc bound at a grid point is split into a timing group of its own, so that no
state a `when` allows finds its table optimistic, and `make lib` checks every state of every written cell
against the groups that allow it (`gorse states`). The method and
its definitions are in doc/method.rst.

The command line is bin/gorse.

| command | purpose |
|---|---|
| `gorse netlists -cells LIST` | copies each cell's subcircuit from the kit's SPICE netlist into build/netlists/ |
| `gorse header -cells LIST` | reads the kit's tt_025C_1v80 Liberty once and keeps its header and the listed cells' pin descriptions in build/ |
| `gorse axes -corner NAME -cell NAME ?-probe?`, `gorse axes -corner NAME -collect -cells LIST` | searches one cell's grid (or probes it for a derived grid) into build/axes/CORNER/, or writes config/axes/CORNER.tcl from those searches |
| `gorse characterise -cell NAME -corner NAME` | runs one cell at one reference corner on its committed axes, in one ngspice session, and writes build/lib/CORNER/CELL.lib |
| `gorse states -corner NAME -cells LIST` | compares each side state's delay and transition at every grid point of each written cell with every timing group whose `when` allows it, and fails one that lies more than the arc bound above the written table |
| `gorse gmin -corners LIST -cells LIST ?-report FILE?` | runs one arc point and every leakage state of each cell at the decks' gmin and at a tenth of it, and fails a change over 1 per cent |
| `gorse parse FILE`, `gorse write FILE OUT` | reads a Liberty file, and writes it again |
| `gorse subset IN OUT -cells LIST` | keeps the header, every template and the listed cells |
| `gorse merge OUT IN...` | joins the per-cell libraries of one corner into one library |
| `gorse edit IN OUT ?-library NAME? ?-set LIST? ?-unset LIST?` | renames the library, sets or removes simple attributes of cells and pins |
| `gorse report kit ?-csv FILE? ?-json FILE? ?-out FILE? ?-plot DIR? ?-run TEXT?` | writes the comparison with the kit's tables from signoff's reference CSV, with a gnuplot histogram |
| `gorse fit ?-build DIR? ?-report FILE? ?-plots DIR? ?-run TEXT?` | sweeps the five fitted devices in ngspice, fits their weak and strong laws with temperature laws at each drain bias, plays the fits back beside the kit's devices and writes build/fits/DEVICE.json, the plots and the device-fit report |
| `gorse classify ?-build DIR? ?-report FILE? ?-run TEXT?` | classifies every corner of config/corners.tcl as weak, mixed or strong with the fitted thresholds, with the law of each edge, and writes build/regimes.tcl and the regimes report |
| `gorse constants ?-build DIR? ?-report FILE? ?-run TEXT?` | recomputes the delay model's constants by hand formula, integration and a second ngspice simulation, and writes the constants report |
| `gorse scale -cell NAME -from CORNER -to CORNER` | scales a reference cell to a target corner by stage, runs its anchor session and writes the candidate build/scaled/CORNER/CELL.lib |
| `gorse prove -cell NAME -corner CORNER ?-full? ?-seed N?` | runs a scaled cell directly at unseen points, then writes it to build/lib/CORNER/ or leaves it out with its worst error; `-full` and `-seed` are probes that leave the library alone |
| `gorse report proof ?-full? -corners LIST ?-out FILE? ?-plot DIR? ?-run TEXT?` | writes the proof report (of the CI proof, or with `-full` of the full proofs) with the model, the factor model and both baselines, and its histograms |
| `gorse select -corners LIST -cells LIST ?-out FILE?` | scores every candidate form of the current-source model at the selection corners, chooses the arcs that take a second node, and fails when config/stage.tcl fixes another form or other arcs |
| `gorse stamps -corners LIST -cells LIST` | fails when a scaled cell's last full proof ran on other model sources, reference tables, axes, netlists or ngspice |
| `gorse hold -cell NAME -corner CORNER` | writes a scaled cell from its committed sample when its current full proof passed and the sample is the candidate it proved, or leaves it out with the full proof's reason |

### Subset, merge and edit

These commands change which cells a library holds, or a few of its simple attributes, and never a table.
Cells are named in full (`sky130_fd_sc_hd__inv_1`) or by the short name after the double underscore
(`inv_1`). Templates are the `lu_table_template` and `power_lut_template` groups. Everything else outside
the cells is the header.

`gorse merge` keeps the header of the first input, every template and every cell in input order. The
headers of all inputs must be equal, and the error names the first attribute or group that differs and both
files. A template name may appear in several inputs only with the same contents, and a cell may appear in
one input only. Every per-cell library of a corner states the largest slew of the corner as
`default_max_transition`, so their headers are equal. `make merge` writes build/lib/gorse_CORNER.lib of each reference corner
from the per-cell libraries that were written (a left-out cell has no .lib), and `make lib` has OpenSTA
read it with no warning. The 50 KB limit applies to the per-cell files only.

`gorse edit` takes `-set {PATH ATTRIBUTE VALUE ...}` and `-unset {PATH ATTRIBUTE ...}`, where PATH is CELL
or CELL/PIN (for example `-set {inv_1 dont_use true inv_1/A max_transition 1.2}`). A new value keeps the
quotes of the value it replaces. A path that does not exist, an attribute that `-unset` does not find, or a
name that is a group fails.

`make map` maps synth/small.v onto every merged library with Yosys (`synth`, `abc -liberty`, `opt_clean`,
`stat -liberty`) through `tclsh synth/map.tcl LIB`, and prints the cell counts. The check fails when Yosys
fails, when the netlist still holds an internal cell (`$_DLATCH_P_`) or a cell
that the library does not define, or when no library cell is placed. The on-disk SCL cache of `abc` is turned
off, because it is looked up by path and time stamp, and a library rewritten in place under the same time
stamp was mapped with its old cells.

## Dependencies

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reads every written Liberty file, which must give no warning |
| Yosys | maps a small design onto the written libraries |
| tclsh 8.6 with tcllib 2.0 | the toolkit, its command line (`cmdline`), its reports (`csv`, `json`) and its tests (`tcltest`) |
| gnuplot (Debian's gnuplot-nox) | the histograms of the reports, installed by `make deps` and .ci/run when missing |
| make | the flow |
| `signoff` | the project's sign-off, installed and tested on the machine |

`signoff run signoff/gorse.toml` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every part
of the specification not built yet and every listed miss, each with its reason.

## Layout

| folder | holds |
|---|---|
| bin/ | the `gorse` command |
| lib/liberty/ | Liberty parser, writer, header and table lookup |
| lib/liberty/edit.tcl | subset, merge and edit |
| lib/char/ | function parsing, arc enumeration, deck filling, ngspice runner, result cache, refinement, library writer, characteriser |
| lib/device/ | device I-V decks, fits, temperature laws, playback subcircuits and the device-fit report |
| lib/model/ | the delay model's terms, the regime classifier, the recomputed constants, the stage factors and stage model, and their reports |
| lib/scale/ | the scale command, the current-source stage model with its chains of stages, forced netlist copies and surfaces, the factor model that is reported beside it, the anchor session, the proof runs, the full proof's stamp and the form's selection |
| lib/proof/ | proof sampling, the comparison and verdict, and the proof report |
| lib/report/ | the kit comparison report |
| decks/ | SPICE deck templates |
| config/ | cell list, corners and selection corners, grids, solver settings, seeds, the stage model's settings and chosen form (stage.tcl), the committed axes and the full proofs' records (proof_points/) |
| sta/ | Tcl for OpenSTA |
| synth/ | the small design for the Yosys mapping check and its driver, map.tcl |
| signoff/ | gorse.toml, the locked gorse.limits.toml, pending |
| tests/ | tcltest suites; tests/cases/ (inputs the project writes), tests/faults/ (planted bugs) |
| liberty/ | committed Liberty samples, compared with each fresh build by signoff |
| reports/ | committed short reports, each naming the run that made it |
| doc/ | method.rst (the method and its measured costs), design_review.rst |
