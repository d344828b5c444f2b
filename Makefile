CONFIG := signoff/comring.toml
PUMP_CONFIG := signoff/comring_pump.toml
# gdstk comes from the package registry into a virtual environment of the build
venv := build/venv
PYTHON := $(venv)/bin/python
GDSTK_VERSION := 1.0.2

.PHONY: all loop layout layout-plot check check-steps test test-layout-rules tables design clean

all: loop

include measure/measure.mk
include rtl/rtl.mk
include model/model.mk
include benches/fit.mk
include benches/crossings.mk
include benches/pfd_pump.mk

loop: measure layout
	signoff sim $(CONFIG) loop --corner tt

test: test-measure rtl-lint test-model test-layout-rules

layout: build/layout/comring_pump.gds build/layout/comring_pump.spice

$(venv)/bin/python:
	python3 -m venv $(venv)
	$(venv)/bin/pip install -q gdstk==$(GDSTK_VERSION)

build/layout/comring_pump.gds: layout/comring_pump.py $(wildcard layout/parts/*.py) | $(PYTHON)
	@mkdir -p build/layout
	$(PYTHON) layout/comring_pump.py $@

# magic's netlist with the fingers merged, which every bench simulates
build/layout/comring_pump.spice: build/layout/comring_pump.gds layout/merge_fingers.py
	signoff extract $(PUMP_CONFIG) comring_pump -D merged=
	python3 layout/merge_fingers.py build/extracted/comring_pump.spice $@

# licon.15 of the kit's second KLayout deck, which the sign-off deck does not hold
test-layout-rules: build/layout/comring_pump.gds
	sh tests/layout_rules/cases.sh
	python3 tests/layout_rules/run.py $<

layout-plot: build/layout/comring_pump.gds
	$(PYTHON_EXE) doc/plots/layout.py $< doc/plots/layout.png

# cpu minutes of every process that the check waited for, from the shell's own times
check:
	@mkdir -p build
	@sh -c '$(MAKE) --no-print-directory check-steps; status=$$?; times > build/check_times.txt; \
	  awk '"'"'NR == 2 { split($$1, user, /[ms]/); split($$2, kernel, /[ms]/); \
	    printf "make check used %.1f cpu minutes\n", user[1] + user[2] / 60 + kernel[1] + kernel[2] / 60 }'"'"' \
	    build/check_times.txt; exit $$status'

check-steps: test measure model layout
	status=0; \
	signoff run $(PUMP_CONFIG) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending; exit $$status

tables:
	sh tables/generate.sh

design:
	for deck in benches/design/*.spice; do sh benches/run_design.sh $$deck tt || exit 1; done

clean:
	rm -rf build
