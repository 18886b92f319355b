# =============================================================================
# Makefile  lowbq netlists, layout, simulations, trim and tests
# =============================================================================

PYTHON    ?= python3
CONFIG    := signoff/lowbq.toml
CELLS     := lowbq_gm lowbq_dac lowbq_caps lowbq_tune
CORNERS   := tt ss ff
RANGES    := 250k 500k 1M
CORNER    ?= tt
RANGE     ?= 1M
GM_CONFIG := signoff/lowbq_gm.toml
CROSS     := crossings/lowbq_crossings.toml
CROSSINGS := ss_hot,ff_cold_low,ss_passives_low,ff_passives_high,ff_hot_low
WORST     := ff_hot_low
JOBS      ?= 3

XSCHEM    := xschem -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
OSDI      := build/model/lowbq_gm.osdi

rng_250k  := 0
rng_1M    := 1
rng_500k  := 2
comma     := ,

.PHONY: all netlist schematic-png layout extract layout-png model-build model model-records sim trim crossings \
        crossings-each crossings-worst crossings-table test signoff datasheet release check clean check-corner

all: netlist

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

$(NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.tcl
	@mkdir -p $(HOME)/.xschem build/netlist
	LOWBQ_CELLS=$* $(XSCHEM) --script scripts/netlist.tcl || { cat build/netlist/netlist.error >&2; exit 1; }
	@test -s $@ || { echo "make: xschem wrote no $@" >&2; exit 1; }

# The slices are a subcircuit of lowbq_gm's own netlist
build/netlist/lowbq_gm.spice: xschem/lowbq_gm_slice.sch xschem/lowbq_gm_slice.sym

# ----------------------------------------------------------------------------
# Schematic pictures for the datasheet
# ----------------------------------------------------------------------------

# Each part is drawn at SCHEMATIC_SCALE pixels per schematic unit, which sets
# text of size 0.2 (device names, W/L, notes) at 12 px. The cuts of lowbq_gm
# and lowbq_tune are schematic x between their sections.
SCHEMATIC_SCALE := 1.15
GM_CUTS         := -200 1280 2150
GM_PNGS         := $(foreach part,1 2 3 4,doc/lowbq_gm_schematic_$(part).png)
SLICE_PNGS      := doc/lowbq_gm_slice_schematic.png
TUNE_CUTS       := 1300 2740 4140 5540
TUNE_PNGS       := $(foreach part,1 2 3 4 5,doc/lowbq_tune_schematic_$(part).png)
SCHEMATIC_PNGS  := $(GM_PNGS) $(SLICE_PNGS) $(TUNE_PNGS)

schematic-png: $(SCHEMATIC_PNGS)

define schematic_png
	@mkdir -p build/png $(HOME)/.xschem
	$(XSCHEM) --tcl 'set dark_colorscheme 0' --svg --plotfile build/png/$(1).svg xschem/$(1).sch
	$(PYTHON) scripts/schematic_png.py crop build/png/$(1).svg xschem/$(1).sch $(2:doc/%.png=build/png/%.svg) \
	  --scale $(SCHEMATIC_SCALE) $(3:%=--cut %)
	for png in $(2); do rsvg-convert -b white build/png/$$(basename $$png .png).svg -o $$png || exit 1; done
	$(PYTHON) scripts/schematic_png.py palette $(2)
endef

$(GM_PNGS) &: xschem/lowbq_gm.sch xschem/lowbq_gm_slice.sym scripts/schematic_png.py
	$(call schematic_png,lowbq_gm,$(GM_PNGS),$(GM_CUTS))

$(SLICE_PNGS) &: xschem/lowbq_gm_slice.sch scripts/schematic_png.py
	$(call schematic_png,lowbq_gm_slice,$(SLICE_PNGS))

$(TUNE_PNGS) &: xschem/lowbq_tune.sch scripts/schematic_png.py
	$(call schematic_png,lowbq_tune,$(TUNE_PNGS),$(TUNE_CUTS))

# ----------------------------------------------------------------------------
# Layout of lowbq_gm
# ----------------------------------------------------------------------------

# The script exits non-zero on any error of Magic's full DRC
layout: build/layout/lowbq_gm.mag

build/layout/lowbq_gm.mag: layout/lowbq_gm.tcl
	$(MAGIC) layout/lowbq_gm.tcl </dev/null || { rm -f $@; exit 1; }

# Magic's netlist, then the same with its parallel units folded, which the
# filter's benches simulate
EXTRACTED := build/extracted/lowbq_gm.merged.spice

extract: $(EXTRACTED)

$(EXTRACTED): build/layout/lowbq_gm.mag build/netlist/lowbq_gm.spice scripts/merge_units.py
	signoff extract $(GM_CONFIG) lowbq_gm
	$(PYTHON) scripts/merge_units.py build/extracted/lowbq_gm.spice build/netlist/lowbq_gm.spice $@

# PYTHON_EXE names the machine's Python with the klayout module
layout-png: extract
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE is unset; it must name a Python with klayout" >&2; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py build/extracted/lowbq_gm.gds doc/lowbq_gm_layout.png

# ----------------------------------------------------------------------------
# Verilog-A model of lowbq_gm
# ----------------------------------------------------------------------------

model-build: $(OSDI)

$(OSDI): model/lowbq_gm.va
	@mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# One corner, one range
# ----------------------------------------------------------------------------

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: CORNER=$(CORNER) is not a corner; use one of: $(CORNERS)" >&2; exit 2;; esac
	@case " $(RANGES) " in *" $(RANGE) "*) ;; \
	  *) echo "make: RANGE=$(RANGE) is not a range; use one of: $(RANGES)" >&2; exit 2;; esac
	@case "$(TUNE)" in 0|1) ;; \
	  *) echo "make: TUNE=$(TUNE) is not a mode; use 0 (iref) or 1 (tuning loop)" >&2; exit 2;; esac

# signoff sim picks rows by bench alone and judges each at the range and mode
# of --at; sim_rows.py prints only the rows of this range and mode (TUNE=0 the
# fixed reference, TUNE=1 the tuning loop) and sets the status from them and
# the runs.
TUNE        ?= 0
SIM_BENCHES := ac noise thd
SIM_RUN     := build/sim/$(CORNER)_$(RANGE)_tune$(TUNE)
SIM_ARGS     = --out $(SIM_RUN) $(CONFIG) $(SIM_BENCHES) --corner $(CORNER) --at rng=$(rng_$(RANGE)) --at tune=$(TUNE) --samples 0

sim: check-corner netlist extract model-build
	@mkdir -p build/sim; echo "signoff sim $(SIM_ARGS)"; signoff sim $(SIM_ARGS) >$(SIM_RUN).log 2>&1; \
	$(PYTHON) scripts/sim_rows.py $(CONFIG) $(SIM_RUN).log --rng $(rng_$(RANGE)) --tune $(TUNE) --status $$? \
	  --benches $(SIM_BENCHES)

# The figures as sign-off reads them, then the table of every code from the run folder
TRIM_RUN := build/trim/$(CORNER)_$(RANGE)_tune$(TUNE)

trim: check-corner netlist extract model-build
	signoff sim --out $(TRIM_RUN) $(CONFIG) trim_codes --corner $(CORNER) --at rng=$(rng_$(RANGE)) --at tune=$(TUNE)
	@cat $(TRIM_RUN)/spec/trim_codes/*/trim_codes.txt

# The fit and f0 as sign-off runs them, then the long records on the model
model: check-corner netlist extract model-build
	signoff sim $(CONFIG) model --corner $(CORNER) --at rng=$(rng_$(RANGE)) --samples 0
	$(PYTHON) benches/model_records.py build/signoff/lowbq.sim.model/spec/model/$(CORNER)_rng_$(rng_$(RANGE)).0 \
	  build/model/$(CORNER)_$(RANGE)

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Each run's output goes to build/crossings/NAME.log and its run folders to
# build/crossings/NAME/, so a later run of the same bench keeps them. A run
# that fails is reported, and the others still run.
cross_sim = log=build/crossings/$(1).log; echo "== signoff sim $(CROSS) $(2)"; \
	  signoff sim --out build/crossings/$(1) $(CROSS) $(2) >$$log 2>&1 || status=1; grep -v '^Not a sign-off' $$log

# A listed miss makes a run fail, so every step still runs and the table is
# written before the status is returned.
crossings:
	@status=0; $(MAKE) crossings-each || status=1; $(MAKE) crossings-worst || status=1; \
	$(MAKE) crossings-table || status=1; exit $$status

# gm_cell probes device operating points, so it runs on the schematic of lowbq_gm.
# cmfb_held runs the common-mode loops in the tuning mode at the held 27 C code
# (at -40 and 125 C, the temperatures of its row), and powerup the supply ramp
# in both modes at -40 and 125 C, so that every crossing also runs at its own
# temperature.
crossings-each: netlist extract model-build
	@mkdir -p build/crossings; status=0; \
	$(call cross_sim,gm_cell,gm_cell --corner $(CROSSINGS) --schematic -j $(JOBS)); \
	$(call cross_sim,dac_cell,dac_cell --corner $(CROSSINGS) -j $(JOBS)); \
	$(call cross_sim,trim_codes,trim_codes --corner $(CROSSINGS) --at rng=0$(comma)1$(comma)2 --samples 0 -j $(JOBS)); \
	$(call cross_sim,ac,ac --corner $(CROSSINGS) --at rng=0$(comma)1$(comma)2 --at tune=0 --samples 0 -j $(JOBS)); \
	$(call cross_sim,ac_tuned,ac --corner $(CROSSINGS) --at rng=0$(comma)1$(comma)2 --at tune=1 --samples 0 -j $(JOBS)); \
	$(call cross_sim,tune,tune --corner $(CROSSINGS) --at tune=1 --samples 0 -j $(JOBS)); \
	$(call cross_sim,thd,thd --corner $(CROSSINGS) --at rng=0$(comma)1$(comma)2 --samples 0 -j $(JOBS)); \
	$(call cross_sim,cmfb,cmfb --corner $(CROSSINGS) --at rng=0$(comma)1$(comma)2 --samples 0 -j $(JOBS)); \
	$(call cross_sim,cmfb_held,cmfb_held --corner $(CROSSINGS) --at rng=0$(comma)1$(comma)2 --at tune=1 --samples 0 -j $(JOBS)); \
	$(call cross_sim,powerup,powerup --corner $(CROSSINGS) --at rng=0$(comma)1$(comma)2 --at tune=0$(comma)1 --at temp=-40$(comma)125 --samples 0 -j $(JOBS)); \
	exit $$status

# THD takes its samples in each range at that range's crossing of highest
# thd_dbc in the thd run of crossings-each, as RNG:CROSSING from
# scripts/worst_crossing.py. cmfb takes them at WORST, the crossing of
# lowest pm_deg in crossings-each at this revision (doc/crossings.rst), with
# the loop gains (loops=1) that the load-current row's samples skip.
# The tuned drift takes them in the 1 MHz range at that range's crossing and
# temperature nearest a limit of row f0_drift_tuned in the ac_tuned run, as
# CROSSING:TEMP.
crossings-worst: netlist extract model-build
	@mkdir -p build/crossings; status=0; \
	picks=$$($(PYTHON) scripts/worst_crossing.py build/crossings/thd.log) || exit 1; \
	for pick in $$picks; do \
	  $(call cross_sim,thd_rng$${pick%%:*}_mismatch,thd --corner $${pick#*:} --at rng=$${pick%%:*} --samples 10 -j $(JOBS)); \
	done; \
	$(call cross_sim,cmfb_mismatch,cmfb --corner $(WORST) --at rng=0$(comma)1$(comma)2 --at loops=1 --samples 10 -j $(JOBS)); \
	if pick=$$($(PYTHON) scripts/worst_crossing.py build/crossings/ac_tuned.log --row f0_drift_tuned --rng 1); then \
	  $(call cross_sim,ac_tuned_mismatch,ac --corner $${pick%%:*} --at rng=1 --at tune=1 --at temp=$${pick#*:} --samples 10 -j $(JOBS)); \
	else status=1; fi; \
	exit $$status

crossings-table:
	$(PYTHON) scripts/crossings_table.py build/crossings crossings/results.csv

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlist extract model-build
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Datasheet, from the sign-off run that make check leaves
# ----------------------------------------------------------------------------

RUNS := build/signoff/lowbq/spec/model

# The records of the 250 kHz and 1 MHz ranges at tt, in parallel, from the sign-off run's fits
model-records: model-build
	@$(PYTHON) benches/model_records.py $(RUNS)/tt_rng_1 build/model/tt_1M & one=$$!; \
	$(PYTHON) benches/model_records.py $(RUNS)/tt_rng_0 build/model/tt_250k & two=$$!; \
	wait $$one; first=$$?; wait $$two; second=$$?; test $$first -eq 0 -a $$second -eq 0

datasheet: model-records
	$(PYTHON) scripts/datasheet.py

# The release bars on every configuration; nothing may be open
release: netlist extract model-build
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config --release"; signoff run $$config --release; done

# Every configuration in signoff/, the datasheet from those runs, then the open items.
# The configurations run side by side, because the cell's own run is mostly one
# long deck, and each log is printed when its run ends.
check: test netlist extract model-build
	@mkdir -p build/check; runs=""; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config >build/check/$$(basename $$config .toml).log 2>&1 & runs="$$runs $$!:$$config"; \
	done; status=0; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; config=$${run#*:}; \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; exit $$status
	$(MAKE) datasheet
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
