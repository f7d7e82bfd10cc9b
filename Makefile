# CITRAL receiver slice

VENV ?= .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

RTL := $(sort $(wildcard rtl/*.sv))
comma := ,

.PHONY: all venv rtl layout extracted antenna antenna_fault layout_plot layout_trial layout_regions test signoff signoff_frontend signoff_citral check lane model offset_corners offset_step offset_split model_half lane_half lane10 lane_package logic slips gmid noise start frontend_step crossed crossed_lanes review_s1 review_r10 review_r4_r5 trim_mismatch plots flow clean

all: rtl

# set up python
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# build the logic
rtl: build/rtl/citral_logic.json
build/rtl/citral_logic.json: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/citral_logic.vvp $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top citral_logic; stat; write_json $@" > build/rtl/synth.log
	@echo "rtl: compiled and synthesised"

# draw the front end
layout: venv
	$(PYTHON) layout/rx_frontend.py

# extract the front end and merge its parallel devices
# The regions' configuration is used because it names no extracted netlist. Through one that
# does, signoff extract copies that netlist instead of extracting, and the merge then fails.
extracted: layout
	signoff extract tests/cases/layout/regions.toml rx_frontend
	$(PYTHON) tools/merge_parallel.py build/extracted/rx_frontend.spice build/extracted/rx_frontend_merged.spice
	$(PYTHON) tools/open_replica.py build/extracted/rx_frontend_merged.spice build/extracted/rx_frontend_open_replica.spice

# Magic's antenna rules on the drawn front end, which signoff does not run
# Under make check the layout is drawn once beforehand, so it is not redrawn while the sign-off reads it.
antenna: $(if $(SIGNOFF_NEEDS),layout)
	$(PYTHON) tools/antenna.py build/layout/rx_frontend.gds --work build/antenna

# the antenna check on a copy of the layout without the DAC's met3 hop, which it must fail on metal2
antenna_fault: venv
	rm -rf build/antenna_fault
	mkdir -p build/antenna_fault/layout
	cp layout/rx_frontend.py build/antenna_fault/layout/
	cd build/antenna_fault && patch -p1 --quiet < ../../tests/faults/antenna_met3_hop.patch
	$(PYTHON) build/antenna_fault/layout/rx_frontend.py --out build/antenna_fault/rx_frontend.gds
	status=0; $(PYTHON) tools/antenna.py build/antenna_fault/rx_frontend.gds --work build/antenna_fault/magic \
	  > build/antenna_fault/antenna.txt || status=$$?; cat build/antenna_fault/antenna.txt; \
	test $$status -eq 1 && grep -q "violation on metal2" build/antenna_fault/antenna.txt \
	  && echo "antenna_fault: caught" || { echo "antenna_fault: not caught (exit $$status)"; exit 1; }

# picture of the layout, with the klayout module of the kit's Python
layout_plot: layout
	$${PYTHON_EXE:-python3} tools/layout_plot.py

# drawing recipes and the regions alone, through DRC and LVS
layout_trial: venv
	$(PYTHON) layout/rx_frontend.py --cell layout_trial
	signoff run tests/cases/layout/trial.toml --only drc,lvs

layout_regions: venv
	for cell in tia_core input_dac supply_filter photodiode_filter rx_frontend; do $(PYTHON) layout/rx_frontend.py --cell $$cell || exit 1; done
	signoff run tests/cases/layout/regions.toml --only drc,lvs

# unit tests
TEST_JOBS ?= auto
test: venv
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

# sign-off of the drawn front end and of the slice
# make check builds their inputs once and clears SIGNOFF_NEEDS, so the parts never extract side by side.
SIGNOFF_NEEDS ?= venv rtl extracted
signoff_frontend: $(SIGNOFF_NEEDS)
	signoff run signoff/rx_frontend.toml

signoff_citral: $(SIGNOFF_NEEDS)
	signoff run signoff/citral.toml

signoff: venv rtl extracted
	$(MAKE) --no-print-directory -k -j 2 --output-sync=target SIGNOFF_NEEDS= signoff_frontend signoff_citral

# Run the unit tests, the antenna check and both sign-offs side by side, each into its own log under build/check,
# and print each log when its part ends. The tests get two workers because the slice's
# sign-off already runs eight benches at once. Every part runs even when another fails.
CHECK_PARTS := test antenna signoff_frontend signoff_citral
check: venv rtl extracted
	@status=0; \
	$(MAKE) --no-print-directory -k -j 4 --output-sync=target TEST_JOBS=2 SIGNOFF_NEEDS= $(CHECK_PARTS:%=check_%) || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check_%:
	@mkdir -p build/check
	@echo "== $* started, log in build/check/$*.log"
	@status=0; \
	$(MAKE) --no-print-directory $* > build/check/$*.log 2>&1 || status=$$?; \
	cat build/check/$*.log; \
	echo "== $* ended with status $$status"; \
	exit $$status

# transistor lane at tt through 50 m
lane: venv rtl extracted
	signoff sim signoff/citral.toml lane --corner tt

model: venv rtl extracted
	signoff sim signoff/citral.toml model --corner tt

# offset bench at ss and ff, 30 mismatch samples each, recorded in the design notes
offset_corners: venv rtl extracted
	signoff sim signoff/citral.toml offset --corner ss,ff -j 2 --out build/offset_corners

# offset bench at tt with every slicer bisection repeated at a 5 ps step
offset_step: venv rtl extracted
	OFFSET_CHECK_STEP=5p signoff sim signoff/citral.toml offset --corner tt -j 2 --out build/offset_step

# offset bench at tt on two samples, with the slicer's threshold also bisected on the whole chain
offset_split: venv rtl extracted
	OFFSET_CHECK_CHAIN=1 signoff sim signoff/citral.toml offset --corner tt --samples 2 -j 2 --out build/offset_split

# model and training at 625 Mb/s, and the transistor lane there, at tt
model_half: venv rtl extracted
	signoff sim tools/review.toml model_half --corner tt --out build/model_half

lane_half: venv rtl extracted
	signoff sim signoff/citral.toml lane_half --corner tt -j 1 --out build/lane_half

# transistor lane through 10 m at the codes trained there, tt and then ss
lane10: venv rtl extracted
	signoff sim tools/review.toml lane10 --corner tt,ss -j 1 --out build/lane10

# transistor lane at ss with the package model on every supply and ground pin
lane_package: venv rtl extracted
	signoff sim tools/review.toml lane_package --corner ss --out build/lane_package

logic: venv rtl extracted
	$(PYTHON) benches/logic.py

# planted logic slips, each run through the logic bench in a copy under build/slips
slips: venv
	$(PYTHON) tools/slips.py

# logic through the stock OpenROAD flow, run folder build/flow
flow:
	flow/run.sh build/flow

# design tables
gmid: venv
	$(PYTHON) tools/gmid.py --corner tt
	$(PYTHON) tools/gmid.py --corner ss
	$(PYTHON) tools/gmid.py --corner ff

# noise of the chain at the 50 m point, by contributor
noise: venv
	$(PYTHON) tools/noise.py --corner tt
	$(PYTHON) tools/noise.py --corner ss
	$(PYTHON) tools/noise.py --corner ff

# front-end settling after en rises
start: venv
	$(PYTHON) tools/start.py

# front-end photocurrent step against its operating points at 20 and 4 ps, at CORNER
CORNER ?= tt
frontend_step: venv extracted
	$(PYTHON) tools/frontend_step.py
	signoff sim tools/frontend_step.toml frontend_step --corner $(CORNER) --out build/frontend_step/run

# crossed corners of the short benches, the front end, the demultiplexer's timing and the
# lanes, recorded in the design notes
CROSSED_CORNERS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc,fs_cold,sf_hot
CROSSED_JOBS ?= 8
crossed: venv rtl extracted
	signoff sim tools/crossed.toml tia replica ctle bias dac wake swing supply detector review_s3 offset \
	  --corner $(CROSSED_CORNERS) --samples 4 -j $(CROSSED_JOBS) --out build/crossed/benches
	signoff sim tools/crossed_frontend.toml frontend --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) \
	  --out build/crossed/frontend
	$(PYTHON) tools/demux_timing.py $(foreach corner,$(subst $(comma), ,$(CROSSED_CORNERS)),--corner $(corner)) \
	  --out build/crossed/demux

crossed_lanes: venv rtl extracted
	signoff sim tools/crossed.toml model lane --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) \
	  --out build/crossed/lanes

# filter trim over ten fixed-seed mismatch samples at tt, recorded in the design notes
trim_mismatch: venv
	$(PYTHON) tools/trim_mismatch.py --corner tt

# lane trained at -20 C and run at 85 C with the codes held
review_s1: venv rtl extracted
	signoff sim tools/review.toml review_s1 --corner tt --out build/review_s1

# balance sign and mismatch flips on transistors at tt, 50 m, from the model run at tt
MODEL_RUN ?= build/run_model_tt/spec/model/tt
SAMPLES ?= 30
review_r10: venv rtl extracted
	test -d $(MODEL_RUN) || signoff sim signoff/citral.toml model --corner tt --out $(MODEL_RUN:/spec/model/tt=)
	REVIEW_MODEL=$(abspath $(MODEL_RUN)) signoff sim tools/review.toml review_r10 --corner tt --out build/review_r10

review_r4_r5: venv rtl extracted
	test -d $(MODEL_RUN) || signoff sim signoff/citral.toml model --corner tt --out $(MODEL_RUN:/spec/model/tt=)
	REVIEW_MODEL=$(abspath $(MODEL_RUN)) REVIEW_SAMPLES=$(SAMPLES) \
	  signoff sim tools/review.toml review_r4_r5 --corner tt --out build/review_r4_r5

clean:
	rm -rf build
