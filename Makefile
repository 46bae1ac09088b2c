# shroudhold make targets

CONFIG := signoff/shroudhold.toml
PYTHON ?= python3
CORNERS := tt,slow,fast
RUNS := build/signoff

# run folders of the sweeps, named by signoff after their benches
CORNERS_RUN := $(RUNS)/shroudhold.sim.acquire+record+feedthrough+droop+stress/spec
MC_RUN := $(RUNS)/shroudhold.sim.pedestal/spec
MODEL_RUN := $(RUNS)/shroudhold.sim.model/spec
CORE_RUN := $(RUNS)/shroudhold.sim.feedthrough+acquire+droop/spec

.PHONY: tt corners mc pedestal-budget blocks crossings nodesets layout core model datasheet test pytest signoff

# whole track-and-hold at typical: full-scale step and the 64-sample record
tt: layout
	mkdir -p build
	signoff sim $(CONFIG) acquire record --corner tt > build/tt.log 2>&1 || { cat build/tt.log; exit 1; }
	$(PYTHON) -m shroudhold.table build/tt.log

# the same benches over process, supply and temperature, recorded in doc/results
corners: layout
	mkdir -p build
	command="signoff sim $(CONFIG) acquire record feedthrough droop stress --corner $(CORNERS)"; \
	$$command > build/corners.log 2>&1; status=$$?; \
	$(PYTHON) scripts/record.py corners "$$command" build/corners.log $$status $(CORNERS_RUN)

# short fixed-seed mismatch run of the pedestal, recorded in doc/results
mc: layout
	mkdir -p build
	command="signoff sim $(CONFIG) pedestal --corner $(CORNERS) --samples 30"; \
	$$command > build/mc.log 2>&1; status=$$?; \
	$(PYTHON) scripts/record.py mc "$$command" build/mc.log $$status $(MC_RUN)

# each device group's share of the pedestal sigma at tt, against the last make mc run
pedestal-budget:
	$(PYTHON) scripts/pedestal_budget.py

# model fitted at every corner against the transistors, recorded in doc/results
model: layout
	mkdir -p build
	command="signoff sim $(CONFIG) model --corner $(CORNERS)"; \
	$$command > build/model.log 2>&1; status=$$?; \
	tables=""; \
	for corner in $$(echo $(CORNERS) | tr , ' '); do tables="$$tables $(MODEL_RUN)/model/$$corner/parameters.json"; done; \
	$(PYTHON) -m shroudhold.model $$tables > build/model_table.md; \
	cat build/model_table.md; \
	$(PYTHON) scripts/record.py model "$$command" build/model.log $$status $(MODEL_RUN) --extra build/model_table.md

# design benches of the single blocks
blocks:
	signoff sim $(CONFIG) inbuf bias bias_loop startup noise --corner $(CORNERS)

# single-block benches at the crossings of the ranges, outside CI, recorded in doc/crossings.md
crossings: layout
	mkdir -p build
	command="signoff sim signoff/crossings/crossings.toml bias startup bias_loop inbuf core_feedthrough acquire -j 3"; \
	$$command > build/crossings.log 2>&1; status=$$?; \
	$(PYTHON) scripts/record.py crossings "$$command" build/crossings.log $$status "$(RUNS)/crossings.sim.bias+startup+bias_loop+inbuf+core_feedthrough+acquire/spec" --config signoff/crossings/crossings.toml

# draw the switch core
layout:
	$(PYTHON) layout/th_core.py

# drawn core: DRC, LVS and extraction by signoff, then the whole IP on the extracted core
core: layout
	mkdir -p build
	signoff run signoff/th_core.toml > build/core_signoff.log 2>&1; drawn=$$?; \
	command="signoff sim $(CONFIG) feedthrough acquire droop --corner $(CORNERS)"; \
	$$command > build/core.log 2>&1; status=$$?; \
	cat build/core_signoff.log >> build/core.log; \
	$(PYTHON) scripts/record.py core "signoff run signoff/th_core.toml; $$command" build/core.log $$status $(CORE_RUN); recorded=$$?; \
	[ $$drawn -eq 0 ] && [ $$recorded -eq 0 ]

# plots of the datasheet, from the runs of corners, mc and model
datasheet: layout $(CORNERS_RUN)/table.md $(MC_RUN)/table.md $(MODEL_RUN)/table.md
	$(PYTHON) scripts/datasheet.py --transistors $(CORNERS_RUN) --mc $(MC_RUN) --model $(MODEL_RUN) --out doc/plots

$(CORNERS_RUN)/table.md:
	$(MAKE) corners

$(MC_RUN)/table.md:
	$(MAKE) mc

$(MODEL_RUN)/table.md:
	$(MAKE) model

# operating-point guesses of the benches, from the tt operating point
nodesets:
	signoff sim $(CONFIG) operating_point --corner tt
	$(PYTHON) scripts/nodesets.py $(RUNS)/shroudhold.sim.operating_point/spec/operating_point/tt/operating_point.txt benches/nodeset.inc

# unit tests, the drawn core, then every signoff configuration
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
