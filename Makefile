PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := --corner typical --samples 0 -j 8
CORE_GDS := build/gds/pigvolt_core.gds

.PHONY: sim check test signoff model mismatch300 ksweep crossings layout extracted klayout-lvs layout-rules layout-plot

sim: extracted model
	signoff sim signoff/pigvolt.toml trim $(TYPICAL)
	signoff sim signoff/pigvolt.toml idd $(TYPICAL)
	signoff sim signoff/pigvolt.toml startup $(TYPICAL)

check: test layout-rules klayout-lvs signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: extracted model
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

model: build/model/pigvolt.osdi

build/model/pigvolt.osdi: model/pigvolt.va
	mkdir -p build/model
	openvaf $< -o $@

mismatch300: extracted model
	signoff sim signoff/pigvolt.toml trim --corner typical --samples 300 -j 4 --out build/sim/mismatch300
	$(PYTHON) -m pigvolt.mismatch build/sim/mismatch300 300 doc/mismatch_results.rst

ksweep:
	signoff sim signoff/pigvolt.toml trim $(TYPICAL)
	$(PYTHON) -m pigvolt.ksweep build/signoff/pigvolt.sim.trim build/ksweep

crossings:
	signoff run crossings/crossings.toml -j 2; status=$$?; \
	$(PYTHON) crossings/table.py build/signoff/crossings doc/crossings_results.rst || exit 1; \
	exit $$status

layout:
	$(KLAYOUT_PYTHON) layout/pigvolt_core.py $(CORE_GDS)

# selft=0 and the schematic's unit names on the npn13G2, strip bodies folded away; see doc/layout.rst
# core_netlist is emptied so that signoff extracts with Magic instead of reading the file made here
extracted: layout
	signoff extract signoff/pigvolt_core.toml pigvolt_core -D core_netlist=
	$(PYTHON) layout/extracted.py build/extracted/pigvolt_core.spice spice/pigvolt_core.spice \
	    build/extracted/pigvolt_core.annotated.spice

# the kit's LVS reader takes devices as M, Q and R elements, and compares the npn13G2 emitter size
build/lvs/pigvolt_core.spice: spice/pigvolt_core.spice
	mkdir -p build/lvs
	sed -E -e 's/^(x\S+ .* sg13_hv_[np]mos )/M\1/' \
	       -e 's/^(x\S+ .* npn13G2) selft=0/Q\1 we=0.07u le=0.9u/' \
	       -e 's/^(x\S+ .* rhigh )/R\1/' $< > $@

# run_lvs.py exits 0 on a mismatch, so the verdict is read from its log
klayout-lvs: layout build/lvs/pigvolt_core.spice
	rm -rf build/lvs/pigvolt_core
	$(KLAYOUT_PYTHON) $(KIT_KLAYOUT)/tech/lvs/run_lvs.py --layout=$(CORE_GDS) \
	    --netlist=build/lvs/pigvolt_core.spice --topcell=pigvolt_core \
	    --run_dir=build/lvs/pigvolt_core --run_mode=deep > build/lvs/pigvolt_core.log 2>&1 \
	    || { tail -20 build/lvs/pigvolt_core.log; exit 1; }
	@grep -q "Comparison mode: PASS (netlists match)" build/lvs/pigvolt_core.log \
	    || { grep -E "Status|Outcome|ERROR" build/lvs/pigvolt_core.log; exit 1; }
	@echo "klayout lvs: pigvolt_core matches spice/pigvolt_core.spice"

layout-rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py $(CORE_GDS)

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(CORE_GDS) doc/pigvolt_core_layout.png $(KIT_KLAYOUT)/tech/sg13g2.lyp
