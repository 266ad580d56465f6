Wire-load study
===============

No analog block of Texra is drawn, so no extraction gives its wire capacitance. Every local net of
the IP carries an estimated wire load of 0.15 fF times the corner parameter ``wire_scale``
instead, and this study shows how the far-end eye, the output impedance and the return loss move
when those loads grow. It also names the blocks that move most, and it records the repair that the
doubled loads called for at ss_hot.

Every figure here comes from ngspice on the schematics (transistors, no layout extracted). Each
one names its corner and the run that made it. A run named "sign-off" with a commit, such as
"sign-off 6d6714c", is the whole sign-off that ``.ci/run`` made on a clean clone of that commit.
The other runs were made for this study with ``signoff sim`` or the make targets below, at the
commits named. Sign-off 6d6714c is the latest, with the leg's slvt and lvt switches, the ``hr_mux``
and clock receiver built from one-fin units, and the model's near-end bit check.

Which loads each run scales
---------------------------

The pads (150 fF a pin, scaled by ``cap_scale``) and the channel are not wire loads, so no run
changes them.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Run
     - Wire loads scaled
     - How it is set
   * - ``wire_scale`` 1.5, 2 or 3 (the locked wire2x rows use 2)
     - Every ``{0.15f*wire_scale}`` load of the IP, in ckrx, ckbuf, ser2, serializer, hr_latch,
       ffe_mux, hr_mux, tap_buf, sst_leg, driver (with its six stream wires of 24 times 0.15 fF),
       tx_lane, zcal and zcal_cmp
     - ``--at wire_scale=N`` on ``signoff sim``
   * - Driver and final muxes doubled, ``wire_scale`` 1
     - Every load of hr_mux, tap_buf, the grouped sst_leg and the driver, and in tx_lane the loads
       on pre, preb, main, mainb, post, postb, txp and txn. The loads of ckrx, ckbuf, ser2,
       serializer, hr_latch and the ffe_mux's own nets (e1 to o4) stay at 1x.
     - ``TEXRA_DOUBLE_DRIVER_WIRES=1`` on the lane bench
       (``make build/signoff/wire-sweep/lane_driver.log``)

The second case is the one that the specification's use case 3 describes. The locked wire2x rows
scale every wire load of the IP, which is the stricter case. With ``TEXRA_DOUBLE_DRIVER_WIRES=1``
the lane bench writes copies of the cells, the grouped driver and tx_lane into its run folder, with
those loads at ``2*wire_scale``, and includes the copies in its phase and lane decks. The option
acts only on the lane's decks, so the trim and FFE codes and the aggressor launches still come from
calibration and training on the model characterised with 1x loads.

Margins at 1x and 2x
--------------------

The table holds each margin with every wire load at 1x and at 2x (``wire_scale`` 2). zout is
given for both pads (txp / txn) in its four states, driving high or low with the taps agreeing with
main (borrowed legs pull against it) or opposing it (all 24 legs pull one way).

.. list-table::
   :header-rows: 1
   :widths: 18 9 17 17 14 13 12

   * - Margin
     - Corner
     - 1x
     - 2x
     - Change
     - Block that moved most
     - Run
   * - Eye height
     - ss_hot
     - 176.76 mV
     - 120.39 mV
     - -56.37 mV (-32%)
     - driver and final muxes
     - lane, sign-off 6d6714c
   * - Eye width
     - ss_hot
     - 0.917 UI
     - 0.906 UI
     - -0.011 UI
     - driver and final muxes
     - lane, sign-off 6d6714c
   * - Eye height
     - ss_cold
     - 243.90 mV
     - 222.36 mV
     - -21.54 mV (-9%)
     - not separated at ss_cold
     - lane, sign-off 6d6714c
   * - Eye width
     - ss_cold
     - 0.933 UI
     - 0.926 UI
     - -0.007 UI
     - not separated at ss_cold
     - lane, sign-off 6d6714c
   * - zout, high, taps agree
     - tt
     - 49.81 / 49.42 ohm
     - 49.79 / 49.45 ohm
     - +0.03 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, high, taps oppose
     - tt
     - 49.77 / 49.27 ohm
     - 49.75 / 49.25 ohm
     - -0.03 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps agree
     - tt
     - 49.42 / 49.81 ohm
     - 49.45 / 49.79 ohm
     - +0.03 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps oppose
     - tt
     - 49.27 / 49.77 ohm
     - 49.25 / 49.75 ohm
     - -0.03 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, high, taps agree
     - ss_hot
     - 50.58 / 50.24 ohm
     - 50.56 / 50.22 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, high, taps oppose
     - ss_hot
     - 50.44 / 49.88 ohm
     - 50.42 / 49.86 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps agree
     - ss_hot
     - 50.24 / 50.58 ohm
     - 50.22 / 50.56 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps oppose
     - ss_hot
     - 49.88 / 50.44 ohm
     - 49.86 / 50.42 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, high, taps agree
     - ss_cold
     - 50.84 / 50.85 ohm
     - 50.81 / 50.81 ohm
     - -0.04 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, high, taps oppose
     - ss_cold
     - 50.69 / 50.71 ohm
     - 50.65 / 50.67 ohm
     - -0.04 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps agree
     - ss_cold
     - 50.85 / 50.84 ohm
     - 50.81 / 50.81 ohm
     - -0.04 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps oppose
     - ss_cold
     - 50.71 / 50.69 ohm
     - 50.67 / 50.65 ohm
     - -0.04 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, high, taps agree
     - ff_cold
     - 49.91 / 49.61 ohm
     - 49.89 / 49.60 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, high, taps oppose
     - ff_cold
     - 49.90 / 49.51 ohm
     - 49.88 / 49.50 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps agree
     - ff_cold
     - 49.61 / 49.91 ohm
     - 49.60 / 49.89 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - zout, low, taps oppose
     - ff_cold
     - 49.51 / 49.90 ohm
     - 49.50 / 49.88 ohm
     - -0.02 ohm
     - none (DC figure)
     - zout, sign-off 6d6714c
   * - Return loss 4 to 8 GHz
     - ss_hot
     - 10.20 dB
     - 9.66 dB
     - -0.54 dB
     - sst_leg pad-side capacitance
     - rl, sign-off 6d6714c
   * - Return loss 4 to 8 GHz
     - ss_cold
     - 10.03 dB
     - 9.50 dB
     - -0.54 dB
     - sst_leg pad-side capacitance
     - rl, sign-off 6d6714c

Every figure in this table comes from sign-off 6d6714c, which ran the lane, zout and rl benches
at 1x and at 2x in one run with the same circuits. At 2x each bench found its own codes by
calibration and training on a model characterised with the doubled loads. The codes were the same
as at 1x, (0, 5) at ss_hot, (0, 4) at ss_cold and (0, 3) at ff_cold, except at tt, where training
picked (0, 4) at 2x against (0, 3) at 1x. At ss_hot with doubled loads training did not converge
(winning margin 48 mV, against 50 mV), and the benches ran at the pair that it left.

The eye is the margin that moves. At ss_hot it lost 56.37 mV (32%) and kept its width, and at
ss_cold it lost 21.54 mV (9%). Every bit was right at both corners, and every one of the four
wire2x stretch rows is met at every point. zout is a DC figure, so the wire loads move it only
through the trained codes, and no state moved by more than 0.04 ohm. The return loss from 4 to 8
GHz fell by 0.54 dB at both slow corners, while the pad node grew from 274.95 fF to 307.30 fF at
ss_hot and from 285.35 fF to 324.44 fF at ss_cold. Its largest input from the wire loads is the
leg's pad-side capacitance, which grew by 0.96 fF a leg in the block benches below, run on the
earlier leg.

At ss_hot with doubled loads the model's eye on the lane's own bits was 146.12 mV against the
transistor eye of 120.39 mV, 21.37% apart, against 18.49% at 1x (209.45 mV against 176.76 mV).
The model row asks 20% at the four corners and holds nothing at doubled loads. The far end at
ss_hot is not linear in the bits, which the model's superposition cannot hold, and the doubled
loads make it worse (the fit residual of the characterisation was 13.48 mV rms at 2x).

Earlier pairs of eyes
---------------------

These pairs ran before the leg and ``hr_mux`` changes and are kept for the history of the study.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Corner
     - 1x
     - 2x
     - Runs and codes
   * - ss_hot
     - 176.26 mV, 0.902 UI
     - 92.79 mV, 0.633 UI
     - sign-off 207d9a3 (0, 4) and commit 65f82d1 (1, 4)
   * - ss_hot
     - 169.16 mV, 0.897 UI
     - 104.12 mV, 0.885 UI
     - sign-off d471a73 (1, 5) and commit 57eb457 (0, 5)
   * - ss_cold
     - 236.77 mV, 0.910 UI
     - 202.25 mV, 0.919 UI
     - sign-off 207d9a3
   * - ss_cold
     - 236.8 mV, 0.932 UI
     - 212.9 mV, 0.913 UI
     - sign-off d471a73

In the first pair the 2x eye comes from the lane of ``make build/signoff/wire-sweep/lane_2.log``
made with the repaired hr_latch as local commit 65f82d1, before it was rebased onto main, with the
model of 207d9a3. At commit 36236d7, whose model fits the leg pulse to a PRBS7 run through the
ffe_mux, the same lane stopped in that characterisation at 2x with "near-end crossings spread 21.4
ps from their mean phase" (its check allowed a quarter of a UI, 15.6 ps), so no lane, zout or
return-loss figure existed there at 2x. The second pair comes after the clock receiver change and
the repair of that check (see Near-end bit check below). The circuits of its two runs are the same.
In those runs zout moved by at most 0.07 ohm, and the return loss from 4 to 8 GHz fell from 10.03
dB to 9.50 dB at ss_hot and from 10.07 dB to 9.50 dB at ss_cold.

The eye loss belongs to the driver and the final muxes. With the codes and model of the sweep's 1x
lane, the lane with only the driver and final mux loads doubled (see the sweep) lost 92 mV of the
170 mV eye at ss_hot, about as much as the 83 mV that the lane with every load doubled lost against
sign-off 207d9a3.

Blocks at ss_hot
----------------

The block benches were run at ss_hot with every wire load doubled and compared with the same
benches at 1x. The 1x figures come from sign-off 207d9a3. The 2x figures come from ``signoff sim
signoff/texra.toml BENCH --corner ss_hot --at wire_scale=2`` at commit 3962fd1, whose circuits and
block benches are those of 207d9a3. The hr_mux bench is a deck that does not name
``wire_scale``, so ``signoff sim`` refuses ``--at`` for it. Its deck from sign-off 207d9a3 was
run by hand in ngspice with ``.param wire_scale`` set to 1 and to 2. All of these ran before the
hr_latch repair described below, and none was run again at 2x after the clock receiver change or
the leg and ``hr_mux`` changes.

.. list-table::
   :header-rows: 1
   :widths: 34 15 23 14 14

   * - Figure at ss_hot
     - 1x
     - 2x
     - Change
     - Bench
   * - hr_mux clock to output, worst of q and qb
     - 17.48 ps
     - 18.98 ps
     - +1.50 ps (+9%)
     - hr_mux
   * - hr_mux q to qb skew
     - 1.07 ps
     - 2.99 ps
     - +1.92 ps (2.8 times)
     - hr_mux
   * - tap_buf 10 to 90% edge at the leg inputs
     - 18.24 ps
     - 20.62 ps (limit 20 ps)
     - +2.38 ps (+13%)
     - tap_buf
   * - tap_buf skew among the six streams
     - 0.89 ps
     - 0.62 ps
     - -0.27 ps
     - tap_buf
   * - sst_leg pad-side capacitance, one leg
     - 4.29 fF
     - 5.25 fF
     - +0.96 fF (+22%)
     - leg
   * - ckrx duty-cycle error of ck8
     - 0.92%
     - 1.06% (limit 1%)
     - +0.14 points
     - ckrx
   * - ckrx ck8 to ck8b skew
     - 0.59 ps
     - 0.63 ps
     - +0.03 ps
     - ckrx
   * - ckrx start-up to within 1% duty
     - 10.66 ns
     - not reached in 40 ns
     - fails
     - ckrx
   * - Serializer bit errors, main, pre and post, of 64
     - 0, 0, 0
     - bench stops on an irregular ck8, and gives 14, 0, 35 with checks from 0.5 ns
     - fails
     - serializer
   * - 8 GHz boundary into the hr_latch, setup and hold margin, worst end of the tolerance
     - 23.25%, 15.44%
     - bench stops on an irregular ck8, and gives -0.19%, -8.00% with checks from 0.5 ns
     - fails
     - ser2

Among the delays, the hr_mux's q to qb skew moved most (2.8 times). The hr_mux drives q from its
inverted data nodes d0b and d1b, which carry wire loads of their own, and qb straight from the
data. Among the capacitances, the leg's pad-side capacitance moved most (+22%, about 23 fF a pad
over 24 legs), which is what return loss sees. The block that stopped is the ffe_mux's chain of
retiming latches (hr_latch), whose 8 GHz margins fell below zero, and the clock receiver
(ckrx), which missed its duty limit and its start-up check. The figures "with checks from 0.5 ns"
come from a copy of ``benches/clocking.py`` whose checks start after the receiver's first short
pulse at 0.38 ns. That copy was not committed.

With the repaired hr_latch (4 and 5 fins, commit f34f87b) the hr_mux, serializer and ser2 benches
gave these figures with 1x loads, each from ``signoff sim signoff/texra.toml BENCH --corner
CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure, 1x loads
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - hr_mux clock to output (limit 20 ps)
     - 13.37 ps
     - 17.48 ps
     - 15.89 ps
     - 10.50 ps
   * - Serializer bit errors on main, pre and post
     - 0, 0, 0 of 65
     - 0, 0, 0 of 64
     - 0, 0, 0 of 65
     - 0, 0, 0 of 65
   * - ffe_mux energy with its clock (sign-off 207d9a3 in brackets)
     - 11.03 fJ/bit (10.48)
     - 9.05 fJ/bit (8.56)
     - 8.75 fJ/bit (8.25)
     - 13.56 fJ/bit (12.92)
   * - 8 GHz setup and hold margin into the hr_latch, worst end (limit 15%)
     - not rerun
     - 31.06%, 31.06% (23.25%, 15.44% in sign-off 207d9a3)
     - not rerun
     - not rerun

The hr_mux figures match sign-off 207d9a3 within 0.02 ps, and the 2 GHz and 4 GHz margins of the
ser2 bench at ss_hot are unchanged. The ser2 bench was not rerun at tt, ss_cold and ff_cold for
lack of time, so the 8 GHz margins there are known only from sign-off 207d9a3, with the old
latch.

Sweep at ss_hot
---------------

``make wire-sweep`` runs the lane at ss_hot with every wire load at 1, 1.5, 2 and 3 times its
estimate, the lane with only the driver and final mux loads doubled, and zout at the same four
scales. It writes the table ``doc/wire_sweep.txt`` and the plot below. Each lane compares 143
bits of PRBS7 with both aggressors switching, at the codes that calibration and training on the
model found at that scale, so such a run shows that the lane carries data and proves no error
rate. The table names the commit of each run.

.. list-table:: Lane at ss_hot
   :header-rows: 1
   :widths: 10 14 10 11 10 9 10 26

   * - wire_scale
     - Loads scaled
     - Errors
     - Eye height
     - Eye width
     - Codes (pre, post)
     - Commit
     - Result
   * - 1
     - all
     - 0 of 143
     - 169.63 mV
     - 0.875 UI
     - 1, 5
     - eb8e1aa
     - passed
   * - 1.5
     - all
     - 0 of 143
     - 136.55 mV
     - 0.897 UI
     - 0, 5
     - 36236d7
     - passed
   * - 2
     - all
     - none
     - none
     - none
     - none
     - 36236d7
     - stopped in the model's characterisation, near-end crossings spread 21.4 ps
   * - 3
     - all
     - none
     - none
     - none
     - none
     - 36236d7
     - stopped in the leg trim sweep, path current not settled at code 2
   * - 1
     - driver, tap_buf and hr_mux at 2x
     - 0 of 143
     - 77.60 mV
     - 0.803 UI
     - 1, 5
     - 36236d7
     - passed, eye under 80 mV

.. list-table:: zout at ss_hot, both pads in four states
   :header-rows: 1
   :widths: 12 16 16 16 40

   * - wire_scale
     - Least
     - Most
     - Commit
     - Result
   * - 1
     - 50.29 ohm
     - 50.96 ohm
     - 36236d7
     - passed, codes (1, 5)
   * - 1.5
     - 50.27 ohm
     - 50.87 ohm
     - 36236d7
     - passed, codes (0, 5)
   * - 2
     - none
     - none
     - 36236d7
     - stopped in the model's characterisation, near-end crossings spread 21.4 ps
   * - 3
     - none
     - none
     - 36236d7
     - stopped in the leg trim sweep, path current not settled at code 2

.. figure:: figures/wire_scan.png

   Eye height, eye width and zout at ss_hot against ``wire_scale`` (``make wire-sweep``). The
   square is the lane with only the driver and final mux loads doubled.

With every load scaled, the eye at ss_hot shrank from 169.63 mV at 1x to 136.55 mV at 1.5x, and its
width stayed near 0.9 UI. zout stayed within 50.27 to 50.96 ohm. At 2x and at 3x neither the lane
nor zout gave figures at commit 36236d7, because the model's characterisation, which finds their
codes, stopped before training. At 2x it found the near-end crossings of its PRBS7 run spread 21.4
ps from their mean phase, against its limit of a quarter of a UI. At 3x the leg's trim sweep found
the path current at code 2 still moving at the end of its 200 ps step. Both are results of the
sweep, and the 2x lane made before the model's change is in the table of margins above. The 2x point
has figures since the near-end bit check replaced the spread limit (see Near-end bit check below).
The sweep was not run again after the clock receiver change or the leg and ``hr_mux`` changes.

With only the driver, tap buffer and hr_mux loads doubled, the lane kept every bit and its width
(0.803 UI), but its eye fell to 77.60 mV, under the 80 mV that the eye row asks of the slow
corners. Its codes (1, 5) and aggressor launches are those of the 1x lane, because the option acts
only on the lane's decks, so the two runs differ only in those loads. This is the case of the
specification's use case 3, and at ss_hot it is the one that misses a limit. The block benches
above, run with every load doubled, show the hr_mux's q to qb skew nearly tripling and the tap
buffer's edge at the legs passing 20 ps, and both come from loads that this case doubles.

Lane repair at ss_hot with doubled loads
----------------------------------------

In sign-off 207d9a3 the lane at ss_hot with ``wire_scale`` 2 stopped with "near end toggled 0
times in the phase run". Two faults lay behind it, one in the bench and one in the ffe_mux's
retiming latch (hr_latch). The table lists each step in order.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - What it gave
   * - Phase deck of that run rerun with the inner nets saved (ngspice, ss_hot, ``wire_scale`` 2)
     - ck8 ran from 0.55 ns, but its first pulses were about 49 ps high (40% duty) and rose to
       their settled width only after about 2 ns. The latches o1 and o3 each missed one capture
       on those narrow pulses (o1 swung to 0.45 V and back), so main first toggled at 1.26 ns and
       the phase window of 1.0 to 1.3 ns held two crossings. In sign-off 207d9a3 at ss_hot with
       1x loads the first toggle came at 1.09 ns, so the window was already at its edge there.
   * - Bench: the near-end phase read from 1.5 to 2.0 ns (commit "Read the lane's near-end phase
       from 1.5 ns on")
     - The phase run passed (crossings at 58.2 ps modulo a UI), but the far-end eye was closed
       (-209.5 mV), so the lane carried wrong bits.
   * - Serializer and ser2 benches at ss_hot with ``wire_scale`` 2 (``signoff sim``)
     - Both stopped with "ck8 is irregular at its pin". The clock receiver gives one 18 ps pulse
       at 0.38 ns before it runs regularly. In a copy of the benches that starts its checks at
       0.5 ns (not committed), the serializer put 14 errors on main, none on pre and 35 on post
       in 64 bits, and the 8 GHz boundary into the latches had 7.8% setup and 0% hold margin at
       the nominal phase.
   * - Probes of the ffe_mux in that serializer run
     - The latches e2 and o4 were left half written when their windows closed (e2's inner node
       reached 0.48 V). The 2-fin stacks of hr_latch could not move their node within half a UI
       at ss_hot once every wire load was doubled. Pre, which uses only the first latches, was
       right.
   * - hr_latch at 4 fins in the input stack and 6 in the output
     - No errors in that serializer run, and the lane at ss_hot with ``wire_scale`` 2 gave no
       errors in 143 bits, 93.61 mV and 0.628 UI. With 1x loads at ss_hot, though, the clock
       receiver's settling search lost its operating point in its second run and did not settle
       in five runs, so the ser2 bench failed there. This sizing was dropped.
   * - Other sizings (input and output fins) in the same serializer run and in the settling search
       at ss_hot with 1x loads
     - 3 and 5 gave one error on post, 3 and 6 gave two. 4 and 5 gave no errors and settled in
       five runs at 49.08% duty, as before the change.
   * - hr_latch at 4 fins in the input stack and 5 in the output (commit "Widen the hr_latch
       input stack to 4 fins and its output to 5")
     - The lane at ss_hot with ``wire_scale`` 2 gave no errors in 143 bits, 92.79 mV and 0.633 UI
       (``make build/signoff/wire-sweep/lane_2.log``, made with this change as local commit 65f82d1
       before it was rebased onto main). With 1x loads the settling search settled as before, and
       the block benches in the section above pass.

The clock receiver also moves with doubled loads at ss_hot. Its settling search ends at 1.06%
duty error against the 1% limit, its start-up run does not reach 1% duty within 40 ns, and its
first pulses in the lane are short. These belong to the clock receiver and are not changed here.
Its settling search is also sensitive to the ffe_mux it drives, because each of its runs solves an
operating point with the latches half on, which is how the 4-and-6 sizing failed.

In the sign-off of commit d471a73
---------------------------------

The whole sign-off of commit d471a73 ran the wire2x rows after the clock receiver change, in which
ckrx drives the ffe_mux clock pins itself and ckbuf serves only ck2g and ck4g. At ss_cold with every
wire load doubled, the lane gave 0 errors in 143 bits, 212.9 mV and 0.913 UI (236.8 mV and 0.932 UI
at 1x in the same run), the return loss from 4 to 8 GHz was 9.50 dB (10.07 dB at 1x), and zout
stayed within 50.47 to 50.93 ohm. zout with doubled loads was 49.34 to 50.03 ohm at tt and 49.18 to
49.98 ohm at ff_cold. At ss_hot with doubled loads, the lane, zout and rl benches stopped in the
model's characterisation on the 21.4 ps spread described above, so the four wire2x rows printed no
figure there. The sections below give them since the repair. The block benches of the table above
were not rerun at 2x after the clock receiver change.

Near-end bit check
------------------

The model's characterisation fits the per-leg pulse to a PRBS7 run through the ffe_mux, the tap
buffers, the grouped driver, the pads and the channel, and it reads the bits of the fit from the
sign of the near end in the middle of each UI. Before commit 57eb457 it trusted those bits through
two indirect bounds. Every near-end crossing had to lie within a quarter of a UI (15.6 ps) of their
mean phase, and every mid-UI level had to reach a quarter of the largest. With every wire load
doubled at ss_hot the crossings strayed up to 21.4 ps and the smallest mid-UI level was 45.7 mV
against 385.8 mV, so the characterisation stopped, although each of the 159 near-end bits equalled
the bit sent.

Since commit 57eb457 the fit compares the near-end bits with the PRBS7 bits that its deck sent, and
it stops on any bit that differs and names its UI. It tries every latency that keeps the near-end
bits inside the sent record, because the delay from the deck's sources to the near end moves by
about 80 ps (1.3 UI) over the corners and loads of the table below, and it needs exactly one latency
at which every bit matches. Right bits at every mid-UI sample already hold each transition within
half a UI of the mean phase, so neither bound was kept. The fit itself did not change. Run before
and after the change on the PRBS waveforms that sign-off d471a73 left at the four corners with 1x
loads, it gave bit-identical pulses, phases and residuals.

The table gives what the check reads on those waveforms, from the fit of commit 57eb457 run in
Python on the ``model/prbs/prbs.txt`` file of each lane run folder of sign-off d471a73. The ss_hot
row at 2x matches what the three benches of the next section printed.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 22 20 20

   * - Corner
     - wire_scale
     - Latency
     - Largest crossing offset
     - Smallest mid-UI level
     - Fit residual (rms)
   * - tt
     - 1
     - 4 UI
     - 2.1 ps
     - 295.7 mV
     - 1.70 mV
   * - ss_hot
     - 1
     - 5 UI
     - 7.6 ps
     - 182.2 mV
     - 9.23 mV
   * - ss_cold
     - 1
     - 5 UI
     - 3.5 ps
     - 276.5 mV
     - 2.81 mV
   * - ff_cold
     - 1
     - 4 UI
     - 1.4 ps
     - 315.2 mV
     - 0.86 mV
   * - ss_cold
     - 2
     - 5 UI
     - 4.1 ps
     - 260.1 mV
     - 3.60 mV
   * - ss_hot
     - 2
     - 5 UI
     - 21.4 ps
     - 45.7 mV
     - 19.00 mV

At ss_hot with doubled loads the fit's residual is twice that at 1x and the fitted pulse peaks at
14.56 mV a leg against 16.04 mV, so a linear pulse explains less of the far end there.

Figures at ss_hot with doubled loads
------------------------------------

The first column of figures below comes from sign-off 6d6714c, with every wire load of the IP
doubled (the first case in the table of loads above). The second comes from ``signoff sim
signoff/texra.toml BENCH --corner ss_hot --at wire_scale=2`` at commit 57eb457, the first run after
the near-end bit check, made before the leg and ``hr_mux`` changes. The lane compares 143 bits of
PRBS7 with both aggressors switching, so it shows that the lane carries data and proves no error
rate.

.. list-table::
   :header-rows: 1
   :widths: 40 22 20 18

   * - Figure at ss_hot, ``wire_scale`` 2, source and bench
     - Sign-off 6d6714c
     - Commit 57eb457
     - Bench
   * - PRBS7 bit errors, both aggressors switching (transistors)
     - 0 of 143
     - 0 of 143
     - lane
   * - Far-end eye height (stretch limit 80 mV, transistors)
     - 120.39 mV
     - 104.12 mV
     - lane
   * - Far-end eye width (stretch limit 0.50 UI, transistors)
     - 0.906 UI
     - 0.885 UI
     - lane
   * - Model eye height on the lane's bits, and its error (model and transistors)
     - 146.12 mV, 21.37%
     - 97.85 mV, 6.02%
     - lane
   * - Energy, byte pins to pad (transistors)
     - 0.3442 pJ/bit
     - 0.3148 pJ/bit
     - lane
   * - ck8 duty-cycle error over the compared bits (transistors)
     - 0.033%
     - 0.098%
     - lane
   * - zout, high, taps agree (txp / txn, transistors)
     - 50.56 / 50.22 ohm
     - 50.85 / 50.83 ohm
     - zout
   * - zout, high, taps oppose
     - 50.42 / 49.86 ohm
     - 50.25 / 50.26 ohm
     - zout
   * - zout, low, taps agree
     - 50.22 / 50.56 ohm
     - 50.83 / 50.85 ohm
     - zout
   * - zout, low, taps oppose
     - 49.86 / 50.42 ohm
     - 50.26 / 50.25 ohm
     - zout
   * - zout at the largest pair (4, 7), eight values
     - 49.86 to 50.54 ohm
     - 50.25 to 51.13 ohm
     - zout
   * - Return loss, 0.1 to 4 GHz (transistors)
     - 14.86 dB
     - 14.50 dB
     - rl
   * - Return loss, 4 to 8 GHz (stretch limit 8 dB, transistors)
     - 9.66 dB
     - 9.50 dB
     - rl
   * - Largest pad node, pad cell and die side (transistors)
     - 307.3 fF
     - 332.3 fF
     - rl
   * - Trim codes, FFE pair and winning margin from training (model and RTL)
     - 47 / 47, (0, 5), 48 mV, not converged
     - 50 / 48, (0, 5), 32 mV, not converged
     - each of the three

The four wire2x rows are met at ss_hot in both runs. In sign-off 6d6714c the eye is 56.37 mV lower
than at 1x in the same run, the return loss from 4 to 8 GHz fell 0.54 dB from 1x, and the pad node
grew from 274.95 fF to 307.30 fF. Against commit 57eb457, the eye is 16.27 mV higher and the pad
node 25 fF smaller, with the leg's new switches. The model's eye moved further from the
transistor eye, from 6.02% to 21.37%. The lane bench took 653 CPU seconds in its lane run
(3.44 s a bit), and zout and rl took 37.2 s and 45.0 s, because the sign-off's result cache let
them reuse the model's characterisation that the lane had made.

Calibration and training on the model did not converge at ss_hot with doubled loads in either
run. The largest margin, at (0, 5), was 48 mV in sign-off 6d6714c and 32 mV at commit 57eb457,
under the 50 mV at which training converges, so the three benches took that pair as the logic
left it. No row of the specification holds training with doubled loads, and the sign-off runs the
model bench at 1x only. ``signoff sim`` judges the training row at the point it is given, so the
model bench there (``signoff sim signoff/texra.toml model --corner ss_hot --at wire_scale=2`` at
commit e57aa45, before the leg and ``hr_mux`` changes, 445 CPU seconds) reports it missed. That
run gave these figures from the model, and it was not run again.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Model bench at ss_hot, ``wire_scale`` 2
     - Value
   * - Calibration and training converged
     - no (margin 32 mV at (0, 5))
   * - Time-out with 1200 ohm and with 75 ohm
     - both reported
   * - PRBS31 errors at the trained codes, both aggressors switching
     - 0 of 100,000
   * - Model eye height over that PRBS31 run
     - 56.50 mV
   * - Estimated log10 BER, 1.5 ps rms random jitter and 2 mV rms noise
     - -36.61

At commit 57eb457 the model eye on the lane's own bits was within 6.02% of the transistor eye,
and in sign-off 6d6714c 21.37% above it. The transistor eye leaves about 60 mV on either side of
the threshold in sign-off 6d6714c, while the training margin and the PRBS31 eye are taken over far
more bits with the aggressors at their worst launch. The two were not compared on the same bits.
No circuit was changed for this.

Running the study
-----------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make wire-sweep``
     - runs the lane at ss_hot at ``wire_scale`` 1, 1.5, 2 and 3 and with the driver and final mux
       loads doubled (two lanes at a time), then zout at ss_hot at the same four scales, and writes
       ``doc/wire_sweep.txt`` and ``doc/figures/wire_scan.png`` through ``benches/plot_wire.py``
   * - ``signoff sim signoff/texra.toml lane --corner ss_cold --at wire_scale=2``
     - one lane of the locked wire2x rows at one corner

The sweep keeps each run's log in ``build/signoff/wire-sweep``, and a point whose log is there is
not run again, so you must remove that folder after you change a circuit or a bench. The sweep is
not part of the sign-off. A lane takes about 20 CPU minutes and a zout run about 9.
