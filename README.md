# gorse-scale

gorse-scale is a Tcl 8.6 Liberty toolkit for sign-off engineers who will not trust a corner they did not
simulate. It characterises sky130_fd_sc_hd cells with its own ngspice decks and writes NLDM Liberty. It will
also scale reference corners to other supplies and temperatures with the constant-current delay model of the
paper on CMOS logic in weak, mixed and strong inversion, and prove every scaled table against direct ngspice
runs. The kit (sky130A under `PDK_ROOT`) is read and never written. Every number in a written table comes
from the project's own ngspice runs.

## Use

On a fresh machine two commands are needed.

| command | what it does |
|---|---|
| `make` | installs what is missing, characterises the listed cells at the reference corner, writes their Liberty under build/lib/, runs `signoff run signoff/gorse.toml` and prints signoff/pending |
| `make test` | runs the tcltest suites in tests/ |

The embedded default is sky130A from `PDK_ROOT`, the cells of config/cells.tcl and the corners of
config/corners.tcl. Other targets are `make netlists`, `make header`, `make reference`, `make lib`,
`make ci` (the fixed sample that CI builds), `make signoff` and `make samples` (copies the built Liberty into
liberty/ for the rebuilt comparison).

The command line is bin/gorse.

| command | purpose |
|---|---|
| `gorse netlists -cells LIST` | copies each cell's subcircuit from the kit's SPICE netlist into build/netlists/ |
| `gorse header -cells LIST` | reads the kit's tt_025C_1v80 Liberty once and keeps its header and the listed cells' pin descriptions in build/ |
| `gorse characterise -cell NAME -corner NAME` | runs the decks of one cell at one reference corner and writes build/lib/CORNER/CELL.lib |
| `gorse parse FILE`, `gorse write FILE OUT` | reads a Liberty file, and writes it again |

## Dependencies

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reads every written Liberty file, which must give no warning |
| Yosys | maps a small design onto the written libraries |
| tclsh 8.6 with tcllib 2.0 | the toolkit, its command line (`cmdline`) and its tests (`tcltest`) |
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
| lib/char/ | function parsing, arc enumeration, deck filling, ngspice runner, result cache, characteriser |
| decks/ | SPICE deck templates |
| config/ | cell list, corners, grids, solver settings, seeds |
| sta/ | Tcl for OpenSTA |
| signoff/ | gorse.toml, the locked gorse.limits.toml, pending |
| tests/ | tcltest suites; tests/cases/ (inputs the project writes), tests/faults/ (planted bugs) |
| liberty/ | committed Liberty samples, compared with each fresh build by signoff |
| doc/ | method.rst (the method and its measured costs), design_review.rst |
