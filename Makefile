# xschem needs a .xschem folder in HOME, and memory undo when many start at once
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells symbols test clean

all: cells

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -n -s -o $(dir $@) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# symbols are generated from the schematics' pins
symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do (cd cells && $(XSCHEM) --command 'xschem make_symbol; exit' $$cell.sch) || exit 1; done

test:
	python3 -m unittest discover -s tests -t .

clean:
	rm -rf build
