# ----------------------------------------------------------------------------
# Makefile  netlists, tests and benches of the Husla macro
# ----------------------------------------------------------------------------
CONFIG  := signoff/husla.toml
CORE    := signoff/husla_core.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  := tt
RUN     := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := build/layout/husla_core.gds

BENCHES := march_full march_inverse march_rows power standby trim snm write_margin sense_offset model

.PHONY: all netlists layout test main signoff plots core_trim crossings trim-mismatch standby-mismatch model-sweep \
        power-breakdown $(BENCHES)

all: test

# python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# generated netlists
netlists: cells/husla_array.spice cells/husla_macro.spice

cells/husla_array.spice: cells/gen_array.py
	python3 cells/gen_array.py

cells/husla_macro.spice: cells/gen_macro.py
	python3 cells/gen_macro.py

# drawn core, GDS with the resistor layers that Magic leaves out
layout: $(GDS)

$(GDS): layout/husla_core.tcl layout/resistor_layers.py
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE must name a python with the klayout module"; exit 1)
	mkdir -p build/layout
	rm -f $(GDS)
	$(MAGIC) layout/husla_core.tcl > build/layout_magic.log 2>&1 || (tail -20 build/layout_magic.log; exit 1)
	@if grep -qi "error" build/layout_magic.log || [ ! -f $(GDS) ]; then \
		grep -i -B2 -A2 "error" build/layout_magic.log; echo "layout: Magic did not draw $(GDS)"; exit 1; fi
	$(PYTHON_EXE) layout/resistor_layers.py $(GDS)

# tests of the project's own scripts
test: $(VENV)/ready netlists
	$(RUN) python3 -m pytest -q tests

# typical checkerboard on all 256 bits
main: march_full

# one bench at one corner, for example: make trim CORNER=ss_cold
$(BENCHES): $(VENV)/ready netlists layout
	$(RUN) signoff sim $(CONFIG) $@ --corner $(CORNER)

core_trim: $(VENV)/ready layout
	$(RUN) signoff sim $(CORE) $@ --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: $(VENV)/ready netlists layout
	$(RUN) signoff run $(CORE)
	$(RUN) signoff run $(CONFIG)

# crossings of the ranges, each block's shortest bench once, outside CI
CROSS_BENCHES := snm write_margin sense_offset trim march_rows
CROSS_CONFIG  := records/husla_records.toml
CROSS_SIM     := $(RUN) signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --samples 2 -j 4

crossings: $(VENV)/ready netlists layout
	mkdir -p build/crossings
	-$(CROSS_SIM) --corner ss_cold --out build/crossings/ss_cold > build/crossings/ss_cold.log 2>&1
	-$(CROSS_SIM) --corner ff_hot --at vdd=1.08 --out build/crossings/ff_low > build/crossings/ff_low.log 2>&1
	-$(CROSS_SIM) --corner sf_cold --at vdd=1.32 --at temp=125 --out build/crossings/sf_high > build/crossings/sf_high.log 2>&1
	-$(CROSS_SIM) --corner fs_hot --at vdd=1.08 --at temp=-40 --out build/crossings/fs_low > build/crossings/fs_low.log 2>&1
	-$(CROSS_SIM) --corner ss_passives_best --out build/crossings/ss_passives_best > build/crossings/ss_passives_best.log 2>&1
	-$(CROSS_SIM) --corner ff_passives_worst --out build/crossings/ff_passives_worst > build/crossings/ff_passives_worst.log 2>&1
	-$(RUN) signoff sim $(CROSS_CONFIG) trim --corner tt --samples 0 -j 4 --at vdd=1.08,1.2,1.32 --at temp=-40,27,125 \
		--out build/crossings/wordline_sweep > build/crossings/wordline_sweep.log 2>&1
	$(PYTHON) records/crossings_table.py build/crossings

# recorded mismatch runs, outside CI
RECORDS := $(RUN) signoff sim records/husla_records.toml

trim-mismatch: $(VENV)/ready netlists layout
	$(RECORDS) trim --corner tt --samples 30 -j 3 --out build/trim_mismatch
	$(PYTHON) records/mismatch_summary.py build/trim_mismatch/spec/values.csv trim_error_mismatch replica_dc_mismatch

standby-mismatch: $(VENV)/ready netlists layout
	$(RECORDS) standby --corner ff_hot --samples 10 -j 4 --out build/standby_mismatch
	$(PYTHON) records/mismatch_summary.py build/standby_mismatch/spec/values.csv standby_mismatch

# supply current of each block type on both power workloads, at tt
power-breakdown: $(VENV)/ready netlists layout
	$(RECORDS) power_breakdown --corner tt --out build/power_breakdown

# model curves against supply and temperature, at tt
model-sweep: $(VENV)/ready netlists layout
	$(RECORDS) model_sweep --corner tt --samples 0 -j 4 --at vdd=1.08,1.2,1.32 --at temp=-40,27,125 \
		--out build/model_sweep
	$(PYTHON) doc/plot_model.py build/model_sweep doc/model_access.png doc/model_sweep.rst

# datasheet plots, the trim codes from the last whole sign-off
plots: $(VENV)/ready layout
	PYTHONPATH=. $(PYTHON) doc/plot_trim.py build/signoff/husla doc/trim_codes.png
	$(PYTHON_EXE) doc/plot_layout.py $(GDS) doc/husla_core.png
	$(RUN) signoff sim $(CONFIG) snm --corner tt --samples 0 --out build/plots/snm_tt
	$(RUN) signoff sim $(CONFIG) snm --corner fs_hot --samples 0 --out build/plots/snm_fs_hot
	PYTHONPATH=. $(PYTHON) doc/plot_butterfly.py build/plots/snm_tt/spec/snm/tt \
		build/plots/snm_fs_hot/spec/snm/fs_hot doc/butterfly.png

# BIST benches, the Icarus runs and the flow (outputs in build/bist_flow)
.PHONY: bist bist_flow
bist bist_flow: $(VENV)/ready
	$(RUN) signoff sim $(CONFIG) $@ --corner tt

# LU.b tie distance and wide-metal spacing of the drawn core
.PHONY: rules
rules: layout
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE must name a python with the klayout module"; exit 1)
	$(PYTHON_EXE) husla/layout_rules.py $(GDS)
