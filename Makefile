# xschem needs a .xschem folder in HOME, and memory undo when many start at once
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all setup cells symbols test clean

all: cells logic build/model/loop_tb.vvp build/model/pll_tb.vvp

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -n -s -o $(dir $@) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# symbols are generated from the schematics' pins
symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do (cd cells && $(XSCHEM) --command 'xschem make_symbol; exit' $$cell.sch) || exit 1; done

# python packages that the benches and tests import
setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib

test: tb lint
	python3 -m unittest discover -s tests -t .

clean:
	rm -rf build

# loop logic, its unit bench, the d_cosim wrapper and the real-number model
RTL := rtl/tdc_decode.sv rtl/loop_filter.sv rtl/fine_dither.sv rtl/loop_core.sv
PLL_RTL := $(RTL) rtl/sync_bit.sv rtl/serial_divide.sv rtl/band_search.sv rtl/gain_trim.sv \
	rtl/ring_learning.sv rtl/lock_detect.sv rtl/pll_sequencer.sv rtl/pll_registers.sv rtl/pll_logic.sv
BLOCKS := model/model_params.sv model/dco_model.sv model/divider_model.sv model/dco_path_model.sv \
	model/retime_model.sv model/pfd_tdc_model.sv
MODEL := $(BLOCKS) model/loop_tb.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: logic lint tb logic-check model loop-design synth flow

logic: build/logic/loop_logic.vvp

build/logic/loop_logic.vvp: bench/loop_logic.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s loop_logic -o $@ $^

build/logic/loop_core_tb.vvp: tb/loop_core_tb.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s loop_core_tb -o $@ $^

build/model/loop_tb.vvp: $(MODEL) bench/loop_logic.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s loop_tb -o $@ $^

build/model/pll_tb.vvp: $(BLOCKS) model/pll_tb.sv $(PLL_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s pll_tb -o $@ $^

lint:
	verilator --lint-only -Wall --top-module pll_logic $(PLL_RTL)
	yosys -q -p 'read_slang $(PLL_RTL) --top pll_logic; hierarchy -check -top pll_logic'

synth:
	yosys -q -p 'read_slang $(PLL_RTL) --top pll_logic; synth -top pll_logic; tee -o build/pll_logic_stat.txt stat'

# cells of each block mapped to the kit's typical Liberty, one report a block in build/logic_cells
LOGIC_BLOCKS := loop_core band_search gain_trim serial_divide ring_learning lock_detect pll_sequencer pll_registers pll_logic
TYPICAL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic-cells
logic-cells:
	@mkdir -p build/logic_cells
	@for block in $(LOGIC_BLOCKS); do \
		TMPDIR=/tmp yosys -q -p "read_slang $(PLL_RTL) --top $$block; synth -flatten -top $$block; \
			dfflibmap -liberty $(TYPICAL_LIB); abc -liberty $(TYPICAL_LIB); opt_clean; \
			tee -q -o build/logic_cells/$$block.txt stat -liberty $(TYPICAL_LIB)" || exit 1; \
		awk -v block=$$block '/ cells$$/ && !cells {cells = $$1} /Chip area/ {area = $$NF} \
			/sg13g2_(df|sdf|dl)/ {flops += $$1} END {if (!cells) exit 1; \
			printf "%-14s %6d cells %5d flops %10.0f um2\n", block, cells, flops, area}' build/logic_cells/$$block.txt || exit 1; \
	done

# the logic through the kit's OpenROAD flow into build/flow, with its figures and wall time
flow:
	python3 bench/flow.py

tb: build/logic/loop_core_tb.vvp
	vvp -n $<

logic-check: build/logic/loop_logic.vvp
	cd build/logic && ngspice -b ../../bench/loop_logic_check.sp

model: build/model/loop_tb.vvp
	python3 model/run_loop.py

loop-design:
	python3 model/loop_design.py

# whole transistor loop from a 300 ps first error at one corner, outside CI (over an hour a corner)
CORNER ?= typ
.PHONY: loop-whole
loop-whole: all
	LOOP_WHOLE=1 signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/loop_whole_$(CORNER)
