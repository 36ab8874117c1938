# Numbr: 64-bit eFuse read macro on IHP SG13G2.
#   make read    read the default pattern at typical, on transistors, and print Q and the figures
#   make check   build everything, run the measurement tests and `signoff run` on each configuration
#   make sim BENCH=threshold CORNER=ss_cold     one bench at one corner while designing
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIG ?= signoff/numbr.toml
BENCH ?= read
CORNER ?= tt
PATTERNS := benches/patterns/read_a.inc benches/patterns/read_b.inc

.PHONY: all build read sim test check signoff review plots clean

all: build

-include mk/seq.mk

build: $(PATTERNS) seq-build

benches/patterns/%.inc: benches/patterns/%.csv benches/patterns/gen_fuses.py
	$(PYTHON) benches/patterns/gen_fuses.py $< > $@

read: build
	signoff sim $(CONFIG) read --corner tt
	@cat build/signoff/numbr.sim.read/spec/read/tt/post.log

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: build seq-test
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for c in $(CONFIGS); do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# design-review runs (benches/review.toml), every corner, recorded in doc/review.md
REVIEW ?= comparator comparator_offset col_mux clamp_op clamp_step stab_read_tian seq_cosim
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
review: build
	@set -e; for b in $(REVIEW); do for c in $(CORNERS); do \
	  signoff sim benches/review.toml $$b --corner $$c; done; done

check: build test signoff

# the datasheet's plots, from the read runs of `make signoff` (tt and ff_hot)
plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff/numbr/spec/read/tt build/signoff/numbr/spec/read/ff_hot

clean:
	rm -rf build
