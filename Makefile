# tellen-drive integrator targets
CORNER ?= tt
CORNERS := tt ss_hot ss_cold ff_cold
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tellen.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL := rtl/prbs.sv rtl/ser32to16.sv rtl/lane_word.sv

.PHONY: all netlist rtl lint test lane driver model layout logic datasheet sweep-codes channel clean

all: netlist rtl

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/xschemrc scripts/netlist.sh
	scripts/netlist.sh $*

rtl: build/rtl/lane_word.vvp

build/rtl/lane_word.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s lane_word $(RTL)

lint: $(RTL)
	verilator --lint-only -Wall --top-module lane_word $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top lane_word" >build/rtl/yosys.log

channel:
	$(PYTHON) -m tellen.channel

test: all lint
	$(PYTHON) -m pytest -q tests

lane: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner $(CORNER): use one of $(CORNERS)"; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

driver model layout logic datasheet sweep-codes:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
