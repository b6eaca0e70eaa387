TCLSH ?= tclsh
GORSE := $(TCLSH) bin/gorse
LIBRARY := sky130_fd_sc_hd
BUILD := build
CELLS := $(shell echo 'source config/cells.tcl; puts $$cells' | $(TCLSH))
NAMES := $(addprefix $(LIBRARY)__,$(CELLS))

REFERENCES := $(shell echo 'source config/corners.tcl; foreach c $$built_corners {if {[dict get $$corners $$c source] eq "reference"} {lappend s $$c}}; puts [join $$s]' | $(TCLSH))

NETLISTS := $(foreach name,$(NAMES),$(BUILD)/netlists/$(name).spice)
LIBS := $(foreach corner,$(REFERENCES),$(foreach name,$(NAMES),$(BUILD)/lib/$(corner)/$(name).lib))
MERGED := $(foreach corner,$(REFERENCES),$(BUILD)/lib/gorse_$(corner).lib)
CHAR_SOURCES := $(wildcard lib/char/*.tcl lib/liberty/*.tcl) decks/arc.sp decks/capacitance.sp decks/drive.sp \
  config/cells.tcl config/corners.tcl config/grids.tcl

MAKEFLAGS += -j$(shell nproc)

.PHONY: all deps netlists header axes reference merge gmin lib map fits regimes constants scale proof proof-full ci test signoff report samples pending clean
.DELETE_ON_ERROR:

all: signoff

# tools come with the machine; Tcl and tcllib are installed from Debian when missing
deps:
	@for tool in ngspice sta yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed" >&2; exit 1; }; \
	done
	@echo 'package require cmdline; package require tcltest' | $(TCLSH) >/dev/null 2>&1 || \
	  { apt-get update -qq && apt-get install -y -qq tcl tcllib; }
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

netlists: $(NETLISTS)

$(BUILD)/netlists/%.spice: config/cells.tcl | deps
	$(GORSE) netlists -cells $(patsubst $(LIBRARY)__%,%,$*) -build $(BUILD)

header: $(BUILD)/header.tcl

$(BUILD)/header.tcl: config/cells.tcl lib/liberty/liberty.tcl lib/liberty/header.tcl | deps
	$(GORSE) header -cells "$(CELLS)" -build $(BUILD)

# the grid search of every cell at every reference corner, which renews the committed config/axes/;
# not part of make ci, which reads them. A derived grid needs the probes of every cell first
JOBS := $(shell nproc)
axes: $(NETLISTS) $(BUILD)/header.tcl
	for corner in $(REFERENCES); do for cell in $(CELLS); do echo "$$cell $$corner"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c '$(GORSE) axes -probe -cell $$0 -corner $$1 -build $(BUILD)'
	for cell in $(CELLS); do for corner in $(REFERENCES); do echo "$$cell $$corner"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c '$(GORSE) axes -cell $$0 -corner $$1 -build $(BUILD)'
	for corner in $(REFERENCES); do \
	  $(GORSE) axes -collect -corner $$corner -cells "$(CELLS)" -build $(BUILD) || exit 1; \
	done

reference: $(LIBS)

# a left-out cell has a .left file in place of its .lib, so only the written ones are merged
define reference_corner
$(BUILD)/lib/$(1)/%.lib: $(BUILD)/netlists/%.spice $(BUILD)/header.tcl $(CHAR_SOURCES) config/axes/$(1).tcl
	$(GORSE) characterise -cell $$(patsubst $(LIBRARY)__%,%,$$*) -corner $(1) -build $(BUILD)

$(BUILD)/lib/gorse_$(1).lib: $(filter $(BUILD)/lib/$(1)/%,$(LIBS)) lib/liberty/edit.tcl
	$(GORSE) merge $$@ $$$$(for path in $(filter $(BUILD)/lib/$(1)/%,$(LIBS)); do [ -f $$$$path ] && echo $$$$path; done)
endef
$(foreach corner,$(REFERENCES),$(eval $(call reference_corner,$(corner))))

merge: $(MERGED)

# one arc point and every leakage state of each cell again at a tenth of the decks' gmin
gmin: $(BUILD)/gmin.done

$(BUILD)/gmin.done: $(LIBS)
	$(GORSE) gmin -corners "$(REFERENCES)" -cells "$(CELLS)" -report $(REPORTS)/gmin.md -run "$(RUN)" -build $(BUILD)
	touch $@

# scaled corners: a candidate from the reference, the fits and one anchor session, then its proof,
# which writes build/lib/CORNER/CELL.lib for a cell that passes and a .left file for one that misses
SCALED := $(shell echo 'source config/corners.tcl; foreach c $$built_corners {if {[dict get $$corners $$c source] ne "reference"} {lappend s $$c}}; puts [join $$s]' | $(TCLSH))
source_of = $(shell echo 'source config/corners.tcl; puts [dict get [dict merge $$corners $$selection_corners] $(1) source]' | $(TCLSH))
SELECTION := $(shell echo 'source config/corners.tcl; puts [dict keys $$selection_corners]' | $(TCLSH))
SCALE_SOURCES := $(wildcard lib/scale/*.tcl lib/proof/*.tcl lib/model/*.tcl) config/seeds.tcl config/stage.tcl \
  decks/anchor.sp decks/surface.sp decks/stage_model.sp
CANDIDATES := $(foreach corner,$(SCALED),$(foreach name,$(NAMES),$(BUILD)/scaled/$(corner)/$(name).lib))
SELECTED := $(foreach corner,$(SELECTION),$(foreach name,$(NAMES),$(BUILD)/scaled/$(corner)/$(name).lib))
# CI scales the fixed sample of config/ci.tcl at the scaled corners; with HOLD=1 every other cell there is
# held by its last full proof and its committed sample (gorse hold)
SAMPLE := $(shell echo 'source config/ci.tcl; puts $$ci_sample' | $(TCLSH))
HOLD ?=
PROVED := $(addprefix $(LIBRARY)__,$(if $(HOLD),$(filter $(SAMPLE),$(CELLS)),$(CELLS)))
HELD := $(addprefix $(LIBRARY)__,$(if $(HOLD),$(filter-out $(SAMPLE),$(CELLS))))
PROOFS := $(foreach corner,$(SCALED),$(foreach name,$(PROVED),$(BUILD)/proof/$(corner)/$(name).csv))
HOLDS := $(foreach corner,$(SCALED),$(foreach name,$(HELD),$(BUILD)/held/$(corner)/$(name).tcl))
SCALED_LIBS := $(foreach corner,$(SCALED),$(foreach name,$(NAMES),$(BUILD)/lib/$(corner)/$(name).lib))
SCALED_MERGED := $(foreach corner,$(SCALED),$(BUILD)/lib/gorse_$(corner).lib)

# a later target of one reference waits for the earlier one of the same cell, and takes the reference's part
# (its surfaces, the fits and the model on the reference axes) from the run cache instead of running it again
# beside it
earlier_of = $(shell echo 'source config/corners.tcl; set from [dict get [dict merge $$corners $$selection_corners] $(1) source]; foreach c $$built_corners {if {$$c eq "$(1)"} break; if {[dict get $$corners $$c source] eq $$from} {set found $$c}}; if {[info exists found]} {puts $$found}' | $(TCLSH))

define scaled_corner
$(BUILD)/scaled/$(1)/%.lib: $(BUILD)/lib/$(2)/%.lib $(BUILD)/fits/done $(BUILD)/regimes.tcl $(SCALE_SOURCES) $(CHAR_SOURCES) \
  | $(if $(3),$(BUILD)/scaled/$(3)/%.lib)
	$(GORSE) scale -cell $$(patsubst $(LIBRARY)__%,%,$$*) -from $(2) -to $(1) -build $(BUILD)

$(BUILD)/proof/$(1)/%.csv: $(BUILD)/scaled/$(1)/%.lib $(wildcard config/proof_points/$(1)/*.tcl)
	$(GORSE) prove -cell $$(patsubst $(LIBRARY)__%,%,$$*) -corner $(1) -build $(BUILD)

$(BUILD)/held/$(1)/%.tcl: $(BUILD)/lib/$(2)/%.lib $(BUILD)/netlists/%.spice $(wildcard config/proof_points/$(1)/*.tcl) \
  $(wildcard liberty/$(1)/*.lib) $(SCALE_SOURCES)
	$(GORSE) hold -cell $$(patsubst $(LIBRARY)__%,%,$$*) -corner $(1) -build $(BUILD)

# a corner whose library lacks an inverter or a two-input NAND is left out whole: the cells that passed
# their proof are set aside with it, and build/lib/CORNER.left says why
$(BUILD)/lib/gorse_$(1).lib: $(filter $(BUILD)/proof/$(1)/%,$(PROOFS)) $(filter $(BUILD)/held/$(1)/%,$(HOLDS)) lib/liberty/edit.tcl
	@rm -f $$@ $(BUILD)/lib/$(1).left
	@if [ -f $(BUILD)/lib/$(1)/$(LIBRARY)__inv_1.lib ] && [ -f $(BUILD)/lib/$(1)/$(LIBRARY)__nand2_1.lib ]; then \
	  $(GORSE) merge $$@ $$$$(ls $(BUILD)/lib/$(1)/*.lib); \
	else \
	  for path in $(BUILD)/lib/$(1)/*.lib; do \
	    [ ! -f $$$$path ] || { echo "passed its proof, left out with its corner" > $$$${path%.lib}.left; rm $$$$path; }; \
	  done; \
	  echo "its library lacks inv_1 or nand2_1, which miss their proof" > $(BUILD)/lib/$(1).left; \
	  echo "$(1) is left out whole: its library lacks inv_1 or nand2_1"; \
	fi
endef
$(foreach corner,$(SCALED),$(eval $(call scaled_corner,$(corner),$(call source_of,$(corner)),$(call earlier_of,$(corner)))))

define selection_corner
$(BUILD)/scaled/$(1)/%.lib: $(BUILD)/lib/$(2)/%.lib $(BUILD)/fits/done $(BUILD)/regimes.tcl $(SCALE_SOURCES) $(CHAR_SOURCES) \
  | $(if $(3),$(BUILD)/scaled/$(3)/%.lib)
	$(GORSE) scale -cell $$(patsubst $(LIBRARY)__%,%,$$*) -from $(2) -to $(1) -build $(BUILD)
endef
$(foreach corner,$(SELECTION),$(eval $(call selection_corner,$(corner),$(call source_of,$(corner)),$(call earlier_of,$(corner)))))

scale: $(CANDIDATES)

# CHECK names a seed whose draw (gorse prove -seed N) is reported apart
CHECK ?=
proof: $(PROOFS) $(HOLDS)
	$(GORSE) report proof -build $(BUILD) -corners "$(SCALED)" -out $(BUILD)/report/scale_proof_ci.md -plot $(BUILD)/report \
	  -run "$(RUN)" -check "$(CHECK)" -held "$(patsubst $(LIBRARY)__%,%,$(HELD))"

# every grid point and midpoint of every scaled table, not part of make ci. At a selection corner it scores
# every candidate form of the stage model (reports/stage_selection.md); at a written corner it renews the
# committed config/proof_points/, the stamp, verdict and worst points that make proof and make lib check
proof-full: $(CANDIDATES) $(SELECTED)
	for corner in $(SELECTION) $(SCALED); do for cell in $(CELLS); do echo "$$cell $$corner"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c '$(GORSE) prove -full -cell $$0 -corner $$1 -build $(BUILD)'
	$(GORSE) select -corners "$(SELECTION)" -cells "$(CELLS)" -out $(REPORTS)/stage_selection.md -run "$(RUN)" -build $(BUILD)
	$(GORSE) report proof -full -build $(BUILD) -corners "$(SCALED)" -out $(REPORTS)/scale_proof.md -plot $(BUILD)/report \
	  -run "$(RUN)"


lib: $(LIBS) $(MERGED) $(SCALED_MERGED)
	$(GORSE) stamps -corners "$(SCALED)" -cells "$(CELLS)" -build $(BUILD)
	for corner in $(REFERENCES); do \
	  $(TCLSH) sta/check_libs.tcl -merged $(BUILD)/lib/gorse_$$corner.lib $(foreach name,$(NAMES),$(BUILD)/lib/$$corner/$(name).lib) || exit 1; \
	done
	for corner in $(SCALED); do \
	  if [ -f $(BUILD)/lib/$$corner.left ]; then option="-whole $(BUILD)/lib/$$corner.left"; \
	  else option="-merged $(BUILD)/lib/gorse_$$corner.lib"; fi; \
	  $(TCLSH) sta/check_libs.tcl $$option $(foreach name,$(NAMES),$(BUILD)/lib/$$corner/$(name).lib) || exit 1; \
	done
	$(TCLSH) sta/check_corners.tcl $(BUILD) $(REFERENCES) $(SCALED)
	for corner in $(REFERENCES); do \
	  $(GORSE) states -corner $$corner -cells "$(CELLS)" -build $(BUILD) || exit 1; \
	done

# ABC derives no library from a Liberty of two cells, so a corner whose written library holds only inv_1
# and nand2_1 cannot be mapped; that failure passes only while signoff/pending lists the corner
map: $(MERGED) $(SCALED_MERGED)
	mkdir -p $(BUILD)/map
	for corner in $(REFERENCES) $(SCALED); do \
	  [ -f $(BUILD)/lib/gorse_$$corner.lib ] || continue; \
	  listed=$$(grep -c "^plan:mapping:yosys:$$corner " signoff/pending); \
	  if $(TCLSH) synth/map.tcl -out $(BUILD)/map/$$corner $(BUILD)/lib/gorse_$$corner.lib > $(BUILD)/map/$$corner.txt 2>&1; then \
	    cat $(BUILD)/map/$$corner.txt; \
	    [ $$listed -eq 0 ] || { echo "map: $$corner maps, so its row plan:mapping:yosys:$$corner must go" >&2; exit 1; }; \
	  else \
	    cat $(BUILD)/map/$$corner.txt; \
	    grep -q "ABC script did not complete successfully" $(BUILD)/map/$$corner.txt && [ $$listed -eq 1 ] || exit 1; \
	    echo "map: $$corner fails in ABC and is listed as plan:mapping:yosys:$$corner"; \
	  fi; \
	done

# device fits, the corner classes and the recomputed constants; their reports go to build/report/,
# and REPORTS=reports renews the committed ones
REPORTS ?= $(BUILD)/report
# the runs' init and key (lib/char/cache.tcl, run.tcl) move every figure of the fits
DEVICE_SOURCES := $(wildcard lib/device/*.tcl) decks/device_iv.sp decks/playback.sp config/devices.tcl config/corners.tcl \
  lib/char/cache.tcl lib/char/run.tcl
MODEL_SOURCES := $(wildcard lib/model/*.tcl)

fits: $(BUILD)/fits/done

$(BUILD)/fits/done: $(DEVICE_SOURCES) | deps
	$(GORSE) fit -build $(BUILD) -report $(REPORTS)/device_fit.md -plots $(BUILD)/report -run "$(RUN)"
	touch $@

regimes: $(BUILD)/regimes.tcl

$(BUILD)/regimes.tcl: $(BUILD)/fits/done $(MODEL_SOURCES) config/corners.tcl
	$(GORSE) classify -build $(BUILD) -report $(REPORTS)/regimes.md -run "$(RUN)"

constants: $(BUILD)/constants.done

$(BUILD)/constants.done: $(BUILD)/fits/done $(MODEL_SOURCES) decks/discharge.sp decks/subthreshold.sp
	$(GORSE) constants -build $(BUILD) -report $(REPORTS)/constants.md -run "$(RUN)"
	touch $@

# CI scales its sample at the scaled corners and holds the other cells there
ci:
	$(MAKE) HOLD=1 lib map gmin fits regimes constants proof

test:
	$(TCLSH) tests/all.tcl

signoff: lib
	signoff run signoff/gorse.toml; status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the kit comparison, from what signoff last wrote; it starts no characterisation
REPORT ?= $(BUILD)/report/kit.md
RUN ?=
report:
	$(GORSE) report kit -out $(REPORT) -plot $(BUILD)/report -run "$(RUN)"

# a corner left out whole has no samples
samples: lib
	for corner in $(REFERENCES) $(SCALED); do \
	  rm -rf liberty/$$corner; \
	  if ls $(BUILD)/lib/$$corner/*.lib >/dev/null 2>&1; then \
	    mkdir -p liberty/$$corner && cp $(BUILD)/lib/$$corner/*.lib liberty/$$corner/ || exit 1; \
	  fi; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
