# calmspike

CONFIG := signoff/calmspike.toml
CORNER ?= typical
BUILD := build
COSIM := $(BUILD)/cosim/tfs_sequencer_cosim.so
LOGIC := logic/tfs_sequencer_cosim.v logic/tfs_sequencer.sv

PICTURES := tfs_channel tfs_pixel tfs_bias tfs_integrator tfs_preamp tfs_cmfb tfs_output

.PHONY: all cosim layout pictures channel sim unit logic flow model-spread model-sweep model-fpn plots crossings sigma times test signoff pending check clean

all: cosim

# sequencer model for d_cosim
cosim: $(COSIM)

$(COSIM): $(LOGIC)
	@echo "building the sequencer for d_cosim"
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b -- vlnggen --top-module tfs_sequencer_cosim $(addprefix $(CURDIR)/,$(LOGIC)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM) || (cat $(BUILD)/cosim/vlnggen.log; exit 1)

# drawn blocks
# Each script runs in build/layout, where Magic writes the block and the
# generator cells that it places.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.mag,$(wildcard layout/tfs_*.tcl))

layout: $(LAYOUTS)

# the pixel tile places the drawn blocks, and the macro the bias and the tile
# The macro's script also writes build/layout/tfs_channel.gds and .lef.
$(BUILD)/layout/tfs_pixel.mag: $(addprefix $(BUILD)/layout/,tfs_integrator.mag tfs_preamp.mag tfs_cmfb.mag tfs_output.mag)
$(BUILD)/layout/tfs_channel.mag: $(addprefix $(BUILD)/layout/,tfs_bias.mag tfs_pixel.mag)

$(BUILD)/layout/%.mag: layout/%.tcl
	@echo "drawing $*"
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || (cat $*.log; exit 1)
	test -f $@ || (cat $(BUILD)/layout/$*.log; exit 1)

# layout pictures for the README and datasheet
pictures: layout
	cd $(BUILD)/layout && CELLS="$(PICTURES)" magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gds.tcl < /dev/null > gds.log 2>&1 || (cat gds.log; exit 1)
	for cell in $(PICTURES); do $${PYTHON_EXE:-python3} scripts/layout_png.py $(BUILD)/layout/$$cell.gds doc/layout/$$cell.png 1000 || exit 1; done

# whole circuit at one corner
channel: cosim layout
	signoff sim $(CONFIG) channel --corner $(CORNER) > $(BUILD)/channel.log 2>&1; status=$$?; cat $(BUILD)/channel.log; exit $$status
	@grep -oE 't_spike_us=[-0-9.e+]+' $(BUILD)/channel.log

# one bench at one corner
sim: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench at one corner (bias, integrator, preamp, output)
unit:
	signoff sim signoff/blocks.toml $(BLOCK) --corner $(CORNER)

# sequencer bench and reset test
logic:
	python3 scripts/logic_bench.py $(BUILD)/logic

# sequencer through the stock OpenROAD flow
flow:
	python3 scripts/flow_bench.py $(BUILD)/flow

# model records outside CI: the mismatch spread of its parameters, the
# current sweep against transistor points, and the thousand-pixel run
model-spread: layout
	signoff sim benches/model_spread.toml preamp node --corner typical --out $(BUILD)/spread/typical -j 2

model-sweep: layout
	python3 scripts/model_sweep.py currents typical slow_cold fast_hot

model-fpn: layout
	python3 scripts/model_sweep.py fpn

# datasheet plots from bench runs and the model records
plots: layout
	python3 scripts/plots.py

# records outside CI: block benches at the crossing corners, the 200-sample
# mismatch run, and the bench times of the last make check
crossings:
	python3 scripts/record.py crossings 4

sigma:
	python3 scripts/record.py sigma 8

times:
	python3 scripts/run_times.py

test:
	python3 -m pytest -q tests

signoff: cosim layout
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every configuration side by side
# The channel's configuration gets four cores, the preamplifier's three for
# its long ripple runs, the integrator's two and each other one, so the
# 8-core machine stays full and no long run waits for a core at the end.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: cosim layout test
	@rm -rf $(BUILD)/check && mkdir -p $(BUILD)/check
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=1; \
	  case $$name in calmspike) cores=4;; tfs_preamp) cores=3;; tfs_integrator) cores=2;; esac; \
	  echo "signoff run $$config -j $$cores"; \
	  ( signoff run $$config -j $$cores > $(BUILD)/check/$$name.log 2>&1; echo $$? > $(BUILD)/check/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== $$config"; cat $(BUILD)/check/$$name.log; \
	  test "$$(cat $(BUILD)/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
