# obkeep

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: install build cells views char block block-timing xtalk sizing pytest signoff test pending clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# install, then build everything that the tests read: cells, extracted netlists, Liberty and the block
build: install
	$(MAKE) cells
	$(MAKE) char
	$(MAKE) block

# draw every cell, hold it to the row template, then extract the netlists that later simulations use
cells:
	obkeep build --all
	obkeep check-template
	$(SIGNOFF) extract signoff/obkeep.toml

views: cells
	obkeep refresh

# Liberty of every domino cell at the specification's corners, and the Verilog delays from tt
char:
	obkeep char --corners tt,ss,sf

# place and route the domino carry block on the built GDS, with the committed LEF and Liberty,
# then hold its rows to the template's tap pitch
block:
	$(PYTHON) block/flow.py
	obkeep check-template --block build/block/6_final.gds

# crosstalk study of the domino cells at every corner, reports under build/xtalk/
xtalk:
	obkeep xtalk obk_dmaj3_4 obk_dor4_4 obk_dao21_4

# sizing study of the domino cells, with tables and CSV under build/sizing/. The kit cells that the evaluate
# benches compare against are extracted first.
sizing:
	$(SIGNOFF) extract signoff/obkeep.toml sky130_fd_sc_hd__maj3_4 sky130_fd_sc_hd__or4_4 sky130_fd_sc_hd__a21o_4
	obkeep sizing obk_dmaj3_4
	obkeep sizing obk_dor4_4
	obkeep sizing obk_dao21_4

# OpenSTA report of the block at tt and ss_hot, written to block/timing.txt
block-timing:
	block/timing.sh

pytest:
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "=== pytest took $$(( $$(date +%s) - start )) s of a 120 s budget"; exit $$status

# the verdict is repeated as the last line, after the step's time
signoff:
	@mkdir -p build; start=$$(date +%s); \
	$(SIGNOFF) run signoff/obkeep.toml 2>&1 | tee build/signoff-run.txt; status=$${PIPESTATUS[0]}; \
	echo "=== signoff run took $$(( $$(date +%s) - start )) s of a 1020 s budget"; \
	$(PYTHON) -m obkeep.xtalk.budget build/signoff/obkeep/spec || status=1; \
	$(PYTHON) -m obkeep.checks.records build/signoff/obkeep/spec || status=1; \
	tail -n 1 build/signoff-run.txt; exit $$status

test: pytest signoff

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
