# =============================================================================
# Makefile  lowbq netlists, layout, simulations, trim and tests
# =============================================================================

PYTHON    ?= python3
CONFIG    := signoff/lowbq.toml
CELLS     := lowbq_gm lowbq_dac lowbq_caps
CORNERS   := tt ss ff
RANGES    := 250k 1M
CORNER    ?= tt
RANGE     ?= 1M
GM_CONFIG := signoff/lowbq_gm.toml

XSCHEM    := xschem -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

rng_250k  := 0
rng_1M    := 1

.PHONY: all netlist layout extract layout-png sim trim test signoff check clean check-corner

all: netlist

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

$(NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.tcl
	@mkdir -p $(HOME)/.xschem build/netlist
	LOWBQ_CELLS=$* $(XSCHEM) --script scripts/netlist.tcl || { cat build/netlist/netlist.error >&2; exit 1; }
	@test -s $@ || { echo "make: xschem wrote no $@" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Layout of lowbq_gm
# ----------------------------------------------------------------------------

# The script exits non-zero on any error of Magic's full DRC
layout: netlist
	$(MAGIC) layout/lowbq_gm.tcl </dev/null

extract: layout
	signoff extract $(GM_CONFIG) lowbq_gm

layout-png: extract
	$(PYTHON_EXE) scripts/layout_png.py build/extracted/lowbq_gm.gds doc/lowbq_gm_layout.png

# ----------------------------------------------------------------------------
# One corner, one range
# ----------------------------------------------------------------------------

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: CORNER=$(CORNER) is not a corner; use one of: $(CORNERS)" >&2; exit 2;; esac
	@case " $(RANGES) " in *" $(RANGE) "*) ;; \
	  *) echo "make: RANGE=$(RANGE) is not a range; use one of: $(RANGES)" >&2; exit 2;; esac

sim: check-corner layout
	signoff sim $(CONFIG) ac noise thd --corner $(CORNER) --at rng=$(rng_$(RANGE)) --samples 0

trim: check-corner layout
	signoff sim $(CONFIG) trim_codes --corner $(CORNER) --at rng=$(rng_$(RANGE))

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	signoff run $(CONFIG)

# Every configuration in signoff/, then the open items
check: test layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
