# ph_adc build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL := $(wildcard rtl/*.sv)
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
export TMPDIR := /tmp

.PHONY: all netlists logic test plots two-conversions startup-outputs crossings strings-metal clean

all: netlists logic layout

# Netlist the xschem leaves
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/xschem $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Draw the core leaves in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout

LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*"; exit 1; }

# Synthesize the logic and write each netlist as kit cells
LOGIC := sequencer trim_decoder
sequencer_PORTS := clk reset decision rst rst_b bitstream last_period
trim_decoder_PORTS := gain_trim offset_trim sel_lo sel_lo_b sel_hi sel_hi_b trim_b

logic: $(LOGIC:%=build/logic/%.spice)

build/logic/sequencer.json build/logic/trim_decoder.json &: $(RTL) rtl/synth.ys
	@mkdir -p build/logic
	cp $(CELL_LIB) build/logic/cells.lib
	yosys -q -s rtl/synth.ys -l build/logic/yosys.log

build/logic/%.spice: build/logic/%.json scripts/logic_to_spice.py
	python3 scripts/logic_to_spice.py $< $(CELL_SPICE) $@ --top $* --ports $($*_PORTS)

# Run the project's own tests
test:
	python3 -m pytest -q tests

# Draw the committed figures
plots: layout
	python3 scripts/plot_block_diagram.py doc/block_diagram.png
	python3 scripts/plot_layout.py build/layout/v2i.gds build/layout/strings.gds build/layout/dac.gds --out doc

# Run two consecutive conversions, a record too long for CI (see runs/two_conversions.md)
two-conversions: all
	signoff sim signoff/ph_adc.toml two_conversions --corner tt --out build/two_conv

# Time both converter outputs after the start-up bench's supply ramps, a record too long for CI
# (see runs/startup_outputs.md)
startup-outputs: all
	signoff sim signoff/ph_adc.toml startup_outputs --corner tt,ss_cold,ff_hot -j 3 --out build/startup_outputs

# Run the whole-circuit conversion and each block's shortest benches at the crossings of the
# ranges (see runs/crossings.md)
CROSSING_BENCHES := conversion v2i_linearity gain_drift trim_range loops startup noise offset_zero
CROSSING_CORNERS := ss_cold_low,ff_hot_low_vdd,ff_hot_high,fs_cold,sf_cold

crossings: all
	signoff sim crossings/ph_adc_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out build/crossings

# Check the strings' metal at DC from a resistance extraction (see runs/strings_metal.md)
STRINGS_METAL := build/strings_metal

strings-metal: build/layout/strings.gds build/xschem/strings.spice scripts/strings_heads.tcl
	@rm -rf $(STRINGS_METAL) && mkdir -p $(STRINGS_METAL)/heads
	sed 's/^layout = .*/&\nparasitics = "rc"/' signoff/strings.toml > $(STRINGS_METAL)/strings_rc.toml
	signoff extract $(STRINGS_METAL)/strings_rc.toml strings --out $(STRINGS_METAL)/extract --to $(STRINGS_METAL)
	cd $(STRINGS_METAL)/heads && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/strings_heads.tcl < /dev/null
	@test -s $(STRINGS_METAL)/heads/heads.spice || { echo "magic wrote no head probe"; exit 1; }
	python3 -m phadc.strings_metal $(STRINGS_METAL)/strings.spice --heads $(STRINGS_METAL)/heads/heads.spice \
		--out $(STRINGS_METAL)/solve --record runs/strings_metal.md

clean:
	rm -rf build
