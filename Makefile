# reach-buffer build and checks

CELLS := bias first_stage second_stage fourth_stage third_stage trim_dac trim_switch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout logic logic-bench flow model test signoff pending own-tests crossings production production-model datasheet-plots clean

all: netlists logic
	signoff sim signoff/buffer.toml follower --corner tt

# Leaf netlists from the schematics
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

# Core's LVS netlist, the leaves below the hand-written core
CORE_LEAVES := first_stage second_stage fourth_stage third_stage trim_dac

build/netlist/core.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/core.spice
	cat $^ > $@

# Drawn core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/core.log"; exit 1; }

# Picture of the core for the documents, committed
doc/core_layout.png: build/layout/core.gds scripts/layout_picture.py
	$(PYTHON_EXE) scripts/layout_picture.py $< $@

# Trim search for Icarus and for d_cosim
logic: build/logic/trim_search_tb.vvp build/logic/trim_search_reset_tb.vvp build/logic/trim_search_cosim.vvp

build/logic/trim_search_tb.vvp: rtl/trim_search.sv tb/trim_search_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s trim_search_tb $^

build/logic/trim_search_reset_tb.vvp: rtl/trim_search.sv tb/trim_search_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s trim_search_reset_tb $^

build/logic/trim_search_cosim.vvp: tb/trim_search_cosim.sv rtl/trim_search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s trim_search_cosim $^

logic-bench: build/logic/trim_search_tb.vvp build/logic/trim_search_reset_tb.vvp
	vvp -n build/logic/trim_search_tb.vvp
	vvp -n build/logic/trim_search_reset_tb.vvp

# Trim search through the stock OpenROAD flow
flow:
	tclsh scripts/flow.tcl

# Verilog-A model of the buffer
model: build/model/buffer.osdi

build/model/buffer.osdi: model/buffer.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Sign-off of every configuration, then the pending list and the own tests
test: netlists build/netlist/core.spice layout logic model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) -s pending; \
	$(MAKE) -s own-tests || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

own-tests:
	@echo "== own tests"
	tclsh tests/run.tcl

# Corner crossings, run once outside CI
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/buffer.toml)
CROSSING_BENCHES := loop inner_loop step follower startup trim_rounding
comma := ,
empty :=
space := $(empty) $(empty)

crossings: netlists build/netlist/core.spice layout logic
	@echo "== crossings: $(CROSSING_BENCHES) at $(words $(CROSSING_CORNERS)) corners"
	signoff sim crossings/buffer.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(strip $(CROSSING_CORNERS))) --samples 0 -j 2 --out build/signoff/crossings

# Production trim procedure on the transistors at tt and ss, outside CI
production: netlists build/netlist/core.spice layout logic
	signoff sim production/buffer.toml production --corner tt,ss --samples 0 -j 2 --out build/signoff/production

# Production procedure on the model over mismatch draws, outside CI
production-model: model logic
	signoff sim signoff/buffer.toml model trim_dac --corner tt --samples 0 -j 2 --out build/signoff/production_model
	tclsh scripts/production_model.tcl build/signoff/production_model/spec/model/tt/buffer_model.spice \
	  build/signoff/production_model/spec/trim_dac/tt_temp_27_vdd_1.8/trim_dac.log build/production_model

# Datasheet curves from the last sign-off run of the buffer, committed
datasheet-plots: scripts/datasheet_plots.tcl
	tclsh scripts/datasheet_plots.tcl build/signoff/buffer/spec doc/plots

clean:
	rm -rf build
