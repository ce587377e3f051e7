# ------------------------------------------------------------------------------
# Makefile
# Hyatune builds, tables, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
DECKS   := benches/startup.sp

.PHONY: main test pytest signoff probes probes-check tables oppoint dcsweep constant-ibias no-imbalance clean

# whole circuit at the typical corner: frequency range, supply power, output power
main:
	signoff sim signoff/hyatune.toml osc --corner tt --samples 0

# the project's tests: measurement code, then every sign-off configuration whole
test: probes-check pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# generated probe sections of the benches
probes:
	$(PYTHON) benches/probes.py $(DECKS)

probes-check:
	$(PYTHON) benches/probes.py --check $(DECKS)

# sizing tables (longer than CI)
tables:
	@for corner in $(CORNERS); do \
		$(PYTHON) sizing/ft_table.py --corner $$corner --nx 1 > /dev/null || exit 1; \
	done
	$(PYTHON) sizing/core_table.py --jobs 4 --doc doc/core_tables.rst

# VCE and VBC of every npn13G2 at every corner
oppoint:
	$(PYTHON) sizing/oppoint.py | tee build/oppoint.txt

# headroom of converter, mirror and bias against control voltage
dcsweep:
	$(PYTHON) sizing/dc_sweep.py | tee build/dcsweep.txt

# coverage with IBIAS held at 100 uA, failures recorded
constant-ibias:
	@mkdir -p build
	@for corner in $(CORNERS); do \
		signoff sim signoff/hyatune.toml osc --corner $$corner --samples 0 --at ibias_ptat=0; \
	done 2>&1 | tee build/constant_ibias.txt

# start-up with the imbalance resistor left open
no-imbalance:
	@mkdir -p build
	signoff sim signoff/hyatune.toml startup --corner tt --at imbalance_mv=0 2>&1 | tee build/no_imbalance.txt

clean:
	rm -rf build
