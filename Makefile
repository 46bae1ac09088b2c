# shroudhold make targets

CONFIG := signoff/shroudhold.toml
PYTHON ?= python3

.PHONY: tt corners mc blocks crossings nodesets layout core test pytest signoff

# whole track-and-hold at typical: full-scale step and the 64-sample record
tt: layout
	mkdir -p build
	signoff sim $(CONFIG) acquire record --corner tt > build/tt.log 2>&1 || { cat build/tt.log; exit 1; }
	$(PYTHON) -m shroudhold.table build/tt.log

# the same benches over process, supply and temperature
corners: layout
	signoff sim $(CONFIG) acquire record feedthrough droop stress --corner tt,slow,fast

# short fixed-seed mismatch run of the pedestal
mc: layout
	signoff sim $(CONFIG) pedestal --corner tt,slow,fast --samples 30

# design benches of the single blocks
blocks:
	signoff sim $(CONFIG) inbuf bias bias_loop startup --corner tt,slow,fast

# single-block benches at the crossings of the ranges, outside CI
crossings: layout
	signoff sim signoff/crossings/crossings.toml bias startup bias_loop inbuf core_feedthrough acquire --corner slow_hot,fast_low,slow_bcs,fast_wcs

# draw the switch core
layout:
	$(PYTHON) layout/th_core.py

# drawn core: DRC, LVS and extraction by signoff, then the whole IP on the extracted core
core: layout
	signoff run signoff/th_core.toml
	signoff sim $(CONFIG) feedthrough acquire droop --corner tt,slow,fast

# operating-point guesses of the benches, from the tt operating point
nodesets:
	signoff sim $(CONFIG) operating_point --corner tt
	$(PYTHON) scripts/nodesets.py build/signoff/shroudhold.sim.operating_point/spec/operating_point/tt/operating_point.txt benches/nodeset.inc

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
