# ----------------------------------------------------------------------------
# Makefile    lantern-sense benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG    := signoff/lantern_sense.toml
CROSSINGS := crossings/crossings.toml
PYTHON    ?= python3

.PHONY: all test transfer sim signoff crossings clean

all: test

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# main job: the transfer bench at typical
transfer:
	signoff sim $(CONFIG) transfer --corner typical

# one bench at one corner: make sim BENCH=loop CORNER=fast_hot
BENCH  ?= transfer
CORNER ?= typical
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off, every corner and the mismatch row
signoff:
	signoff run $(CONFIG)

# shortest benches at the crossings that CI does not run
crossings:
	signoff run $(CROSSINGS)

clean:
	rm -rf build
