# Texra make targets

CONFIG   := signoff/texra.toml
PYTHON   ?= python3
BENCHES  := ser2 hr_mux serializer tap_buf leg channel
CORNERS  := tt ss_hot ss_cold ff_cold

.PHONY: all netlists test lane blocks leg-corners figures signoff clean

all: netlists

# Elaborate every circuit once
netlists:
	$(PYTHON) benches/elaborate.py

test:
	$(PYTHON) -m pytest -v tests

# Transistor lane at typical
lane:
	signoff sim $(CONFIG) lane --corner tt

# Block benches at typical
blocks:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

leg-corners:
	@for corner in $(CORNERS); do signoff sim $(CONFIG) leg --corner $$corner || exit 1; done

# Plots from the latest typical runs
figures:
	$(PYTHON) benches/plot_channel.py build/signoff/texra.sim.channel/spec/channel/tt
	$(PYTHON) benches/plot_eye.py build/signoff/texra.sim.lane/spec/lane/tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
