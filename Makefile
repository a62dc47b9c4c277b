# Enaros: ro_steal5 on SKY130

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCK := blocks/ro_steal5
NETLIST := $(BLOCK)/netlist/schematic/ro_steal5.sky130.spice
BUILD := build/ro_steal5
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlist benches layout check-guard-ring guard-ring-cases signoff test study-window clean

all: signoff

netlist: $(NETLIST)

benches: benches/startup.spice

benches/startup.spice: benches/startup.tcl $(NETLIST)
	tclsh benches/startup.tcl $(NETLIST) $@

$(NETLIST): enaros/render.tcl kits/sky130.tcl styles/stealing.tcl $(BLOCK)/sizes.sky130.tcl
	tclsh enaros/render.tcl sky130 stealing ro_steal5 $@

layout: $(BUILD)/ro_steal5.gds

$(BUILD)/ro_steal5.gds: $(BLOCK)/layout.tcl layout/generator.tcl $(NETLIST)
	mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK)/layout.tcl < /dev/null

check-guard-ring: layout
	$(PYTHON) checks/guard_ring.py $(BUILD)/ro_steal5.gds $(NETLIST) --top ro_steal5

# the check on small drawn layouts and on the built block
guard-ring-cases: layout
	$(PYTHON) tests/guard_ring_test.py

signoff: benches layout
	signoff run signoff/ro_steal5_sky130.toml

test:
	tests/run.sh

# the window bench over 20 mismatch samples at typical; too long for CI
study-window: benches layout
	signoff sim signoff/study_window_mismatch.toml window --corner tt

clean:
	rm -rf build
