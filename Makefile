# shroudhold make targets

CONFIG := signoff/shroudhold.toml
PYTHON ?= python3
CORNERS := tt,slow,fast
RUNS := build/signoff

# Long runs pipe signoff's output through scripts/progress.py, which needs bash's PIPESTATUS.
SHELL := /bin/bash
PROGRESS = $(PYTHON) scripts/progress.py

# run folders of the sweeps, named by signoff after their benches
CORNERS_RUN := $(RUNS)/shroudhold.sim.acquire+record+feedthrough+droop+stress+stopped_hold+stopped_low+watchdog/spec
MC_RUN := $(RUNS)/shroudhold.sim.pedestal/spec
MC_FEEDTHROUGH_RUN := $(RUNS)/feedthrough.sim.feedthrough/spec
MODEL_RUN := $(RUNS)/shroudhold.sim.model/spec
FEEDTHROUGH_5MHZ_RUN := $(RUNS)/feedthrough_5mhz.sim.feedthrough_5mhz/spec
CORE_RUN := $(RUNS)/shroudhold.sim.feedthrough+acquire+droop/spec

.PHONY: tt corners mc pedestal-budget blocks crossings tracking nodesets layout layout-core layout-inbuf layout-outbuf core model datasheet test pytest signoff

# whole track-and-hold at typical: full-scale step and the 64-sample record
tt: layout
	mkdir -p build
	@echo "make tt: acquire and record at tt, about 6 minutes"
	signoff sim $(CONFIG) acquire record --corner tt 2>&1 | $(PROGRESS) build/tt.log $(RUNS)/shroudhold.sim.acquire+record/spec; \
	[ $${PIPESTATUS[0]} -eq 0 ] || { cat build/tt.log; exit 1; }
	$(PYTHON) -m shroudhold.table build/tt.log

# the same benches, the stopped clock and the watchdog over process, supply and temperature, recorded in doc/results
corners: layout
	mkdir -p build
	command="signoff sim $(CONFIG) acquire record feedthrough droop stress stopped_hold stopped_low watchdog --corner $(CORNERS)"; \
	echo "make corners: $$command"; \
	$$command 2>&1 | $(PROGRESS) build/corners.log $(CORNERS_RUN); status=$${PIPESTATUS[0]}; \
	$(PYTHON) scripts/record.py corners "$$command" build/corners.log $$status $(CORNERS_RUN)

# short fixed-seed mismatch runs of the pedestal and, outside CI, of the feedthrough, recorded in doc/results
mc: layout
	mkdir -p build
	command="signoff sim $(CONFIG) pedestal --corner $(CORNERS) --samples 30"; \
	echo "make mc: $$command"; \
	$$command 2>&1 | $(PROGRESS) build/mc.log $(MC_RUN); status=$${PIPESTATUS[0]}; \
	feedthrough="signoff sim signoff/mismatch/feedthrough.toml feedthrough --corner $(CORNERS) --samples 30"; \
	echo "make mc: $$feedthrough"; \
	$$feedthrough 2>&1 | $(PROGRESS) build/mc_feedthrough.log $(MC_FEEDTHROUGH_RUN); feedthrough_status=$${PIPESTATUS[0]}; \
	$(PYTHON) scripts/record.py mc "$$command" build/mc.log $$status $(MC_RUN) \
	  --feedthrough "$$feedthrough" build/mc_feedthrough.log $$feedthrough_status $(MC_FEEDTHROUGH_RUN) --corners $(CORNERS)

# each device group's share of the pedestal sigma at tt, against the last make mc run
pedestal-budget:
	$(PYTHON) scripts/pedestal_budget.py

# model fitted at every corner against the transistors, and the whole IP's feedthrough at 5 MHz at
# fast beside its curve, recorded in doc/results
model: layout
	mkdir -p build
	command="signoff sim $(CONFIG) model --corner $(CORNERS)"; \
	echo "make model: $$command"; \
	$$command 2>&1 | $(PROGRESS) build/model.log $(MODEL_RUN); status=$${PIPESTATUS[0]}; \
	low="signoff sim signoff/model/feedthrough_5mhz.toml feedthrough_5mhz --corner fast"; \
	echo "make model: $$low"; \
	$$low 2>&1 | $(PROGRESS) build/model_5mhz.log $(FEEDTHROUGH_5MHZ_RUN); low_status=$${PIPESTATUS[0]}; \
	{ echo "## Feedthrough at 5 MHz"; echo; echo "\`$$low\` exited with status $$low_status."; echo; \
	  echo '```'; grep -E '^(feedthrough_5mhz |Not a sign-off)' build/model_5mhz.log; echo '```'; } > build/model_5mhz.md; \
	cat build/model_5mhz.md; \
	tables=""; \
	for corner in $$(echo $(CORNERS) | tr , ' '); do tables="$$tables $(MODEL_RUN)/model/$$corner/parameters.json"; done; \
	$(PYTHON) -m shroudhold.model $$tables > build/model_table.md; \
	cat build/model_table.md; \
	$(PYTHON) scripts/record.py model "$$command" build/model.log $$status $(MODEL_RUN) --extra build/model_table.md --extra build/model_5mhz.md; recorded=$$?; \
	[ $$recorded -eq 0 ] && [ $$low_status -eq 0 ]

# design benches of the single blocks
blocks:
	signoff sim $(CONFIG) inbuf bias bias_loop startup noise --corner $(CORNERS)

# single-block benches at the crossings of the ranges, outside CI, recorded in doc/crossings.md
crossings: layout
	mkdir -p build
	command="signoff sim signoff/crossings/crossings.toml bias startup bias_loop inbuf core_feedthrough outbuf acquire -j 3"; \
	echo "make crossings: $$command"; \
	$$command 2>&1 | $(PROGRESS) build/crossings.log $(RUNS)/crossings.sim.bias+startup+bias_loop+inbuf+core_feedthrough+outbuf+acquire/spec; status=$${PIPESTATUS[0]}; \
	$(PYTHON) scripts/record.py crossings "$$command" build/crossings.log $$status "$(RUNS)/crossings.sim.bias+startup+bias_loop+inbuf+core_feedthrough+outbuf+acquire/spec" --config signoff/crossings/crossings.toml

# whole-IP feedthrough of the replica strings and of a fixed cap_cmim over temperature and process, recorded in doc/results
tracking: layout
	$(PYTHON) scripts/tracking.py

# draw the three drawn blocks
layout: layout-core layout-inbuf layout-outbuf

layout-core:
	$(PYTHON) layout/th_core.py

layout-inbuf:
	$(PYTHON) layout/th_inbuf.py

layout-outbuf:
	$(PYTHON) layout/th_outbuf.py

# drawn core: DRC, LVS and extraction by signoff, then the whole IP on the extracted core
core: layout
	mkdir -p build
	@echo "make core: signoff run signoff/th_core.toml (DRC, LVS, extraction, the core's bench and faults)"
	signoff run signoff/th_core.toml > build/core_signoff.log 2>&1; drawn=$$?; \
	tail -n 1 build/core_signoff.log; \
	$(PYTHON) scripts/midnodes.py > build/midnodes.md; nodes=$$?; \
	cat build/midnodes.md; \
	command="signoff sim $(CONFIG) feedthrough acquire droop --corner $(CORNERS)"; \
	echo "make core: $$command"; \
	$$command 2>&1 | $(PROGRESS) build/core.log $(CORE_RUN); status=$${PIPESTATUS[0]}; \
	cat build/core_signoff.log >> build/core.log; \
	{ echo "## Replica mid-nodes"; echo; echo "Written by \`scripts/midnodes.py\` from the extraction of this run."; echo; \
	  grep -v '^midnodes: extracting' build/midnodes.md; } > build/midnodes_section.md; \
	$(PYTHON) scripts/record.py core "signoff run signoff/th_core.toml; $$command" build/core.log $$status $(CORE_RUN) --extra build/midnodes_section.md; recorded=$$?; \
	[ $$drawn -eq 0 ] && [ $$nodes -eq 0 ] && [ $$recorded -eq 0 ]

# plots of the datasheet, from the runs of corners, mc and model
datasheet: layout $(CORNERS_RUN)/table.md $(MC_RUN)/table.md $(MC_FEEDTHROUGH_RUN)/table.md $(MODEL_RUN)/table.md $(FEEDTHROUGH_5MHZ_RUN)/table.md
	$(PYTHON) scripts/datasheet.py --transistors $(CORNERS_RUN) --mc $(MC_RUN) --mc-feedthrough $(MC_FEEDTHROUGH_RUN) --model $(MODEL_RUN) --feedthrough-5mhz $(FEEDTHROUGH_5MHZ_RUN) --out doc/plots

$(CORNERS_RUN)/table.md:
	$(MAKE) corners

$(MC_RUN)/table.md:
	$(MAKE) mc

$(MC_FEEDTHROUGH_RUN)/table.md:
	$(MAKE) mc

$(MODEL_RUN)/table.md:
	$(MAKE) model

$(FEEDTHROUGH_5MHZ_RUN)/table.md:
	$(MAKE) model

# operating-point guesses of the benches, from the tt operating point
nodesets:
	signoff sim $(CONFIG) operating_point --corner tt
	$(PYTHON) scripts/nodesets.py $(RUNS)/shroudhold.sim.operating_point/spec/operating_point/tt/operating_point.txt benches/nodeset.inc

# unit tests, the drawn blocks, then every signoff configuration
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
