# ==============================================================================
# Makefile   liptrak build, simulation and trim targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLIST  = build/netlist
LAYOUT   = build/layout
CORE_GDS = $(LAYOUT)/liptrak_error_amp.gds
CORE_PEX = $(LAYOUT)/liptrak_error_amp.pex.spice
MODEL_OSDI = build/model/liptrak.osdi
CELLS    = liptrak_bias liptrak_error_amp liptrak_pass
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING = crossings/liptrak_crossings.toml
CROSSING_CORNERS = ss_cold_3v6,ff_hot_2v7,ss_low_rc,ff_high_rc
CROSSING_BENCHES = iq dropout startup track loop ea_gain
VIN     ?= 3.3
MEAS    ?= meas.csv
CARD    ?=
DRAWS   ?= 1000
POINTS  ?= 1u,20m
RUN     ?= build/signoff/liptrak

.PHONY: all netlist gds pex model typ corners crossings check test trim-plan trim-solve layout \
        model-card trim-yield model-sweeps cout-range cout-check plots clean

all: netlist gds pex model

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
# Drawn core
# ------------------------------------------------------------------------------
gds: $(CORE_GDS)

# Magic keeps going after a Tcl error in batch mode, so the GDS is removed
# first and the log is searched.
$(CORE_GDS): $(wildcard layout/*.tcl)
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/liptrak_error_amp.tcl > magic.log 2>&1
	@! grep -E "^Error|error while|can't read|invalid command" $(LAYOUT)/magic.log
	@test -s $@

# Magic's extraction, with fingers merged and tiny wiring capacitors dropped,
# is what every bench simulates.
pex: $(CORE_PEX)

$(CORE_PEX): $(CORE_GDS) $(NETLIST)/liptrak_error_amp.spice layout/extract.toml \
	    layout/reduce_extraction.py
	$(SIGNOFF) extract layout/extract.toml liptrak_error_amp
	$(PYTHON) layout/reduce_extraction.py build/extracted/liptrak_error_amp.spice $@

layout: netlist gds pex
	$(SIGNOFF) run signoff/liptrak_core.toml
	$(SIGNOFF) sim signoff/liptrak.toml track --corner tt

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/liptrak.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typ: netlist gds pex
	$(SIGNOFF) sim signoff/liptrak.toml track --corner tt

# Each block's short bench at the crossing corners, outside CI; a bench that
# misses a row there does not stop the others.
crossings: netlist gds pex
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSING) $$bench --corner $(CROSSING_CORNERS) \
	        > build/crossings/$$bench.log 2>&1 || status=1; \
	    grep -E "^row " build/crossings/$$bench.log; \
	done; exit $$status

corners: netlist gds pex
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

check: netlist gds pex model test
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ------------------------------------------------------------------------------
# Trim procedure
# ------------------------------------------------------------------------------
trim-plan:
	$(PYTHON) -m liptrak.trim plan --vin $(VIN) --out build/trim/plan.csv

trim-solve:
	$(PYTHON) -m liptrak.trim solve --meas $(MEAS) --out build/trim/codes.csv

# ------------------------------------------------------------------------------
# Records of the model, outside CI
# ------------------------------------------------------------------------------
# Each record reads the card of the model bench at tt, or CARD=path. POINTS
# lists COUT,ESR pairs for the transistor check of the capacitor range.
model-card: netlist gds pex model
	$(SIGNOFF) sim signoff/liptrak.toml model --corner tt

trim-yield: model
	$(PYTHON) records/trim_yield.py $(if $(CARD),--card $(CARD)) --draws $(DRAWS) \
	    --out build/records/trim_yield

model-sweeps: model
	$(PYTHON) records/model_sweeps.py $(if $(CARD),--card $(CARD))

cout-range: model
	$(PYTHON) records/cout_range.py range $(if $(CARD),--card $(CARD))

cout-check: model netlist gds pex
	$(PYTHON) records/cout_range.py check $(if $(CARD),--card $(CARD)) \
	    $(addprefix --point ,$(POINTS))

# Datasheet curves from the run folders of a sign-off run (matplotlib)
plots:
	$(PYTHON) doc/plot_curves.py $(RUN) --out doc

clean:
	rm -rf build
