# crossrun-power: make lib CELLS="DFFHQNx1 DFFLQNx1" CORNERS=tt, make test
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDEXPANSION:

BUILD     ?= build/cmake
CROSSRUN  := $(BUILD)/crossrun
CELLS     ?= DFFHQNx1 DFFLQNx1
CORNERS   ?= tt
GROUPS    := clk_q_rise clk_q_fall hidden_clock hidden_data leakage
SUBMIT    ?=
JOBS      ?= $(shell nproc)

# the fixed CI sample, rewritten on every landing
SAMPLE_CELL   := DFFHQNx1
SAMPLE_CORNER := tt

.PHONY: all build tables lib fresh merge pending-check own-checks reports unit-test signoff test bench clean

all: lib

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo > /dev/null
	cmake --build $(BUILD) -j $(JOBS)

# simulation jobs: one cell, one corner, one arc group each
define table_rule
$(1)/$(2)/$(3)/$(4).json: $$(CROSSRUN) cells/$(3).lib decks/sequential.sp
	$$(SUBMIT) $$(CROSSRUN) simulate --corner $(2) --cell $(3) --group $(4) --out $$@ \
	  --run-dir build/run/$(2)/$(3)/$(4)
endef
$(foreach corner,tt ss ff,$(foreach cell,$(sort $(CELLS) $(SAMPLE_CELL)),$(foreach group,$(GROUPS),\
  $(eval $(call table_rule,build/tables,$(corner),$(cell),$(group))))))

table_files = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(foreach group,$(GROUPS),build/tables/$(corner)/$(cell)/$(group).json)))
sample_tables = $(foreach group,$(GROUPS),build/tables/$(SAMPLE_CORNER)/$(SAMPLE_CELL)/$(group).json)

tables: build
	$(MAKE) --no-print-directory -j $(JOBS) $(table_files)

# cell jobs: the only writers of Liberty
lib: tables
	@for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(CROSSRUN) write --corner $$corner --cell $$cell --tables build/tables/$$corner/$$cell \
	    --out liberty/asap7/$$corner/$$cell.lib --excluded liberty/asap7/$$corner/$$cell.excluded || exit 1; \
	done; done

fresh: build
	rm -f $(sample_tables)
	$(MAKE) --no-print-directory -j $(JOBS) $(sample_tables)
	$(CROSSRUN) write --corner $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables build/tables/$(SAMPLE_CORNER)/$(SAMPLE_CELL) \
	  --out build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).lib --excluded build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).excluded
	$(CROSSRUN) summary $(sample_tables)

# with FRESH=yes (the test run) a freshly written cell stands in for its committed file
FRESH ?=
fresh_files = $(if $(filter yes,$(FRESH)),$(wildcard build/fresh/$(1)/*.$(2)))
pick = $(filter-out $(addprefix liberty/asap7/$(1)/,$(notdir $(call fresh_files,$(1),$(2)))),\
         $(wildcard liberty/asap7/$(1)/*.$(2))) $(call fresh_files,$(1),$(2))

merge: build
	$(foreach corner,$(CORNERS),\
	  $(CROSSRUN) merge --corner $(corner) --out build/lib/asap7_$(corner).lib $(call pick,$(corner),lib) &&) true

pending-check: build
	mkdir -p build/excluded
	$(foreach corner,$(CORNERS),cat /dev/null $(call pick,$(corner),excluded) > build/excluded/$(corner).tsv &&) true
	$(CROSSRUN) pending-check --pending signoff/pending $(foreach corner,$(CORNERS),build/excluded/$(corner).tsv)

# accuracy gates of the project: off-grid power playback and the kit median of power
SEED   ?= 1
POINTS ?= 1
REPORTS ?= build/reports
lib_cells = $(basename $(notdir $(call pick,$(1),lib)))

own-checks: build
	mkdir -p $(REPORTS)
	$(foreach corner,$(CORNERS),$(foreach cell,$(call lib_cells,$(corner)),\
	  $(CROSSRUN) playback --corner $(corner) --cell $(cell) --lib build/lib/asap7_$(corner).lib \
	    --points $(POINTS) --seed $(SEED) --report $(REPORTS)/playback_$(corner)_$(cell).txt &&) \
	  $(CROSSRUN) kit-median --corner $(corner) --lib build/lib/asap7_$(corner).lib --report $(REPORTS)/kit_power_$(corner).txt &&) true

# the committed reports: two points a condition when a library is written
reports: merge
	$(MAKE) --no-print-directory own-checks POINTS=2 REPORTS=reports

unit-test: build
	cd $(BUILD) && ctest -j $(JOBS) --output-on-failure

signoff:
	signoff run signoff/asap7.toml

# every stage of CI, each with its time
test:
	@set -o pipefail; \
	stage() { local name=$$1; shift; local start=$$(date +%s); echo "== stage $$name"; "$$@" || { echo "== stage $$name FAILED"; exit 1; }; \
	  echo "== stage $$name took $$(( $$(date +%s) - start )) s"; }; \
	stage build $(MAKE) --no-print-directory build; \
	stage unit-tests $(MAKE) --no-print-directory unit-test; \
	stage fixed-sample $(MAKE) --no-print-directory fresh; \
	stage merge $(MAKE) --no-print-directory merge CORNERS=tt FRESH=yes; \
	stage pending-check $(MAKE) --no-print-directory pending-check CORNERS=tt FRESH=yes; \
	stage own-checks $(MAKE) --no-print-directory own-checks CORNERS=tt FRESH=yes; \
	stage signoff $(MAKE) --no-print-directory signoff; \
	echo "== signoff/pending"; cat signoff/pending

bench: build
	rm -rf build/bench
	for group in $(GROUPS); do \
	  $(CROSSRUN) simulate --corner tt --cell DFFHQNx1 --group $$group --out build/bench/$$group.json --run-dir build/bench/run/$$group || exit 1; \
	done
	$(CROSSRUN) summary build/bench/*.json

clean:
	rm -rf build
