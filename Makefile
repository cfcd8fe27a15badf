# ==============================================================================
# Makefile   Miktune benches, tables, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED  := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all deps chain chain-long gmid layout extracted pytest signoff test p1db-step crossings plots frontend logic flow clean

all: chain

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ------------------------------------------------------------------------------
# Main job: the chain demodulating UWB-FM
# ------------------------------------------------------------------------------
chain: extracted
	@mkdir -p build
	signoff sim signoff/miktune.toml chain --corner $(CORNER)
	cp build/signoff/miktune.sim.chain/spec/chain/$(CORNER)/chain.png build/chain_$(CORNER).png
	@echo "pulse plot in build/chain_$(CORNER).png"

# ------------------------------------------------------------------------------
# gm/ID tables from the kit (not committed)
# ------------------------------------------------------------------------------
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# ------------------------------------------------------------------------------
# Drawn core cells from the kit's PCells (GDS not committed)
# ------------------------------------------------------------------------------
DRAWN := mt_inpair mt_varbank mt_negr mt_qdac

layout: deps
	$(PYTHON) tools/layout.py --out build/gds

# Magic's extraction of each drawn cell, parallel fingers merged
extracted: layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) tools/merge_fingers.py $(DRAWN:%=build/extracted/%.spice) --out build/extracted/merged

# ------------------------------------------------------------------------------
# Start-up search: front-end tables, Icarus bench and OpenROAD flow
# ------------------------------------------------------------------------------
# the four corners' curves for the search bench, about 45 minutes on one core
frontend: extracted
	$(PYTHON) tools/frontend_tables.py --runs build/frontend

logic:
	bash tb/run_logic.sh

flow:
	bash flow/run_flow.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest: deps
	$(PYTHON) -m pytest -q

signoff: extracted
	@status=0; \
	for config in $(SIGNED); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------
# p1db at a 2 ps step against the 6 ps of the sign-off deck
p1db-step: extracted
	@mkdir -p build/step
	sed -e 's/tran 6p 300.1n 0 6p/tran 2p 300.1n 0 2p/' -e 's/let tone_step = 6e-12/let tone_step = 2e-12/' benches/p1db.sp > build/step/p1db_2ps.sp
	sed 's|benches/p1db.sp|build/step/p1db_2ps.sp|' signoff/miktune.toml > build/step/step.toml
	signoff sim build/step/step.toml p1db --corner $(CORNER)

# the chain over 1.3 us, rate from four intervals (two whole periods)
chain-long: extracted
	@mkdir -p build/long
	sed 's/tran 6p 580n 0 6p/tran 6p 1.3u 0 6p/' benches/chain.sp > build/long/chain_long.sp
	sed -e 's|benches/chain.sp|build/long/chain_long.sp|' \
	    -e '/^name    = "chain"/,/^post/s|^minutes = .*|minutes = 240|' \
	    -e 's|pulses $$SIGNOFF_DIR/chain.dat|pulses $$SIGNOFF_DIR/chain.dat --pulses 5|' \
	    signoff/miktune.toml > build/long/long.toml
	signoff sim build/long/long.toml chain --corner $(CORNER) --samples 0 --out build/long/run

# each block's shortest bench at the crossings of the supply, temperature
# and passive ranges, extracted core, no mismatch
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs
crossings: extracted
	@mkdir -p build
	@status=0; \
	signoff sim signoff/crossings/crossings.toml s11 tank qcode dacstep detsnr detgain startup power \
	  --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings > build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; exit $$status

# datasheet curves at tt from the benches, PNGs into doc/
plots: extracted
	signoff sim signoff/plots/plots.toml tank qsweep band p1db model --corner tt --samples 0 -j 5 --out build/plots
	$(PYTHON) -m miktune.model --params build/plots/spec/model/tt/model_params.json --sens-grid \
	  --ber build/plots/spec/model/tt/model_ber.csv > build/plots/model_grid.log
	$(PYTHON) -m miktune.plots build/plots --out doc

clean:
	rm -rf build
