# Texra

Texra is a 16 Gb/s NRZ transmitter slice for links between chiplets on an organic package, from the
parallel word to the pad, designed on the ASAP7 predictive FinFET kit at 0.7 V. A CMOS 2:1 serializer
tree turns the 2 GHz byte into two 8 Gb/s streams, three half-rate muxes make the pre-cursor, main and
post-cursor streams at 16 Gb/s, and a source-series-terminated driver of 24 unit legs per side sends
them to the pad. Every leg picks one of the three streams through its own selection mux, so the FFE
taps borrow main legs and the driver needs no separate tap drivers. Each leg's pull-up and pull-down is
a base resistor branch and six binary-weighted branches, trimmed to 1200 ohm so that 24 legs give
50 ohm. The circuits are hand-written SPICE subcircuits simulated in ngspice.

## Block diagram

```
 byte[7:0]  +---------+ 4 x 4G +---------+ 2 x 8G +---------+ 6 x 16G +---------+     +-----------------+ txp,txn +--------+
 ---------> | ser2 x4 | -----> | ser2 x2 | -----> | ffe_mux | ------>  | tap_buf | --> | 24 + 24 sst_leg | ------> | pad x2 | --> channel
  2 GHz     +---------+        +---------+        | 3 hr_mux|  pre,    |  x6     |     | selection mux   |         | 150 fF |
                ^ ck2g             ^ ck4g         +---------+  main,   +---------+     | in every leg    |         +--------+
                | ckbuf            | ckbuf            ^        post                    +-----------------+
                                                      | ck8, ck8b                          ^ sel, trim (static)
 ckp, ckn (8 GHz) --> ckrx (iref) --> ckbuf ----------+
```

Bit 0 of each byte leaves the pad first. The gearbox from the 32-bit word, the control logic and the
calibration are not built yet (see Open items).

## Results

Every figure below comes from transistor-level simulation of the schematics in ngspice, in the
sign-off run of `.ci/run` on a clean clone (`signoff run signoff/texra.toml`), unless the run column
says otherwise. No layout is extracted. The lane figures come from 190 simulated bits, of which the
last 140 are compared. Such a short run shows that the lane carries data; it proves no error rate.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, both aggressors switching | 0 | 0 of 140 | 0 of 140 | no run (see below) | 0 of 140 | transistors, `lane` bench |
| Far-end eye height | at least 80 mV (slow corners) | 278.9 mV | 254.1 mV | no run | 304.3 mV | transistors, `lane` bench |
| Far-end eye width | at least 0.50 UI (slow corners) | 0.945 UI | 0.938 UI | no run | 0.944 UI | transistors, `lane` bench |
| Energy, byte pins to pad, clock buffers included | at most 0.6 pJ/bit (stretch 0.45) | 0.294 pJ/bit | | | | transistors, `lane` bench |
| CPU time of the lane | (plan: 3 s a bit) | 14.6 s a bit | 14.0 s a bit | | 16.0 s a bit | `lane` bench |
| Channel loss at 8 GHz, pads excluded | 5.75 to 6.25 dB | 6.00 dB | | | | channel model, `channel` bench |
| Channel far-end crosstalk at 8 GHz, each aggressor pair | -27 to -25 dB | -26.0 dB | | | | channel model, `channel` bench |
| Leg trim code for 1200 ohm, pull-up / pull-down | 3 to 60 | 29 / 29 | 50 / 48 | 44 / 44 | 13 / 14 | transistors, `leg` bench |
| Leg code margin from either end | at least 3 | 29 | 13 | 19 | 13 | transistors, `leg` bench |
| Largest trim step | at most 1.5% | 1.06% | 0.90% | 0.92% | 1.31% | transistors, `leg` bench |
| Largest switch share of a branch | at most 20% | 14.8% | 19.0% | 14.7% | 13.0% | transistors, `leg` bench |
| ser2 and hr_mux setup and hold margin, worst rank | at least 15% | 39.1% | 35.2% | 39.1% | 35.2% | transistors, `ser2` bench |
| hr_mux clock to output | at most 20 ps | 14.2 ps | 18.5 ps | 16.7 ps | 11.3 ps | transistors, `hr_mux` bench |
| Byte to tap streams, bit errors (62 bits a stream) | 0 | 0 | 0 | 0 | 0 | transistors, `serializer` bench |
| Tap stream skew at the legs | at most 1.5 ps | 0.05 ps | 0.06 ps | 0.13 ps | 0.08 ps | transistors, `tap_buf` bench |
| Tap stream edge, 10 to 90% | at most 20 ps | 10.9 ps | 15.9 ps | 11.8 ps | 8.1 ps | transistors, `tap_buf` bench |

The trim codes of the lane come from a DC search on one leg at the corner, and the FFE codes
(pre-cursor 0, post-cursor 3) and the aggressors' launch phase from the channel's pulse responses.
Both stand in for calibration and training, which are not built yet.

At ss_cold, and at ss_hot with doubled wire loads, the lane stops in its short characterisation run
because the near end has not toggled by its end, so those corners give no lane figures. The cause,
most likely the start-up of the clock receiver from zero, is not found yet. The clock receiver's own
duty-cycle and skew benches over corners and mismatch seeds are not in the tree yet, so no figure of
theirs is listed here.

![Far-end eye at typical](doc/figures/eye_tt.png)

The eye above is the far-end differential voltage of the typical lane run, folded over its 140
compared bits (transistors, `signoff sim signoff/texra.toml lane --corner tt`, drawn by
`benches/plot_eye.py`). `doc/figures/channel.png` shows the channel's differential loss and its
far-end crosstalk from each aggressor pair against frequency (channel model, `channel` bench at
typical, drawn by `benches/plot_channel.py`).

## Use

You need the tools of the ASAP7 flow on PATH: ngspice 45 with the BSIM-CMG OSDI model of the kit under
`$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, OpenROAD, and the `signoff` command. `signoff` is the
project's sign-off tool and judges every figure against the specification's limits. Only a run whose
last line reads SIGNOFF PASS is signed off. Python 3 needs numpy, scikit-rf, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at typical and prints errors, eye and energy |
| `make test` | runs the tests (pytest) |
| `make all` | elaborates every circuit and the channel in ngspice |
| `make blocks` | runs the block benches at typical |
| `make leg-corners` | runs the leg's trim sweep at the four corners |
| `make figures` | redraws the plots from the latest typical runs |
| `make signoff` | runs the whole sign-off, `signoff run signoff/texra.toml` |

`.ci/run` installs the Python packages into `build/venv`, runs `make all`, `make test` and the whole
sign-off.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: leaves ckrx, ckbuf, ser2, hr_latch, hr_mux, tap_buf, sst_leg, pad, and parents serializer, ffe_mux, driver, tx_lane |
| `channel/` | the 20 mm three-pair stripline model |
| `benches/` | block decks, the lane and channel scripts, the measurement code and the plot scripts |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and the pending list |
| `tests/` | pytest tests of the measurements and of the channel |
| `doc/` | the design review, the failure notes and the figures |

## Open items

Every row of the specification that is not met yet, and every part that is not built yet, stands in
`signoff/pending` with its reason, and `.ci/run` prints that list before the sign-off. The main open
parts are the control logic (gearbox, PRBS generator, registers, impedance calibration, FFE training
and leg map) with its Verilator and Icarus benches and its OpenROAD flow, the calibration replicas and
the StrongARM comparator, the real-number model and the link budget, and the zout, zout_mc, rl, ffe,
xtalk and model benches. Until calibration and training land, the lane finds its own trim and FFE codes
as described under Results. The devices carry no junction areas yet.

The transistor lane costs about 15 CPU seconds a bit, five times the plan's budget, because
the driver holds 5256 FinFETs. The sign-off runs the corners in parallel. `doc/failures.rst` keeps the
design failures met so far with their causes and fixes, and `doc/design_review.rst` the findings of
the plan's review with the run that covers each.
