# ------------------------------------------------------------------------
# Makefile
# kalo-edge build, benches and sign-off
# ------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt

.PHONY: all build tests test signoff tx ring mismatch model bias_start bias_trim inject phase_noise trim clean

all: build

# ---------------------------------------------------------------- build
# The circuits are hand-written SPICE and need no compiling. This step
# flattens kalo_tx from every netlist, so that a missing subcircuit or a
# wrong port count stops here. The real-number model is compiled with Icarus.
build:
	@$(PYTHON) -c 'import glob, sys; from kalo import stress; \
	  text = "".join(open(f).read() for f in sorted(glob.glob("circuits/*.spice"))); \
	  devices = stress.flatten(text, "xdut vdd vss ref data high_range t4 t3 t2 t1 t0 rf kalo_tx"); \
	  print(f"build: kalo_tx flattens to {len(devices)} devices")'
	@mkdir -p build
	iverilog -g2012 -Wall -o build/kalo_tx_model.vvp model/kalo_tx.sv model/kalo_tx_bench.sv

# ---------------------------------------------------------------- tests
tests:
	$(PYTHON) -m pytest -q tests

# The test command: unit tests, then every configuration signed off whole.
test: build tests signoff

signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- benches
# One bench at one corner while designing, for example make tx CORNER=ss_cold
ring bias_start bias_trim inject phase_noise:
	signoff sim signoff/kalo_tx.toml $@ --corner $(CORNER) --out build/sim-$@-$(CORNER)

RANGE ?= 1
tx mismatch model:
	signoff sim signoff/kalo_tx.toml $@ --corner $(CORNER) --at high_range=$(RANGE) --out build/sim-$@-$(CORNER)

# The recorded sweep: free-running codes that straddle 45 MHz at every
# corner and crossing, written to trim/codes.csv
trim:
	$(PYTHON) trim/record.py

# Free-running frequency at every trim code and sign-off corner, written
# to runs/trim_curve.csv
.PHONY: trim_curve plots crossings mismatch_corners
trim_curve:
	$(PYTHON) trim/curve.py

# Block benches at the crossings of the specified ranges, judged by
# corners/crossings.toml and written to runs/crossings.csv (not run in CI)
crossings:
	$(PYTHON) corners/crossings.py

# Eight mismatch samples at ss_cold and at ff_hot, written to
# runs/mismatch_corners.csv (not run in CI)
mismatch_corners:
	$(PYTHON) corners/mismatch.py

# Datasheet plots in doc/img, from the last sign-off run and the trim curve
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
