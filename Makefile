# leanpad-lna

PYTHON_SYSTEM ?= /usr/bin/python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise esd_ac sparam p1db standby power function nf_penalty hbm twotone overdrive
CORNERS := tt slow_hot slow_cold fast_cold
CORNER ?= tt

export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLCONFIGDIR := $(abspath build/matplotlib)

.PHONY: all venv gds extract resistance layout-png tables pytest sim hbm crossings datasheet touchstone pending signoff test clean

all: test

# python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# layout of the drawn core and its blocks
gds: venv
	$(PYTHON) layout/lna_die.py --out build/gds

# extraction of the drawn core, with each transistor's parallel fingers merged into one instance
# so that the long transients stay within their time, and the protection's drawn wiring resistance
# put in series with its devices, since the extraction holds capacitance only
extract: gds resistance
	signoff extract signoff/core.toml lna_die
	$(PYTHON) -m lna.fingers build/extracted/lna_die.spice --out build/extracted/lna_die.merged.spice \
		--schematic cells/lna_die.spice \
		--series build/resistance/esd_scr.json:xesd --series build/resistance/rail_clamp.json:xclamp

# wiring resistance of the protection cells, from a resistance extraction whose configuration is
# kept out of signoff/, because every configuration there is run by the sign-off
RESISTANCE_CELLS := esd_scr rail_clamp

resistance: venv gds
	@mkdir -p build/resistance
	@signoff extract layout/resistance.toml $(RESISTANCE_CELLS) --to build/resistance > build/resistance/extract.log 2>&1 \
		|| { cat build/resistance/extract.log; exit 1; }
	@for cell in $(RESISTANCE_CELLS); do \
		$(PYTHON) -m lna.resistance build/resistance/$$cell.spice --out build/resistance/$$cell.json \
			> build/resistance/$$cell.log 2>&1 || { cat build/resistance/$$cell.log; exit 1; }; \
		echo "wrote build/resistance/$$cell.json"; \
	done

# picture of the drawn core for the documents, through KLayout's Python module
layout-png: gds
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py build/gds/lna_die.gds \
		--layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --out doc/lna_die_layout.png

# gm/ID and fT tables
tables: venv
	$(PYTHON) scripts/make_tables.py --out build/tables

# measurement code tests
pytest: venv
	$(PYTHON) -m pytest -q tests

# every bench at one corner, for a quick look while designing
sim: venv extract
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim signoff/lna.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# human-body-model bench at every corner, for a look at the discharges while designing
hbm: venv extract
	@for corner in $(CORNERS); do \
		echo "== hbm at $$corner"; \
		signoff sim signoff/lna.toml hbm --corner $$corner --out build/signoff/hbm_$$corner || exit 1; \
	done

# once-only runs at the crossings of the specification's ranges, outside the sign-off
crossings: venv extract
	$(PYTHON) scripts/crossings.py crossings/lna.toml --out build/crossings

# datasheet plots and table from the last sign-off runs
datasheet: venv
	$(PYTHON) scripts/datasheet.py --run build/signoff/lna --core-run build/signoff/core --out doc

# two-port S-parameters at every corner, as touchstone files
touchstone: venv extract
	@mkdir -p build/touchstone
	@for corner in $(CORNERS); do \
		echo "== sparam at $$corner"; \
		signoff sim signoff/lna.toml sparam --corner $$corner --samples 0 --out build/touchstone/$$corner || exit 1; \
		cp build/touchstone/$$corner/spec/sparam/$$corner/lna.s2p build/touchstone/lna_$$corner.s2p || exit 1; \
	done

# open items, which signoff prints only where a row fails
pending:
	@echo "== open items in signoff/pending"
	@test -f signoff/pending
	@sed 's/^/  /' signoff/pending

# sign-off of every configuration
signoff: venv extract
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: tables pytest extract pending signoff

clean:
	rm -rf build
