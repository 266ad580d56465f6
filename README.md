# Texra

Texra is a 16 Gb/s NRZ transmitter slice for links between chiplets on an organic package, from the
parallel word to the pad, designed on the ASAP7 predictive FinFET kit at 0.7 V. An RTL gearbox turns
the 32-bit word at 500 MHz into bytes at 2 GHz, a CMOS 2:1 serializer tree turns the byte into two
8 Gb/s streams, three half-rate muxes make the pre-cursor, main and post-cursor streams at 16 Gb/s,
and a source-series-terminated driver of 24 unit legs per side sends them to the pad. Every leg picks
one of the three streams through its own selection mux, so the FFE taps borrow main legs and the
driver needs no separate tap drivers. Each leg's pull-up and pull-down is a base resistor branch and
six binary-weighted branches, trimmed to 1200 ohm so that 24 legs give 50 ohm. Replica legs, a
reference resistor and a StrongARM comparator calibrate the trims, and the control logic trains the
FFE codes against the far-end sampler of a real-number model. The circuits are hand-written SPICE
subcircuits simulated in ngspice, and the logic is synthesizable SystemVerilog.

## Block diagram

```
 word[31:0] +---------+ byte[7:0] +---------+ 4 x 4G +---------+ 2 x 8G +---------+ 6 x 16G +---------+   +-----------------+ txp,txn +--------+
 ---------> | gearbox | --------> | ser2 x4 | -----> | ser2 x2 | -----> | ffe_mux | ------> | tap_buf |-->| 24 + 24 sst_leg |-------->| pad x2 |--> channel
  500 MHz   |  (RTL)  |  2 GHz    +---------+        +---------+        | 3 hr_mux|  pre,   |  x6     |   | selection mux   |         | 150 fF |
            +---------+               ^ ck2g             ^ ck4g         +---------+  main,  +---------+   | in every leg    |         +--------+
                                      | ckbuf            | ckbuf            ^ ck8      post                 +-----------------+
 ckp, ckn (8 GHz) --> ckrx (duty loop sensing at the ffe_mux clock pins, iref) ---+                        ^ selects, trims (static)
                                                                                                          |
 tx_ctrl (RTL): APB registers, PRBS, zcal_fsm, ffe_train, leg_map ----------------------------------------+
 zq <-- zcal: 3 replicas of 4 sst_leg, vref divider, zcal_cmp (StrongARM, 6-bit offset trim) --> cmp_out --> tx_ctrl
```

Bit 0 of each word, and of each byte, leaves the pad first.

## Clock interface

The host delivers ckp and ckn (8 GHz, 50 ohm source per side, 0.45 V common mode, 0.15 V amplitude on
each side) and the CMOS clocks ck4g and ck2g (100 ohm source, 15 ps edges) from one divider. Every time
below is taken from a rising crossing of ckp - ckn and holds at every corner, because the delays of
ckrx, ckbuf and their wires are absorbed inside the IP. ckrx drives the ffe_mux clock pins itself,
and ckbuf buffers only ck2g and ck4g.

| Pin | Nominal offset | Tolerance |
|---|---|---|
| ck4g rising | 49 ps | plus or minus 10 ps, ck4g, ck2g and the bytes together |
| ck2g rising | 132 ps | as above |
| byte[7:0] change | 265 ps after each rising ck2g | as above |

The rank-boundary bench (`ser2`) drives these pins at both ends of the tolerance at every corner.
The host pins move only the 8 GHz boundary, so both runs hold the 2 and 4 GHz boundaries at their
nominal phase, and the 8 GHz nominal lies between the two ends.

## Results

Every figure below comes from the whole sign-off, `signoff run signoff/texra.toml`, as `.ci/run` ran
it on a clean clone of commit d89204f. Its source column says whether it comes from ngspice on the
schematics (transistors, no layout extracted), from the real-number model in Verilator, from the
RTL, or from the routed logic. The transistor lane simulates 190 bits with grouped legs and both
aggressors switching, and compares 143 of them. Such a short run shows that the lane carries data,
and it proves no error rate. The BER is an estimate from the model's pulse and crosstalk responses
with 1.5 ps rms random jitter and 2 mV rms input noise. Rows marked open stand in `signoff/pending`,
and a limit in parentheses is a design figure that no row judges.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, both aggressors switching | 0 | 0 of 143 | 0 of 143 | 0 of 143 | 0 of 143 | transistors, `lane` |
| Far-end eye height, trained codes | at least 80 mV (slow corners) | 287.7 mV | 241.7 mV | 256.4 mV | 292.8 mV | transistors, `lane` |
| Far-end eye width | at least 0.50 UI (slow corners) | 0.940 UI | 0.935 UI | 0.935 UI | 0.947 UI | transistors, `lane` |
| Energy, byte pins to pad, clock buffers included | at most 0.6 pJ/bit at tt (stretch 0.45) | 0.384 pJ/bit | 0.349 | 0.327 | 0.426 | transistors, `lane` |
| ck8 duty-cycle error over the compared bits | (plan: 1%) | 0.26% | 0.05% | 0.33% | 0.42% | transistors, `lane` |
| Model eye height against the transistor eye | at most 20% | 2.2% | 1.6% | 1.8% | 2.5% | model and transistors, `lane` |
| Model eye height against the transistor eye, rising and falling edge responses | at most 10% | 2.2% | 1.6% | 1.8% | 2.5% | model and transistors, `lane` |
| Characterisation fit, eye of the PRBS31 run through the fitted edges against transistors, 1x / 2x wire loads | (the bench fails over 5%) | 0.15 / 0.20% | 0.52 / 0.73% | 0.30 / 0.07% | 0.04 / 0.11% | model and transistors, `model` |
| Near end's smallest mid-UI level in the characterisation, 24 legs on main, 1x / 2x wire loads | (design figure) | 294.1 / 284.2 mV | 271.8 / 262.7 mV | 272.5 / 260.9 mV | 313.5 / 303.7 mV | transistors, `model` |
| Lane CPU time | (plan: 3 s a bit) | 2.40 s a bit | 2.33 | 2.32 | 2.49 | `lane` |
| Eye height with aggressors switching over quiet, and the penalty | stretch: at least 0.85 | 0.818 (stretch missed), 64.3 mV (352.0 mV quiet) | | | | transistors, `lane` |
| Output impedance, four states, both pads | 45 to 55 ohm | 49.27 to 49.81 | 49.88 to 50.57 | 50.69 to 50.85 | 49.51 to 49.91 | transistors, `model` |
| Output impedance at the largest pair (4, 7), worst | (datasheet) | 49.27 | 50.56 | 50.96 | 49.51 | transistors, `model` |
| Output impedance over eight mismatch seeds at tt | 45 to 55 ohm | 49.24 to 50.35 | | | | transistors, `zout_mc` |
| Return loss, 0.1 to 4 GHz and 4 to 8 GHz | at least 10 dB and 8 dB (slow corners) | 16.14 / 10.70 dB | 15.64 / 10.21 dB | 15.35 / 10.03 dB | 16.49 / 11.01 dB | transistors, `model` |
| Pad node, pad cell and die side | (plan: 150 fF times cap_scale plus 90 fF) | 257.7 fF | 274.8 fF | 285.4 fF | 246.1 fF | transistors, `model` |
| Post-cursor de-emphasis at post 7 | at least 6 dB | 7.60 dB | 7.59 dB | 7.59 dB | 7.60 dB | transistors, `model` |
| Pre-cursor preshoot at pre 4 | at least 3 dB | 3.52 dB | 3.51 dB | 3.52 dB | 3.52 dB | transistors, `model` |
| Joint de-emphasis, and peak over the level after a transition, at (4, 7) | at least 6 dB and 3 dB | 18.06 / 3.52 dB | 18.05 / 3.51 dB | 18.06 / 3.52 dB | 18.06 / 3.52 dB | transistors, `model` |
| Taps at code 0, both taps monotonic | at most 0.1 dB, monotonic | 0.00 dB, yes | 0.00 dB, yes | 0.00 dB, yes | 0.00 dB, yes | transistors, `model` |
| Calibration and training converge | converged | yes | yes | yes | yes | model and RTL, `model` |
| Time-out with 1200 ohm and with 75 ohm | both reported | yes | yes | yes | yes | model and RTL, `model` |
| Estimated log10 BER at the trained codes | at most -12 | -84.7 | -81.0 | -82.2 | -85.6 | model, `model` (estimate) |
| PRBS31 errors at the trained codes | 0 of at least 100,000 | 0 of 100,000 | 0 of 100,000 | 0 of 100,000 | 0 of 100,000 | model, `model` |
| Characterisation CPU time, lane and model benches | (plan: 3 CPU minutes) | 121 to 161 s | 138 to 189 s | 125 to 166 s | 134 to 174 s | `lane`, `model` |
| Logic bench failures and cases | 0 failures, at least 6 cases | 0 of 31 | | | | RTL on the model, `logic` |
| Outputs unknown after reset, bits checked | 0, at least 100 | 0 of 158 | | | | RTL in Icarus, `reset` |
| Setup / hold slack at the flow's slow corner, 5% derate | at least 0 | 34.9 / 32.4 ps | | | | routed logic, `flow` |
| Setup / hold slack at the flow's fast corner, 5% derate | at least 0 | 155.1 / 22.8 ps | | | | routed logic, `flow` |
| Violations after detailed routing, derate, byte clock period | 0, at least 5%, at most 0.5 ns | 0, 5%, 0.5 ns | | | | routed logic, `flow` |
| Channel loss at 8 GHz, pads excluded | 5.75 to 6.25 dB | 6.00 dB | | | | channel model, `channel` |
| Channel far-end crosstalk at 8 GHz, each aggressor | -27 to -25 dB | -26.0 dB | | | | channel model, `channel` |
| Leg trim code for 1200 ohm, pull-up / pull-down | 3 to 60 | 29 / 30 | 48 / 48 | 43 / 43 | 14 / 14 | transistors, `leg` |
| Largest trim step, switch share of a branch | at most 1.5%, at most 20% | 1.05%, 12.4% | 0.90%, 14.8% | 0.92%, 12.1% | 1.29%, 11.2% | transistors, `leg` |
| Leg pad-side capacitance | (plan: 90 fF for 24 legs) | 4.29 fF | 4.27 fF | 4.12 fF | 4.81 fF | transistors, `leg` |
| Rank-boundary setup / hold margin, worst of both ends of the pins' tolerance, 2 GHz | at least 15% | 43.0 / 43.0% | 43.0 / 39.1% | 43.0 / 35.2% | 43.0 / 43.0% | transistors, `ser2` |
| Rank-boundary setup / hold margin, 4 GHz | at least 15% | 43.0 / 46.9% | 31.3 / 54.7% | 35.2 / 50.8% | 46.9 / 43.0% | transistors, `ser2` |
| Rank-boundary setup / hold margin, 8 GHz | at least 15% | 38.9 / 31.1% | 31.1 / 27.2% | 31.1 / 38.9% | 42.8 / 31.1% | transistors, `ser2` |
| Byte to tap streams from the host pins, bit errors | 0 | 0 of 65 | 0 of 65 | 0 of 65 | 0 of 65 | transistors, `serializer` |
| hr_mux clock to output | at most 20 ps | 14.9 ps | 19.6 ps | 17.8 ps | 11.6 ps | transistors, `hr_mux` |
| Tap stream skew and edge at the legs | at most 1.5 ps, at most 20 ps | 0.51, 13.1 ps | 0.96, 19.2 ps | 0.43, 14.2 ps | 0.28, 9.7 ps | transistors, `tap_buf` |
| ckrx duty-cycle error and ck to ckb skew at the clock pins, at rest | at most 1%, at most 1.5 ps | 0.26%, 0.38 ps | 0.02%, 0.25 ps | 0.34%, 0.50 ps | 0.45%, 0.62 ps | transistors, `ckrx` |
| UI-width error and q to qb skew at the ffe_mux outputs, at rest | (plan: as above) | 0.05%, 0.53 ps | 0.13%, 0.60 ps | 0.02%, 0.55 ps | 0.03%, 0.56 ps | transistors, `ckrx` |
| ckrx start-up to within 1% duty cycle | (datasheet) | | 11.3 ns | 11.0 ns | | transistors, `ckrx` |
| ckrx, hr_mux and hr_latch over eight mismatch seeds at tt, worst of pins and streams | at most 1%, at most 1.5 ps | 0.79%, 1.39 ps, every seed settled | | | | transistors, `ckrx` |
| Comparator trim range, largest step | at least 60 mV, at most 2 mV | 59.4 mV (open), 1.90 mV | 56.3 mV (open), 1.80 mV | 56.4 mV (open), 1.80 mV | 62.4 mV, 1.99 mV | transistors, `zcal_cmp` |
| Wire loads doubled: eye height and width | stretch: 80 mV, 0.50 UI | | 203.9 mV, 0.933 UI | 242.9 mV, 0.923 UI | | transistors, `lane` |
| Wire loads doubled: eye height | at least 140 mV at ss_hot, 190 mV at ss_cold | | 203.9 mV | 242.9 mV | | transistors, `lane` |
| Wire loads doubled: model eye height against the transistor eye | at most 20% | | 8.2% | 1.5% | | model and transistors, `lane` |
| Wire loads doubled: calibration and training converge | converged | yes | yes | yes | yes | model and RTL, `model` |
| Wire loads doubled: output impedance | stretch: 45 to 55 ohm | 49.25 to 49.78 | 49.86 to 50.55 | 50.65 to 50.81 | 49.50 to 49.89 | transistors, `model` |
| Wire loads doubled: return loss 4 to 8 GHz | stretch: at least 8 dB | 10.08 dB | 9.67 dB | 9.50 dB | 10.23 dB | transistors, `model` |

The crosstalk ratio at tt misses its stretch goal at the trained codes (0, 3), because the quiet eye
is large. Design failures keeps the note, under Crosstalk ratio under its stretch goal at the new
codes. With its rising and falling edge responses the model eye lies within 2.5% of the transistor
eye at every corner, and within 8.2% with every wire load doubled. The characterisation took 189 CPU
s in the model bench at ss_hot, which is over the plan's 3 CPU minutes. The Wire-load study covers
the runs of the same sign-off with doubled wire loads.

### Characterisation step and fit start

The characterisation's PRBS run takes steps of up to 3 ps and fits the rising and falling edge
responses from 1.2 ns on. `make char-step` checks that choice at ss_hot. It characterises the
corner twice side by side, once with these settings and once with 1 ps steps, trains on the first
parameter file, and compares the model eye of both files on the lane's 190 PRBS7 bits at the trained
codes and aggressor launches. The choice may move the model eye by at most 0.5%.

| Run of `make char-step` | Steps, fit start | PRBS run | Model eye | Apart from 1 ps |
|---|---|---|---|---|
| commit f81e8df with the step constant at 3 ps, the code of commit cfe07da | 3 ps, 1.2 ns | 89 CPU s | 252.61 mV | 0.18% (PASS) |
| commit f81e8df with the step constant at 2 ps | 2 ps, 1.2 ns | 116 CPU s | 252.47 mV | 0.13% (PASS) |
| commit 5ed1b83, before the keepers of the idle leg | 1.5 ps, 1.2 ns | 130 CPU s | 218.92 mV | 0.29% (PASS) |
| commit 2a6e9d4 with the step constant at 5 ps, against its own 1 ps run (254 CPU s, 261.52 mV) | 5 ps, 1.2 ns | 74 CPU s | 254.39 mV | 2.73% (FAIL) |
| reference of the first two rows | 1 ps, 1.2 ns | 208 to 211 CPU s | 252.15 mV | |

The first two rows trained to (0, 4), the third to (0, 5) and the fourth to (0, 3), which is why
their eyes differ. At 5 ps the PRBS run would save about 15 CPU s in each characterisation, but
the model eye moves by more than the 0.5% that the step may cost, so the run keeps 3 ps.
Earlier runs of the same target, on working trees with the leg as it was before commit 4106759,
put 2 ps steps 0.54% and 3 ps steps fitted from 0.5 ns 1.73% from the reference, and a fit from
0.5 ns 0.57% from it even at 1 ps, because the run starts from zero. The settled leg takes the
step's error down, so the run now uses 3 ps. The model eyes of this table use the model's own
aggressor patterns, so they differ from the lane bench's model eye, which takes the aggressor bits
that meet each victim bit in the transistor run.

### CPU time and verdict

That `.ci/run` took 38.6 minutes (2317 s) on 8 cores: 2.6 for the set-up and the 537 tests, 25.6
for the rows and 10.4 for the four faults. This is 8.6 minutes over the specification's aim of 30
minutes. It ended SIGNOFF OPEN: 66 of 67 rows passed, the one left is the comparator's trim range,
which stands in `signoff/pending`, and all four faults were caught. The faults' time was set by the
layout fault's flow run (621 s) and by the pull-up fault's model bench, whose four corners ran two at
a time (245 + 331 s and 311 + 300 s).

Since the run of commit 535138b the leg was redesigned and the model takes two edge responses a
leg. The eyes, the energy, the tap buffers' edges and the model eye moved, and training at ss_hot
now picks (0, 4). The figures of ser2, serializer, hr_mux, ckrx, zcal_cmp, the channel and the flow
came out the same as in that run.

The CPU of the same decks moves from run to run on this machine, and so the duration moves by
minutes. The benches whose decks did not change since the run of 535138b took more CPU in this one:
the flow 1038 CPU s against 635, ckrx 18.3 CPU minutes against 14.0 and ser2 11.3 against 9.1. Other
decks changed since that run. Besides the leg, the characterisation now fits rising and falling
edge responses from a PRBS31 run, and the output impedance runs take steps of up to 8 ps since the
run of 9882ca7 (5 ps there and 10 ps before). Two changes made before the run of 535138b save CPU
in every run: the lane and model benches build one Verilator model a corner in place of two, which
saves about 27 CPU s in each of the 14 runs, and the flow's waiting threads sleep in place of
spinning (`OMP_WAIT_POLICY=PASSIVE`), which took the flow from 1260 to 1073 CPU s for the same
routed layout in a test beside four busy processes. The next run, of commit 6c2de8e, differs
only in the Verilator builds of the model and logic benches. It gave every figure but the CPU
times the same and took 45.0 minutes, because the same decks took 20 to 25% more CPU (the lanes
5448 CPU s against 4443, the model bench 3253 against 2616). Earlier runs of the whole
`.ci/run`, all on clean clones:

| Commit | Duration | Rows | Faults | Verdict |
|---|---|---|---|---|
| 6c2de8e | 45.0 min | 31.5 min | 10.5 min | SIGNOFF OPEN, 66 of 67 rows, 4 of 4 faults, every figure but the CPU times the same as at d89204f |
| d89204f | 38.6 min | 25.6 min | 10.4 min | SIGNOFF OPEN, 66 of 67 rows, 4 of 4 faults |
| 9882ca7 | 48.8 min | 29.3 min | 17.5 min | SIGNOFF FAIL, the pull-up fault's model bench found no operating point at ff_cold |
| 5ed1b83 | 55.6 min | 38.5 min | 14.8 min | SIGNOFF FAIL, one zout_mc mismatch seed stopped on a singular matrix, and the pull-up fault's return-loss deck found no operating point at ss_cold (the run shared the machine with other work) |
| 535138b | 26.3 min | 19.3 min | 5.4 min | SIGNOFF OPEN, 61 of 62 rows, 4 of 4 faults |
| 52f8f64 | 42.3 min | 29.7 min | 10.0 min | SIGNOFF OPEN, 61 of 62 rows, 4 of 4 faults |
| 8048ffe | 34.5 min | 24.5 min | 7.8 min | SIGNOFF OPEN, 61 of 62 rows, 4 of 4 faults |
| c65eaad | 42.4 min | 30.0 min | 10.0 min | SIGNOFF FAIL, the model bench raised after the pull-up fault stopped training (Design failures, Stopped step that had already ended) |

Design failures gives the causes of the two failed runs of 5ed1b83 and 9882ca7 and their fixes,
under Idle leg with floating pull-down gates.

The benches' own CPU figures in the run of d89204f are below. A bench that prints no CPU figure is
marked so. Each figure charges every simulator and every step to the run that started it.

| Bench | Runs | CPU minutes | Of which | Longest run, wall |
|---|---|---|---|---|
| lane | 4 corners, 2 with doubled wire loads, quiet lane at tt | 74.1 | characterisation 15.6, switching lane runs 45.0 (2.31 to 2.49 CPU s a bit), quiet lane 7.7 | 17.7 min |
| model | 4 corners, 4 with doubled wire loads | 43.6 | characterisation 21.1 | 6.3 min |
| zout_mc | 8 seeds at tt | 25.4 | | 11.3 min |
| ckrx | 4 corners, 8 mismatch seeds at tt | 18.3 | mismatch seeds 13.8, start-up runs 2.8 | 6.4 min |
| flow | 1, on every core | 17.3 | | 7.7 min |
| ser2 | 4 corners | 11.3 | | 5.5 min |
| serializer | 4 corners | 4.1 | | 2.2 min |
| zcal_cmp | 4 corners | 3.2 | | 1.1 min |
| logic | 1 | 0.6 | | 2.0 min |
| channel, leg, hr_mux, tap_buf, reset | 4 corners each, reset and channel 1 | not printed | | 0.5 min |

The characterisation of a corner took 121 to 189 CPU s in each of the 14 runs of the model and lane
benches, against the plan's 3 CPU minutes, which the model bench at ss_hot exceeded by 9 s. Its
steps at ss_hot, in the model bench, with the Verilator build that runs beside it:

| Step | CPU s at ss_hot |
|---|---|
| leg trim sweep | 12 |
| clock receiver settling, two runs | 47 |
| PRBS31 run through the receiver, tap muxes, driver and channel, and the fit of both edge responses | 93 |
| channel crosstalk | 11 |
| replica tables | 4 |
| comparator offsets | 21 |
| characterisation, total | 189 |
| Verilator build of `verif/link_sim.sv` (calibration, training and the evaluation top), beside it | 56 |

The flow took 7.7 minutes in the rows, where it shared the machine with other runs, and 10.4
minutes as the layout fault's run, so both runs are over the plan's 6.

Calibration and training on the model, with the real logic in Verilator, find these codes. Each
model and lane bench finds them itself at its corner, and every bench at a corner found the same
codes in this run. The runs with doubled wire loads found the same codes too, with margins smaller
by 6 to 8 mV.

| Corner | cmp_trim | trim_p (margin) | trim_n (margin) | pre, post | Winning margin |
|---|---|---|---|---|---|
| tt | 32 | 30 (30) | 31 (31) | 0, 3 | 124 mV |
| ss_hot | 32 | 47 (16) | 47 (16) | 0, 4 | 100 mV |
| ss_cold | 32 | 42 (21) | 42 (21) | 0, 4 | 108 mV |
| ff_cold | 32 | 14 (14) | 15 (15) | 0, 3 | 132 mV |

![Far-end eye at typical](doc/figures/eye_tt.png)

`doc/figures/eye_tt.png` is the far-end differential voltage of the sign-off's typical lane, folded
over its compared bits, and `eye_ss_hot.png`, `eye_ss_cold.png` and `eye_ff_cold.png` are the other
corners (`benches/plot_eye.py`, through `make corner-figures` from that run's folders; each title
names the equivalent `signoff sim` command). From the same run, `doc/figures/taps_tt.png` shows the
tap weights against code at tt (`benches/plot_taps.py`, whose title names the run),
`doc/figures/return_loss.png` the return loss of every model bench run (`benches/plot_rl.py`), and
`doc/figures/training_tt.png` and
`doc/figures/bathtub_tt.png` the training trace and the bathtub of the model bench at typical
(`benches/plot_model.py`). `doc/figures/channel.png` shows the channel's loss and far-end crosstalk
(`benches/plot_channel.py`), and `doc/figures/tx_ctrl_routed.png` the routed logic
(`benches/plot_flow.py`, from `make flow` on two cores at commit 9cc8642, whose slacks and
violations this run repeats). The wire-load sweep (`make wire-sweep`) was not run again for these
circuits, so its table and plot are not in this release.

## Use

You need ngspice 45 with the BSIM-CMG OSDI model of the kit under `$PDK_ROOT`, Verilator, Icarus
Verilog, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, KLayout and the `signoff` command. `signoff` is the project's sign-off tool and judges
every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off. The Python packages (numpy, scikit-rf, matplotlib, pytest and pytest-xdist) are installed into `build/venv`
by make on first use.

ngspice 45 replaces a node that is named like a parameter with the parameter's value on an X line
of more than 100 nodes. tx_lane has 101 ports, so name its supply nodes apart from every `.param`.
With `.param vdd` and a node `vdd`, the lane is left unpowered and ngspice reports no error.

| Command | What it does |
|---|---|
| `make all` | elaborates every circuit and the channel in ngspice |
| `make test` | runs the tests (pytest, four files at a time) |
| `make lane` | runs the grouped transistor lane at typical, with the quiet lane beside it |
| `make lane-full` | runs the lane with the full 48-leg driver at typical |
| `make lane-compare` | runs both drivers over a short run and compares their far-end eyes |
| `make blocks` | runs the block benches at typical |
| `make wire-sweep` | runs the wire-load sweep at ss_hot (not in CI) and writes its table and plot |
| `make logic`, `make reset` | runs the logic bench on the model in Verilator, and the reset test in Icarus |
| `make flow` | takes tx_ctrl through the stock OpenROAD flow on every core and redraws `doc/figures/tx_ctrl_routed.png` |
| `make power` | runs each block on its own supply at typical (not in CI) and writes `doc/power.txt` |
| `make area` | writes the analog area estimate to `doc/area.txt` |
| `make corner-figures SIGNOFF_SPEC=... SIGNOFF_RUN=...` | draws the eyes at every corner, the tap plot and the return loss from a sign-off's folders |
| `make char-step` | checks the characterisation's time step and fit start at ss_hot against 1 ps steps and a fit from 1.2 ns (not in CI) |
| `make model-params` | writes the model parameter files of the four corners into `tests/cases/`, each with the digest of the circuits, channel and characterising modules it came from |
| `make figures` | redraws the eye and channel plots from the latest typical runs |
| `make signoff` | runs the whole sign-off, `signoff run signoff/texra.toml` |

`.ci/run` sets up the Python packages, runs `make all`, `make test` and the whole sign-off.

The flow's `make lvs` fails as installed, so `flow/run.sh` runs the stock flow through `finish`
without it, and the logic's layout gets no LVS. The logic's power is the flow's vectorless estimate
at the slow corner.

Benches share no results. The model bench and the lane bench run from one script,
`benches/lane.py`, and each characterises its corner itself in its own run folder: the leg trim
sweep, the clock receiver's settling, a PRBS31 run through the receiver, ffe_mux, tap buffers, legs,
pads and channel, fitted as each leg's rising and falling edge responses, the channel's crosstalk,
the replicas and the comparator. Each then calibrates and trains the real logic on that model in
its own Verilator build. The model bench goes on to measure the driver on transistors at the codes
it found (output impedance, tap weights and return loss), and the lane bench to the whole
transistor lane, which at typical runs beside the same lane with the aggressors quiet. A receiver
that does not settle, or a calibration or training that does not converge, fails the bench with the
figure it reached.

Within a run, the steps that do not wait for each other go side by side, each in a Python process
of its own (`benches/steps.py`): the leg sweep, the receiver settling, the channel crosstalk, the
replica tables, the comparator offsets and the Verilator build of `verif/link_sim.sv`, which holds
both the calibration and training run and the evaluation top, start together, the PRBS run
starts once the leg codes and the settled receiver are in, and after training the output impedance
at both pairs, the tap weights, the return loss and the PRBS31 run go side by side. Each step and
each simulator is charged its own CPU through `wait4`, so the CPU figures of steps that overlap stay
apart. The mismatch seeds of ckrx and zout_mc run on a pool of `TEXRA_WORKERS` threads (four by
default), each seed with its own ngspice process of one thread.

The receiver's settling search starts from the input divider's rest with the loop's slow nodes held
for the operating point, and lets the loop run. A run from given voltages starts with `uic` and
speeds the loop's averaging by a bench conductance from each receiver output to its average between
0.2 and 2.7 ns, which is removed before the measured window (the last nanosecond). A corner or a
mismatch seed counts as settled when the duty change still to come, read from the averaging network,
is under 0.3% in both halves of the window, and its figures are taken at the loop's rest.

The logic bench has no corner, so it reads the model parameter files of the four corners from
`tests/cases/`. Each carries a digest of the files it came from, every file under `circuits/` and
`channel/` and the characterising modules in `benches/` (`benches/provenance.py`), and the logic
bench fails when that digest differs from the tree's. Its time-out case builds the logic bench with
a sampler from `verif/` that never answers, in place of the model's.

`doc/datasheet.rst` is the user guide for integrators. It gives the pins, the clock interface, the
modes, the register map, calibration and training with their time-outs, the results at every
corner, power and area by block, the crosstalk penalty, the wire-load summary, the channel model
and what was not checked.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: leaves ckrx, ckbuf, ser2, hr_latch, hr_mux, tap_buf, sst_leg, pad, zcal_cmp, parents serializer, ffe_mux, driver, zcal, tx_lane, and `junction.inc`, the one rule for every FinFET's junction areas |
| `channel/` | the 20 mm three-pair stripline model |
| `rtl/` | tx_ctrl and its modules |
| `flow/` | the script, configuration and constraints that take tx_ctrl through the stock OpenROAD flow |
| `model/` | the real-number model of the calibration replicas, the comparator and the link |
| `verif/` | the logic bench, the calibration and training run, and the reset test |
| `budget/` | the link budget (BER estimate and bathtub) |
| `benches/` | command benches, decks, measurement code and plot scripts |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review, the failure notes, the wire-load study, the power and area records and the figures |

## Open items

Every row of the specification that is not met stands in `signoff/pending` with its reason, and
`.ci/run` prints that list before the sign-off. One row is left. The comparator's trim range is out of
reach within its ports after three recorded attempts, and stays printed as unmet with its best
figure: the trim pair copies the input pair, so each step is a fixed fraction of the supply, and a
step of at most 2 mV gives at most 57 mV over 31.5 codes at 0.665 V against 60 mV.

The whole `.ci/run` took 38.6 minutes in the run above, over the specification's aim of 30 minutes.
Other runs took 26.3 to 55.6 minutes, and the CPU of the same decks moves from one run to the
next on this machine (see CPU time and verdict above). The lanes, the model bench and the mismatch runs take most of its CPU time.

`doc/failures.rst` keeps the design failures met so far with their causes and fixes.
`doc/design_review.rst` keeps the findings of the reviews with the run that covers each.
