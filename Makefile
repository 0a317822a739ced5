#------------------------------------------------------------------
# Makefile  sylhold simulation, sweeps and sign-off
#------------------------------------------------------------------
CONFIG  := signoff/sylhold.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: sim test setup gen unit signoff sweep crossings plots clean

#-- main job: the track-and-hold at one corner ----------------------
sim:
	signoff sim $(CONFIG) function --corner $(CORNER)
	@grep -h '^sample' build/signoff/sylhold.sim.function/spec/function/$(CORNER)/run.log

#-- generated views -------------------------------------------------
gen:
	$(PYTHON) tools/fvf_break.py --out build/gen/ota_fvfbreak.spice

#-- tests -----------------------------------------------------------
test: setup gen unit signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

#-- sweeps recorded in doc/ -----------------------------------------
sweep:
	$(PYTHON) tools/switch_sweep.py --out doc/switch_sweep.md

# Shortest benches at the crossing that no locked corner holds, fast
# transistors at 85 C and 1.08 V. Each run keeps its table in
# doc/crossings/, misses included.
CROSSINGS := function fvf
crossings:
	mkdir -p doc/crossings
	set -e; for bench in $(CROSSINGS); do \
	    signoff sim $(CONFIG) $$bench --corner fast_cold --at temp=85 --at vdd=1.08 \
	        --samples 0 --out build/crossings/$$bench || true; \
	    cp build/crossings/$$bench/spec/table.md doc/crossings/fast_hot_low.$$bench.md; \
	done
	set -e; for offset in -0.05 0.05; do \
	    signoff sim $(CONFIG) settle --corner fast_cold --at temp=85 --at vdd=1.08 \
	        --at cm_offset=$$offset --samples 0 --out build/crossings/settle$$offset || true; \
	    cp build/crossings/settle$$offset/spec/table.md doc/crossings/fast_hot_low.settle.cm$$offset.md; \
	done

# Datasheet curves, drawn from fresh settle and loop runs
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) settle loop --samples 0 -j 4 --out build/plots || true
	$(PYTHON) tools/plots.py --runs build/plots/spec --out doc/img

clean:
	rm -rf build
