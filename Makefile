SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON_EXE ?= python3

.PHONY: all layout picture link check test layout-rules signoff q1-current clean

all: layout link

include rtl/rules.mk

layout: build/layout/horlux_core.gds

build/layout/horlux_core.gds: layout/horlux_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/horlux_core.py $@

# The picture is committed for the README, so it is remade only on request.
picture: build/layout/horlux_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/horlux_core.png

link: ctrl-rtl layout
	signoff sim signoff/horlux.toml link --corner tt

test: ctrl-rtl ctrl-test
	python3 -m pytest -q tests

layout-rules: build/layout/horlux_core.gds
	$(PYTHON_EXE) layout/rules.py build/layout/horlux_core.gds

signoff: ctrl-rtl layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "CPU time of each bench, all its runs:"
	@for bench in build/signoff/horlux/spec/*/; do \
	  grep -h '^cpu_s = ' $$bench*/run.log | awk -v name=$$(basename $$bench) '{total += $$3} END {printf "  %-10s %6.0f s\n", name, total}'; \
	done
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

check: test layout-rules signoff

# The noise bench cannot name Q1 in the extracted core, so its current is read from the schematic.
q1-current:
	@mkdir -p build/q1
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/q1/
	cd build/q1 && PDK=ihp-sg13g2 ngspice -b ../../benches/q1_current.sp | grep '^ic_q1_ma'

benches/prbs7.spice: horlux/prbs.py
	python3 -m horlux.prbs > $@

benches/prbs7_system.spice: horlux/prbs.py
	python3 -m horlux.prbs --start 120e-6 120.4e-6 --ramp 5e-6 > $@

clean:
	rm -rf build
