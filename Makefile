SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON_EXE ?= python3

.PHONY: all layout picture headline plots results model model-fit model-thd model-prbs check test layout-rules signoff q1-current crossings clean

all: layout model headline

include rtl/rules.mk

layout: build/layout/horlux_core.gds

model: build/model/horlux.osdi

build/model/horlux.osdi: model/horlux.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The long records on the model take the parameters that the model bench fits at tt.
MODEL_FIT := build/model/tt
MODEL_CARD := $(MODEL_FIT)/spec/model/tt/horlux_model.spice

model-fit: $(MODEL_CARD)

$(MODEL_CARD): build/model/horlux.osdi build/layout/horlux_core.gds horlux/model_bench.py horlux/model_fit.py \
		signoff/horlux.toml benches/harness.spice $(wildcard netlists/*.spice)
	signoff sim signoff/horlux.toml model --corner tt --out $(MODEL_FIT)
	test -f $@

model-thd: $(MODEL_CARD)
	python3 -m horlux.model_records thd --card $(MODEL_CARD) --out build/model

model-prbs: $(MODEL_CARD)
	python3 -m horlux.model_records prbs --card $(MODEL_CARD) --out build/model

build/layout/horlux_core.gds: layout/horlux_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/horlux_core.py $@

# The picture is committed for the README, so it is remade only on request.
picture: build/layout/horlux_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/horlux_core.png

# the ac, noise and link benches at tt, for their headline figures
HEADLINE := build/headline
headline: ctrl-rtl layout model
	@mkdir -p $(HEADLINE)
	signoff sim signoff/horlux.toml ac noise link --corner tt --out $(HEADLINE) > $(HEADLINE).log || { cat $(HEADLINE).log; exit 1; }
	@grep -E '^row (z_high|z_low|bw_high|bw_low|noise_in|function|function_low),' $(HEADLINE).log

# The datasheet's plots are committed, so they are remade only on request.
PLOTS := build/plots
plots: ctrl-rtl layout model model-thd
	signoff sim signoff/horlux.toml ac --corner tt,ss_cold,ff_hot --out $(PLOTS)/ac
	signoff sim signoff/horlux.toml noise link system --corner tt --out $(PLOTS)/tt
	python3 -m horlux.plots --ac $(PLOTS)/ac/spec/ac --tt $(PLOTS)/tt/spec --thd build/model/model_thd/thd.csv --out doc/plots

# the datasheet's table from the last sign-off run
results:
	python3 -m horlux.datasheet --values build/signoff/horlux/spec/values.csv --out doc/results.rst

test: ctrl-rtl ctrl-test
	python3 -m pytest -q tests

layout-rules: build/layout/horlux_core.gds
	$(PYTHON_EXE) layout/rules.py build/layout/horlux_core.gds

# The configurations run side by side, because the drawn core's DRC and LVS take one core each
# while the front end's runs fill the others.
signoff: ctrl-rtl layout model
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config:"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "CPU time of each bench, all its runs:"; \
	for bench in build/signoff/horlux/spec/*/; do \
	  cat $$bench*/run.log $$bench*/command.log 2>/dev/null | grep '^cpu_s = ' | awk -v name=$$(basename $$bench) '{total += $$3} END {printf "  %-10s %6.0f s\n", name, total}'; \
	done; \
	echo "open items (signoff/pending):"; \
	grep -v '^#' signoff/pending; \
	exit $$status

check: test layout-rules signoff

# Each block's shortest bench at the crossings of the ranges, outside sign-off. The level
# shifter's deck carries its own corner, so its ff setting is written beside the build.
LVLSHIFT_FF := -e 's/mos_ss/mos_ff/g' -e 's/cap_wcs/cap_bcs/' -e 's/vdd_level=3.6 vddd_level=1.08/vdd_level=3.0 vddd_level=1.32/' -e 's/^.temp -40/.temp 85/'
crossings: ctrl-rtl layout
	signoff sim crossings/horlux.toml ac loops offset testmode
	@mkdir -p build/crossings/lvlshift_ss build/crossings/lvlshift_ff
	sed -e 's|\.\./netlists/|$(CURDIR)/netlists/|' benches/lvlshift_cross.sp > build/crossings/lvlshift_ss/deck.sp
	sed -e 's|\.\./netlists/|$(CURDIR)/netlists/|' $(LVLSHIFT_FF) benches/lvlshift_cross.sp > build/crossings/lvlshift_ff/deck.sp
	for setting in ss ff; do \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/crossings/lvlshift_$$setting/; \
	  (cd build/crossings/lvlshift_$$setting && PDK=ihp-sg13g2 ngspice -b deck.sp | grep ' = ' | sed "s/^/lvlshift $$setting: /"); \
	done

# The noise bench cannot name Q1 in the extracted core, so its current is read from the schematic.
q1-current:
	@mkdir -p build/q1
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/q1/
	cd build/q1 && PDK=ihp-sg13g2 ngspice -b ../../benches/q1_current.sp | grep '^ic_q1_ma'

benches/prbs7.spice: horlux/prbs.py
	python3 -m horlux.prbs > $@

benches/prbs7_system.spice: horlux/prbs.py
	python3 -m horlux.prbs --start 120e-6 120.4e-6 --ramp 5e-6 --levels ilow1 ihigh1 ilow2 ihigh2 > $@

clean:
	rm -rf build
