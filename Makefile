# olepad build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
RTL := rtl/channel_cosim.sv rtl/channel_control.sv
CONFIGS := $(wildcard signoff/*.toml)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
PYTHON ?= python3
# signoff counts every core of the machine, so pass it the cores that this process may use
CORES ?= $(shell nproc)

.PHONY: all netlist rtl layout sim sweeps crossings scans results test pytest signoff pending clean doc/channel_tt.png

all: netlist rtl layout

netlist: $(NETLISTS)

rtl: build/rtl/channel_cosim.so

layout: $(LAYOUTS)

build/xschem/%.spice: xschem/%.sch | $(HOME)/.xschem
	@mkdir -p build/xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

$(HOME)/.xschem:
	mkdir -p $@

# Draw each block in its own folder, since Magic writes its cells where it runs
build/gds/%.gds: layout/%.tcl
	@rm -rf build/gds/$* && mkdir -p build/gds/$*
	cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@test -f build/gds/$*/$*.gds || { cat build/gds/$*/magic.log; echo "no GDS from $<"; exit 1; }
	cp build/gds/$*/$*.gds $@

# Layout pictures for the docs, kept out of all and test
doc/%_layout.png: build/gds/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

doc/block_diagram.png: olepad/diagram.py
	$(PYTHON) -m olepad.diagram $@

# vlnggen names its library after the first .v file, so rename the default
build/rtl/channel_cosim.so: $(RTL)
	@rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module channel_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f build/rtl/.so || { cat build/rtl/vlnggen.log; exit 1; }
	mv build/rtl/.so $@

# One conversion at the typical corner, plotted into build/
sim: all
	signoff sim sim/olepad.toml single --corner tt --samples 0 --out build/sim
	$(PYTHON) -m olepad.plot build/sim/spec/single/tt/conversion/waves.txt build/channel_tt.png

# The datasheet's channel picture, from the whole channel bench at the typical corner
doc/channel_tt.png: all
	signoff sim signoff/olepad.toml channel --corner tt --samples 0 --out build/channel_tt
	$(PYTHON) -m olepad.plot build/channel_tt/spec/channel/tt/quiet/waves.txt $@

# Block benches at the crossings of the corner ranges, outside CI
crossings: all
	$(PYTHON) -m olepad.crossings --out doc/crossings.rst

# Start-up at every clock phase and the gain calibration one code a run, outside CI
sweeps: all
	$(PYTHON) -m olepad.sweeps --out doc/sweeps.rst

# Threshold scans and the full linearity record from the model, outside CI
scans: all
	$(PYTHON) -m olepad.scans --doc doc --out build/scans

# Results tables of the last signoff runs, for the README
results:
	$(PYTHON) -m olepad.results --out doc/results.md

# Control logic through the stock OpenROAD flow, with its routed GDS in build/flow
.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) -m olepad.flow

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run -j $(CORES) $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all pytest signoff pending

clean:
	rm -rf build
