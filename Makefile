TCLSH ?= tclsh
GORSE := $(TCLSH) bin/gorse
LIBRARY := sky130_fd_sc_hd
CORNER := tt_025C_1v80
BUILD := build
CELLS := $(shell echo 'source config/cells.tcl; puts $$cells' | $(TCLSH))
NAMES := $(addprefix $(LIBRARY)__,$(CELLS))

NETLISTS := $(foreach name,$(NAMES),$(BUILD)/netlists/$(name).spice)
LIBS := $(foreach name,$(NAMES),$(BUILD)/lib/$(CORNER)/$(name).lib)
MERGED := $(BUILD)/lib/gorse_$(CORNER).lib
CHAR_SOURCES := $(wildcard lib/char/*.tcl lib/liberty/*.tcl) decks/arc.sp decks/capacitance.sp decks/leakage.sp \
  config/cells.tcl config/corners.tcl config/grids.tcl

MAKEFLAGS += -j$(shell nproc)

.PHONY: all deps netlists header reference merge lib map fits regimes constants ci test signoff report samples pending clean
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

reference: $(LIBS)

$(BUILD)/lib/$(CORNER)/%.lib: $(BUILD)/netlists/%.spice $(BUILD)/header.tcl $(CHAR_SOURCES)
	$(GORSE) characterise -cell $(patsubst $(LIBRARY)__%,%,$*) -corner $(CORNER) -build $(BUILD)

merge: $(MERGED)

# a left-out cell has a .left file in place of its .lib, so only the written ones are merged
$(MERGED): $(LIBS) lib/liberty/edit.tcl
	$(GORSE) merge $@ $$(for path in $(LIBS); do [ -f $$path ] && echo $$path; done)

lib: $(LIBS) $(MERGED)
	$(TCLSH) sta/check_libs.tcl -merged $(MERGED) $(LIBS)

map: $(MERGED)
	$(TCLSH) synth/map.tcl -out $(BUILD)/map $(MERGED)

# device fits, the corner classes and the recomputed constants; their reports go to build/report/,
# and REPORTS=reports renews the committed ones
REPORTS ?= $(BUILD)/report
DEVICE_SOURCES := $(wildcard lib/device/*.tcl) decks/device_iv.sp decks/playback.sp config/devices.tcl config/corners.tcl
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

ci: lib map fits regimes constants

test:
	$(TCLSH) tests/all.tcl

signoff: lib
	signoff run signoff/gorse.toml; status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the kit comparison, from what signoff last wrote; it starts no characterisation
REPORT ?= $(BUILD)/report/kit.md
RUN ?=
report:
	$(GORSE) report kit -out $(REPORT) -plot $(BUILD)/report -run "$(RUN)"

samples: lib
	mkdir -p liberty/$(CORNER)
	rm -f liberty/$(CORNER)/*.lib
	cp $(BUILD)/lib/$(CORNER)/*.lib liberty/$(CORNER)/

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
