SHELL := /bin/bash
CONFIG := signoff/helka.toml
BENCH ?= cal
CORNER ?= tt
JOBS ?= $(shell nproc)
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.spice,$(SCHEMATICS))

.PHONY: all netlists logic sim signoff test check clean rules flow

all: netlists logic layout

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch scripts/netlist.tcl
	@mkdir -p $(@D)
	tclsh scripts/netlist.tcl $< $@

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# LU.b and wide-metal spacing on the drawn CFOA core, measured by our own script
rules:
	tclsh scripts/rules.tcl build/layout/cfoa.gds cfoa

# retypes the graded tap string and prints its code table
.PHONY: r3trim
r3trim:
	tclsh cells/r3trim_gen.tcl

test:
	tclsh tests/run.tcl

# the README's test command: the project's tests, then the whole sign-off
check: all
	tclsh tests/run.tcl
	$(MAKE) rules
	signoff run signoff/cfoa.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# calibration logic: Verilator model for d_cosim, testbench, reset test, d_cosim smoke test
.PHONY: logic-tb logic-reset logic-cosim
LOGIC_RTL := rtl/helka_cal.sv rtl/helka_cal_cosim.sv

logic: build/logic/helka_cal_cosim.so

# vlnggen names its output after a .v source and writes a bare .so for .sv, so it is renamed here.
build/logic/helka_cal_cosim.so: $(LOGIC_RTL)
	rm -rf build/logic/vlnggen $@
	mkdir -p build/logic/vlnggen
	cd build/logic/vlnggen && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS ngspice vlnggen -- -Wall --top-module helka_cal_cosim \
		$(addprefix $(CURDIR)/,$(LOGIC_RTL)) > build.log 2>&1 || { cat build.log; exit 1; }
	@if [ ! -f build/logic/vlnggen/.so ]; then cat build/logic/vlnggen/build.log; \
		echo "make logic: vlnggen built no shared object, see build/logic/vlnggen/build.log"; exit 1; fi
	@if grep -q -e '-march=native' build/logic/vlnggen/build.log; then \
		echo "make logic: the build used -march=native"; exit 1; fi
	mv build/logic/vlnggen/.so $@

logic-tb:
	tclsh benches/logic_tb.tcl

logic-reset:
	tclsh benches/logic_reset.tcl

logic-cosim: logic
	tclsh tests/logic/cosim_smoke.tcl

# the logic's stock OpenROAD flow to 6_final, with its route violations, slacks and derate
flow:
	tclsh scripts/flow.tcl build/flow

# every trim code by transient at tt, about 40 minutes, under the tripled time-outs of
# sweeps/trim_full.toml; the summary and each code's period go to build/trim-full.log
.PHONY: trim-full plots
trim-full: all
	TRIM_FULL=1 signoff sim sweeps/trim_full.toml trim --corner tt --samples 0 > build/trim-full.log 2>&1; \
	status=$$?; cat build/signoff/helka.sim.trim/spec/trim/tt/command.log >> build/trim-full.log; \
	cat build/trim-full.log; exit $$status

# the datasheet's plots from the last sign-off run
plots:
	tclsh scripts/plots.tcl build/signoff/helka/spec doc/plots

# the logic testbench's parameter sets, from the model bench of the last sign-off run
.PHONY: model-params
model-params:
	tclsh scripts/model_params.tcl build/signoff/helka/spec tests/cases/model

# the README's results table from the last sign-off run
.PHONY: results
results:
	tclsh scripts/results.tcl build/signoff/helka/spec

# each block's shortest bench once at the crossings of sweeps/crossings.toml and at ss_cold,
# nominal devices; the figures go to build/crossings.log
CROSSINGS := ss_cold,ff_hot_low,ss_bcs_cold,ff_wcs_hot
CROSSING_BENCHES := window clamp duty loop start fv trim
.PHONY: crossings
crossings: all
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# the CFOA core drawn in Magic; the GDS carries EXTBlock over the rppd segments
.PHONY: layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/cfoa.gds

build/layout/cfoa.gds: layout/cfoa.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cfoa.tcl > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@grep -q '^cfoa: ' build/layout/magic.log || { cat build/layout/magic.log; echo "make layout: the script stopped"; exit 1; }
	@grep '^cfoa: ' build/layout/magic.log

# the datasheet's picture of the drawn core
.PHONY: layout-plot
layout-plot: build/layout/cfoa.gds
	$(PYTHON_EXE) layout/plot.py build/layout/cfoa.gds doc/plots/cfoa_layout.png
