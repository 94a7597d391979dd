# crossrun-power: make deps main, make deps test
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDEXPANSION:

BUILD     ?= build/cmake
CROSSRUN  := $(BUILD)/crossrun
CELLS     ?= DFFHQNx1 DFFLQNx1 DHLx1 SDFHx1 DFFASRHQNx1 ICGx2
CORNERS   ?= tt ss ff
GROUPS    := clk_q_rise clk_q_fall hidden_clock hidden_data leakage
RUN       ?= runs/asap7_tt.toml
FLOORS    := reltol method step hold
SUBMIT    ?=
JOBS      ?= $(shell nproc)

# the fixed CI sample, rewritten on every landing
SAMPLE_CELL   := DFFHQNx1
SAMPLE_CORNER := tt

.PHONY: FORCE all deps build tables constraints register register-paths compare-tables table-jobs devices device-jobs sc-report lib report subgrid fresh merge pending-check own-checks reports unit-test signoff test bench clean

all: lib

# Debian packages of the build; libngspice, OpenSTA, Yosys and signoff come with the machine
PACKAGES := cmake g++ make ccache libgtest-dev libeigen3-dev libtomlplusplus-dev zlib1g-dev libssl-dev nlohmann-json3-dev
deps:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $(PACKAGES) > /dev/null

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j $(JOBS)

# Simulation jobs: one configuration of the run file, one cell and one arc group each, named
# build/tables/CONFIG/CELL/GROUP.json. They write tables only. A configuration named after a corner
# is that corner's reference, and CONFIG.reltol, CONFIG.method and CONFIG.step are its floors.
job_words = $(subst /, ,$(1))
build/tables/%.json: $(CROSSRUN) $(RUN) decks/sequential.sp cells/$$(word 2,$$(call job_words,$$*)).lib cells/added_slews.tsv
	$(SUBMIT) $(CROSSRUN) simulate --run $(RUN) --config $(word 1,$(call job_words,$*)) \
	  --cell $(word 2,$(call job_words,$*)) --group $(word 3,$(call job_words,$*)) --out $@ --run-dir build/run/$*

# the same jobs on a fixed sub-grid, for CI's floors and deltas
SUBGRID_SLEWS := 5,40,320
SUBGRID_LOADS := 0.72,46.08
build/subgrid/%.json: $(CROSSRUN) $(RUN) decks/sequential.sp cells/$$(word 2,$$(call job_words,$$*)).lib
	$(SUBMIT) $(CROSSRUN) simulate --run $(RUN) --config $(word 1,$(call job_words,$*)) \
	  --cell $(word 2,$(call job_words,$*)) --group $(word 3,$(call job_words,$*)) --out $@ --run-dir build/run/subgrid/$* \
	  --slews $(SUBGRID_SLEWS) --loads $(SUBGRID_LOADS)

jobs = $(foreach config,$(1),$(foreach cell,$(2),$(foreach group,$(GROUPS),$(3)/$(config)/$(cell)/$(group).json)))

# Constraint batches: one configuration, one cell and one constraint group each, kept in the
# repository under constraints/asap7 so that a later session goes on from them. They depend on the
# program only for its order, so a rebuilt program does not run them again; remove a batch to run it
# again. A floor rerun (CONFIG.reltol, .method, .step) runs on the sub-grid and starts each search
# from the reference's last bracket; the leakage hold does not enter a constraint run.
# the jobs of the groups that the cell's skeleton declares, each group's functional states in a job of
# their own (GROUP-functional), as the program lists them once it is built
cell_groups = $(or $(shell $(CROSSRUN) constraint-jobs --cell $(1)),$(error $(CROSSRUN) lists no constraint jobs of $(1)))
CONSTRAINT_CELLS  ?= DFFHQNx1 DFFLQNx1 DHLx1 SDFHx1 DFFASRHQNx1 ICGx2
CONSTRAINT_FLOORS := reltol method step
BATCHES := constraints/asap7
constraint_jobs = $(foreach config,$(1),$(foreach cell,$(2),$(foreach group,$(call cell_groups,$(cell)),$(3)/$(config)/$(cell)/$(group).json)))
constraint_floor_configs = $(foreach corner,$(1),$(addprefix $(corner).,$(CONSTRAINT_FLOORS)))
# the reference batch of a floor rerun's job path (CONFIG/CELL/GROUP), none for a reference
floor_reference = $(if $(findstring .,$(word 1,$(call job_words,$(2)))),$(1)/$(firstword $(subst ., ,$(word 1,$(call job_words,$(2)))))/$(word 2,$(call job_words,$(2)))/$(word 3,$(call job_words,$(2))).json)
constraint_command = $(SUBMIT) $(CROSSRUN) simulate --run $(2) --config $(word 1,$(call job_words,$(1))) \
	  --cell $(word 2,$(call job_words,$(1))) --group $(word 3,$(call job_words,$(1))) --out $(3) --run-dir build/run/$(4)/$(1)

$(BATCHES)/%.json: $$(call floor_reference,$(BATCHES),$$*) | $(CROSSRUN)
	$(call constraint_command,$*,$(RUN),$@,constraints) $(if $(call floor_reference,$(BATCHES),$*),--slews $(SUBGRID_SLEWS) --start $<)

# CI's sample on the sub-grid: the reference from the kept batch's brackets, so that it measures the
# kept entries again, and its floors each from the sub-grid reference's brackets
subgrid_start = $(or $(call floor_reference,build/subgrid-constraints,$(1)),$(BATCHES)/$(1).json)
build/subgrid-constraints/%.json: $$(call subgrid_start,$$*) $(CROSSRUN) $(RUN) decks/sequential.sp
	$(call constraint_command,$*,$(CI_RUN),$@,subgrid-constraints) --slews $(SUBGRID_SLEWS) --start $<

constraints: build
	$(MAKE) --no-print-directory -j $(JOBS) $(call constraint_jobs,$(CORNERS),$(CONSTRAINT_CELLS),$(BATCHES))
	$(MAKE) --no-print-directory -j $(JOBS) $(call constraint_jobs,$(call constraint_floor_configs,$(CORNERS)),$(CONSTRAINT_CELLS),$(BATCHES))
floor_configs = $(foreach corner,$(CORNERS),$(addprefix $(corner).,$(FLOORS)))
sample_tables = $(call jobs,$(SAMPLE_CORNER),$(SAMPLE_CELL),build/tables)
# the sample's constraint tables are the batches kept in the repository, with the gate's misses of
# their writing; CI reruns them on the sub-grid
sample_write_options = --constraints $(BATCHES)/$(SAMPLE_CORNER)/$(SAMPLE_CELL) \
  $(if $(wildcard constraints/gate/$(SAMPLE_CORNER)-$(SAMPLE_CELL).tsv),--gate-misses constraints/gate/$(SAMPLE_CORNER)-$(SAMPLE_CELL).tsv)

# the references first, so that the jobs of CONFIG.hold other than leakage find their runs cached
tables: build
	$(MAKE) --no-print-directory -j $(JOBS) $(call jobs,$(CORNERS),$(CELLS),build/tables)
	$(MAKE) --no-print-directory -j $(JOBS) $(call jobs,$(floor_configs),$(CELLS),build/tables)

# every configuration of the run file: its candidates, their one-change steps and the corners' floors
CONFIGS ?=
compare-tables: build
	$(MAKE) --no-print-directory -j $(JOBS) table-jobs CONFIGS="$$($(CROSSRUN) configs --run $(RUN))"
table-jobs: $(call jobs,$(CONFIGS),$(CELLS),build/tables)

# nth-power fits of each cell's output-stage devices, one configuration and cell a job
build/devices/%.json: $(CROSSRUN) $(RUN) decks/device.sp cells/$$(notdir $$*).lib
	$(SUBMIT) $(CROSSRUN) devices --run $(RUN) --config $(patsubst %/,%,$(dir $*)) --cell $(notdir $*) --out $@ \
	  --report build/devices/$*.txt --run-dir build/run/devices/$* > /dev/null
device_files = $(foreach config,$(1),$(foreach cell,$(CELLS),build/devices/$(config)/$(cell).json))
devices: build
	$(MAKE) --no-print-directory -j $(JOBS) device-jobs CONFIGS="$$($(CROSSRUN) configs --run $(RUN))"
	cat $(foreach config,$(shell $(CROSSRUN) configs --run $(RUN) 2> /dev/null),$(foreach cell,$(CELLS),build/devices/$(config)/$(cell).txt)) \
	  > reports/asap7_devices.txt
device-jobs: $(call device_files,$(CONFIGS))

# the short-circuit share of every output arc of the written corners
comma_list = $(subst $(space),$(comma),$(strip $(1)))
sc-report: tables
	$(MAKE) --no-print-directory -j $(JOBS) $(call device_files,$(CORNERS))
	$(CROSSRUN) sc-report --tables build/tables --devices build/devices --cells $(call comma_list,$(CELLS)) \
	  --configs $(call comma_list,$(CORNERS)) --out reports/asap7_sc_share.txt --target sc-report > /dev/null

# cell jobs: the only writers of Liberty, each after its reference and floor jobs
# A cell with constraint arcs is written, its constraint tables are gated at two drawn points each
# (inside the grid and in its last interval), and it is written again with every table that missed
# left out and listed with its measured error. The misses are kept in constraints/gate, so that a
# fresh writing of the cell leaves out the same tables. Tables that signoff showed wrong are kept in
# constraints/signoff/CORNER-CELL.tsv, with signoff's reading, and are left out too until they pass,
# as are power tables that the playback at two points found past its bound, kept in
# liberty/asap7/CORNER/CELL.playback-misses.
lib: tables constraints
	@mkdir -p build/floors build/gate constraints/gate
	@for corner in $(CORNERS); do for cell in $(CELLS); do \
	  write="$(CROSSRUN) write --corner $$corner --cell $$cell --tables build/tables/$$corner/$$cell \
	    --constraints $(BATCHES)/$$corner/$$cell --out liberty/asap7/$$corner/$$cell.lib --excluded liberty/asap7/$$corner/$$cell.excluded"; \
	  if [ -f constraints/signoff/$$corner-$$cell.tsv ]; then write="$$write --signoff-misses constraints/signoff/$$corner-$$cell.tsv"; fi; \
	  if [ -f liberty/asap7/$$corner/$$cell.playback-misses ]; then write="$$write --playback-misses liberty/asap7/$$corner/$$cell.playback-misses"; fi; \
	  $$write || exit 1; \
	  if echo " $(CONSTRAINT_CELLS) " | grep -q " $$cell "; then \
	    $(CROSSRUN) constraint-gate --corner $$corner --cell $$cell --lib liberty/asap7/$$corner/$$cell.lib \
	      --excluded liberty/asap7/$$corner/$$cell.excluded --constraints $(BATCHES)/$$corner/$$cell \
	      --points 2 --seed $(SEED) --report build/gate/$$corner-$$cell.txt \
	      --misses constraints/gate/$$corner-$$cell.tsv > /dev/null; \
	    test -f constraints/gate/$$corner-$$cell.tsv || exit 1; \
	    $$write --gate-misses constraints/gate/$$corner-$$cell.tsv || exit 1; \
	    $(CROSSRUN) constraint-floors --run $(RUN) --config $$corner --cell $$cell --tables $(BATCHES) --slews $(SUBGRID_SLEWS) \
	      --report build/floors/$$corner-$$cell-constraints.txt --sensitive liberty/asap7/$$corner/$$cell.constraint.sensitive > /dev/null || exit 1; \
	  fi; \
	  $(CROSSRUN) floors --run $(RUN) --config $$corner --cell $$cell --tables build/tables \
	    --report build/floors/$$corner-$$cell.txt --sensitive liberty/asap7/$$corner/$$cell.sensitive > /dev/null || exit 1; \
	done; done

# the delta report of the run file over the cells
comma := ,
empty :=
space := $(empty) $(empty)
report: compare-tables
	$(CROSSRUN) report --run $(RUN) --cells $(subst $(space),$(comma),$(strip $(CELLS))) --tables build/tables \
	  --out reports/$(basename $(notdir $(RUN)))_deltas.txt > /dev/null

# The main job. SCOPE=sample, the default, takes minutes and writes only under build/first.
# SCOPE=library writes the committed Liberty and reports and takes hours even on eight cores.
SCOPE ?= sample
.PHONY: main main-sample main-library program
main: main-$(SCOPE)
main-library: lib reports report

# the sample at its corner with the floors and the candidate of FIRST_RUN; its constraint tables are
# the kept batches with the kept gate misses, as in CI's fixed sample
FIRST_RUN := runs/asap7_first.toml
FIRST     := build/first
first_configs = $(shell $(CROSSRUN) configs --run $(FIRST_RUN))
first_tables = $(call jobs,$(first_configs),$(SAMPLE_CELL),build/tables)
first_lib = $(FIRST)/$(SAMPLE_CORNER)/$(SAMPLE_CELL)
first_signoff_misses = $(wildcard constraints/signoff/$(SAMPLE_CORNER)-$(SAMPLE_CELL).tsv)

# the program alone, without the unit tests
program:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j $(JOBS) --target crossrun
main-sample: program
	test -n "$(first_configs)"
	$(MAKE) --no-print-directory -j $(JOBS) RUN=$(FIRST_RUN) $(sample_tables)
	$(MAKE) --no-print-directory -j $(JOBS) RUN=$(FIRST_RUN) $(first_tables)
	$(CROSSRUN) write --corner $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables build/tables/$(SAMPLE_CORNER)/$(SAMPLE_CELL) \
	  $(sample_write_options) $(if $(first_signoff_misses),--signoff-misses $(first_signoff_misses)) \
	  --out $(first_lib).lib --excluded $(first_lib).excluded
	$(CROSSRUN) floors --run $(FIRST_RUN) --config $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables build/tables \
	  --report $(FIRST)/floors.txt --sensitive $(first_lib).sensitive > /dev/null
	$(CROSSRUN) constraint-floors --run $(FIRST_RUN) --config $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables $(BATCHES) \
	  --slews $(SUBGRID_SLEWS) --report $(FIRST)/constraint_floors.txt --sensitive $(first_lib).constraint.sensitive > /dev/null
	$(CROSSRUN) report --run $(FIRST_RUN) --cells $(SAMPLE_CELL) --tables build/tables \
	  --out $(FIRST)/$(basename $(notdir $(FIRST_RUN)))_deltas.txt > /dev/null
	$(CROSSRUN) summary $(first_tables) > $(FIRST)/summary.txt
	cat $(FIRST)/summary.txt

fresh: build
	rm -f $(sample_tables)
	$(MAKE) --no-print-directory -j $(JOBS) $(sample_tables)
	$(CROSSRUN) write --corner $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables build/tables/$(SAMPLE_CORNER)/$(SAMPLE_CELL) \
	  $(sample_write_options) --out build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).lib --excluded build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).excluded
	$(CROSSRUN) summary $(sample_tables)
	$(MAKE) --no-print-directory build/devices/$(SAMPLE_CORNER)/$(SAMPLE_CELL).json
	cat build/devices/$(SAMPLE_CORNER)/$(SAMPLE_CELL).txt
	mkdir -p build/reports
	$(CROSSRUN) sc-report --tables build/tables --devices build/devices --cells $(SAMPLE_CELL) --configs $(SAMPLE_CORNER) \
	  --out build/reports/sc_share_sample.txt

# CI's floors and deltas: the sample's floors and one candidate on the fixed sub-grid, then the
# sample's Liberty written again, which must not have changed. The power jobs and the constraint
# jobs share one make, the constraint references first, so that the cores stay busy: each
# constraint floor waits only for its own reference.
CI_RUN := runs/asap7_ci.toml
subgrid_configs := $(SAMPLE_CORNER) $(addprefix $(SAMPLE_CORNER).,$(FLOORS)) ss-models-at-tt
subgrid_constraint_jobs = $(call constraint_jobs,$(SAMPLE_CORNER) $(call constraint_floor_configs,$(SAMPLE_CORNER)),$(SAMPLE_CELL),build/subgrid-constraints)
subgrid: build
	rm -rf build/subgrid build/subgrid-constraints
	$(MAKE) --no-print-directory -j $(JOBS) RUN=$(CI_RUN) $(call jobs,$(SAMPLE_CORNER),$(SAMPLE_CELL),build/subgrid)
	$(MAKE) --no-print-directory -j $(JOBS) RUN=$(CI_RUN) $(subgrid_constraint_jobs) $(call jobs,$(subgrid_configs),$(SAMPLE_CELL),build/subgrid)
	mkdir -p build/reports
	$(CROSSRUN) floors --run $(CI_RUN) --config $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables build/subgrid \
	  --report build/reports/floors_subgrid.txt --sensitive build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).sensitive
	$(CROSSRUN) report --run $(CI_RUN) --cells $(SAMPLE_CELL) --tables build/subgrid --out build/reports/deltas_subgrid.txt
	$(CROSSRUN) leakage-report --run $(CI_RUN) --tables build/subgrid --cells $(SAMPLE_CELL) --corners $(SAMPLE_CORNER) \
	  --out build/reports/leakage_sides_subgrid.txt
	$(CROSSRUN) summary $(call jobs,$(subgrid_configs),$(SAMPLE_CELL),build/subgrid)
	$(CROSSRUN) constraint-floors --run $(CI_RUN) --config $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables build/subgrid-constraints \
	  --slews $(SUBGRID_SLEWS) --kept $(BATCHES) --report build/reports/constraint_floors_subgrid.txt \
	  --sensitive build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).constraint.sensitive
	$(CROSSRUN) summary $(subgrid_constraint_jobs)
	cp build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).lib build/fresh/before-subgrid.lib
	$(CROSSRUN) write --corner $(SAMPLE_CORNER) --cell $(SAMPLE_CELL) --tables build/tables/$(SAMPLE_CORNER)/$(SAMPLE_CELL) \
	  $(sample_write_options) --out build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).lib --excluded build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).excluded
	cmp build/fresh/before-subgrid.lib build/fresh/$(SAMPLE_CORNER)/$(SAMPLE_CELL).lib

# with FRESH=yes (the test run) a freshly written cell stands in for its committed file
FRESH ?=
fresh_files = $(if $(filter yes,$(FRESH)),$(wildcard build/fresh/$(1)/*.$(2)))
pick = $(filter-out $(addprefix liberty/asap7/$(1)/,$(notdir $(call fresh_files,$(1),$(2)))),\
         $(wildcard liberty/asap7/$(1)/*.$(2))) $(call fresh_files,$(1),$(2))

merge: build
	$(foreach corner,$(CORNERS),\
	  $(CROSSRUN) merge --corner $(corner) --out build/lib/asap7_$(corner).lib $(call pick,$(corner),lib) &&) true

# In the test run the sample's sub-grid floors stand beside the committed lists, so an arc that
# they find sensitive needs its row too.
sensitive_files = $(foreach corner,$(CORNERS),$(wildcard liberty/asap7/$(corner)/*.sensitive)) \
  $(if $(filter yes,$(FRESH)),$(wildcard build/fresh/*/*.sensitive))
pending-check: build
	mkdir -p build/excluded
	$(foreach corner,$(CORNERS),cat /dev/null $(call pick,$(corner),excluded) > build/excluded/$(corner).tsv &&) true
	cat /dev/null $(sensitive_files) > build/excluded/sensitive.tsv
	$(CROSSRUN) pending-check --pending signoff/pending --sensitive build/excluded/sensitive.tsv \
	  $(foreach corner,$(CORNERS),build/excluded/$(corner).tsv)

# accuracy gates of the project: off-grid power playback and the kit median of power
SEED   ?= 1
POINTS ?= 1
REPORTS ?= build/reports
lib_cells = $(basename $(notdir $(call pick,$(1),lib)))

# One job a corner and cell, so that they share the cores. Make starts them in the order listed, so
# the dearest cells come first and the last jobs to start are short: alone at the end, SDFHx1's gates
# kept one core idle for about 200 s.
CHECK_ORDER := SDFHx1 DFFASRHQNx1 ICGx2 DHLx1 DFFLQNx1 DFFHQNx1
checked_cells = $(sort $(foreach corner,$(CORNERS),$(call lib_cells,$(corner))))
ordered_cells = $(filter $(checked_cells),$(CHECK_ORDER)) $(filter-out $(CHECK_ORDER),$(checked_cells))
cell_checks = $(foreach corner,$(CORNERS),$(if $(filter $(1),$(call lib_cells,$(corner))),\
  $(if $(filter $(1),$(CONSTRAINT_CELLS)),$(REPORTS)/constraint_gate_$(corner)_$(1).txt) $(REPORTS)/playback_$(corner)_$(1).txt))
own_check_reports = $(foreach cell,$(ordered_cells),$(call cell_checks,$(cell))) $(foreach corner,$(CORNERS),$(REPORTS)/kit_power_$(corner).txt) \
  $(REPORTS)/asap7_register_power.txt
own-checks: build
	mkdir -p $(REPORTS)
	$(MAKE) --no-print-directory -j $(JOBS) $(own_check_reports)

corner_of = $(word 1,$(subst _, ,$(1)))
$(REPORTS)/playback_%.txt: FORCE
	$(CROSSRUN) playback --corner $(call corner_of,$*) --cell $(word 2,$(subst _, ,$*)) \
	  --lib build/lib/asap7_$(call corner_of,$*).lib --points $(POINTS) --seed $(SEED) --report $@ > /dev/null
# the excluded list of the cell as merged: the fresh one where the fresh cell stands in
excluded_of = $(or $(filter %/$(2).excluded,$(call pick,$(1),excluded)),liberty/asap7/$(1)/$(2).excluded)
$(REPORTS)/constraint_gate_%.txt: FORCE
	$(CROSSRUN) constraint-gate --corner $(call corner_of,$*) --cell $(word 2,$(subst _, ,$*)) \
	  --lib build/lib/asap7_$(call corner_of,$*).lib --excluded $(call excluded_of,$(call corner_of,$*),$(word 2,$(subst _, ,$*))) \
	  --constraints $(BATCHES)/$(call corner_of,$*)/$(word 2,$(subst _, ,$*)) --points $(POINTS) --seed $(SEED) --report $@ > /dev/null
$(REPORTS)/kit_power_%.txt: FORCE
	$(CROSSRUN) kit-median --corner $* --lib build/lib/asap7_$*.lib --report $@ > /dev/null

FORCE:

# the cells whose hidden states run more than one history
HISTORY_CELLS := $(filter SDFHx1 DFFASRHQNx1 ICGx2,$(CELLS))

# the committed reports: two points a condition when a library is written, and the floors of
# every written corner and cell
reports: merge devices sc-report
	$(MAKE) --no-print-directory own-checks POINTS=2 REPORTS=reports
	cat $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/floors/$(corner)-$(cell).txt)) > reports/asap7_floors.txt
	$(CROSSRUN) leakage-report --run $(RUN) --tables build/tables --cells $(call comma_list,$(CELLS)) --corners $(call comma_list,$(CORNERS)) \
	  --out reports/asap7_leakage_sides.txt --target reports > /dev/null
	$(CROSSRUN) side-report --tables build/tables --cells $(call comma_list,$(CELLS)) --configs $(call comma_list,$(CORNERS)) \
	  --out reports/asap7_side_inputs.txt --target reports > /dev/null
	$(CROSSRUN) history-report --tables build/tables --cells $(call comma_list,$(HISTORY_CELLS)) --configs $(call comma_list,$(CORNERS)) \
	  --out reports/asap7_hidden_histories.txt --target reports > /dev/null
	cat $(foreach corner,$(CORNERS),$(foreach cell,$(CONSTRAINT_CELLS),build/floors/$(corner)-$(cell)-constraints.txt)) \
	  > reports/asap7_constraints.txt
	$(MAKE) --no-print-directory register-paths
	$(MAKE) --no-print-directory register REPORTS=reports

# The clock-gated register at each corner. Yosys maps rtl/reg8_cg.v onto the merged library and the
# kit's combinational libraries, the netlist is proven equal to the RTL, and OpenSTA reports its power
# with our library and with the kit's sequential one. The proof's own failing netlists must fail it
# with a counterexample, and the tt mapping must equal the committed sample.
REGISTER := build/register
KIT_NLDM = $(FLOW_HOME)/platforms/asap7/lib/NLDM
PROOF_STEPS := 20
PROOF_CASES := $(wildcard tests/cases/register/proof/*.v)
REGISTER_SAMPLE := synth/reg8_cg_tt.v
# the flow's own list of Liberty files of a corner (TC, WC or BC) for RVT, as its ASAP7 platform gives it
flow_corner = $(subst tt,TC,$(subst ss,WC,$(subst ff,BC,$(1))))
flow_libs = $(subst PLACEHOLDER,R,$(shell awk '/^export $(call flow_corner,$(1))_NLDM_LIB_FILES_T/ {on = 1} \
  on {print; if ($$0 !~ /\\$$/) exit}' $(FLOW_HOME)/platforms/asap7/config.mk | grep -o 'asap7sc7p5t_[A-Za-z0-9_]*\.lib[.gz]*'))
kit_sequential = $(KIT_NLDM)/$(filter asap7sc7p5t_SEQ_%,$(call flow_libs,$(1)))
kit_family = $(word 2,$(subst _, ,$(1)))
register_kit_libs = $(foreach file,$(filter-out asap7sc7p5t_SEQ_%,$(call flow_libs,$(1))),$(REGISTER)/kit/$(1)/$(call kit_family,$(file)).lib)
register_files = $(foreach corner,$(CORNERS),$(addprefix $(REGISTER)/$(corner)/,proof.txt power_ours.txt power_kit.txt))

.PRECIOUS: $(REGISTER)/%/reg8_cg.v $(REGISTER)/kit/%.lib

# ABC reads no gzip, so the kit's libraries are unpacked outside the repository
$(REGISTER)/kit/%.lib:
	mkdir -p $(@D)
	gzip -dc $(KIT_NLDM)/$(filter asap7sc7p5t_$(notdir $*)_%,$(call flow_libs,$(patsubst %/,%,$(dir $*)))) > $@

# Yosys's abc stalls where TMPDIR is long, so it runs with /tmp
$(REGISTER)/%/reg8_cg.v: build/lib/asap7_%.lib rtl/reg8_cg.v synth/map.tcl $(wildcard verilog/*.v) $$(call register_kit_libs,$$*)
	test -n "$(call register_kit_libs,$*)"
	mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$< KIT_LIBS="$(call register_kit_libs,$*)" MODELS=verilog RTL=rtl/reg8_cg.v OUT=$@ \
	  yosys -q -l $(@D)/map.log -c synth/map.tcl > /dev/null

prove = KIT_LIBS="$(call register_kit_libs,$(3))" MODELS=verilog RTL=rtl/reg8_cg.v NETLIST=$(1) OUT_DIR=$(2) \
  MAX_STEPS=$(PROOF_STEPS) yosys -q -l $(2).log -c synth/proof.tcl > /dev/null
$(REGISTER)/%/proof.txt: $(REGISTER)/%/reg8_cg.v synth/proof.tcl
	@start=$$(date +%s%N); \
	$(call prove,$<,$(@D)/proof,$*) || { echo "the proof of $< failed, see $(@D)/proof.log"; exit 1; }; \
	grep -q 'Induction step proven: SUCCESS' $(@D)/proof.log || { echo "no proof in $(@D)/proof.log"; exit 1; }; \
	length=$$(grep -o 'induction step [0-9]*\]' $(@D)/proof.log | tail -1 | tr -dc 0-9); \
	cells=$$(grep -E '^ +[0-9]+ +cells$$' $(@D)/cells.txt | tr -dc 0-9); \
	echo "$*: $$cells cells, proven equal to the RTL at induction length $$length in $$(( ($$(date +%s%N) - start) / 1000000 )) ms" > $@; \
	grep -E '^ +[0-9]+ +[A-Za-z0-9]+_ASAP7_75t_R$$' $(@D)/cells.txt | sed 's/^/  /' >> $@

$(REGISTER)/cases.txt: $(REGISTER)/tt/reg8_cg.v $(PROOF_CASES) synth/proof.tcl
	tail -n +2 $(REGISTER_SAMPLE) | cmp - $(REGISTER)/tt/reg8_cg.v || { echo "the tt mapping differs from $(REGISTER_SAMPLE)"; exit 1; }
	test -n "$(PROOF_CASES)"
	mkdir -p $(REGISTER)/cases
	@echo "the tt mapping equals $(REGISTER_SAMPLE); each failing netlist fails the proof with a counterexample:" > $@.new
	@for case in $(PROOF_CASES); do \
	  name=$$(basename $$case .v); \
	  if $(call prove,$$case,$(REGISTER)/cases/$$name,tt); then echo "$$case passed the proof"; exit 1; fi; \
	  grep -q 'model found for base case: FAIL' $(REGISTER)/cases/$$name.log || { echo "$$case failed without a counterexample"; exit 1; }; \
	  echo "  $$name: at step $$(grep -o '\[base case [0-9]*\]' $(REGISTER)/cases/$$name.log | tail -1 | tr -dc 0-9)" >> $@.new; \
	done
	mv $@.new $@

$(REGISTER)/%/power_ours.txt: $(REGISTER)/%/reg8_cg.v build/lib/asap7_%.lib sta/register_power.tcl
	LIBERTY="build/lib/asap7_$*.lib $(call register_kit_libs,$*)" NETLIST=$< sta -no_init -exit sta/register_power.tcl > $@
$(REGISTER)/%/power_kit.txt: $(REGISTER)/%/reg8_cg.v sta/register_power.tcl
	LIBERTY="$(call kit_sequential,$*) $(call register_kit_libs,$*)" NETLIST=$< \
	  sta -no_init -exit sta/register_power.tcl > $@

$(REPORTS)/asap7_register_power.txt: $(register_files) $(REGISTER)/cases.txt FORCE
	mkdir -p $(@D)
	$(CROSSRUN) register-power --folder $(REGISTER) --corners $(call comma_list,$(CORNERS)) --out $@ --target register > /dev/null
	cat $(foreach corner,$(CORNERS),$(REGISTER)/$(corner)/proof.txt) $(REGISTER)/cases.txt > $(REPORTS)/asap7_register.txt
	cat $(REPORTS)/asap7_register.txt
register: merge
	$(MAKE) --no-print-directory -j $(JOBS) $(REPORTS)/asap7_register_power.txt

# what OpenSTA times on a small register of the edge flip-flops with the merged tt library and with
# the kit's, each endpoint once
KIT_TT_LIB := $(FLOW_HOME)/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
register-paths: merge
	( echo "# sta/register_paths.tcl on tests/cases/register_edge.v with build/lib/asap7_tt.lib"; \
	  LIBERTY=build/lib/asap7_tt.lib VERILOG=tests/cases/register_edge.v sta -no_init -exit sta/register_paths.tcl; \
	  echo; echo "# the same with the kit's asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"; \
	  LIBERTY=$(KIT_TT_LIB) VERILOG=tests/cases/register_edge.v sta -no_init -exit sta/register_paths.tcl ) \
	  | grep -v -e '^OpenSTA' -e '^License' -e '^This' -e '^under' -e '^$$' > reports/asap7_register_paths.txt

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
	stage floors-and-deltas $(MAKE) --no-print-directory subgrid; \
	stage merge $(MAKE) --no-print-directory merge FRESH=yes; \
	stage pending-check $(MAKE) --no-print-directory pending-check FRESH=yes; \
	stage own-checks $(MAKE) --no-print-directory own-checks FRESH=yes; \
	stage signoff $(MAKE) --no-print-directory signoff; \
	echo "== signoff/pending"; cat signoff/pending

# the cost of the sample in one configuration, one group after another on one core, with nothing
# from the cache
BENCH_CONFIG ?= tt
bench: build
	rm -rf build/bench/$(BENCH_CONFIG)
	mkdir -p build/bench/$(BENCH_CONFIG)/cache
	for group in $(GROUPS); do \
	  CROSSRUN_CACHE=build/bench/$(BENCH_CONFIG)/cache $(CROSSRUN) simulate --run $(RUN) --config $(BENCH_CONFIG) \
	    --cell DFFHQNx1 --group $$group --out build/bench/$(BENCH_CONFIG)/$$group.json \
	    --run-dir build/bench/$(BENCH_CONFIG)/run/$$group || exit 1; \
	done
	$(CROSSRUN) summary build/bench/$(BENCH_CONFIG)/*.json

clean:
	rm -rf build
