# voltdom build and gate: `make` checks the tools and builds every cell and view, `make test` runs every check.
# Cells are discovered from cells/*/layout.tcl (plus optional cells/<folder>/variants lines "<cell> VAR=value ...").
# Everything generated goes to build/; every rule writes its own files, so `make -j` is safe.

export PDK_ROOT ?= $(if $(wildcard /opt/pdk),/opt/pdk)
export PDK ?= sky130A
TOP   := $(CURDIR)
B     ?= $(TOP)/build
export BUILD := $(B)
R     := $(B)/results
MAGIC := scripts/magic.sh
TOOLS := magic netgen klayout ngspice openroad sta $(if $(wildcard bench/run_sims.sh),iverilog python3)

FOLDERS  := $(sort $(patsubst cells/%/layout.tcl,%,$(wildcard cells/*/layout.tcl)))
VARLINES := $(foreach f,$(FOLDERS),$(if $(wildcard cells/$(f)/variants),$(shell sed -n 's/^\(voltdom__[^ ]*\)/$(f):\1/p' cells/$(f)/variants | tr ' ' '|')))
VARIANTS := $(foreach v,$(VARLINES),$(word 2,$(subst :, ,$(firstword $(subst |, ,$(v))))))
CELLS    := $(FOLDERS) $(VARIANTS)
# every cell rebuilds when any drawing source changes (shared procedures live in some cell folders)
LIBSRC   := lib/voltdom.tcl $(wildcard lib/domino/*.tcl) $(wildcard tech/*.tcl) scripts/build_cell.tcl $(wildcard cells/*/*.tcl)
STAMP    := $(B)/.tools-ok
# one id per top-level make run (sub-makes inherit it): scripts/progress.sh counts finished units under it
ifndef VD_RUN
VD_RUN := $(shell date +%s%N)
endif
export VD_RUN
# one OpenMP thread per ngspice session: make's -j gives each session one core (ngspice's default is two)
export NGSPICE_THREADS ?= 1
# outputs of benches that `make test` re-runs every time (not only when their inputs change)
TEST_RERUN :=
.PHONY: FORCE

# Refuse a bad command line and a missing tool or PDK before anything is built, on every run (both take well
# under a second): an unknown knob, a non-number or a value out of its range (scripts/check_knobs.tcl), a tool
# not on PATH or an absent PDK (scripts/check_tools.sh). `make clean` needs neither.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
KNOB_ERR  := $(shell tclsh scripts/check_knobs.tcl $(MAKEOVERRIDES) 2>&1 >/dev/null)
$(if $(KNOB_ERR),$(error $(KNOB_ERR)))
TOOLS_ERR := $(shell scripts/check_tools.sh $(TOOLS) 2>&1 >/dev/null)
$(if $(TOOLS_ERR),$(error $(TOOLS_ERR)))
endif

.PHONY: report all tools cells gds lef lef-update test checks gate sims sims-support sims-domino damage arrays clean
.DELETE_ON_ERROR:
# every generated file is kept (the netlists are inputs of later checks, not throw-away intermediates)
.SECONDARY:

all: tools cells gds $(B)/lef/voltdom.lef report macros measure
	@echo "built $(words $(CELLS)) cells: $(CELLS)"

# the measured numbers of the dynamic cells (hold, charge sharing) into reports/cells.md
# (make writes its reports into $(B)/reports; `make reports-update` copies them to the tracked reports/ after a
# full `make test` and `make measure`, so a plain make never rewrites a tracked file)
report: sims-domino
	@mkdir -p $(B)/reports; tclsh scripts/report_cells.tcl $(B) $(B)/reports/cells.md $(CELLS)
	@cat $(B)/reports/cells.md

# (the check itself ran above, when make read this file; the stamp only orders the build after it)
tools: $(STAMP)
	@scripts/check_tools.sh $(TOOLS)
$(STAMP): scripts/check_tools.sh
	@mkdir -p $(B) && touch $@

# --- one Magic run per cell writes its .mag, GDS, LEF and both netlists (grouped pattern targets) ---
$(B)/mag/%.mag $(B)/gds/%.gds $(B)/lef/%.lef $(B)/spice/%.lvs.spice $(B)/spice/%.pex.spice: cells/%/layout.tcl $(LIBSRC) | $(STAMP)
	@mkdir -p $(B)/log
	@t=$$(date +%s); CELL=$* $(MAGIC) scripts/build_cell.tcl >$(B)/log/build-$*.log 2>&1 || { tail -5 $(B)/log/build-$*.log; exit 1; }; \
	 scripts/progress.sh build $(words $(CELLS)) $$t built $*
# a variant: same folder, env settings from its variants line, outputs named after the drawn cell
define variant_rule
$(B)/mag/$(2).mag $(B)/gds/$(2).gds $(B)/lef/$(2).lef $(B)/spice/$(2).lvs.spice $(B)/spice/$(2).pex.spice &: cells/$(1)/layout.tcl cells/$(1)/variants $(LIBSRC) | $(STAMP)
	@mkdir -p $(B)/log
	@t=$$$$(date +%s); env $(3) CELL=$(1) $(MAGIC) scripts/build_cell.tcl >$(B)/log/build-$(2).log 2>&1 || { tail -5 $(B)/log/build-$(2).log; exit 1; }; \
	 test -f $(B)/mag/$(2).mag || { echo "variant $(2) of $(1) was not drawn"; exit 1; }; \
	 scripts/progress.sh build $(words $(CELLS)) $$$$t built $(2) "(variant of $(1))"
endef
$(foreach v,$(VARLINES),$(eval $(call variant_rule,$(firstword $(subst :, ,$(v))),$(word 2,$(subst :, ,$(firstword $(subst |, ,$(v))))),$(wordlist 2,99,$(subst |, ,$(v))))))
folder_of = $(or $(firstword $(foreach v,$(VARLINES),$(if $(filter $(1),$(word 2,$(subst :, ,$(firstword $(subst |, ,$(v)))))),$(firstword $(subst :, ,$(v)))))),$(1))

cells: $(foreach c,$(CELLS),$(B)/mag/$(c).mag)

# --- arrays: every cell beside every cell, both orders, with an MX row sharing VPWR and taps at the ends ---
ARRAY := $(B)/gds/voltdom_array.gds
$(ARRAY) $(B)/drc/voltdom_array.magic.rpt &: scripts/array.tcl scripts/drc_report.tcl $(foreach c,$(CELLS),$(B)/mag/$(c).mag) | $(STAMP)
	@mkdir -p $(B)/log
	@CELLS="$(CELLS)" $(MAGIC) scripts/array.tcl >$(B)/log/array.log 2>&1 || { tail -5 $(B)/log/array.log; exit 1; }
arrays gds: $(ARRAY) $(foreach c,$(CELLS),$(B)/gds/$(c).gds)

# --- library LEF: site header + Magic's LEF of every library cell (variants are not library cells) ---
$(B)/lef/voltdom.lef: scripts/lef_assemble.sh tech/rules.tcl $(foreach c,$(FOLDERS),$(B)/lef/$(c).lef)
	@scripts/lef_assemble.sh $@ $(FOLDERS)
lef: $(B)/lef/voltdom.lef
lef-update: $(B)/lef/voltdom.lef
	cp $< views/voltdom.lef

# --- the gate ---
$(R)/drc_magic-%.res: $(B)/mag/%.mag $(B)/mag/voltdom__tap_1.mag scripts/drc_magic.tcl scripts/drc_report.tcl scripts/check.sh
	@t=$$(date +%s); scripts/check.sh drc_magic $*; scripts/progress.sh cell-checks $(words $(CHECK_RES)) $$t check drc_magic $*
$(R)/drc_klayout-%.res: $(R)/drc_magic-%.res scripts/drc_klayout.sh
	@t=$$(date +%s); scripts/check.sh drc_klayout $*; scripts/progress.sh cell-checks $(words $(CHECK_RES)) $$t check drc_klayout $*
# The schematic LVS compares with: cells/<folder>/<cell>.spice, or <cell>.footless.spice when the cells are built
# footless (FOOTED=0 on make's command line or VD_FOOTED=0 in the environment) and the cell has one (a dynamic
# cell without it is compared with its footed schematic, and fails)
FOOTLESS := $(filter 0,$(or $(FOOTED),$(VD_FOOTED)))
lvs_sch = cells/$(call folder_of,$(1))/$(1)$(if $(and $(FOOTLESS),$(wildcard cells/$(call folder_of,$(1))/$(1).footless.spice)),.footless).spice
.SECONDEXPANSION:
$(R)/lvs-%.res: $(B)/spice/%.lvs.spice $$(wildcard $$(call lvs_sch,$$*)) scripts/check.sh scripts/schematic.tcl tech/domino.tcl
	@t=$$(date +%s); scripts/check.sh lvs $* $(call lvs_sch,$*); scripts/progress.sh cell-checks $(words $(CHECK_RES)) $$t check lvs $*
$(R)/drc_magic-array.res: $(B)/drc/voltdom_array.magic.rpt
	@t=$$(date +%s); scripts/array_res.sh magic; scripts/progress.sh cell-checks $(words $(CHECK_RES)) $$t check drc_magic array
$(R)/drc_klayout-array.res: $(ARRAY) scripts/drc_klayout.sh
	@t=$$(date +%s); scripts/array_res.sh klayout; scripts/progress.sh cell-checks $(words $(CHECK_RES)) $$t check drc_klayout array
# pin access as OpenROAD's router judges it (its pin_access step): every signal pin of the cell alone on a row
# needs at least two access points; the per-pin counts go to $(B)/access/<cell>.md (copied into cell.md)
$(R)/access-%.res: $(B)/lef/%.lef scripts/pin_access_drt.tcl views/voltdom.tlef
	@mkdir -p $(R) $(B)/access; t=$$(date +%s); TLEF=$(TOP)/views/voltdom.tlef LEF=$< CELL=$* OUT=$@ TABLE=$(B)/access/$*.md \
	   openroad -exit -no_init scripts/pin_access_drt.tcl >$(B)/access/$*.log 2>&1 || echo "FAIL access $* openroad exited non-zero ($(B)/access/$*.log)" >$@; \
	   scripts/progress.sh cell-checks $(words $(CHECK_RES)) $$t check access $*
# damage: the same check on a copy of srand4's LEF with a met1 obstruction over its output Y must fail
$(R)/access-damage.res: $(B)/lef/voltdom__srand4_1.lef scripts/pin_access_drt.tcl tests/access_damage.sh views/voltdom.tlef
	@mkdir -p $(R); tests/access_damage.sh $(B) voltdom__srand4_1 Y >$@
$(R)/lef-views.res: $(B)/lef/voltdom.lef views/voltdom.lef
	@scripts/lef_check.sh $< views/voltdom.lef >$@

CHECK_RES := $(foreach c,$(CELLS),$(foreach k,drc_magic drc_klayout lvs access,$(R)/$(k)-$(c).res)) \
             $(R)/drc_magic-array.res $(R)/drc_klayout-array.res $(R)/lef-views.res $(R)/access-damage.res
DAMAGES   := $(patsubst tests/damage_%.sh,%,$(wildcard tests/damage_*.sh))
DAMAGE_RES := $(foreach d,$(DAMAGES),$(R)/damage-$(d).res)
$(R)/damage-%.res: tests/damage_%.sh tests/dmglib.sh $(B)/mag/voltdom__tap_1.mag scripts/check.sh
	@mkdir -p $(R) $(B)/log; t=$$(date +%s); tests/damage_$*.sh >$(B)/log/damage-$*.log 2>&1 || echo "FAIL damage-$* script error (build/log/damage-$*.log)" >$@; \
	 scripts/progress.sh damage $(words $(DAMAGE_RES)) $$t damage $*
damage: $(DAMAGE_RES)

# benches: bench/run_sims.sh (support cells, build/results/sim*.res) and bench/domino/run.sh (dynamic cells,
# build/results/domino-*.res), run each time; every ngspice session is a target of its own, so make's -j
# decides how many run at once; then one step judges them. The library's bad-input tests
sims: sims-support sims-domino
DOMINO_RES := $(foreach r,func-tt func-ss damage,$(R)/domino-$(r).res)
SIM_CORNERS := tt ss
DOMINO_SESSIONS := $(shell bench/domino/run.sh sessions 2>/dev/null)
SIMS_N := $(words $(SIM_CORNERS) $(DOMINO_SESSIONS))
SIM_T := $(addprefix sims-session-,$(SIM_CORNERS))
DOMINO_T := $(addprefix domino-session-,$(DOMINO_SESSIONS))
.PHONY: $(SIM_T) $(DOMINO_T)
$(SIM_T): sims-session-%: | cells
	@mkdir -p $(B)/log; t=$$(date +%s); rm -f $(B)/sim/result_$*.json; \
	 BUILD=$(B) bench/run_sims.sh run $* >$(B)/log/sims-$*.log 2>&1; scripts/progress.sh sims $(SIMS_N) $$t sims support $*
$(DOMINO_T): domino-session-%: | cells
	@mkdir -p $(B)/log; t=$$(date +%s); BUILD=$(B) bench/domino/run.sh session $*; scripts/progress.sh sims $(SIMS_N) $$t sims domino $*
sims-support: $(SIM_T)
	@rm -f $(R)/sim*.res; mkdir -p $(R) $(B)/log
	@if [ -x bench/run_sims.sh ]; then BUILD=$(B) bench/run_sims.sh judge >$(B)/log/sims.log 2>&1 || echo "FAIL sim bench/run_sims.sh exited non-zero (build/log/sims.log)" >$(R)/sim-runner.res; \
	 else echo "FAIL sim no bench/run_sims.sh" >$(R)/sim-runner.res; fi
sims-domino: $(DOMINO_T)
	@rm -f $(R)/domino-*.res; mkdir -p $(R) $(B)/log
	@BUILD=$(B) bench/domino/run.sh assemble >$(B)/log/domino.log 2>&1 || true
$(R)/lib-errors.res: tests/lib/run_lib_cases.sh lib/voltdom.tcl $(wildcard tests/cases/lib_*.tcl) | $(STAMP)
	@tests/lib/run_lib_cases.sh $(B) >/dev/null 2>&1
# bad knobs, a missing tool or PDK stop make before it builds anything (tests/knobs.sh)
$(R)/knobs.res: tests/knobs.sh scripts/check_knobs.tcl scripts/check_tools.sh tech/domino.tcl Makefile
	@tests/knobs.sh $(B) >/dev/null 2>&1 || echo "FAIL knobs tests/knobs.sh exited non-zero" >>$@
LIB_RES := $(if $(wildcard tests/lib/run_lib_cases.sh),$(R)/lib-errors.res) $(R)/knobs.res

# views, block and other checks live in mk/*.mk; each fragment adds its result files to EXTRA_RES
EXTRA_RES :=
# each fragment's own results (FRAG_RES_<name>) make a `make test` stage of that name, so a new fragment's checks
# are timed as a stage of their own without touching this file
FRAGS := $(patsubst mk/%.mk,%,$(sort $(wildcard mk/*.mk)))
define include_frag
FRAG_BEFORE := $$(EXTRA_RES)
include mk/$(1).mk
FRAG_RES_$(1) := $$(filter-out $$(FRAG_BEFORE),$$(EXTRA_RES))
endef
$(foreach f,$(FRAGS),$(eval $(call include_frag,$(f))))

gate: $(CHECK_RES) $(DAMAGE_RES) $(LIB_RES) $(EXTRA_RES)
checks: gate sims

# `make test` runs every check in one make -j (scripts/ci_times.sh), started stage by stage in the order below: the
# cells first, then the stages with the longest single jobs (the multiplier's and the random blocks' routing, the
# reliability sessions, Liberty), so they overlap the many short checks; each stage's CPU time and the core count go to
# $(B)/reports/ci-times.md. A stage per mk/ fragment (its own results), then any other fragment by name.
FRAG_ORDER := wallace4 route reliability liberty macros kit_xor block energy mult_kit
FRAG_STAGES := $(filter $(FRAGS),$(FRAG_ORDER)) $(filter-out $(FRAG_ORDER),$(FRAGS))
STAGES := build $(FRAG_STAGES) cell-checks damage sims other
.PHONY: $(addprefix stage-,$(STAGES))
stage-build: cells gds $(B)/lef/voltdom.lef $(foreach c,$(CELLS),$(B)/spice/$(c).pex.spice)
stage-cell-checks: $(CHECK_RES) $(LIB_RES)
stage-damage: $(DAMAGE_RES)
stage-sims: sims
$(foreach f,$(FRAG_STAGES),$(eval stage-$(f): $$(FRAG_RES_$(f))))
STAGE_OTHER := $(filter-out $(foreach f,$(FRAGS),$(FRAG_RES_$(f))),$(EXTRA_RES))
stage-other: $(STAGE_OTHER)
# which stage each result file belongs to ("stage file" lines), for ci_times.sh's table
define NL


endef
STAGE_MAP = $(foreach f,$(CHECK_RES) $(LIB_RES),cell-checks $(f)$(NL))$(foreach f,$(DAMAGE_RES),damage $(f)$(NL))$(foreach g,$(FRAG_STAGES),$(foreach f,$(FRAG_RES_$(g)),$(g) $(f)$(NL)))$(foreach f,$(STAGE_OTHER),other $(f)$(NL))
# every recipe line of the run is timed by scripts/timed_sh.sh when ci_times.sh names a log (VD_TIMES)
ifdef VD_TIMES
SHELL := $(TOP)/scripts/timed_sh.sh
.SHELLFLAGS = $@ -c
endif

test: tools
	@rm -f $(CHECK_RES) $(DAMAGE_RES) $(LIB_RES) $(EXTRA_RES) $(TEST_RERUN); rm -rf $(B)/progress
	@mkdir -p $(B)/reports
	$(file >$(shell mkdir -p $(B)/reports)$(B)/reports/stage-map.txt,$(STAGE_MAP))
	-@scripts/ci_times.sh $(B)/reports/ci-times.md $(B)/reports/stage-map.txt "$(MAKE) --no-print-directory -k" $(STAGES)
	@tclsh scripts/report_cells.tcl $(B) $(B)/reports/cells.md $(CELLS)
	@scripts/summary.sh $(CHECK_RES) $(DAMAGE_RES) $(LIB_RES) $(EXTRA_RES) $(DOMINO_RES) -- $(R)/sim*.res $(R)/domino-runner.res

# copy the reports of the last full `make test` (cells, CI stage times) and `make measure` (energy) to reports/;
# refuses when a report is missing, so a partial run cannot overwrite a tracked report
REPORTS += cells.md ci-times.md energy.md energy.csv energy.svg
.PHONY: reports-update
reports-update:
	@for f in $(REPORTS); do [ -s $(B)/reports/$$f ] || { echo "reports-update: $(B)/reports/$$f missing (run make test and make measure first)"; exit 1; }; done
	@cp $(addprefix $(B)/reports/,$(REPORTS)) reports/ && echo "copied $(REPORTS) to reports/"

clean:
	rm -rf $(B)

# the per-pin access point counts of the access checks into each cell's cell.md
.PHONY: access-update
access-update: $(foreach c,$(FOLDERS),$(R)/access-$(c).res)
	@scripts/access_md.sh $(B) $(FOLDERS)
