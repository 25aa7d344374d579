# a recipe fails with the first command or pipe stage that fails, so signoff's status survives a grep
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CORNER ?= tt
TEMP ?=
VIN ?=
ILOAD ?=
CLOAD ?=
CONFIG := signoff/donreg.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := bias ref_filter level_shift cafvf_loop pass_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
# python with the klayout module, for the layout plot
PYTHON_EXE ?= python3

at = $(if $(VIN),--at vdd=$(VIN)) $(if $(ILOAD),--at iload=$(ILOAD)) $(if $(CLOAD),--at cload=$(CLOAD))
temp = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: deps netlist schematic-png layout layout-plot resistance pex sim psrr noise pz model ripple crossings wires mismatch headroom budget branches hold datasheet check test pending clean

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_subckt 1' --tcl 'set undo_type memory' -o $(@D) $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@
	grep -q '^\.subckt $*\b' $@

schematic-png: $(CELLS:%=doc/plots/sch_%.png)

doc/plots/sch_%.png: cells/%.sch cells/%.sym doc/plots/schematic.py
	python3 doc/plots/schematic.py $< $@
	@test -s $@

layout:
	@mkdir -p build/layout
	@# magic writes to a name of its own, so a concurrent reader never sees a partial core.gds
	tmp=build/layout/core.$$$$.gds; log=build/layout/magic.$$$$.log; \
	if LAYOUT_GDS=$$tmp magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >$$log 2>&1 \
	  && test -s $$tmp; then mv -f $$tmp build/layout/core.gds; mv -f $$log build/layout/magic.log; \
	else tail -20 $$log; rm -f $$tmp $$log; exit 1; fi

layout-plot: layout
	$(PYTHON_EXE) doc/plots/core_layout.py

# outside CI: the resistance of the wires in the loop, solved on the drawn shapes; one thread for SuperLU
resistance: deps layout
	@mkdir -p build/resistance
	$(PYTHON_EXE) -m measure.resistance export build/layout/core.gds build/resistance/nets.json
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m measure.resistance solve build/resistance/nets.json

pex: netlist layout
	signoff run signoff/core.toml --only drc,lvs,pex -j 2

sim: deps netlist layout
	signoff sim $(CONFIG) top --corner $(CORNER) --samples 0 $(at) $(temp)

psrr: deps netlist layout
	signoff sim $(CONFIG) psrr --corner $(CORNER) --samples 0 $(at) $(temp) | grep -E 'psrr_100k_db|error|fail'

noise: deps netlist layout
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0 $(at) $(temp) | grep -E 'vn_|error|fail'

pz: deps netlist layout
	signoff sim $(CONFIG) stab --corner $(CORNER) --samples 0 --at iload=0,20u,50u,0.1m,5m --at cload=0,50p --out build/pz
	$(PYTHON) -m measure.polezero build/pz/spec/stab/*

# block benches, fit and compiled model against the transistors, at the points of model_psrr and noise_integrated
model: deps netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model

# outside CI: 1 ms of supply ripple from logic beside the regulator, on the model fitted at 5 mA
ripple: deps netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --at iload=5m --at vdd=1.62 --out build/ripple/fit
	$(PYTHON) -m measure.ripple build/ripple/fit/spec/model/$(CORNER)_iload_5m_vdd_1.62 build/ripple $(CORNER)

# outside CI: the shortest bench of each block at the crossings of the ranges
crossings: deps netlist layout
	signoff sim benches/crossings.toml dc stab bias_start psrr --samples 0 -j 2 --out build/crossings

# outside CI: the phase margin with the core's wire resistance extracted, beside the sign-off extraction,
# at the two loads of the lowest margins; the RC netlist has some 37,000 resistors. Every corner runs,
# and the target fails after the last when any run failed
WIRES_AT := --at iload=0,5m --at cload=50p --at vdd=1.98
wires: deps netlist layout
	@mkdir -p build/wires
	status=0; for corner in tt ss ff ff_cold; do \
	  signoff sim $(CONFIG) stab --corner $$corner --samples 0 $(WIRES_AT) -j 2 --out build/wires/c_$$corner \
	    > build/wires/c_$$corner.log || status=1; \
	  signoff sim benches/wires.toml stab --corner $$corner --samples 0 $(WIRES_AT) -j 2 --out build/wires/rc_$$corner \
	    > build/wires/rc_$$corner.log || status=1; \
	  grep -h '^stab' build/wires/c_$$corner.log build/wires/rc_$$corner.log || status=1; \
	done; exit $$status

# outside CI: 200 fixed-seed mismatch samples of dc at the two corners of doc/notes/mismatch.md
mismatch: deps netlist layout
	signoff sim $(CONFIG) dc --corner tt --samples 200 --at iload=5m --at vdd=1.62 -j 2 --out build/mismatch/tt > build/mismatch-tt.log
	signoff sim $(CONFIG) dc --corner ff --samples 200 --at iload=0 --at vdd=1.98 -j 2 --out build/mismatch/ff > build/mismatch-ff.log
	$(PYTHON) -m measure.mismatch build/mismatch/tt/spec/dc vout_v=1.35 gate_v=0 node_a_v=0
	$(PYTHON) -m measure.mismatch build/mismatch/ff/spec/dc vout_v=1.35 gate_v=0 node_a_v=0

# outside CI: V_DS above V_DSAT of the loop's devices at the operating point, over the corners of
# benches/headroom.toml. The table is printed even when a run misses the output row, and the target then fails.
headroom: deps netlist
	status=0; signoff sim benches/headroom.toml headroom --schematic --samples 0 --at iload=0,5m -j 2 \
	  --out build/headroom > build/headroom.log || status=$$?; \
	grep -v '^headroom ' build/headroom.log || true; \
	$(PYTHON) -m measure.headroom build/headroom/spec/headroom benches/headroom.toml; exit $$status

# outside CI: the settle budget at the pass gate over the sign-off corners, on the schematic
budget: deps netlist
	signoff sim benches/budget.toml budget --schematic --samples 0 -j 2 --out build/budget | tee build/budget.log

# outside CI: the quiescent current by branch at tt and zero load, on the schematic
branches: deps netlist
	signoff sim benches/budget.toml branches --schematic --corner tt --samples 0 --out build/branches | tee build/branches.log

# outside CI: the core's drive nodes with holdb low and the bias lines forced off, on the schematic
hold: deps netlist
	signoff sim benches/hold.toml hold --schematic --samples 0 -j 2 --out build/hold | tee build/hold.log

# from the last signoff run in build/signoff; fails if a source file changed since that run
datasheet: deps netlist
	$(PYTHON) -m measure.plots build/signoff/donreg --output doc/plots/supply_events.png --settle-output doc/plots/settle_worst.png
	$(PYTHON) -m measure.datasheet

test: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the benches' post scripts run in this environment too, so an externally managed python is left alone
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

check: deps netlist layout test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
