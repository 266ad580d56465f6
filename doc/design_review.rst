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
     - ``leg`` bench (switch share); zout rows pending until the zout bench is built
   * - 3
     - Full trim steps, an inherited pull-down step and a 4 mV offset step add up to about 9.4% at
       ff_cold before mismatch.
     - medium
     - 1.5% trim step, a 2 mV offset-trim step, a comparator that resolves 0.5 mV, and zq and the
       internal node on one comparator input.
     - pending: ``zout``, ``zout_mismatch``, ``zcal_cmp``
   * - 4
     - The largest FFE pairs leave twelve main legs, so the steady level is zero and the joint
       de-emphasis divides by zero.
     - high
     - Pre 0 to 4 and post 0 to 7, so main keeps at least 13 legs.
     - the lane's code pick is bounded to that range; ffe rows pending until the ffe bench is built
   * - 5
     - Margin counts saturate, ties go to the smaller codes, and training keeps (0, 0).
     - medium
     - Each pair's margin is the largest sampler threshold at which every bit passes.
     - pending: ``training``, ``logic``
   * - 6
     - A current step into an unloaded pad measures nothing, and with the termination attached a perfect
       driver reads 37.5 ohm.
     - high
     - Solve the terminated point, hold the pad there, step it by 5 mV and divide by the change in
       current.
     - pending: ``bench-zout``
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
       bench (rows ``tap_buf_skew`` and ``tap_buf_edge``); the ckrx duty-cycle benches are pending
       (``ckrx-corners``)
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
     - not built yet: pending ``zcal`` and ``model``
   * - 2
     - With pull-up and pull-down legs mixed, the zout bench reads within 45 to 55 ohm while a bit
       between opposite neighbours, with all 24 legs pulling one way, is at 44 or 56 ohm.
     - high
     - zout and zout_mc also measure the states where pre and post oppose main.
     - not built yet: pending ``bench-zout``
   * - 3
     - If the model takes the margin codes while leg_map takes the registers, training converges on the
       model while the driver never sends the trial codes.
     - high
     - ffe_train drives leg_map with the trial pair before each request, and the model counts legs only
       from the select outputs.
     - not built yet: pending ``logic`` and ``model``
   * - 4
     - A 15 mV threshold sigma per device gives the ckrx input pair about 21 mV of offset, which moves
       the ck8 high time by 2.8 ps per sigma against a 1.25 ps budget.
     - high
     - ckrx carries duty-cycle correction, and the ck8 duty cycle is measured over fixed mismatch seeds.
     - fixed in the circuit: ckrx carries a duty loop whose error amplifier stages are arrays of
       unit pairs, so their offsets average. The bench over eight mismatch seeds is not yet a row:
       pending ``ckrx-corners``
   * - 5
     - One cmp_sel bit cannot name three comparator connections, so logic and circuit can disagree and
       the offset step runs to its end.
     - high
     - cmp_sel is two bits with listed codes for vref, zq and the internal node, and cmp_out is 1 when
       the selected node is above vref.
     - not built yet: pending ``logic`` and ``zcal_cmp``
