# Enaros: ro_steal5 on SKY130

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the kits)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCK := blocks/ro_steal5
NETLIST := $(BLOCK)/netlist/schematic/ro_steal5.sky130.spice
BUILD := build/ro_steal5
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlist benches layout check-guard-ring guard-ring-cases generator-first-cut signoff wiring test study-window study-decision studies clean

all: signoff

netlist: $(NETLIST)

benches: benches/startup.spice

benches/startup.spice: benches/startup.tcl enaros/netlist.tcl $(NETLIST)
	tclsh benches/startup.tcl $(NETLIST) $@

$(NETLIST): enaros/render.tcl kits/sky130.tcl styles/stealing.tcl $(BLOCK)/sizes.sky130.tcl
	tclsh enaros/render.tcl sky130 stealing ro_steal5 $@

layout: $(BUILD)/ro_steal5.gds

$(BUILD)/ro_steal5.gds: $(BLOCK)/layout.tcl layout/generator.tcl enaros/netlist.tcl $(NETLIST)
	mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK)/layout.tcl < /dev/null

# the block's layout script on the first cut's sizes, checked by drc and lvs
FIRST_CUT := build/first_cut
generator-first-cut:
	mkdir -p $(FIRST_CUT)
	tclsh enaros/render.tcl sky130 stealing ro_steal5 $(FIRST_CUT)/ro_steal5.sky130.spice \
		tests/cases/layout/first_cut.sizes.tcl
	LAYOUT_NETLIST=$(FIRST_CUT)/ro_steal5.sky130.spice LAYOUT_BUILD=$(FIRST_CUT) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK)/layout.tcl < /dev/null
	signoff run signoff/generator_first_cut.toml --only drc,lvs

check-guard-ring: layout
	$(PYTHON) checks/guard_ring.py $(BUILD)/ro_steal5.gds $(NETLIST) --top ro_steal5

# the check on small drawn layouts and on the built block
guard-ring-cases: layout
	$(PYTHON) tests/guard_ring_test.py

signoff: benches layout
	signoff run signoff/ro_steal5_sky130.toml

# wiring of the ring nodes and the opening nodes in the sign-off's extracted netlist, each
# within 15 % of its group's mean, and each sum against an ngspice AC run of the same net
EXTRACTED := build/signoff/ro_steal5_sky130/netlists/ro_steal5.spice
wiring:
	@test $(EXTRACTED) -nt $(BUILD)/ro_steal5.gds || \
		{ echo "wiring: $(EXTRACTED) is missing or older than the layout; run the sign-off first"; exit 1; }
	bin/enaros wiring --netlist $(EXTRACTED) --nets "ring1 ring2 ring3 ring4 ring5" \
		--nets "xstage1_a xstage2_a xstage3_a xstage4_a xstage5_a" --check-ac build/tests/wiring

test:
	tests/run.sh

# the window bench over 20 mismatch samples at typical; too long for CI
study-window: benches layout
	signoff sim signoff/study_window_mismatch.toml window --corner tt

# the jitter bench's charged runs with the steal windows as built, held open and cut off, on
# the extracted block at typical; too long for CI
study-decision: benches layout
	signoff sim signoff/study_decision.toml decision --corner tt

# every study that is too long for CI
studies: study-window study-decision

clean:
	rm -rf build
