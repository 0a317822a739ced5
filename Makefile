#------------------------------------------------------------------
# Makefile  sylhold simulation, sweeps and sign-off
#------------------------------------------------------------------
CONFIG  := signoff/sylhold.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: sim test unit signoff sweep crossings clean

#-- main job: the track-and-hold at one corner ----------------------
sim:
	signoff sim $(CONFIG) function --corner $(CORNER)
	@grep -h '^sample' build/signoff/sylhold.sim.function/spec/function/$(CORNER)/run.log

#-- tests -----------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

#-- sweeps recorded in doc/ -----------------------------------------
sweep:
	$(PYTHON) tools/switch_sweep.py --out doc/switch_sweep.md

clean:
	rm -rf build
