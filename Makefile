VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PYTHON := $(PYTHON)
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := --corner typical --samples 0 -j 8
DRAWN := pigvolt_core pigvolt_amp
PLOTS_VENV := build/plots-venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python
PLOTS_RUN := --samples 0 -j 2
PSRR_TONES := 10,100,1000,10000,100000
STDCELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
VDDD := 1.2

# The project's packages go into a virtual environment, because a distribution's own python3
# refuses a system-wide install. Its bin comes first on the PATH, so that signoff's post
# commands (python3 -m ...) run in it too.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sim check test signoff model mismatch300 plots ksweep crossings layout extracted klayout-lvs layout-rules layout-plot \
        seq-test seq-netlist seq-gates seq-vvp seq-cosim sleep-current sleep-current-full

sim: extracted model
	signoff sim signoff/pigvolt.toml trim $(TYPICAL)
	signoff sim signoff/pigvolt.toml idd $(TYPICAL)
	signoff sim signoff/pigvolt.toml startup $(TYPICAL)

check: test layout-rules klayout-lvs signoff

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# The reference's configuration runs on eight cores, and beside it the others run one after
# another on four, the sample-and-hold's long runs first. The machine is loaded half as much again
# while both lanes run, and the reference's lane takes it alone once the second has finished.
# Each log is printed once both lanes have finished.
LANE_A := signoff/pigvolt.toml
LANE_B := signoff/pigvolt_sh.toml $(filter-out $(LANE_A) signoff/pigvolt_sh.toml,$(CONFIGS))

signoff: extracted model $(VENV)/installed build/seq/pigvolt_seq.vvp build/seq/pigvolt_seq.spice
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@mkdir -p build/signoff-logs
	@lane() { cores=$$1; shift; status=0; for config in "$$@"; do \
	    signoff run -j $$cores $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; return $$status; }; \
	lane 8 $(LANE_A) & a=$$!; lane 4 $(LANE_B) & b=$$!; \
	status=0; wait $$a || status=1; wait $$b || status=1; \
	for config in $(CONFIGS); do cat build/signoff-logs/$$(basename $$config .toml).log; done; exit $$status

model: build/model/pigvolt.osdi

build/model/pigvolt.osdi: model/pigvolt.va
	mkdir -p build/model
	openvaf $< -o $@

# A sample outside the limits makes signoff sim exit non-zero but still belongs in the record, so its
# status is ignored. The summary and the histogram refuse a run that lacks any of the 300 samples.
mismatch300: extracted model $(PLOTS_VENV)/installed
	-signoff sim signoff/pigvolt.toml trim --corner typical --samples 300 -j 4 --out build/sim/mismatch300
	$(PYTHON) -m pigvolt.mismatch build/sim/mismatch300 300 doc/mismatch_results.rst
	$(PLOTS_PYTHON) -m plots.mismatch build/sim/mismatch300 doc/pigvolt_mismatch.png

ksweep: $(VENV)/installed
	signoff sim signoff/pigvolt.toml trim $(TYPICAL)
	$(PYTHON) -m pigvolt.ksweep build/signoff/pigvolt.sim.trim build/ksweep

crossings: $(VENV)/installed
	signoff run crossings/crossings.toml -j 2; status=$$?; \
	$(PYTHON) crossings/table.py build/signoff/crossings doc/crossings_results.rst || exit 1; \
	exit $$status

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

layout: $(VENV)/installed
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

# selft=0 and the schematic's unit names on the npn13G2, strip bodies folded away; see doc/layout.rst
# the netlist keys are emptied so that signoff extracts with Magic instead of reading the files made here
extracted: layout
	signoff extract signoff/pigvolt_core.toml pigvolt_core -D core_netlist=
	signoff extract signoff/pigvolt_amp.toml pigvolt_amp -D amp_netlist=
	for cell in $(DRAWN); do \
	    $(PYTHON) layout/extracted.py build/extracted/$$cell.spice spice/$$cell.spice \
	        build/extracted/$$cell.annotated.spice || exit 1; \
	done

# the kit's LVS reader takes devices as M, Q, R and C elements, and compares the npn13G2 emitter size
build/lvs/%.spice: spice/%.spice
	mkdir -p build/lvs
	sed -E -e 's/^(x\S+ .* sg13_hv_[np]mos )/M\1/' \
	       -e 's/^(x\S+ .* npn13G2) selft=0/Q\1 we=0.07u le=0.9u/' \
	       -e 's/^(x\S+ .* rhigh )/R\1/' \
	       -e 's/^(x\S+ .* cap_cmim )/C\1/' $< > $@

klayout-lvs: $(DRAWN:%=klayout-lvs-%)

.PRECIOUS: build/lvs/%.spice

# run_lvs.py exits 0 on a mismatch, so the verdict is read from its log
klayout-lvs-%: layout build/lvs/%.spice
	rm -rf build/lvs/$*
	$(KLAYOUT_PYTHON) $(KIT_KLAYOUT)/tech/lvs/run_lvs.py --layout=build/gds/$*.gds \
	    --netlist=build/lvs/$*.spice --topcell=$* \
	    --run_dir=build/lvs/$* --run_mode=deep > build/lvs/$*.log 2>&1 \
	    || { tail -20 build/lvs/$*.log; exit 1; }
	@grep -q "Comparison mode: PASS (netlists match)" build/lvs/$*.log \
	    || { grep -E "Status|Outcome|ERROR" build/lvs/$*.log; exit 1; }
	@echo "klayout lvs: $* matches spice/$*.spice"

# every cell is checked before the target fails
layout-rules: layout
	@status=0; for cell in $(DRAWN); do \
	    echo "build/gds/$$cell.gds"; $(KLAYOUT_PYTHON) layout/rules.py build/gds/$$cell.gds || status=1; \
	done; exit $$status

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py doc/pigvolt_layout.png $(KIT_KLAYOUT)/tech/sg13g2.lyp \
	    $(DRAWN:%=build/gds/%.gds)

# the plot scripts need matplotlib, which the project does not otherwise use, so it is kept in its own environment
$(PLOTS_VENV)/installed: requirements.txt plots/requirements.txt
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet -r requirements.txt -r plots/requirements.txt
	touch $@

# the psrr row misses its 100 Hz limit at the higher tones, so signoff's status is ignored there
# and the plot script checks that every tone ran
plots: extracted model $(PLOTS_VENV)/installed
	signoff sim signoff/pigvolt.toml trim --corner typical,slow,fast $(PLOTS_RUN) --out build/sim/plots_trim
	signoff sim signoff/pigvolt.toml startup --corner typical $(PLOTS_RUN) --out build/sim/plots_startup
	signoff sim signoff/pigvolt.toml loop --corner typical $(PLOTS_RUN) --out build/sim/plots_loop
	signoff sim signoff/pigvolt.toml noise --corner typical,slow,fast $(PLOTS_RUN) --out build/sim/plots_noise
	-signoff sim signoff/pigvolt.toml psrr --corner typical,slow,fast $(PLOTS_RUN) \
	    --at tone_frequency=$(PSRR_TONES) --out build/sim/plots_psrr
	$(PLOTS_PYTHON) -m plots.vref_temperature build/sim/plots_trim doc/pigvolt_vref_temperature.png
	$(PLOTS_PYTHON) -m plots.startup build/sim/plots_startup doc/pigvolt_startup.png
	$(PLOTS_PYTHON) -m plots.loop_gain build/sim/plots_loop doc/pigvolt_loop_gain.png
	$(PLOTS_PYTHON) -m plots.noise build/sim/plots_noise doc/pigvolt_noise.png
	$(PLOTS_PYTHON) -m plots.psrr --tones $(PSRR_TONES) build/sim/plots_psrr doc/pigvolt_psrr.png

# sequencer
seq-test: $(VENV)/installed
	$(PYTHON) -m pigvolt.sequence

seq-netlist: build/seq/pigvolt_seq.spice

# the testbench and the reset test on the synthesised netlist, with the kit's cell models
seq-gates: build/seq/pigvolt_seq.spice $(VENV)/installed
	$(PYTHON) -m pigvolt.sequence --netlist build/seq/pigvolt_seq.v --out build/seq/gates | tee build/seq/gates.txt
	@grep -qx "failures = 0" build/seq/gates.txt && grep -qx "unknown_outputs = 0" build/seq/gates.txt

build/seq/stdcells.v: synth/stdcells.py
	mkdir -p build/seq
	python3 synth/stdcells.py $(STDCELLS)/spice/sg13g2_stdcell.spice \
	    $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/seq/stdcells.v build/seq/stdcells_power.v

build/seq/pigvolt_seq.spice: rtl/pigvolt_seq.sv synth/pigvolt_seq.tcl synth/pigvolt_seq_supplied.v build/seq/stdcells.v
	yosys -q -l build/seq/yosys.log -c synth/pigvolt_seq.tcl
	@grep -E "^ +[0-9]+ .*(cells|dfrbpq)" build/seq/pigvolt_seq.stat

seq-vvp: build/seq/pigvolt_seq.vvp

build/seq/pigvolt_seq.vvp: rtl/pigvolt_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ -s pigvolt_seq $<

# signoff puts the project's path in place of $$ROOT when it reads a deck and gives vddd from the corner,
# so this does the same
seq-cosim: build/seq/pigvolt_seq.vvp
	sed "s|\$$ROOT|$(CURDIR)|g" spice/pigvolt_seq_cosim.spice > build/seq/pigvolt_seq_cosim.spice
	sed -e "s|\$$ROOT/spice/|$(CURDIR)/build/seq/|" -e "1a .param vddd=$(VDDD)" benches/seq_cosim.sp > build/seq/seq_cosim.sp
	cd build/seq && ngspice -b seq_cosim.sp > seq_cosim.log 2>&1 || { tail -20 seq_cosim.log; exit 1; }
	@! grep -E "^(Error|ERROR)|error:|failed" build/seq/seq_cosim.log
	@grep -E "^[a-z_]+ = " build/seq/seq_cosim.log

# sequencer's supply current at transistor level, typical corner
# The sequence bench is run only for the header and the start-up file that signoff writes for the
# typical corner, which the decks of the sleep-current command need outside a signoff run.
SLEEP_SETUP := build/sleep/setup
SLEEP_RUN = SIGNOFF_HEADER=$(CURDIR)/$(SLEEP_SETUP)/spec/sequence/typical/header.spice \
	SIGNOFF_VDDD=$(VDDD) SPICE_USERINIT_DIR=$(CURDIR)/$(SLEEP_SETUP)/spice $(PYTHON) -m pigvolt.sleep_current

$(SLEEP_SETUP)/spice/.spiceinit: signoff/pigvolt_sh.toml $(VENV)/installed
	signoff sim signoff/pigvolt_sh.toml sequence --corner typical --samples 0 -j 1 --out $(SLEEP_SETUP) > /dev/null

sleep-current: build/seq/pigvolt_seq.spice $(SLEEP_SETUP)/spice/.spiceinit
	mkdir -p build/sleep
	$(SLEEP_RUN) --out build/sleep/windows > build/sleep/windows.txt; status=$$?; \
	cat build/sleep/windows.txt; exit $$status

# one whole period from reset, several hours on one thread, so it is kept out of CI
sleep-current-full: build/seq/pigvolt_seq.spice $(SLEEP_SETUP)/spice/.spiceinit
	mkdir -p build/sleep
	$(SLEEP_RUN) --full --out build/sleep/full > build/sleep/full.txt; status=$$?; \
	cat build/sleep/full.txt; exit $$status
