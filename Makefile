# Texra make targets

CONFIG   := signoff/texra.toml
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
PACKAGES := numpy scikit-rf matplotlib pytest pytest-xdist
BENCHES  := ser2 hr_mux serializer tap_buf leg channel
CORNERS  := tt ss_hot ss_cold ff_cold

# Benches run by signoff find the project's Python packages first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists venv test lane lane-full lane-compare char-step blocks leg-corners logic reset flow model-params figures signoff clean wire-sweep power area corner-figures

all: netlists

# Set up the Python packages on first use
venv: $(VENV)/ready

$(VENV)/ready:
	@echo "make: creating $(VENV) with $(PACKAGES)"
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# Elaborate every circuit once
netlists:
	python3 benches/elaborate.py

test: venv
	$(PYTHON) -m pytest -v -n 4 --dist loadfile tests

# Transistor lane at typical. The wire-load rows would add a second lane at wire_scale 2,
# so the parameter is held at 1.
lane: venv
	signoff sim $(CONFIG) lane --corner tt --at wire_scale=1

# The lane with the 48-leg driver, and both drivers over a short run
lane-full: venv
	TEXRA_LANE_MODE=full signoff sim $(CONFIG) lane --corner tt --at wire_scale=1 \
		--out build/signoff/lane-full

lane-compare: venv
	TEXRA_LANE_MODE=compare signoff sim $(CONFIG) lane --corner tt --at wire_scale=1 \
		--out build/signoff/lane-compare

# Time step and fit start of the characterisation's PRBS run at ss_hot: the project's against
# 1 ps steps and a fit from 1.2 ns, side by side, both trained on the project's file and compared
# on the lane's bits. The log names the commit and ends with the verdict, failures too.
CHAR_STEP := build/signoff/char-step

char-step: venv
	@mkdir -p $(CHAR_STEP); rm -rf $(CHAR_STEP)/run
	@echo "commit $$(git describe --always --dirty) $$(git log -1 --format=%s)" > $(CHAR_STEP)/char_step.log.part
	-TEXRA_LANE_MODE=char-step signoff sim $(CONFIG) lane --corner ss_hot --at wire_scale=1 \
		--out $(CHAR_STEP)/run > $(CHAR_STEP)/signoff.log 2>&1
	@cat $(CHAR_STEP)/run/spec/lane/*/command.log >> $(CHAR_STEP)/char_step.log.part 2>/dev/null || true
	@if grep -q '^model_eye_difference_pct = ' $(CHAR_STEP)/char_step.log.part \
		&& ! grep -q '^FAIL' $(CHAR_STEP)/char_step.log.part; then verdict=PASS; else verdict=FAIL; fi; \
		echo "char-step: $$verdict" >> $(CHAR_STEP)/char_step.log.part; \
		mv $(CHAR_STEP)/char_step.log.part $(CHAR_STEP)/char_step.log; \
		grep -E '^(commit|[a-z_]+ = |FAIL|char-step:)' $(CHAR_STEP)/char_step.log; \
		test $$verdict = PASS

# Block benches at typical
blocks: venv
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

leg-corners:
	@for corner in $(CORNERS); do signoff sim $(CONFIG) leg --corner $$corner || exit 1; done

# Logic bench on the models, and the reset test in Icarus
logic:
	signoff sim $(CONFIG) logic

reset:
	signoff sim $(CONFIG) reset

# Logic through the stock OpenROAD flow, and the picture of the routed block. The picture
# needs KLayout's Python module, which the Python named by PYTHON_EXE has.
flow:
	@test -n "$(PYTHON_EXE)" || { echo "make: FAIL PYTHON_EXE names no Python with the klayout module"; exit 1; }
	flow/run.sh build/flow
	$(PYTHON_EXE) benches/plot_flow.py build/flow

# Corner parameter files of the model for the logic bench, from block simulations. signoff
# judges no row in this mode, so a corner counts as done when its file is written.
model-params: venv
	@mkdir -p build/model-params; rm -f $(foreach corner,$(CORNERS),build/model-params/model_$(corner).txt)
	$(MAKE) -j4 $(foreach corner,$(CORNERS),build/model-params/model_$(corner).txt)
	cp $(foreach corner,$(CORNERS),build/model-params/model_$(corner).txt) tests/cases/
	@echo "make: wrote $(foreach corner,$(CORNERS),tests/cases/model_$(corner).txt)"

build/model-params/model_%.txt:
	-TEXRA_MODEL_PARAMS=$(CURDIR)/build/model-params signoff sim $(CONFIG) model --corner $* \
		--at wire_scale=1 --out build/signoff/model-params-$*
	@test -s $@ || { echo "make: FAIL no model parameters at $*"; exit 1; }

# Plots from the latest typical runs
figures: venv
	$(PYTHON) benches/plot_channel.py build/signoff/texra.sim.channel/spec/channel/tt
	$(PYTHON) benches/plot_eye.py build/signoff/texra.sim.lane/spec/lane/tt_wire_scale_1.0

# Eyes at every corner, the tap weights at typical and the return loss of every model run,
# from the folders of a whole sign-off. SIGNOFF_RUN names that run in the tap plot's title.
SIGNOFF_SPEC ?= build/signoff/texra/spec
SIGNOFF_RUN  ?= signoff run signoff/texra.toml

corner-figures: venv
	@for corner in $(CORNERS); do \
		$(PYTHON) benches/plot_eye.py $(SIGNOFF_SPEC)/lane/$$corner doc/figures/eye_$$corner.png \
			|| exit 1; done
	$(PYTHON) benches/plot_taps.py $(SIGNOFF_SPEC)/model/tt/model/taps --corner tt --run "$(SIGNOFF_RUN)"
	$(PYTHON) benches/plot_rl.py $(SIGNOFF_SPEC)/model/*/model/rl

signoff: venv
	signoff run $(CONFIG)

# Power by block at typical, outside the sign-off. benches/power.toml adds the power bench
# to the sign-off configuration, so signoff/ holds no configuration that CI would run.
POWER_RUN := build/signoff/power

power: venv
	signoff sim benches/power.toml power --corner tt --out $(POWER_RUN)
	cp $(POWER_RUN)/spec/power/tt/power.txt doc/power.txt
	@echo "make: wrote doc/power.txt"

# Area estimate of the analog blocks from the circuits
area:
	python3 benches/area.py doc/area.txt

# Wire-load sweep at ss_hot, outside the sign-off: lanes and model benches, two runs at a
# time. A run that fails keeps its log, and the table records it as failed.
WIRE_SCALES := 1 1.5 2 3
WIRE_SWEEP  := build/signoff/wire-sweep
WIRE_LANES  := $(foreach scale,$(WIRE_SCALES),$(WIRE_SWEEP)/lane_$(scale).log) $(WIRE_SWEEP)/lane_driver.log
WIRE_MODELS := $(foreach scale,$(WIRE_SCALES),$(WIRE_SWEEP)/model_$(scale).log)

wire-sweep: venv
	$(MAKE) -j2 $(WIRE_LANES) $(WIRE_MODELS)
	$(PYTHON) benches/plot_wire.py $(WIRE_SWEEP) $(WIRE_SCALES)

# One sweep run, named BENCH_SCALE. The driver lane doubles only the driver, tap buffer and
# hr_mux wire loads, at wire_scale 1.
wire_bench = $(word 1,$(subst _, ,$*))
wire_scale = $(if $(filter driver,$(word 2,$(subst _, ,$*))),1,$(word 2,$(subst _, ,$*)))
wire_option = $(if $(filter driver,$(word 2,$(subst _, ,$*))),TEXRA_DOUBLE_DRIVER_WIRES=1)

$(WIRE_SWEEP)/%.log:
	@mkdir -p $(WIRE_SWEEP)
	@echo "make: $(wire_bench) at ss_hot, wire_scale $(wire_scale) $(wire_option)"
	@echo "commit $$(git describe --always --dirty) $$(git log -1 --format=%s)" > $@.part
	-$(wire_option) signoff sim $(CONFIG) $(wire_bench) --corner ss_hot --at wire_scale=$(wire_scale) \
		--out $(WIRE_SWEEP)/$* >> $@.part 2>&1
	@mv $@.part $@

clean:
	rm -rf build
