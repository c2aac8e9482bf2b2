# tellen-drive integrator targets
CORNER ?= tt
PYTHON ?= python3
# corners as the locked limits file lists them
CORNERS := $(shell $(PYTHON) -m tellen.limits)
SIGNOFF ?= signoff
CONFIG := signoff/tellen.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL := rtl/prbs.sv rtl/ser32to16.sv rtl/lane_word.sv
LOGIC_RTL := rtl/prbs.sv rtl/regs.sv rtl/seq.sv rtl/lane_logic.sv

.PHONY: all netlist rtl gds lint test lane clock driver model curves layout logic flow datasheet datasheet-check sweep-codes channel clean

all: netlist rtl gds

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/xschemrc scripts/netlist.sh
	scripts/netlist.sh $*

rtl: build/rtl/lane_word.vvp

build/rtl/lane_word.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s lane_word $(RTL)

lint: $(RTL) $(LOGIC_RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module lane_word $(RTL)
	verilator --lint-only -Wall --top-module lane_logic $(LOGIC_RTL)
	yosys -q -p "read_slang $(RTL); synth -top lane_word" >build/rtl/yosys.log
	yosys -q -p "read_slang $(LOGIC_RTL); synth -top lane_logic" >build/rtl/yosys_logic.log

logic: lint
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

channel:
	$(PYTHON) -m tellen.channel

test: all lint
	$(PYTHON) -m pytest -q tests

# one bench at one corner
lane clock driver model: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner $(CORNER): use one of $(CORNERS)"; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# curves that a sign-off run's model bench wrote, into the test cases: every corner the run holds
# (RUN=build/signoff/tellen after signoff run; a signoff sim run holds its one corner)
RUN ?= build/signoff/tellen.sim.model
curves:
	@found=0; for corner in $(CORNERS); do \
	  if test -s $(RUN)/spec/model/$$corner/curves.json; then \
	    cp $(RUN)/spec/model/$$corner/curves.json tests/cases/curves/$$corner.json && \
	    echo "tests/cases/curves/$$corner.json from $(RUN)" && found=1; fi; done; \
	  test $$found = 1 || { echo "no model curves in $(RUN)"; exit 1; }

# the drawn output driver: GDS, then the extracted netlist that the benches simulate
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/batch.tcl
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A

gds: build/layout/tx_driver.pex.spice

build/layout/tx_driver.gds: layout/tx_driver.tcl layout/batch.tcl
	mkdir -p build/layout
	LAYOUT_SCRIPT=layout/tx_driver.tcl $(MAGIC) </dev/null >build/layout/draw.log 2>&1 || { tail -5 build/layout/draw.log; exit 1; }
	test -s $@

# Magic writes a merged device as M=N; the kit's models scale their mismatch by the instance's
# mult, so each merged device gets mult=N beside it, as the schematics' devices carry both
build/layout/tx_driver.pex.spice: build/layout/tx_driver.gds layout/extract.tcl
	LAYOUT_SCRIPT=layout/extract.tcl $(MAGIC) </dev/null >build/layout/extract.log 2>&1 || { tail -5 build/layout/extract.log; exit 1; }
	sed -E '/^X/ s/ M=([0-9]+)/ mult=\1 M=\1/' build/layout/extract/tx_driver.raw.spice >$@
	grep -q '^.subckt tx_driver ' $@

# draw, check and extract the driver, then the lane at one corner (ss_hot unless given)
layout: CORNER = ss_hot
layout: all
	$(SIGNOFF) run signoff/tx_driver.toml
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

# routed logic: the flow script in a fresh build/flow, three threads
flow:
	rm -rf build/flow && mkdir -p build/flow
	cd build/flow && NUM_CORES=3 openroad -exit -no_init -threads 3 $(CURDIR)/flow/flow.tcl

# the datasheet of a whole sign-off run, every configuration's run folder under RUN
datasheet: RUN = build/signoff
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(RUN)

# the README's results and doc/datasheet.md must name one run, and equal what RUN gives when RUN is given
datasheet-check:
	$(PYTHON) scripts/datasheet.py --check $(if $(filter command line,$(origin RUN)),--run $(RUN))

# the driver at every amp and post code and the lane at three post codes, at every corner (or at
# SWEEP_CORNERS, in that order, with the runs named in SWEEP_FIRST ahead and only the first SWEEP_RUNS
# started), three runs at once; about seven CPU hours, and not part of CI
SWEEP_CORNERS ?=
SWEEP_FIRST ?=
SWEEP_RUNS ?=
sweep-codes: all
	$(PYTHON) scripts/sweep_codes.py run $(if $(SWEEP_CORNERS),--corners $(SWEEP_CORNERS)) \
	  $(if $(SWEEP_FIRST),--first $(SWEEP_FIRST)) $(if $(SWEEP_RUNS),--runs $(SWEEP_RUNS))

clean:
	rm -rf build
