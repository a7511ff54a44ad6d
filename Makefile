# Fielo receiver: logic libraries for d_cosim, the main job and the tests

PYTHON ?= python3
COSIM := build/cosim
LIBS := $(COSIM)/wake_cosim.so $(COSIM)/count_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all run race test pytest signoff layout flow clean crossings nodeset ramp vco-seeds frames frames-step words lock-range ber sensitivity levels

all: $(LIBS)

# ngspice names the library after the first .v file, so the wrapper goes first
$(COSIM)/wake_cosim.so: rtl/cosim/wake_cosim.v rtl/fielo_wake.sv
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen $(abspath $^) > wake_cosim.log 2>&1 || (tail -20 wake_cosim.log; exit 1)

$(COSIM)/count_cosim.so: rtl/cosim/count_cosim.v rtl/fielo_count.sv
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen $(abspath $^) > count_cosim.log 2>&1 || (tail -20 count_cosim.log; exit 1)

run: all layout
	signoff sim signoff/fielo.toml rx_frame --corner tt
	grep '^edge' build/signoff/fielo.sim.rx_frame/spec/rx_frame/tt/command.log
	$(PYTHON) -m fielo.plot build/signoff/fielo.sim.rx_frame/spec/rx_frame/tt/rx_frame.txt doc/rx_frame_tt.png

# ILRO layout from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/fielo_ilro.gds

build/layout/fielo_ilro.gds: layout/ilro.tcl
	mkdir -p build/layout
	$(MAGIC) layout/ilro.tcl > build/layout/ilro.log 2>&1 || (tail -20 build/layout/ilro.log; exit 1)
	test -s $@

# The logic through the stock OpenROAD flow, on one thread
flow:
	$(PYTHON) -m fielo.flow --dir build/flow

# outside CI: the detector's race at a 0.05 ns time step, recorded pass or fail
race: all layout
	-signoff sim signoff/fielo.toml pll_step --corner ff_cold --samples 0 -j 1 --out build/race/step
	$(PYTHON) -m fielo.race build/race doc/pll_race.md

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# Recorded sweeps, outside CI: each rewrites its own section of doc/crossings.md, doc/frames.md or doc/curves.md
crossings nodeset ramp vco-seeds frames frames-step words lock-range ber sensitivity levels: all layout
	mkdir -p build/sweeps
	$(PYTHON) sweeps/record.py $@

# the frames come with the wake code's run at half the time step
frames: frames-step

clean:
	rm -rf build
