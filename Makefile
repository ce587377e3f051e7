# ------------------------------------------------------------------------------
# Makefile
# Hyatune builds, tables, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON          ?= python3
CONFIGS         := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS         := tt ss_hot ss_cold ff_cold ff_hot
comma           := ,
DECKS           := benches/osc.sp benches/sweep.sp benches/loop.sp benches/startup.sp benches/finesweep.sp
LONG            := benches/long.toml
CROSSED         := benches/crossed.toml
CROSSED_CORNERS := xc_slow_cold_high,xc_fast_hot_low,xc_fast_passives,xc_slow_passives
CROSSED_OUT     ?= build/crossed
JOBS            ?= 2

.PHONY: main test pytest signoff layout layout-png probes probes-check tables oppoint dcsweep constant-ibias no-imbalance \
	finesweep mismatch crossed fault-model plots clean

# whole circuit at the typical corner: frequency range, supply power, output power
main:
	signoff sim signoff/hyatune.toml osc --corner tt --samples 0

# the project's tests: measurement code, then every sign-off configuration whole
test: probes-check pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# drawn cells into build/layout, and their pictures in doc (klayout's Python)
layout:
	$(PYTHON) layout/draw_cells.py

layout-png: layout
	$${PYTHON_EXE:-python3} layout/render_png.py build/layout/hyatune_core.gds doc/layout_core.png
	$${PYTHON_EXE:-python3} layout/render_png.py build/layout/hyatune_mirror.gds doc/layout_mirror.png --width 800

# generated probe sections of the benches
probes:
	$(PYTHON) benches/probes.py $(DECKS)

probes-check:
	$(PYTHON) benches/probes.py --check $(DECKS)

# sizing tables (longer than CI): fT of one emitter, then the drawn core extracted
tables: layout
	@for corner in $(CORNERS); do \
		$(PYTHON) sizing/ft_table.py --corner $$corner --nx 1 > /dev/null || exit 1; \
	done
	signoff extract signoff/hyatune_core.toml
	@mkdir -p build/sizing/extracted
	cp build/extracted/hyatune_core.spice build/sizing/extracted/hyatune_core.sp
	cp cells/hyatune_driver.sp build/sizing/extracted/hyatune_driver.sp
	cp cells/hyatune_bias.sp build/sizing/extracted/hyatune_bias.sp
	$(PYTHON) sizing/core_table.py --cells build/sizing/extracted --view extracted --jobs 4 \
		--doc doc/core_tables.rst

# VCE and VBC of every npn13G2 at every corner
oppoint:
	$(PYTHON) sizing/oppoint.py | tee build/oppoint.txt

# headroom of converter, mirror and bias against control voltage
dcsweep:
	$(PYTHON) sizing/dc_sweep.py | tee build/dcsweep.txt

# coverage with IBIAS held at 100 uA, failures recorded
constant-ibias:
	@mkdir -p build
	-signoff sim signoff/hyatune.toml osc --corner $(subst $(eval) ,$(comma),$(CORNERS)) --samples 0 \
		--at ibias_ptat=0 --out build/constant_ibias -j $(JOBS) 2>&1 | tee build/constant_ibias.txt

# start-up with the imbalance resistor left open, failures recorded
no-imbalance:
	@mkdir -p build
	-signoff sim signoff/hyatune.toml startup --corner tt --samples 0 --at imbalance_mv=0 \
		--out build/no_imbalance -j $(JOBS) 2>&1 | tee build/no_imbalance.txt

# frequency along a slow control ramp at every corner, largest step between 10 mV bins
finesweep:
	@mkdir -p build/finesweep
	signoff sim $(LONG) finesweep --corner $(subst $(eval) ,$(comma),$(CORNERS)) --samples 0 \
		--out build/finesweep/runs -j $(JOBS) > build/finesweep/summary.txt 2>&1; \
		status=$$?; cat build/finesweep/summary.txt; exit $$status
	@for run in build/finesweep/runs/spec/finesweep/*/; do \
		cp $$run/finesweep.csv build/finesweep/$$(basename $$run).csv || exit 1; \
	done

# Frequency spread under the 30 mismatch samples at tt, both ends of the control range.
# signoff sim exits non-zero because fmin and fmax are judged at both ends here, so
# mismatch.py checks instead that every sample printed its frequency.
mismatch:
	@mkdir -p build/mismatch
	-signoff sim signoff/hyatune.toml osc --corner tt --samples 30 --at vctrl=0,1.5 \
		--out build/mismatch/runs -j $(JOBS) > build/mismatch/sim.txt 2>&1
	$(PYTHON) benches/mismatch.py build/mismatch/runs --samples 30 --csv build/mismatch/spread.csv \
		> build/mismatch/summary.txt; status=$$?; cat build/mismatch/summary.txt; exit $$status

# Each block's shortest bench once at the crossed corners: osc at both control ends for the
# whole circuit, loop for the core, ctrlnoise for the converter. Failures are recorded, not fatal.
crossed:
	@mkdir -p $(CROSSED_OUT)
	@for bench in osc loop ctrlnoise; do \
		case $$bench in ctrlnoise) at="";; *) at="--at vctrl=0,1.5";; esac; \
		echo "== crossed $$bench"; \
		signoff sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) --samples 0 $$at \
			--out $(CROSSED_OUT)/$$bench -j $(JOBS) > $(CROSSED_OUT)/$$bench.txt 2>&1; \
		echo "exit $$?" >> $(CROSSED_OUT)/$$bench.txt; \
		cat $(CROSSED_OUT)/$$bench.txt; \
	done

# The tail-ratio fault against the model: the model bench on a patched copy of the project
# and on the project itself, at FAULT_CORNERS. The fault's own row is in hyatune_mirror.
FAULT_CORNERS ?= tt
fault-model: layout
	rm -rf build/fault_model && mkdir -p build/fault_model/copy
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/fault_model/copy
	cd build/fault_model/copy && patch -p1 < tests/faults/tail_ratio.patch && $(MAKE) layout
	cd build/fault_model/copy && signoff sim signoff/hyatune.toml model --corner $(FAULT_CORNERS) \
		--samples 0 --out ../faulty -j $(JOBS) > ../faulty.txt 2>&1; cat ../faulty.txt
	signoff sim signoff/hyatune.toml model --corner $(FAULT_CORNERS) --samples 0 \
		--out build/fault_model/clean -j $(JOBS) > build/fault_model/clean.txt 2>&1; \
		cat build/fault_model/clean.txt

# datasheet curves and corner tables from the last sign-off run
plots:
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/datasheet_table.py

clean:
	rm -rf build
