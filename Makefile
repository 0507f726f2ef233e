# Sarvessa build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all deps rtl convert sine tolerance crossings test check clean layout datasheet flow

all: rtl

rtl: build/rtl/sarvessa_cosim.vvp

-include rtl/rtl.mk

# Python packages the benches, the replay and the tests import
deps: build/deps.stamp

build/deps.stamp:
	mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# main job: calibrate and convert once at typical (no mismatch samples), print the ramp
# deviation and weights; the bench's progress lines are shown while it runs
CONVERT_OUT := build/convert
CONVERT_LOG := $(CONVERT_OUT)/spec/convert/tt/command.log

convert: deps rtl layout
	rm -rf $(CONVERT_OUT)
	signoff sim signoff/sarvessa.toml convert --corner tt --samples 0 --out $(CONVERT_OUT) & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(CONVERT_LOG) 2>/dev/null | grep --line-buffered '^progress'; \
	wait $$sim

sine: deps rtl
	signoff sim signoff/sarvessa.toml sine --corner tt

# simulator settings: convert at tt as set, and with every tolerance and the step limit halved
tolerance: deps rtl layout
	mkdir -p build
	signoff sim signoff/sarvessa.toml convert --corner tt --samples 0 --out build/tolerance/set \
	  > build/tolerance-set.txt 2>&1 & set=$$!; \
	SARVESSA_TOLERANCE_SCALE=0.5 signoff sim signoff/sarvessa.toml convert --corner tt --samples 0 \
	  --out build/tolerance/halved > build/tolerance-halved.txt 2>&1 & halved=$$!; \
	wait $$set; a=$$?; wait $$halved; b=$$?; \
	cat build/tolerance-set.txt build/tolerance-halved.txt; test $$a -eq 0 && test $$b -eq 0
	$(PYTHON) -m sarvessa.tolerance build/tolerance/set/spec/convert/tt/sarvessa_cosim.rec \
	  build/tolerance/halved/spec/convert/tt/sarvessa_cosim.rec

# each block's shortest bench at the four corner crossings (schematics, -j 2), one table
crossings: deps
	$(PYTHON) crossings/run.py

test: deps rtl
	$(PYTHON) -m pytest -q tests

# logic through the kit's OpenROAD flow, synthesis to detailed route; work folders in build/flow
flow:
	$(PYTHON) flow/run.py

# stage-1 MDAC layout from the kit's PCells, and its picture
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/mdac1.gds

build/layout/mdac1.gds: layout/mdac1.py
	mkdir -p $(@D)
	klayout -zz -r layout/mdac1.py

# datasheet plots and performance tables from a sign-off run folder; the layout picture needs
# klayout's Python, the rest matplotlib. TRANSFER=1 makes the model's transfer plot compulsory;
# MODEL_RUN takes it from another run folder's model bench.
SIGNOFF_RUN ?= build/signoff/sarvessa

datasheet: deps build/layout/mdac1.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	$(PYTHON_EXE) doc/plots.py --layout build/layout/mdac1.gds doc/mdac1_layout.png $(KLAYOUT_PATH)/tech/sg13g2.lyp
	$(PYTHON) doc/plots.py --run $(SIGNOFF_RUN) $(if $(MODEL_RUN),--model-run $(MODEL_RUN)) $(if $(TRANSFER),--require transfer)

# tests, then every signoff configuration; the configurations run side by side and their
# reports follow one another
check: test layout
	@mkdir -p build/check
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.rc; } & \
	done; wait
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/check/$$name.log; \
	  test "$$(cat build/check/$$name.rc)" = 0 || status=1; \
	done; echo "== pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
