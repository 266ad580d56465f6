Design review
=============

The plan was broken by reviewers who had no part in it, working concrete cases by hand and in short
estimates. A second reading of the plan and the specification added five cases. Each finding is kept
here with its failing case, severity, fix, and the test or run that covers it. Where the part is not
built yet, the covering row stands in ``signoff/pending`` and this table names it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 5-bit switch trim spans too little to reach 1200 ohm at both ss_hot and ff_cold, so the search
       ends at code 31 and calibration times out at the slow corners.
     - high
     - Each path is a base branch and six binary-weighted resistor branches, each switch at most 20% of
       its branch, so the code mainly corrects the resistor spread. 6 bits, a step of at most 1.5%, and
       three spare codes at either end.
     - ``leg`` bench at the four corners (``make leg-corners``), rows ``leg_margin``, ``leg_step`` and
       ``leg_monotonic``
   * - 2
     - At trained codes the borrowed legs pull against main, so a switch at 40% of the path raises zout
       by 5 to 11%.
     - high
     - Switches at most 20% of their branch. Each replica leg sees VDD/4, as a main leg does.
     - ``leg`` bench (switch share), and the output impedance that the ``model`` bench measures at
       the trained codes at every corner
   * - 3
     - Full trim steps, an inherited pull-down step and a 4 mV offset step add up to about 9.4% at
       ff_cold before mismatch.
     - medium
     - 1.5% trim step, a 2 mV offset-trim step, a comparator that resolves 0.5 mV, and zq and the
       internal node on one comparator input.
     - ``zout`` row at every corner, ``zcal_cmp`` bench (rows ``cmp_trim_step`` and ``cmp_resolve``;
       ``cmp_trim_range`` pending), ``zout_mismatch``
   * - 4
     - The largest FFE pairs leave twelve main legs, so the steady level is zero and the joint
       de-emphasis divides by zero.
     - high
     - Pre 0 to 4 and post 0 to 7, so main keeps at least 13 legs.
     - ``model`` bench rows ``joint_post`` and ``joint_pre`` at (4, 7), and the logic bench's refused
       out-of-range codes
   * - 5
     - Margin counts saturate, ties go to the smaller codes, and training keeps (0, 0).
     - medium
     - Each pair's margin is the largest sampler threshold at which every bit passes.
     - ``model`` bench row ``training``, the logic bench's training and tie cases, and the training
       trace in ``doc/figures/training_tt.png``
   * - 6
     - A current step into an unloaded pad measures nothing, and with the termination attached a perfect
       driver reads 37.5 ohm.
     - high
     - Solve the terminated point, hold the pad there, step it by 5 mV and divide by the change in
       current.
     - ``model`` bench (output impedance), and ``tests/test_zout.py`` (a 50 ohm source reads 50 ohm)
   * - 7
     - The energy budget left out the current of borrowed legs and the pad charge.
     - medium
     - The driver is budgeted at the largest trained code plus the pad charge, 445 fJ in all.
     - the lane's ``energy_pj_per_bit`` at typical
   * - 8
     - Far-end crosstalk on 20 ps aggressor edges costs 11 to 14 ps of eye width, not 4 ps.
     - medium
     - Crosstalk budgeted at 14 ps, duty cycle at 1% and stream skew at 1.5 ps. The aggressors launch at
       the phase found worst for the victim.
     - the lane picks the worst aggressor phase from the channel's pulse responses; ``tap_buf``
       bench (rows ``tap_buf_skew`` and ``tap_buf_edge``); ``ckrx`` bench (rows ``ckrx_duty`` and
       ``ckrx_skew``)
   * - 9
     - The CPU budget counted half the transistor lanes.
     - medium
     - Two xtalk lanes run at once, zout_mc repeats only the replicas, and each bench has a CPU budget.
     - CI's duration; the lane prints ``cpu_s_per_bit``

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and coverage
   * - 1
     - A replica that stacks two legs in series starves the upper leg's gate drive at ss_hot, so the
       replica reads about 5.5% high and calibration leaves the driver about 5% low, beyond 10% in
       total.
     - high
     - Each replica's four legs run in parallel from the rail to the node, against a 300 ohm reference,
       and the model takes its calibration resistance from the simulated replicas.
     - ``circuits/zcal.sp`` with four parallel legs a replica, and the model's replica tables from
       ``benches/zcal.py`` at every corner
   * - 2
     - With pull-up and pull-down legs mixed, the zout measurement reads within 45 to 55 ohm while a bit
       between opposite neighbours, with all 24 legs pulling one way, is at 44 or 56 ohm.
     - high
     - zout and zout_mc also measure the states where pre and post oppose main.
     - ``model`` and ``zout_mc`` benches, four states each
   * - 3
     - If the model takes the margin codes while leg_map takes the registers, training converges on the
       model while the driver never sends the trial codes.
     - high
     - ffe_train drives leg_map with the trial pair before each request, and the model counts legs only
       from the select outputs.
     - ``rtl/ffe_train.sv`` drives ``leg_map`` with the trial pair, ``model/link_model.sv`` counts legs
       from the selects, and the logic bench's training cases
   * - 4
     - A 15 mV threshold sigma per device gives the ckrx input pair about 21 mV of offset, which moves
       the ck8 high time by 2.8 ps per sigma against a 1.25 ps budget.
     - high
     - ckrx carries duty-cycle correction, and the ck8 duty cycle is measured over fixed mismatch seeds.
     - fixed in the circuit: ckrx carries a duty loop whose error amplifier stages are arrays of
       unit pairs, so their offsets average. The ``ckrx`` bench over eight mismatch seeds holds it
       (rows ``ckrx_duty_mismatch`` and ``ckrx_skew_mismatch``, pending)
   * - 5
     - One cmp_sel bit cannot name three comparator connections, so logic and circuit can disagree and
       the offset step runs to its end.
     - high
     - cmp_sel is two bits with listed codes for vref, zq and the internal node, and cmp_out is 1 when
       the selected node is above vref.
     - ``rtl/zcal_fsm.sv``, ``circuits/zcal.sp`` and ``model/zcal_model.sv`` share the table, and the
       logic bench's calibration cases

Review of the first lane
------------------------

The first transistor lane was run whole on a clean clone, and its netlists, characterisation waveforms
and run logs were read. These faults were found in the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - From the lane's start state, ck8 at the ffe_mux had no regular edge before about 1.0 ns at
       ss_cold and none in 1.3 ns at ss_hot and ss_cold with doubled wire loads, so those corners gave
       no figures. The duty cycle in a 12 ns lane was set by guessed initial conditions, not by the
       duty loop, which settles over tens of nanoseconds.
     - high
     - The lane starts the clock receiver from its settled state at the corner, found by a short secant
       search on the loop's slow nodes, and measures the ck8 duty cycle over its compared bits.
     - ``ckrx`` bench at every corner (rows ``ckrx_duty`` and ``ckrx_skew``) and over eight seeds at
       tt (``ckrx_duty_mismatch`` and ``ckrx_skew_mismatch``, pending), the lane's ``ck8_duty_error_pct``,
       and ``prbs_errors`` at every corner
   * - 11
     - The lane measured each clock path's delay at the corner and moved its sources so that the block
       pins saw fixed phases. The ck8 path moved about 30 ps between ff_cold and ss_hot while the ck2
       and ck4 paths moved 6 ps, so the 4 GHz to 8 GHz boundary never saw that spread.
     - high
     - One phase relation at the IP's clock pins for every corner, with a tolerance of 10 ps either
       way. The rank-boundary benches run at both ends of the tolerance.
     - ``ser2`` bench, every rank boundary at both ends of the tolerance at every
       corner (rows ``ser2_setup_*`` and ``ser2_hold_*``), and the ``serializer`` bench from the host pins
   * - 12
     - 5,256 of the lane's 5,900 FinFETs were in the driver, so the lane cost 14 to 16 CPU seconds a
       bit and the sign-off about 66 minutes on 8 cores.
     - high
     - Legs with the same selects are simulated as one leg with the multiplier on every element line,
       which is exact without mismatch. The full 48-leg deck stays as a make target at typical.
     - the lane's ``cpu_s_per_bit`` (2.7 to 3.6 s), ``make lane-compare`` (grouped and full far-end eye
       within 0.3% at tt), and CI's duration
   * - 13
     - No FinFET carried junction areas, so every drain and source node missed its junction
       capacitance.
     - medium
     - Every FinFET carries estimated junction areas and perimeters from its fin count, by one rule
       in ``circuits/junction.inc``.
     - ``circuits/junction.inc`` and every block bench at the four corners
   * - 17
     - On a fresh clone, ``make test`` stopped with "No module named pytest" and ``make lane`` with
       "No module named 'skrf'", and ``make lane`` ran a second lane with doubled wire loads.
     - medium
     - Both targets set up the Python environment on first use, and ``make lane`` runs one lane.
     - ``make test`` and ``make lane-compare`` on a fresh clone, and ``.ci/run``, which calls
       ``make venv``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - With the replicas at 300 ohm, a 600 ohm reference needs each leg at half the target
       conductance, which a trim meeting every leg rule can reach at the slow corners near code 6.
       Calibration then succeeds with a 100 ohm driver and reports no time-out.
     - high
     - The out-of-range references are 1200 ohm and 75 ohm, four times and a quarter of the target.
     - ``model`` bench, ``zcal_timeout`` row (1200 ohm and 75 ohm both time out at every corner), and
       the logic bench's time-out cases
   * - 15
     - Integrating five time constants of the duty loop costs 1 to 14 CPU minutes for each
       characterisation, which would push CI past 40 minutes.
     - medium
     - A short search finds the settled state. It first took secant steps over at most five runs,
       and now chains 3 ns runs of the loop itself, each restarted from the node averages of the
       last, with an extrapolation of the sensed difference, at most eight runs.
     - ``ckrx.settle``, used by the ckrx bench, the model bench and the lane
   * - 16
     - zout_mc was budgeted at 5 CPU minutes, but each seed needs about 30 comparator decisions on
       three mismatched replicas and the four-state zout on the ungrouped 48-leg driver.
     - medium
     - Each seed's replica current against code comes from one transient that holds code 0, each
       single bit and six check codes, and adds the bits' currents for every other code after the
       check codes agree within 0.05%. The comparator offsets come from one paced search for each
       seed, and zout_mc is budgeted at 30 CPU minutes.
     - ``zout_mc`` bench, about 175 CPU s a seed at tt in ``signoff sim`` with two workers, the
       seeds calibrated beside the training (row ``zout_mismatch``)

Review of the clock receiver change
-----------------------------------

The mismatch run of the clock receiver showed that the clock buffer after it lay outside its duty
loop, so the wiring of ck8 changed. The change was then reviewed the same way, by a reviewer who had
no part in it and got the requirements, the plan and the change.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Over eight mismatch seeds at tt the ck8 duty error reached 1.72% and the skew 2.23 ps, because
       the clock buffer's imbalance and mismatch (-1.8% on one seed) came after the loop's sense point.
     - high
     - ckrx drives the ffe_mux clock pins itself, so the loop senses at the hr_mux load, and ckbuf
       serves only ck2g and ck4g. ck4g and ck2g moved 15 ps earlier, to 49 ps and 132 ps.
     - ``ckrx`` bench, rows ``ckrx_duty_mismatch`` and ``ckrx_skew_mismatch`` (0.604% and 0.692 ps
       over eight seeds), and ``ser2`` at every corner
   * - 19
     - The hr_mux clock devices lie after the new sense point and are not drawn in the mismatch run.
       Three hr_mux with their own 15 mV draws (eight draws, not the project's seeds), clocked with
       edges matched to ckrx's, gave up to 1.70% UI-width error and 2.54 ps q to qb skew at tt, and
       2.34% and 3.68 ps at ss_hot, which would take about 3.9 ps of the eye-width margin at ss_hot.
     - medium
     - The mismatch run now draws every hr_mux and hr_latch instance on its own, as well as ckrx,
       and reads the UI-width error and q to qb skew at the ffe_mux outputs. The hr_mux clock rows
       are 16 pmos and 14 nmos one-fin units and its pmos data switches two-fin units, and the
       receiver's output drivers and output latch are one-fin units, because their skew passes
       straight into q to qb skew. One-fin nmos data switches were not taken: their junctions took
       clock to q to 23.5 ps at ss_hot.
     - ``ckrx`` bench, rows ``ckrx_duty_mismatch`` and ``ckrx_skew_mismatch``, worst of the clock
       pins and the streams (0.743% and 1.388 ps over eight seeds at tt, in a ``signoff sim`` run
       of commit 07e8fe6), and ``hr_mux`` at every corner (19.64 ps clock to q at ss_hot)

Review of the released design and of the plan for release and modes
--------------------------------------------------------------------

The design as it stood after the flow and the datasheet was read by a reviewer who had no part in
it, with short runs in a scratch copy and the sign-off rerun on a clean clone. The plan that came
out of it, with a section on modes, was read again the same way. Where the part that a finding asks
for is not built yet, the last column names the row or bench that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The hr_mux bench ramps its clocks in 9 ps at ss_hot, where ckrx with the whole ffe_mux as
       load gives 19 to 20 ps. With 32 ps source ramps clock to output is 22.06 ps against 20 ps.
     - medium
     - hr_mux is judged with ckrx's own edges and its real load, and resized until the row holds.
     - Not built yet. The ``hr_mux`` bench clocked by a settled ckrx with the whole ffe_mux as its
       load will hold row ``hr_mux_clk_q`` at every corner.
   * - 21
     - The mismatch run stops at the ffe_mux outputs. tap_buf is four single devices, and its
       main to mainb skew alone has 0.96 ps sigma at 15 mV a device.
     - medium
     - The mismatch run draws tap_buf and the legs' input stages and reads skew and UI-width error
       at the leg inputs, and tap_buf is built from units.
     - Not built yet. The ``ckrx`` bench's mismatch run at the leg inputs will hold rows
       ``ckrx_duty_mismatch`` and ``ckrx_skew_mismatch``.
   * - 22
     - The clock receiver's mismatch run chained up to eight 3 ns settling runs a seed, 26 to 102
       CPU minutes over eight seeds against 25 for the whole bench.
     - medium
     - The error amplifier's unit pairs are written as rows with m, and each seed runs one settling
       run from the nominal settled state.
     - The ``ckrx`` bench at tt, which prints the mismatch run's CPU time (README, CPU table)
   * - 23
     - The logic bench read model parameter files written before the leg and hr_mux changes, and
       nothing detected it.
     - low
     - Each corner's parameter file carries the digest of the ``circuits/`` files it came from, and
       the logic bench fails when the digest differs from the tree's.
     - ``logic`` bench, ``tests/test_provenance.py`` and ``tests/test_logic.py``
   * - 24
     - The model's fit had no quality check. Its residual was 9.23 mV rms at ss_hot, where the eye
       error was 18.5% against 20%.
     - medium
     - Rising and falling edge responses, and a fit judged by the eye it predicts on its own run.
     - The characterisation's replay of its own PRBS run in the ``lane`` and ``model`` benches
       (``fit_eye_error_pct``, within 5% or the bench fails), and project row
       ``model_agreement_tight`` (10% at every corner) on the ``lane`` bench
   * - 25
     - Folding the zout, rl, ffe and xtalk benches into the model and lane benches would leave ten
       binding rows and four stretch rows with no bench.
     - high
     - The locked rows name their figures under ``model.`` and ``lane.``, with every limit
       unchanged.
     - The sign-off, which fails a row whose figure no bench prints
   * - 26
     - With ck held low in power-down, the duty averages run to the rails and wake-up takes 69 to
       92 ns. zcal's dividers draw 52 uA at tt outside the bench that judges the current.
     - high
     - ckrx holds its loop state in power-down, wake-up is measured after 1 us and held to 50 ns,
       and the current is judged on a bench of the whole IP.
     - Not built yet. A wake-up row of the ``ckrx`` bench and a power-down bench of tx_lane and
       zcal together.
   * - 27
     - The CPU table was 100 to 230 CPU minutes short, with 22 characterisations at 6 to 10 CPU
       minutes each.
     - high
     - Benches share no results, the characterisation takes at most 3 CPU minutes a corner, the
       lane at most 3 CPU seconds a bit, and the CPU table comes from measured figures.
     - The CPU figures that every bench prints, and the README's CPU table and CI duration
   * - 28
     - A residual bound of 3% of the main cursor passes the 9.2 mV fit that gave an 18.5% eye
       error at ss_hot.
     - medium
     - The characterisation replays its own run's bits through the fitted model and fails when the
       eye height differs from the transistor eye by more than 5%.
     - The replay check of the characterisation in the ``lane`` and ``model`` benches, with its
       tests in ``tests/test_model.py``
   * - 29
     - Two 16 Gb/s bits back to back make a fall and a rise at mid-bit that the driver never makes,
       which cancels only for a symmetric driver.
     - medium
     - A lower rate places the rising response at each rising transition and the falling response
       at each falling one.
     - The model places each response at its own transition (``tests/test_model.py``, unequal
       edges each at their own transition). Not built yet: the ``model`` bench's convergence rows
       at 8 and 4 Gb/s, and the 8 Gb/s lane make target with its model eye error.
   * - 30
     - The characterisation's PRBS run took 3 ps steps and fitted from 0.5 ns, each checked at tt
       only. At ss_hot the step alone moved the model eye by about 1%, while the agreement row had
       0.2% of headroom there.
     - high
     - The step and fit start are chosen by a recorded run at ss_hot against 1 ps steps and a fit
       from 1.2 ns, and may move the model eye by at most 0.5%. The double-edge model and the 10%
       project row give the agreement real headroom.
     - ``make char-step`` (README, Characterisation step and fit start), and rows ``model_agreement`` and
       ``model_agreement_tight`` on the ``lane`` bench
   * - 32
     - The model files' digest covered ``circuits/`` only, so a change to the channel or to the
       characterisation left the logic bench on old responses with no warning.
     - low
     - The digest covers ``circuits/``, ``channel/`` and the characterising modules in
       ``benches/``, and the logic bench fails on any difference.
     - ``logic`` bench, ``tests/test_provenance.py`` and ``tests/test_logic.py``
   * - 33
     - With every wire load doubled at ss_hot the far-end eye fell from 176.6 to 112.9 mV and the
       near end's smallest mid-UI level from 251.1 to 137.7 mV, because the leg's stages no longer
       settled in a UI. The model eye there was 57.7% off and training's 64 mV margin was the
       model's own figure.
     - high
     - The leg's data node drives both switch drivers, the pull-down drivers are gated by a rail
       that only an active leg powers, and the select mux and restore stages are lvt
       (``doc/failures.rst``). The model's agreement is held with doubled wire loads as well.
     - Project rows ``wire2x_eye_height_ss_hot`` (140 mV), ``wire2x_eye_height_ss_cold``
       (190 mV), ``wire2x_model_agreement`` (20%) and ``wire2x_training`` on the ``lane`` and
       ``model`` benches; the near end's mid-UI level is printed by both benches as
       ``near_mid_ui_min_mv``

The same review found two faults of process in the sign-off. Benches shared their corner
characterisation, receiver settling and Verilator builds through a result cache, and a reused
result was charged no CPU. Several benches fell back to stand-in codes or start guesses where a
module was missing, and the lane, zout and rl benches measured on the codes of a training that had
not converged. The cache and every stand-in are gone. Each bench simulates what it reads in its own
run folder, and a receiver that does not settle or a calibration or training that does not converge
fails every bench that needs its state or codes, printing the figure it reached.

Review of the documents for integrators
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The documents omitted ngspice 45's parameter substitution on tx_lane's 101 ports, the
       running host clock and Icarus's idle selects, and called the peak over the after-transition
       level the joint preshoot.
     - low
     - Each stated where integrators look.
     - README, Use; datasheet
