# ----------------------------------------------------------------------
# Makefile : Arlume ECG input channel
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/arlume.toml

GAIN    ?= hi
CORNER  ?= tt
VDD     ?=
T       ?=
SAMPLES ?= 100

include mk/netlist.mk

# ----------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------

gain_hi := 1
gain_lo := 0
GAIN_VALUE = $(or $(gain_$(GAIN)),$(error GAIN must be hi or lo))
# one --at a condition: commas inside one --at make a sweep of that name
AT = --at gain=$(GAIN_VALUE)$(if $(VDD), --at vdd=$(VDD))$(if $(T), --at temp=$(T))

SIM = $(SIGNOFF) sim $(CONFIG)
RUNS = build/signoff/arlume.sim.$(1)/spec/$(1)

.PHONY: all channel stab noise psrr mc gmin crossings test core lvs pex picture plots model longrun clean

all: netlists

# ----------------------------------------------------------------------
# Simulations of the whole channel
# ----------------------------------------------------------------------

channel: netlists core
	$(SIM) channel --corner $(CORNER) $(AT)

stab: netlists core
	$(SIM) stab --corner $(CORNER) $(AT)
	$(SIM) startup --corner $(CORNER) $(AT)
	@for run in $(call RUNS,startup)/*/; do \
	  echo "start-up, $$run (mV from the operating point, 1 ms means)"; \
	  $(PYTHON) -m measure.startup --table $$run/startup_op.raw $$run/startup.raw; \
	done

noise: netlists core
	$(SIM) noise --corner $(CORNER) $(AT)

psrr: netlists core
	$(SIM) psrr --corner $(CORNER) $(AT) --samples 20

mc: netlists core
	$(PYTHON) tools/mc.py --samples $(SAMPLES) --corner $(CORNER) --schematic

gmin: netlists core
	@status=0; for corner in tt ss ff; do \
	  $(SIM) gmin --corner $$corner $(AT) || status=1; \
	done; exit $$status

# The crossings of crossings/crossings.toml, off CI, with the drawn core
# extracted as in CI: the shortest benches of the blocks (idd, gmin, stab)
# with the transistors' extremes at 0.45 V, and the channel with the
# passives against the transistors as well. Each run's folder is under
# build/crossings; the last lines of each give its rows.
XCONFIG    := crossings/crossings.toml
XLOW       := ss_cold_low,ff_hot_low,tt_cold_low,ff_cold_low
XALL       := ss_cold_low,ff_hot_low,tt_cold_low,ff_cold_low,ss_rc_low,ff_rc_high
crossings: netlists core
	$(SIGNOFF) extract $(CONFIG) core
	@status=0; \
	for bench in idd gmin stab; do \
	  $(SIGNOFF) sim $(XCONFIG) $$bench --corner $(XLOW) --at gain=0 \
	    -j 2 --out build/crossings/$$bench || status=1; \
	done; \
	for gain in 0 1; do \
	  $(SIGNOFF) sim $(XCONFIG) channel --corner $(XALL) --at gain=$$gain \
	    -j 4 --out build/crossings/channel_$$gain || status=1; \
	done; exit $$status

# The typical curves of doc/datasheet.rst, each from a fresh run under
# build/plots, with the drawn core extracted.
plots: netlists core picture
	$(PYTHON) tools/plots.py -j 2

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: netlists check-schematics core
	$(PYTHON) -m pytest -q tests tools
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	  code=$$?; cat build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "test: $$config ended with '$$verdict' (exit $$code)" >&2; status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------

MAGIC     ?= magic
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS  := build/layout/core.gds

# Magic stays at its prompt after an error in the script, so stdin is
# closed and the GDS is checked.
core:
	@rm -f $(CORE_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@test -s $(CORE_GDS) || { echo "core: Magic wrote no $(CORE_GDS)" >&2; exit 1; }

lvs: core netlists
	$(SIGNOFF) run signoff/core.toml --only lvs

pex: core netlists
	$(SIGNOFF) extract signoff/core.toml core

picture: core
	$(KLAYOUT_PYTHON) layout/picture.py $(CORE_GDS) -o doc/core_layout.png

# ----------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------

OPENVAF    ?= openvaf
MODEL_OSDI := build/model/arlume.osdi
LONGRUN    := build/longrun

model:
	@mkdir -p $(dir $(MODEL_OSDI))
	$(OPENVAF) model/arlume.va -o $(MODEL_OSDI)

# The 4 s ripple record of the model at tt, ss and ff, off CI, with each
# corner's card fresh from the bench model.
longrun: netlists core model
	rm -rf $(LONGRUN)/fit
	$(SIM) model --corner tt,ss,ff -j 3 --out $(LONGRUN)/fit
	$(PYTHON) tools/longrun.py --out $(LONGRUN) $(LONGRUN)/fit/spec/model/*/

clean:
	rm -rf build
