# ----------------------------------------------------------------------
# netlist.mk : cell schematics and xschem netlists
# ----------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
PYTHON      ?= python3
XSCHEM      ?= xschem
XSCHEMRC    ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST_DIR ?= build/netlist

export PDK_ROOT PDK

CELL_SOURCES    := $(wildcard cells/*.cir)
CELL_SCHEMATICS := $(sort $(wildcard cells/*.sch) $(CELL_SOURCES:.cir=.sch))
CELL_NETLISTS   := $(CELL_SCHEMATICS:cells/%.sch=$(NETLIST_DIR)/%.spice)

.PHONY: schematics netlists check-schematics

schematics: $(CELL_SOURCES:.cir=.sch)

netlists: $(CELL_NETLISTS)

# ----------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------

cells/%.sch: cells/%.cir tools/mksch.py
	$(PYTHON) tools/mksch.py $< -o $@

check-schematics:
	@status=0; scratch=$$(mktemp -d); \
	for source in $(CELL_SOURCES); do \
	  name=$$(basename $$source .cir); \
	  if ! $(PYTHON) tools/mksch.py $$source -o $$scratch/$$name.sch; then \
	    status=1; \
	  elif ! cmp -s $$scratch/$$name.sch cells/$$name.sch; then \
	    echo "check-schematics: cells/$$name.sch is not what $$source gives" >&2; \
	    diff -u cells/$$name.sch $$scratch/$$name.sch | head -40 >&2; \
	    status=1; \
	  fi; \
	done; \
	rm -rf $$scratch; exit $$status

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# Create $HOME/.xschem first, because some xschem runs exit 1 without a
# netlist when it is missing. Keep undo in memory and clear the listen
# port of the kit's xschemrc, because parallel runs collide on both.
# xschem exits 10 on an ERC error (a net that reaches only gates) after it
# has written the netlist, so the netlist is written under a temporary name.
# A missing symbol leaves the exit code at 0, so the netlist is checked.
$(NETLIST_DIR)/%.spice: cells/%.sch
	@mkdir -p $(@D) $$HOME/.xschem
	@rm -f $@ $@.tmp
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< \
	  || { rm -f $@.tmp; echo "netlist: xschem failed on $<" >&2; exit 1; }
	@test -s $@.tmp || { echo "netlist: xschem wrote no $@" >&2; exit 1; }
	@if ! grep -Eq '^\.subckt $*( |$$)' $@.tmp; then \
	  echo "netlist: $@ has no .subckt $* line" >&2; rm -f $@.tmp; exit 1; fi
	@if grep -q 'IS MISSING' $@.tmp; then \
	  grep 'IS MISSING' $@.tmp >&2; rm -f $@.tmp; \
	  echo "netlist: $< uses missing symbols" >&2; exit 1; fi
	@mv $@.tmp $@
