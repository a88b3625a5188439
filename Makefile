CONFIG := signoff/iselna.toml
DRAWN := signoff/iselna_cascode.toml signoff/iselna_mirror.toml signoff/iselna_ptat.toml signoff/iselna_core.toml
SIM := signoff sim $(CONFIG)
PYTHON_EXE ?= python3
TT := --corner tt --samples 0
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
TOUCHSTONE := build/touchstone
MODELS := build/model
MISMATCH_CORNERS := slow_cold slow_hot fast_cold fast_hot
VALUES := build/signoff/iselna/spec/values.csv

.PHONY: sim check test signoff iip3 p1db ripple noise-params blocks diagnostics stability tolerance kick \
	touchstone tables model-fits records tones plots layout layout-cells layout-plot straps-table decks

# sp, noise and the 24 GHz tone at typical
sim: layout
	$(SIM) sp $(TT)
	$(SIM) noise $(TT)
	$(SIM) function $(TT)

# the test command that CI runs
check: test signoff

test:
	python3 -m pytest -q tests

# every configuration, the drawn blocks first; all run even when one fails
signoff: layout
	status=0; for config in $(DRAWN) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

iip3: layout
	$(SIM) iip3 $(TT)

# input 1 dB compression and supply rejection at tt and slow_cold; both corners run when one fails
p1db: layout
	status=0; for corner in tt slow_cold; do $(SIM) p1db --corner $$corner --samples 0 || status=1; done; exit $$status

ripple: layout
	status=0; for corner in tt slow_cold; do \
	  $(SIM) ripple --corner $$corner --samples 0 || status=1; \
	  $(SIM) ripple_tone --corner $$corner --samples 0 || status=1; \
	done; exit $$status

# the sizing sweep and the block benches run in each drawn cell's own configuration, where that
# cell is extracted alone
noise-params: layout
	signoff sim signoff/iselna_cascode.toml noise_params $(TT)

blocks: layout
	signoff sim signoff/iselna_ptat.toml block_ptat $(TT)
	signoff sim signoff/iselna_mirror.toml block_mirror $(TT)
	signoff sim signoff/iselna_cascode.toml block_core $(TT)

# mu from 0.1 to 200 GHz against the common ground inductance, the rest of the chip's allowance in
# place; each corner's table is kept in build/stability. Both corners run when one fails.
stability: layout
	mkdir -p build/stability
	status=0; for corner in fast_cold slow_hot; do \
	  rm -f build/stability/$$corner.txt; \
	  $(SIM) stability --corner $$corner --samples 0 && \
	  cp build/signoff/iselna.sim.stability/spec/stability/$$corner/stability.txt build/stability/$$corner.txt && \
	  cat build/stability/$$corner.txt || status=1; \
	done; exit $$status

# each element of the chip's allowance stepped alone until an environment row breaks, at every
# corner in turn; each corner's table is kept in build/tolerance. All run when one fails.
tolerance: layout
	mkdir -p build/tolerance
	status=0; for corner in $(CORNERS); do \
	  rm -f build/tolerance/$$corner.txt; \
	  $(SIM) tolerance --corner $$corner --samples 0 && \
	  cp build/signoff/iselna.sim.tolerance/spec/tolerance/$$corner/tolerance.txt build/tolerance/$$corner.txt && \
	  cat build/tolerance/$$corner.txt || status=1; \
	done; exit $$status

# ringing after a current pulse into mid and into c, with the drawn estimates
kick: layout
	status=0; for corner in fast_cold slow_hot; do $(SIM) kick --corner $$corner --samples 0 || status=1; done; exit $$status

# probes by instance name, which only the schematic keeps
diagnostics: layout
	$(SIM) noise_rb $(TT) --schematic
	$(SIM) heating $(TT) --schematic

# sp and the noise parameters at every corner as Touchstone, the tt file kept in doc/. Each sim
# empties its bench's folder, so every corner is converted before the next one runs.
touchstone: layout
	mkdir -p $(TOUCHSTONE)
	for corner in $(CORNERS); do \
	  $(SIM) sp --corner $$corner --samples 0 && \
	  $(SIM) noise_band --corner $$corner --samples 0 && \
	  python3 -m iselna.touchstone --corner $$corner \
	    --noise build/signoff/iselna.sim.noise_band/spec/noise_band/$$corner/noise_band.raw \
	    build/signoff/iselna.sim.sp/spec/sp/$$corner/sp.raw $(TOUCHSTONE)/iselna_$$corner.s2p \
	  || exit 1; \
	done
	cp $(TOUCHSTONE)/iselna_tt.s2p doc/iselna_tt.s2p
	python3 doc/plots.py sparams_corners

# the model fitted at every corner, its parameters kept for the records
model-fits: layout
	mkdir -p $(MODELS)
	for corner in $(CORNERS); do \
	  $(SIM) model --corner $$corner --samples 0 && \
	  cp build/signoff/iselna.sim.model/spec/model/$$corner/model.json $(MODELS)/$$corner.json \
	  || exit 1; \
	done

# the model's long records: spectra, sweeps against Ic, temperature and supply, and S21 yield
# from sensitivities fitted to the transistors' 30-sample mismatch run at 1.35 V
records: model-fits
	mkdir -p $(MODELS)/mismatch
	for corner in $(MISMATCH_CORNERS); do \
	  $(SIM) sp --corner $$corner --samples 30 --at vdd=1.35 && \
	  python3 -m iselna.records collect $$corner > $(MODELS)/mismatch/$$corner.txt || exit 1; \
	done
	python3 -m iselna.records spectra > $(MODELS)/spectra.txt && cat $(MODELS)/spectra.txt
	python3 -m iselna.records sweeps > $(MODELS)/sweeps.txt && cat $(MODELS)/sweeps.txt
	python3 -m iselna.records temperature > $(MODELS)/temperature.txt && cat $(MODELS)/temperature.txt
	python3 -m iselna.records yield > $(MODELS)/yield.txt && cat $(MODELS)/yield.txt
	python3 doc/plots.py model_spectra model_sweeps model_yield

# the datasheet's corner table, from the values.csv of a whole run
tables:
	python3 doc/tables.py $(VALUES) doc/corners.rst

tones:
	python3 benches/tones.py

plots:
	python3 doc/plots.py

# the drawn core, from the kit's PCells ($PYTHON_EXE has the klayout module), and the macro that
# places the three cells. The scripts run one at a time, because the kit's PCell library writes and
# removes /tmp/via_stack_code_pre.py as it loads.
layout:
	for cell in iselna_cascode iselna_mirror iselna_ptat iselna_core; do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# the three drawn cells alone, for a fault that only a cell's own configuration judges
layout-cells:
	for cell in iselna_cascode iselna_mirror iselna_ptat; do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# the kit's antenna and density decks on each drawn cell, one thread, logs in build/decks; signoff
# runs neither, so their findings are recorded in the datasheet
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
decks: layout
	for cell in iselna_cascode iselna_mirror iselna_ptat; do \
	  for deck in antenna density; do \
	    python3 $(KIT_DRC) --path=build/gds/$$cell.gds --$${deck}_only --mp=1 --density_thr=1 \
	      --run_dir=build/decks/$$cell.$$deck > build/decks/$$cell.$$deck.log 2>&1; \
	    echo "$$cell $$deck: $$(grep -o 'Violated rules are : .*\|No DRC violations detected' \
	      build/decks/$$cell.$$deck.log || echo 'no verdict in the log')"; \
	    grep -o '[A-Za-z0-9]* *Density % = *[0-9.]*%' build/decks/$$cell.$$deck.log || true; \
	  done; \
	done

# the datasheet's current-density table, from the sizes that the layout scripts draw; the macro
# reads the three cells from build/gds
straps-table: layout
	$(PYTHON_EXE) layout/straps.py > doc/straps.rst

layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py
