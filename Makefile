CELLS := gm quad load ckbuf latch nand2 lobuf locpl cgm_ref biasnet
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists test conversion signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt, so restore it for decks run by hand
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@

test: netlists
	$(PYTHON) -m pytest -q tests

conversion: netlists
	signoff sim signoff/wakiq.toml conversion --corner typical

signoff: netlists
	signoff run signoff/wakiq.toml

clean:
	rm -rf build
