PYTHON := build/venv/bin/python
CONFIG := signoff/quetia.toml
CORNERS := tt ss_cold ss_hot ff_hot ff_cold
BENCHES := rx rx_wake tia_ac tia_loop lnta_loop startup mixer_rmix ota_open rx_noise rx_s11

.PHONY: check test tables sizing plots typ corners mc signoff pending layout pex model datasheet clean

# CI
# Builds what the benches need, runs the tests, then signoff on every configuration.
check: tables sizing test pending signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# SIZING
tables:
	$(PYTHON) -m quetia.tables

sizing:
	$(PYTHON) -m quetia.rauch

plots:
	$(PYTHON) -m quetia.rauch --plot doc/tia_input_impedance.png

# SIMULATION
typ: CORNERS := tt
typ corners:
	@for corner in $(CORNERS); do for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

mc:
	signoff sim $(CONFIG) rx_offset --corner tt --samples 50

# NOT BUILT YET
layout pex model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build/signoff build/tables
