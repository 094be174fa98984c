# ----------------------------------------------------------------------------
# Makefile    lantern-sense benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG    := signoff/lantern_sense.toml
CROSSINGS := crossings/crossings.toml
PYTHON    ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

MODEL  := build/model/ls_amplifier_model.osdi
LOGIC  := build/logic/lc_clock.vvp
CURRENT := signoff/lantern_current.toml

LEAVES := ls_reference ls_bias ls_gain ls_output ls_network
LEVELS := ls_amplifier lantern_sense
GDS    := $(LEAVES:%=build/gds/%.gds) $(LEVELS:%=build/gds/%.gds)
LEF    := build/gds/lantern_sense.lef

.PHONY: all setup test layout model logic rules plots curves transfer sim current signoff crossings supply-noise clean

all: test

# packages the benches and tests use; ngspice, the kit and signoff come with the
# machine, and xschem comes from the distribution where it is missing
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	command -v xschem >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq xschem >/dev/null
	command -v iverilog >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq iverilog >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check klayout
	@for tool in ngspice openvaf signoff xschem iverilog vvp; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# drawn blocks and the two assembly levels, one KLayout script each, run one
# at a time on one thread
layout: $(GDS) $(LEF)

build/gds/%.gds: layout/%.py layout/kit.py
	cd layout && $(KLAYOUT_PYTHON) $*.py ../$@

# An assembly level places built GDS, so it is rebuilt whenever one of them
# changes; lantern_sense.py takes the amplifier's runs from ls_amplifier.py
# and writes the LEF abstract beside its GDS.
build/gds/ls_amplifier.gds: build/gds/ls_reference.gds build/gds/ls_bias.gds \
                            build/gds/ls_gain.gds build/gds/ls_output.gds
build/gds/lantern_sense.gds: build/gds/ls_amplifier.gds build/gds/ls_network.gds layout/ls_amplifier.py
$(LEF): build/gds/lantern_sense.gds

# the amplifier model, compiled from source; [spice] osdi loads it
model: $(MODEL)

$(MODEL): model/ls_amplifier_model.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the current channel's clock logic for d_cosim, and its Icarus testbenches
logic: $(LOGIC)
	$(PYTHON) -m measure.logic bench
	$(PYTHON) -m measure.logic reset

$(LOGIC): rtl/lc_clock.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s lc_clock -o $@ $<

# own measure of LU.b and the wide-metal spacing rules on every drawn block
rules: layout
	$(PYTHON) -m measure.layout_rules $(GDS)

# layout views for the documents, from the built GDS
plots: layout
	$(KLAYOUT_PYTHON) layout/render.py doc $(GDS)

# performance curves for the documents, from the last sign-off run
curves:
	$(PYTHON) doc/curves.py build/signoff/lantern_sense doc

# Every bench target builds what its configuration names first, so that it
# runs on a clean checkout: the GDS of the drawn blocks, and for $(CONFIG)
# the model too, which its [spice] osdi loads

# main job: the transfer bench at typical, without the mismatch samples
transfer: $(GDS) $(MODEL)
	signoff sim $(CONFIG) transfer --corner typical --samples 0

# one bench at one corner: make sim BENCH=loop CORNER=fast_hot
BENCH  ?= transfer
CORNER ?= typical
sim: $(GDS) $(MODEL)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one current channel bench at one corner: make current BENCH=step
current: $(LOGIC)
	signoff sim $(CURRENT) $(BENCH) --corner $(CORNER)

# whole sign-off, every corner and the mismatch row
signoff: $(GDS) $(MODEL)
	signoff run $(CONFIG)

# shortest benches at the crossings that CI does not run
crossings: $(GDS)
	signoff run $(CROSSINGS)

# output error under seeded supply noise: the fitted model at every corner,
# the transistors against the model at typical
supply-noise: $(MODEL) $(GDS)
	$(PYTHON) -m model.supply_noise

clean:
	rm -rf build
