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

RESULTS_TABLE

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

OPEN_ITEMS
