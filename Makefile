# ------------------------------------------------------------------------
# Makefile
# kalo-edge build, benches and sign-off
# ------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt

.PHONY: all build tests test signoff tx ring mismatch trim clean

all: build

# ---------------------------------------------------------------- build
# The circuits are hand-written SPICE and need no compiling. This step
# reads every netlist once in ngspice so that a syntax error stops here.
build:
	@mkdir -p build/parse
	@for cell in circuits/*.spice; do \
	  printf '* parse %s\n.include %s\n.end\n' $$cell $(CURDIR)/$$cell > build/parse/deck.sp; \
	  ngspice -b build/parse/deck.sp > build/parse/$$(basename $$cell).log 2>&1 \
	    || { echo "ngspice cannot read $$cell"; cat build/parse/$$(basename $$cell).log; exit 1; }; \
	  if grep -qi '^error' build/parse/$$(basename $$cell).log; then \
	    echo "ngspice cannot read $$cell"; cat build/parse/$$(basename $$cell).log; exit 1; fi; \
	done
	@echo "build: $(words $(wildcard circuits/*.spice)) netlists read"

# ---------------------------------------------------------------- tests
tests:
	$(PYTHON) -m pytest -q tests

# The test command: unit tests, then every configuration signed off whole.
test: build tests signoff

signoff:
	@status=0; \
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
tx ring mismatch bias_start bias_trim:
	signoff sim signoff/kalo_tx.toml $@ --corner $(CORNER) --out build/sim-$@-$(CORNER)

# The recorded sweep: free-running codes that straddle 45 MHz at every
# corner and crossing, written to trim/codes.csv
trim:
	$(PYTHON) trim/record.py

clean:
	rm -rf build
