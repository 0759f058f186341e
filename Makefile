SIZES   := design/opamp_sizes.json
CELLS   := opamp_core opamp
NETLIST := $(CELLS:%=build/cells/%.spice)
GDS     := $(CELLS:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.DELETE_ON_ERROR:

.PHONY: all require netlists layouts signoff test cells probe clean

all: require netlists layouts signoff

require:
	@tools/require.sh

netlists: $(NETLIST)

layouts: $(GDS)

$(NETLIST) &: $(SIZES) bin/todampsizer lib/todamp/*.tcl
	bin/todampsizer netlist $(SIZES) build/cells

build/gds/opamp_core.gds: $(SIZES) layout/*.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/opamp_core.py -rd sizes=$(SIZES) -rd out=$@

build/gds/opamp.gds: build/gds/opamp_core.gds layout/*.py
	$(KLAYOUT) -r layout/opamp.py -rd sizes=$(SIZES) -rd out=$@

signoff: $(NETLIST) $(GDS)
	signoff run signoff/opamp.toml

test: require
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

doc/probe/rz_sweep.out: doc/probe/rz_sweep.sh $(SIZES) benches/ac.sp bin/todampsizer lib/todamp/*.tcl
	doc/probe/rz_sweep.sh > $@

clean:
	rm -rf build
