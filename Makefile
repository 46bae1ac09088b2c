# shroudhold make targets

CONFIG := signoff/shroudhold.toml
PYTHON ?= python3

.PHONY: tt corners mc blocks test pytest signoff

# whole track-and-hold at typical: full-scale step and the 64-sample record
tt:
	signoff sim $(CONFIG) acquire record --corner tt | tee build/tt.log
	$(PYTHON) -m shroudhold.table build/tt.log

# the same benches over process, supply and temperature
corners:
	signoff sim $(CONFIG) acquire record feedthrough droop stress --corner tt,slow,fast

# short fixed-seed mismatch run of the pedestal
mc:
	signoff sim $(CONFIG) pedestal --corner tt --samples 30

# design benches of the single blocks
blocks:
	signoff sim $(CONFIG) inbuf bias bias_loop startup --corner tt,slow,fast

# unit tests, then every signoff configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
