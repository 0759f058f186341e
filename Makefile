SIZES   := design/opamp_sizes.json
CELLS   := opamp_core opamp_bias opamp
NETLIST := $(CELLS:%=build/cells/%.spice)
RECORD  := $(CELLS:%=build/cells/%.devices.json)
GDS     := $(CELLS:%=build/gds/%.gds)
SEQUENCER := build/sequencer/sequencer.so
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
# The kit's PCell library writes fixed file names into the temporary folder, so every KLayout
# run gets a folder of its own and two runs at once cannot collide.
KLAYOUT = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.DELETE_ON_ERROR:

.PHONY: all require require-tcl require-layout require-signoff require-test netlists layouts signoff test cells probe plots score score-runs bias-sweep clean

all: netlists layouts signoff

# REQUIREMENTS OF EACH TARGET
require: require-tcl require-layout require-signoff require-test

require-tcl:
	@tools/require.sh tcl

require-layout:
	@tools/require.sh klayout kit

require-signoff:
	@tools/require.sh signoff magic netgen ngspice kit

require-test:
	@tools/require.sh tcl ngspice klayout signoff iverilog kit

# NETLISTS AND DEVICE RECORDS
netlists: $(NETLIST) $(RECORD)

$(NETLIST) $(RECORD) &: $(SIZES) bin/todampsizer lib/todamp/*.tcl | require-tcl
	bin/todampsizer netlist $(SIZES) build/cells

# LAYOUTS
# Each cell is drawn from its device record alone, and the top cell places the GDS of the core and the reference.
layouts: $(GDS)

build/gds/opamp_core.gds: build/cells/opamp_core.devices.json layout/*.py | require-layout
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/opamp_core.py -rd record=$< -rd out=$@

build/gds/opamp_bias.gds: build/cells/opamp_bias.devices.json layout/*.py | require-layout
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/opamp_bias.py -rd record=$< -rd out=$@

build/gds/opamp.gds: build/cells/opamp.devices.json build/gds/opamp_core.gds build/gds/opamp_bias.gds layout/*.py | require-layout
	$(KLAYOUT) -r layout/opamp.py -rd record=$< -rd core=build/gds/opamp_core.gds -rd bias=build/gds/opamp_bias.gds -rd out=$@

# SEQUENCER
# vlnggen writes NAME.so and NAME_obj_dir into the folder that it runs in, and exits 0
# when Verilator fails, so the library is removed first and must exist afterwards.
$(SEQUENCER): rtl/sequencer.v
	@tools/require.sh ngspice
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && ngspice -b $(VLNGGEN) $(CURDIR)/$< > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen wrote no $@" >&2; exit 1; }

signoff: $(NETLIST) $(GDS) $(SEQUENCER) | require-signoff
	signoff run signoff/opamp.toml

test: $(SEQUENCER) | require-test
	tclsh tests/run.tcl

# COMMITTED COPIES
cells: $(NETLIST)
	cp $(NETLIST) cells/

probe: doc/probe/devices.out doc/probe/rz_sweep.out

doc/probe/devices.out: doc/probe/devices.sp $(NETLIST)
	@mkdir -p build/probe
	cp doc/probe/devices.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probe/
	cd build/probe && PDK=ihp-sg13g2 ngspice -b devices.sp > devices.log 2>&1
	{ echo "written by make probe from doc/probe/devices.sp (ngspice, kit models at tt)"; \
	  grep -E '^[a-z_0-9]+ = |^square' build/probe/devices.log; } > $@

doc/probe/rz_sweep.out: doc/probe/rz_sweep.sh $(SIZES) benches/ac.sp benches/conditions.sp bin/todampsizer lib/todamp/*.tcl
	doc/probe/rz_sweep.sh > $@

plots: doc/tables.svg

doc/tables.svg: doc/plot_tables.py lib/todamp/tables.tcl signoff/opamp.limits.toml
	@tools/require.sh tcl ngspice kit
	bin/todampsizer tables
	python3 doc/plot_tables.py build/tables --svg $@ > build/tables_peaks.txt

# SCORE OF REFINE
# Every tests/cases/refine_*.spec through refine, SCORE_JOBS at once, then the table in doc/refine.rst.
# The tables are swept first, because refines that sweep a missing table at the same time
# would share its run folder.
SCORE_JOBS  := 2
SCORE_NAMES := $(basename $(notdir $(wildcard tests/cases/refine_*.spec)))
SCORE_EXITS := $(SCORE_NAMES:%=build/score/%/exit)

score:
	@tools/require.sh tcl ngspice signoff kit
	rm -rf build/score
	@mkdir -p build/score
	git rev-parse --short HEAD > build/score/commit
	git status --porcelain --untracked-files=no > build/score/changes
	bin/todampsizer tables -j $(SCORE_JOBS) > build/score/tables.out 2>&1 || { cat build/score/tables.out; exit 1; }
	@echo "score: $(words $(SCORE_EXITS)) refines planned, $(SCORE_JOBS) at once"
	@$(MAKE) --no-print-directory -j $(SCORE_JOBS) score-runs
	tclsh tools/score.tcl --command "make score SCORE_JOBS=$(SCORE_JOBS)"

score-runs: $(SCORE_EXITS)

# The recipe keeps refine's exit code for tools/score.tcl and does not pass it on, so a refine
# that stops short or crashes does not stop the others. The lock keeps the count in order.
build/score/%/exit: tests/cases/%.spec
	@mkdir -p $(@D)
	@bin/todampsizer refine $< -j 1 --work $(@D)/work --json $(@D)/sizes.json > $(@D)/refine.out 2>&1; \
	status=$$?; \
	{ flock 9; echo $$status > $@; \
	  echo "score: $$(ls build/score/*/exit | wc -l) of $(words $(SCORE_EXITS)) refines done, $* exited $$status"; \
	} 9> build/score/progress.lock

# SWEEP OF THE REFERENCE
# The delivered current of opamp_bias at the crossings of the range under signoff sim, on the
# schematic, or with BIAS_SWEEP_NETLIST=layout on the layout of the last signoff run. NETLIST
# is taken by the netlists above, hence the longer name.
BIAS_SWEEP_JOBS    := 2
BIAS_SWEEP_NETLIST := schematic
BIAS_SWEEP_COMMAND := make bias-sweep BIAS_SWEEP_JOBS=$(BIAS_SWEEP_JOBS)$(if $(filter-out schematic,$(BIAS_SWEEP_NETLIST)), BIAS_SWEEP_NETLIST=$(BIAS_SWEEP_NETLIST))

bias-sweep: netlists
	@tools/require.sh tcl ngspice signoff kit
	tclsh tools/bias_sweep.tcl -j $(BIAS_SWEEP_JOBS) --netlist $(BIAS_SWEEP_NETLIST) --command "$(BIAS_SWEEP_COMMAND)"

# CORNERS AT THE EXTREMES
# The sweep of the committed netlists in cells/, judged against the corners of signoff/opamp.toml,
# as tests/corners.test runs it in make test. It keeps out of build/bias_sweep.
.PHONY: bias-check
bias-check:
	@tools/require.sh tcl ngspice signoff kit
	tclsh tools/bias_sweep.tcl -j $(BIAS_SWEEP_JOBS) --cells cells --folder build/bias_check \
		--check signoff/opamp.toml --command "make bias-check BIAS_SWEEP_JOBS=$(BIAS_SWEEP_JOBS)"

clean:
	rm -rf build
