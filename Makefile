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

.PHONY: all require require-tcl require-layout require-signoff require-test netlists layouts signoff test cells probe plots clean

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

clean:
	rm -rf build
