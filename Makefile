SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
SIGNOFF_CONFIG := signoff/pecwin.toml
SIGNOFF_CONFIGS := signoff/pecwin.toml signoff/frontend.toml
ENCODER := build/encoder/pecwin_encoder.spice
RAMP_RUN := build/signoff/pecwin.sim.adc_ramp/spec/adc_ramp/tt
FRONTEND_GDS := build/gds/pecwin_frontend.gds
PYTHON_EXE ?= python3
CORES ?= 2
# A job runs one deck at a time, and every deck stays under 2.5 GB (the largest, the
# section decks of the yield bench, hold 1.46 GB). signoff therefore runs one job for
# every 2.5 GB of free memory, and never more than the cores.
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ { jobs = int($$2 / 2.5e6); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

.PHONY: all encoder layout layout-png ramp fixed-ibias crossings trim-map linearity plots unit test clean

all: layout ramp

# ENCODER NETLIST
encoder: $(ENCODER)

$(ENCODER): rtl/pecwin_encoder.sv scripts/encoder_synth.ys scripts/netlist_to_spice.py
	mkdir -p build/encoder
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/encoder/
	TMPDIR=/tmp yosys -q -s scripts/encoder_synth.ys
	python3 scripts/netlist_to_spice.py build/encoder/pecwin_encoder.json $@

# DRAWN FRONT END
# Magic stays at its prompt after a script error, so the GDS is removed first
# and must exist afterwards.
layout: $(FRONTEND_GDS)

$(FRONTEND_GDS): layout/pecwin_frontend.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -norcfile layout/pecwin_frontend.tcl < /dev/null > build/gds/pecwin_frontend.log 2>&1 || true
	@test -s $@ || { tail -n 20 build/gds/pecwin_frontend.log; echo "no $@ written" >&2; exit 1; }

layout-png: $(FRONTEND_GDS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $(FRONTEND_GDS) doc/pecwin_frontend_layout.png

# WHOLE CONVERTER AT TT
ramp: $(ENCODER)
	signoff sim $(SIGNOFF_CONFIG) adc_ramp --corner tt
	cat $(RAMP_RUN)/code_table.txt

# WHOLE CONVERTER ON A FIXED 10 UA, EVERY CORNER
# The product's reference tracks the resistor. This run shows the converter on
# one that does not. It is recorded in doc/, not judged in CI.
fixed-ibias: $(ENCODER)
	signoff sim $(SIGNOFF_CONFIG) adc_ramp --corner tt,ss_cold,ss_hot,ff_cold --at ibias_tracking=0 -j $(CORES) --out build/fixed_ibias

# CROSSINGS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges that no
# locked corner holds. The configuration is written under build/, because every
# signoff/*.toml is run whole in CI and would judge each row at these corners too.
# The reasons for each supply and temperature are in doc/crossings.rst.
CROSSINGS := build/crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low,ff_hot_high,tt_hot_high,tt_high,ss_cold_low,ss_hot_low

define CROSSINGS_TOML
include = "signoff/pecwin.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 1.62
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "tt_hot_high"
process = "tt"
vdd = 1.62
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 105
res = "low"
cap = "low"
endef
export CROSSINGS_TOML

crossings: $(ENCODER)
	mkdir -p build/crossings
	printf '%s\n' "$$CROSSINGS_TOML" > $(CROSSINGS)
	signoff validate $(CROSSINGS)
	status=0; \
	signoff sim $(CROSSINGS) buffer_dc frontend_ac trim_search comparator_delay --corner $(CROSSING_CORNERS) -j $(CORES) --out build/crossings/blocks || status=1; \
	signoff sim $(CROSSINGS) adc_ramp --corner $(CROSSING_CORNERS) --at fs_mhz=200 -j $(CORES) --out build/crossings/converter || status=1; \
	exit $$status

# TRIM CODE FOR EACH MIM CORNER, OUTSIDE CI
# trim_search at 1.8 V and 27 C for each transistor corner with low, typical and
# high passives, for the datasheet's table of codes. The kit ties the MIM corner
# to the resistor corner.
TRIM_MAP := build/trim_map/trim_map.toml
TRIM_MAP_CORNERS := tt_low_mim,tt_typical_mim,tt_high_mim,ss_low_mim,ss_typical_mim,ss_high_mim,ff_low_mim,ff_typical_mim,ff_high_mim

define TRIM_MAP_TOML
include = "signoff/pecwin.toml"

[[corner]]
name = "tt_low_mim"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "tt_typical_mim"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_high_mim"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_low_mim"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ss_typical_mim"
process = "ss"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_high_mim"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff_low_mim"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_typical_mim"
process = "ff"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_high_mim"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
endef
export TRIM_MAP_TOML

trim-map: $(FRONTEND_GDS)
	mkdir -p build/trim_map
	printf '%s\n' "$$TRIM_MAP_TOML" > $(TRIM_MAP)
	signoff validate $(TRIM_MAP)
	signoff sim $(TRIM_MAP) trim_search --corner $(TRIM_MAP_CORNERS) -j $(CORES) --out build/trim_map/runs

# LINEARITY ON THE MODEL, OUTSIDE CI
# The yield bench leaves its block figures and sigmas in yield.params. One converter
# is drawn from them (seed 1) and its DNL and INL are read from a slow ramp and from
# a sine. The runs and their tables stay in build/linearity.
LINEARITY := build/linearity
LINEARITY_CORNERS := tt ss_cold ss_hot

linearity: $(FRONTEND_GDS)
	mkdir -p $(LINEARITY)
	signoff sim $(SIGNOFF_CONFIG) yield --corner $$(echo $(LINEARITY_CORNERS) | tr ' ' ,) --samples 2 -j $(CORES) --out $(LINEARITY)/yield
	rm -f $(LINEARITY)/summary.txt
	set -e; for corner in $(LINEARITY_CORNERS); do \
		python3 scripts/linearity.py --params $(LINEARITY)/yield/spec/yield/$${corner}_sample_1/yield.params \
			--name $$corner --draw 1 --out $(LINEARITY) >> $(LINEARITY)/summary.txt; \
	done
	cat $(LINEARITY)/summary.txt

# DATASHEET PLOTS
# Each run is kept under build/datasheet and made again when a circuit or its bench
# changes. matplotlib serves these plots alone, so it is installed here and not in CI.
DATASHEET := build/datasheet
CIRCUITS := $(wildcard ip/*.spice) benches/ibias_reference.spice $(FRONTEND_GDS)
PLOT_RAMP := $(DATASHEET)/ramp/spec/adc_ramp/tt_conversions_per_lsb_9.0/code_table.txt
PLOT_AC := $(DATASHEET)/ac/spec/frontend_ac/tt/with_ck.txt
PLOT_TRIM := $(DATASHEET)/trim/spec/trim_search/tt/code3.txt
PLOT_OFFSET := $(DATASHEET)/offset/spec/table.md
PLOT_SECTIONS := $(DATASHEET)/sections/spec/section_mismatch/ss_cold_sample_1/section_drops.txt

$(PLOT_RAMP): $(ENCODER) $(CIRCUITS) benches/adc_ramp.sp scripts/adc_ramp_post.py
	signoff sim $(SIGNOFF_CONFIG) adc_ramp --corner tt --at conversions_per_lsb=9 --out $(DATASHEET)/ramp

$(PLOT_AC): $(CIRCUITS) scripts/frontend_ac.py
	signoff sim $(SIGNOFF_CONFIG) frontend_ac --corner tt --out $(DATASHEET)/ac

$(PLOT_TRIM): $(CIRCUITS) scripts/frontend_ac.py scripts/trim_search.py
	signoff sim $(SIGNOFF_CONFIG) trim_search --corner tt --out $(DATASHEET)/trim

$(PLOT_OFFSET): $(CIRCUITS) benches/comparator_offset.sp
	signoff sim $(SIGNOFF_CONFIG) comparator_offset --corner ss_cold --samples 40 -j $(CORES) --out $(DATASHEET)/offset

# signoff draws two samples at least, and the plot shows the first.
$(PLOT_SECTIONS): $(CIRCUITS) scripts/section_mismatch.py
	signoff sim $(SIGNOFF_CONFIG) section_mismatch --corner ss_cold --samples 2 -j $(CORES) --out $(DATASHEET)/sections

plots: $(PLOT_RAMP) $(PLOT_AC) $(PLOT_TRIM) $(PLOT_OFFSET) $(PLOT_SECTIONS) scripts/datasheet_plots.py
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/datasheet_plots.py --runs $(DATASHEET) --linearity build/linearity --out doc

# CHECKS
unit:
	python3 -m unittest discover -s tests -v

test: unit $(ENCODER) $(FRONTEND_GDS)
	@set -o pipefail; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee build/signoff_$$name.log || status=1; \
	done; \
	echo; echo "Pending items (signoff/pending):"; cat signoff/pending; echo; \
	for config in $(SIGNOFF_CONFIGS); do tail -n 1 build/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
