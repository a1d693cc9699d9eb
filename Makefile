CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
IROLAY := target/release/irolay
CASES := tests/cases/primitives.toml

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup crate primitives twins check-rings varactor-cv device-table injector sizing-report unit signoff parity-geometry test clean

all: setup primitives twins injector signoff

setup: $(VENV)/.installed

# renewed when this file changes, so a venv made before a package was added gets it
$(VENV)/.installed: Makefile
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest spicelib
	touch $@

crate:
	$(CARGO) build --release --locked

primitives: crate
	$(IROLAY) build primitives --cases $(CASES) --out build

twins:
	klayout -zz -r flows/pcell_twins.py -rd cases=$(CASES) -rd out=build/twins

check-rings: primitives
	$(IROLAY) check-rings build/gds/*.gds

varactor-cv:
	$(PYTHON_EXE) tools/varactor_cv.py

device-table:
	$(PYTHON_EXE) tools/device_table.py

injector: crate
	$(IROLAY) build phase_injector --out build

# reads the benches' logs of the last signoff run on the injector
sizing-report: crate
	$(PYTHON_EXE) tools/simulated.py --spec build/signoff/phase_injector/spec --out build/sizing/simulated.csv
	$(IROLAY) build phase_injector --simulated build/sizing/simulated.csv --out build

unit: setup injector
	$(CARGO) test --release --locked
	PYTHONDONTWRITEBYTECODE=1 $(VENV)/bin/python -m pytest -p no:cacheprovider tests

# both configurations run whole, and either failing fails the target
signoff: primitives twins injector
	status=0; signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/phase_injector.toml || status=1; exit $$status

# reads the netlists that the last signoff run extracted
parity-geometry: setup
	PYTHONDONTWRITEBYTECODE=1 $(VENV)/bin/python -m measure.geometry --cases $(CASES) --netlists build/signoff/primitives/netlists

test: unit check-rings signoff
	$(MAKE) parity-geometry sizing-report

clean:
	rm -rf build target
