CELLS := gm quad load ckbuf latch nand2 lobuf locpl cgm_ref biasnet lolevel
HR_CELLS := gm_hr hrquad5 hrquad7 hrlatch0 hrstart hrwin hrdrive10 hrdrive7 hrcpl10 hrcpl7
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(HR_CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all netlists layout pex model plot test conversion signoff crossings band datasheet clean

all: netlists layout pex model

netlists: $(NETLISTS) build/netlist/wakiq_core.spice build/netlist/wakiq_logen.spice build/netlist/wakiq_hr_core.spice build/netlist/wakiq_hr_logen.spice

# the drawn core's schematic for lvs: its leaves and the level above them
build/netlist/wakiq_core.spice: build/netlist/gm.spice build/netlist/quad.spice build/netlist/load.spice spice/wakiq_core.spice
	cat $^ >$@

build/netlist/wakiq_hr_core.spice: build/netlist/gm_hr.spice build/netlist/hrquad5.spice build/netlist/hrquad7.spice build/netlist/load.spice spice/wakiq_hr_core.spice
	cat $^ >$@

build/netlist/wakiq_logen.spice: build/netlist/ckbuf.spice build/netlist/latch.spice build/netlist/nand2.spice build/netlist/lobuf.spice build/netlist/locpl.spice spice/wakiq_logen.spice
	cat $^ >$@

build/netlist/wakiq_hr_logen.spice: build/netlist/ckbuf.spice build/netlist/latch.spice build/netlist/hrlatch0.spice build/netlist/hrstart.spice build/netlist/hrwin.spice build/netlist/hrdrive10.spice build/netlist/hrdrive7.spice build/netlist/hrcpl10.spice build/netlist/hrcpl7.spice spice/wakiq_hr_logen.spice
	cat $^ >$@

layout: build/gds/wakiq_core.gds build/gds/wakiq_logen.gds

build/gds/wakiq_core.gds: layout/wakiq_core.py layout/canvas.py
	@mkdir -p build/gds
	klayout -zz -rd gds=$@ -r layout/wakiq_core.py

build/gds/wakiq_logen.gds: layout/wakiq_logen.py layout/canvas.py
	@mkdir -p build/gds
	klayout -zz -rd gds=$@ -r layout/wakiq_logen.py

# magic keeps every finger as its own device, which makes a whole-circuit run four times slower, so the
# main configuration simulates this copy with each device's fingers merged back and every capacitance kept
pex: build/pex/wakiq_core.spice build/pex/wakiq_logen.spice build/pex/wakiq_core_frozen.spice

# the schematic splits each set of fingers among its own devices on those nets, one mismatch draw each
build/pex/%.spice: build/gds/%.gds build/netlist/%.spice layout/merge_fingers.py
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@ build/netlist/$*.spice

# the drawn core with its switch outputs and load supplies on pins, for the benches that hold its phases
build/pex/wakiq_core_frozen.spice: build/pex/wakiq_core.spice benches/frozen_core.py
	$(PYTHON) benches/frozen_core.py $< $@

model: build/model/tb_wakiq

build/model/tb_wakiq: model/wakiq.sv model/tb_wakiq.sv
	@mkdir -p build/model
	verilator --binary --timing --top-module tb_wakiq -Mdir build/model -o tb_wakiq model/wakiq.sv model/tb_wakiq.sv >build/model/verilator.log 2>&1 || (cat build/model/verilator.log; false)

plot: doc/wakiq_core_layout.png doc/wakiq_logen_layout.png

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# xschem comments out the top cell's .subckt, so restore it for decks run by hand
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@

test: netlists model pex
	$(PYTHON) -m pytest -q tests

conversion: netlists layout pex
	signoff sim signoff/wakiq.toml conversion --corner typical

# once per change of the design, outside ci; records go to doc/crossings.rst
crossings: netlists layout pex
	crossings/run.sh

# conversion and s11 over the band at every corner, outside ci; records go to doc/band.rst
band: netlists layout pex model
	band/run.sh

signoff: netlists layout pex model
	signoff run signoff/wakiq.toml

# ONLY=table,lo,spread leaves out the band plots while doc/band.csv and doc/band_s11.csv are not written
RUN_FOLDER ?= build/signoff/wakiq
RUN ?= local run
ONLY ?= table,model,gain,s11,lo,spread

datasheet:
	$(PYTHON) doc/sheet.py --run-folder $(RUN_FOLDER) --run "$(RUN)" --band doc/band.csv --band-s11 doc/band_s11.csv --out doc --only $(ONLY)

clean:
	rm -rf build
