# ==============================================================================
# Makefile   liptrak build, simulation and trim targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST  = build/netlist
CELLS    = liptrak_bias liptrak_error_amp liptrak_pass
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN     ?= 3.3
MEAS    ?= meas.csv

.PHONY: all netlist typ corners check test trim-plan trim-solve layout clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists from the xschem cells
# ------------------------------------------------------------------------------
netlist: $(CELLS:%=$(NETLIST)/%.spice)

xschem/liptrak_trim_dac_n.sch xschem/liptrak_trim_dac_p.sch \
xschem/liptrak_trim_dac_n.sym xschem/liptrak_trim_dac_p.sym: xschem/gen_trim_dac.py
	$(PYTHON) xschem/gen_trim_dac.py

$(NETLIST)/liptrak_error_amp.spice: xschem/liptrak_trim_dac_n.sch xschem/liptrak_trim_dac_p.sch \
	xschem/liptrak_trim_dac_n.sym xschem/liptrak_trim_dac_p.sym

# xschem returns non-zero on a netlisting error only when it writes a log
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x -l $(NETLIST)/$*.log --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(NETLIST) -N $*.spice $<
	@! grep -qi "error" $(NETLIST)/$*.log
	@grep -q "^\*\*\.ends" $@

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typ: netlist
	$(SIGNOFF) sim signoff/liptrak.toml track --corner tt

corners: netlist
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ------------------------------------------------------------------------------
# Trim procedure
# ------------------------------------------------------------------------------
trim-plan:
	$(PYTHON) -m liptrak.trim plan --vin $(VIN) --out build/trim/plan.csv

trim-solve:
	$(PYTHON) -m liptrak.trim solve --meas $(MEAS) --out build/trim/codes.csv

layout:
	@echo "layout: the drawn core is not built yet (listed in signoff/pending)" >&2
	@false

clean:
	rm -rf build
