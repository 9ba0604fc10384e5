# ----------------------------------------------------------------------------
# Makefile  netlists, tests and benches of the Husla macro
# ----------------------------------------------------------------------------
CONFIG  := signoff/husla.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  := tt
RUN     := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

BENCHES := march_full march_inverse march_rows power standby trim snm write_margin sense_offset

.PHONY: all netlists test main signoff plots $(BENCHES)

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

# tests of the project's own scripts
test: $(VENV)/ready netlists
	$(RUN) python3 -m pytest -q tests

# typical checkerboard on all 256 bits
main: march_full

# one bench at one corner, for example: make trim CORNER=ss_cold
$(BENCHES): $(VENV)/ready netlists
	$(RUN) signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: $(VENV)/ready netlists
	$(RUN) signoff run $(CONFIG)

# datasheet plot from the last whole sign-off
plots: $(VENV)/ready
	PYTHONPATH=. $(PYTHON) doc/plot_trim.py build/signoff/husla doc/trim_codes.png
