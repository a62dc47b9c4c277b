# Enaros: ro_steal5 on SKY130

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the kits)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCK := blocks/ro_steal5
NETLIST := $(BLOCK)/netlist/schematic/ro_steal5.sky130.spice
BUILD := build/ro_steal5
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlist benches layout check-guard-ring check-lef-pins guard-ring-cases generator-first-cut signoff wiring test \
	study-window study-decision study-inv5 study-starved5 study-blocks study-reference studies clean

all: signoff

netlist: $(NETLIST)

benches: benches/startup.spice

benches/startup.spice: benches/startup.tcl enaros/netlist.tcl $(NETLIST)
	tclsh benches/startup.tcl $(NETLIST) $@

STYLE_FILES := bin/enaros enaros/render.tcl enaros/netlist.tcl kits/sky130.tcl styles/shared.tcl

$(NETLIST): $(STYLE_FILES) styles/stealing.tcl $(BLOCK)/sizes.sky130.tcl
	bin/enaros render --kit sky130 --style stealing --sizes $(BLOCK)/sizes.sky130.tcl --out $@

layout: $(BUILD)/ro_steal5.gds

$(BUILD)/ro_steal5.gds: $(BLOCK)/layout.tcl layout/generator.tcl enaros/netlist.tcl $(NETLIST)
	mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK)/layout.tcl < /dev/null

# the block's layout script on the first cut's sizes, checked by drc and lvs
FIRST_CUT := build/first_cut
generator-first-cut:
	mkdir -p $(FIRST_CUT)
	bin/enaros render --kit sky130 --style stealing --sizes tests/cases/layout/first_cut.sizes.tcl \
		--out $(FIRST_CUT)/ro_steal5.sky130.spice
	LAYOUT_NETLIST=$(FIRST_CUT)/ro_steal5.sky130.spice LAYOUT_BUILD=$(FIRST_CUT) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK)/layout.tcl < /dev/null
	signoff run signoff/generator_first_cut.toml --only drc,lvs

check-guard-ring: layout
	$(PYTHON) checks/guard_ring.py $(BUILD)/ro_steal5.gds $(NETLIST) --top ro_steal5

# the built LEF's pin directions and supply uses, as the README's port table gives them
check-lef-pins: layout
	bin/enaros lef-pins --lef $(BUILD)/ro_steal5.lef \
		--pin en:input --pin out:output --pin vdd:inout:power --pin vss:inout:ground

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

# The study blocks of the other two styles, rendered as the cell ro_steal5 so that the shared
# benches and the specification's area row judge them; signed off by make studies, not in CI
INV := blocks/ro_inv5
INV_NETLIST := $(INV)/netlist/schematic/ro_inv5.sky130.spice
STARVED := blocks/ro_starved5
STARVED_NETLIST := $(STARVED)/netlist/schematic/ro_starved5.sky130.spice

$(INV_NETLIST): $(STYLE_FILES) styles/inverter.tcl $(INV)/sizes.sky130.tcl
	mkdir -p $(dir $@)
	bin/enaros render --kit sky130 --style inverter --sizes $(INV)/sizes.sky130.tcl --out $@

$(STARVED_NETLIST): $(STYLE_FILES) styles/starved.tcl $(STARVED)/sizes.sky130.tcl
	mkdir -p $(dir $@)
	bin/enaros render --kit sky130 --style starved --sizes $(STARVED)/sizes.sky130.tcl --out $@

build/ro_inv5/ro_steal5.gds: $(INV)/layout.tcl layout/generator.tcl enaros/netlist.tcl $(INV_NETLIST)
	mkdir -p build/ro_inv5
	magic -dnull -noconsole -rcfile $(MAGICRC) $(INV)/layout.tcl < /dev/null

build/ro_starved5/ro_steal5.gds: $(STARVED)/layout.tcl layout/generator.tcl enaros/netlist.tcl $(STARVED_NETLIST)
	mkdir -p build/ro_starved5
	magic -dnull -noconsole -rcfile $(MAGICRC) $(STARVED)/layout.tcl < /dev/null

# each study block's startup bench probes its own stage nodes
build/ro_inv5/startup.spice: benches/startup.tcl enaros/netlist.tcl $(INV_NETLIST)
	mkdir -p build/ro_inv5
	tclsh benches/startup.tcl $(INV_NETLIST) $@

build/ro_starved5/startup.spice: benches/startup.tcl enaros/netlist.tcl $(STARVED_NETLIST)
	mkdir -p build/ro_starved5
	tclsh benches/startup.tcl $(STARVED_NETLIST) $@

# each study block's sign-off, then its guard rings and its disabled state, which signoff
# does not judge
study-inv5: build/ro_inv5/ro_steal5.gds build/ro_inv5/startup.spice
	signoff run signoff/ro_inv5_sky130.toml
	$(PYTHON) checks/guard_ring.py build/ro_inv5/ro_steal5.gds $(INV_NETLIST) --top ro_steal5
	tclsh enaros/check_disabled.tcl signoff/ro_inv5_sky130.toml $(INV_NETLIST) \
		build/signoff/ro_inv5_sky130/spec/startup build/studies/disabled_inv5

study-starved5: build/ro_starved5/ro_steal5.gds build/ro_starved5/startup.spice
	signoff run signoff/ro_starved5_sky130.toml
	$(PYTHON) checks/guard_ring.py build/ro_starved5/ro_steal5.gds $(STARVED_NETLIST) --top ro_steal5
	tclsh enaros/check_disabled.tcl signoff/ro_starved5_sky130.toml $(STARVED_NETLIST) \
		build/signoff/ro_starved5_sky130/spec/startup build/studies/disabled_starved5

# the two study blocks, each a whole sign-off with its jitter bench
study-blocks: study-inv5 study-starved5

# The hand-sized reference (doc/reference.md): the thesis's Design 2 cell on ro_steal5's
# template, laid out by ro_steal5's own layout script and signed off beside it
REFERENCE_SIZES := $(BLOCK)/sizes.reference.sky130.tcl
REFERENCE_NETLIST := $(BLOCK)/netlist/schematic/ro_steal5_reference.sky130.spice
REFERENCE_BUILD := build/ro_steal5_reference

$(REFERENCE_NETLIST): $(STYLE_FILES) styles/stealing.tcl $(REFERENCE_SIZES)
	bin/enaros render --kit sky130 --style stealing --sizes $(REFERENCE_SIZES) --out $@

$(REFERENCE_BUILD)/ro_steal5.gds: $(BLOCK)/layout.tcl layout/generator.tcl enaros/netlist.tcl $(REFERENCE_NETLIST)
	mkdir -p $(REFERENCE_BUILD)
	LAYOUT_NETLIST=$(REFERENCE_NETLIST) LAYOUT_BUILD=$(REFERENCE_BUILD) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK)/layout.tcl < /dev/null

$(REFERENCE_BUILD)/startup.spice: benches/startup.tcl enaros/netlist.tcl $(REFERENCE_NETLIST)
	mkdir -p $(REFERENCE_BUILD)
	tclsh benches/startup.tcl $(REFERENCE_NETLIST) $@

# ro_steal5's sign-off, then the reference's, its guard rings and its disabled state, which
# signoff does not judge, and the tables of doc/reference.md from the two runs
study-reference: signoff $(REFERENCE_BUILD)/ro_steal5.gds $(REFERENCE_BUILD)/startup.spice
	signoff run signoff/ro_steal5_reference_sky130.toml
	$(PYTHON) checks/guard_ring.py $(REFERENCE_BUILD)/ro_steal5.gds $(REFERENCE_NETLIST) --top ro_steal5
	tclsh enaros/check_disabled.tcl signoff/ro_steal5_reference_sky130.toml $(REFERENCE_NETLIST) \
		build/signoff/ro_steal5_reference_sky130/spec/startup build/studies/disabled_reference
	bin/enaros compare --cell build/signoff/ro_steal5_sky130 \
		--reference build/signoff/ro_steal5_reference_sky130 --doc doc/reference.md

# every study that is too long for CI
studies: study-window study-decision study-blocks study-reference

clean:
	rm -rf build
