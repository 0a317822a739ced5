#------------------------------------------------------------------
# Makefile  sylhold simulation, sweeps and sign-off
#------------------------------------------------------------------
CONFIG     := signoff/sylhold.toml
CORNER     ?= tt
PYTHON     ?= python3
PYTHON_EXE ?= python3

.PHONY: sim test setup gen layout unit rules signoff results sweep crossings crossing-runs \
        mismatch yield-record plots clean

#-- main job: the track-and-hold at one corner ----------------------
sim: setup layout
	signoff sim $(CONFIG) function --corner $(CORNER)
	@grep -h '^sample' build/signoff/sylhold.sim.function/spec/function/$(CORNER)/run.log

#-- generated views -------------------------------------------------
gen:
	$(PYTHON) tools/fvf_break.py --out build/gen/ota_fvfbreak.spice
	$(PYTHON) tools/open_top.py --out build/gen/sylhold_open.spice

#-- drawn core ------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/core.py --out build/gds/core.gds

#-- tests -----------------------------------------------------------
test: setup gen layout unit rules signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout

unit:
	$(PYTHON) -m pytest -q tests

rules:
	$(PYTHON) tools/layout_rules.py build/gds/core.gds --cell core

# Every configuration runs whole, and the first failure decides.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff:
	status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# Results tables per netlist source, from the last sign-off reports
results:
	$(PYTHON) tools/results.py --reports build/signoff --out doc/results

#-- sweeps recorded in doc/ -----------------------------------------
sweep:
	$(PYTHON) tools/switch_sweep.py --out doc/switch_sweep.md

#-- crossing runs ---------------------------------------------------
# Crossings that no locked corner holds, from a configuration kept
# out of CI. Every run is kept, then the pages are written and the
# target fails if any run was not met.
CROSSING_CONFIG  := crossings/crossings.toml
CROSSINGS        := ss_bcs_cold ss_bcs_hot ff_wcs tt_wcs tt_bcs \
                    tt_hot_low tt_bcs_hot_low tt_wcs_hot_low ff_bcs_hot_low ff_wcs_hot_low
CROSSINGS_CM     := tt_hot_low tt_bcs_hot_low tt_wcs_hot_low ff_bcs_hot_low ff_wcs_hot_low
CROSSING_BENCHES := function settle gain headroom startup phases pdown loop cmloop fvf noise
CROSSING_JOBS    ?= 3
CROSSING_OUT     ?= build/crossings
CROSSING_DOC     ?= doc/crossings

crossings: layout
	mkdir -p $(CROSSING_OUT)
	rm -f $(CROSSING_OUT)/*.status
	$(MAKE) crossing-runs
	$(PYTHON) crossings/tables.py --runs $(CROSSING_OUT) --doc $(CROSSING_DOC) \
	    --corners "$(CROSSINGS)" --cm-corners "$(CROSSINGS_CM)" \
	    --benches "$(CROSSING_BENCHES)" --jobs $(CROSSING_JOBS)

# One run a crossing, so make -j runs several side by side. Each keeps
# its log and exit status for the tables.
crossing-runs: $(CROSSINGS:%=$(CROSSING_OUT)/%.status) \
               $(CROSSINGS_CM:%=$(CROSSING_OUT)/%.cm_offset.status)

$(CROSSING_OUT)/%.cm_offset.status:
	signoff sim $(CROSSING_CONFIG) settle --corner $* --at cm_offset=-0.05,0.05 \
	    --samples 0 -j 2 --out $(CROSSING_OUT)/$*.cm_offset \
	    > $(CROSSING_OUT)/$*.cm_offset.log 2>&1; echo $$? > $@

$(CROSSING_OUT)/%.status:
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $* --samples 0 \
	    -j $(CROSSING_JOBS) --out $(CROSSING_OUT)/$* > $(CROSSING_OUT)/$*.log 2>&1; \
	    echo $$? > $@

#-- mismatch records ------------------------------------------------
# Settle with fixed-seed mismatch samples, at ff, 85 C, 1.08 V and at
# slow_cold. The sim command ends non-zero when a row misses, so the
# record is written anyway and states the misses itself. The run
# folder is emptied first, so a failed run cannot leave an older
# run's figures behind for the record.
MISMATCH_SAMPLES ?= 40
MISMATCH_JOBS    ?= 4
MISMATCH_OUT     ?= build/mismatch
MISMATCH_DOC     ?= doc/mismatch_fast_hot_low.md
YIELD_OUT        ?= build/yield
YIELD_DOC        ?= doc/mismatch_slow_cold.md

MISMATCH_RUN = signoff sim $(CONFIG) settle --corner fast_cold --at temp=85 --at vdd=1.08 \
               --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)
YIELD_RUN    = signoff sim $(CONFIG) settle --corner slow_cold \
               --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(YIELD_OUT)

mismatch: layout
	rm -rf $(MISMATCH_OUT)
	$(MISMATCH_RUN) || echo "sim ended with status $$?"
	$(PYTHON) tools/mismatch_record.py $(MISMATCH_OUT) --samples $(MISMATCH_SAMPLES) \
	    --corner "the fast, hot, low-supply crossing" --command "$(strip $(MISMATCH_RUN))" \
	    --out $(MISMATCH_DOC)

yield-record: layout
	rm -rf $(YIELD_OUT)
	$(YIELD_RUN) || echo "sim ended with status $$?"
	$(PYTHON) tools/mismatch_record.py $(YIELD_OUT) --samples $(MISMATCH_SAMPLES) \
	    --corner slow_cold --command "$(strip $(YIELD_RUN))" --out $(YIELD_DOC)

# Datasheet curves, drawn from fresh settle, loop and model runs. The
# sim commands may end non-zero on the crossing rows that miss, so the
# plot scripts check for every file they need.
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) settle loop --samples 0 -j 4 --out build/plots || true
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/plots_model || true
	$(PYTHON) tools/plots.py --runs build/plots/spec --out doc/img
	$(PYTHON) tools/plots.py --spectrum build/plots_model/spec/model/tt/tone/held.txt \
	    --cycles 195 --out doc/img
	$(PYTHON_EXE) tools/layout_png.py build/gds/core.gds --cell core --out doc/img/core_layout.png

clean:
	rm -rf build
