Design failures
===============

Each design failure met while building Texra is kept here with its cause and its fix, newest last.

Channel impedance too high at low frequency
-------------------------------------------
With 0.4 ohm/mm at DC, the odd-mode impedance was 78 ohm at 100 MHz and the delay 8 ps/mm. A skin
ladder that alone makes 6 dB at 8 GHz carries an internal reactance as large as its resistance, which
inflated the low-frequency inductance. The DC resistance was raised to 1 ohm/mm with the skin onset at
0.7 GHz, and the rest of the loss was given to the dielectric branches (loss tangent 0.069).

Channel ladder too coarse
-------------------------
Twenty sections gave a 4.5% pulse error against a fine ladder and a rising group delay above 16 GHz,
because each section was too long for 15 ps edges. The channel uses 30 sections (2.8%).

Leg trim sweep failed to converge
---------------------------------
The 64-code DC sweep took about 1300 iterations an operating point at typical, and every point failed at
ff_cold. Plain Newton stalls on stacked gates, and at -40 C the nodes between two off devices float. The
leg bench now steps the codes in one transient with PWL trims (200 ps a code), with ``noopiter`` and a
shunt of 1e10 ohm.

Settling check failed on ringing
--------------------------------
Sampled path currents were 0.1% off and failed the settling check, because the trapezoidal method rang.
The leg bench uses ``method=gear``.

Post tap late through the selection mux
---------------------------------------
With an AOI222 selection mux, the post tap arrived 6.7 ps behind main at ss_cold, because the three
inputs sat at different depths of the PMOS stack. The mux is now three equal tristate inverters.

Crowbar current in the leg
--------------------------
The pull-up turned on 8 ps before the pull-down turned off, which cost 0.41 fJ a bit in each leg. The
pre-drivers were symmetric and the down path was slow. Each pre-driver now turns its switch on through
a weaker side than it turns it off, which brought the loss to 0.19 fJ.

Leg delay moved with the preceding bits
---------------------------------------
At ss_hot the delay moved by 2 ps with the preceding bits and internal edges reached 38 ps, from a 3-fin
mux and pre-drivers at fan-out 17. A 4-fin mux and a fan-out near 11 bring it to 1.3 ps, with 11 ps
edges at the pad.

Slow tap buffer edges
---------------------
A 6/6-fin tap_buf gave 50 ps edges, because 24 leg inputs and their wires make 12 to 14 fF. The output
stage is now 36/42 fins.

Operating point lost at ss_cold
-------------------------------
At ss_cold the hr_mux, and later the serializer deck, stopped with "Transient op failed". The middle
node of a clocked-inverter stack is cut off on both sides, and at -40 C its leakage is too small for the
operating-point solve, so gmin and source stepping both fail. The decks carry ``.options rshunt=1e9``
(1e10 served the hr_mux alone but not the serializer).

Slow hr_mux at ss_hot
---------------------
The hr_mux took 20.6 ps from clock to output at ss_hot, with 3.4 ps between q and qb, because its 4-fin
select stacks had a weak pull-up. The stacks and the pull-up were enlarged.

hr_mux delay followed the previous bit
--------------------------------------
The hr_mux delay moved 1.6 ps peak to peak with the previous bit. The clock devices next to the output
left the stack node holding the last bit, which shared charge at turn-on. The clock devices now sit at
the rails (12 and 9 fins), and the spread is 0.4 ps.

Clock energy read near zero
---------------------------
The serializer bench read almost no clock energy, because an ideal ramp source takes the pin charge back
on the falling edge. The bench now drives its clocks through two inverters on the block supply.

Setup margin lost to the real load
----------------------------------
The 8 GHz setup margin fell from 35% to 31% at ss_hot once the first even latch carried its real hr_mux
load. ck4 now rises 85 ps after ck8 instead of 90 ps.

Failed run printed zero errors
------------------------------
A serializer run whose operating point failed still printed ``bit_errors = 0``, because the check was
skipped with nothing flagged. The bit counts now start at the worst value, and a run that does not
finish prints FAIL with every bit counted as an error.

Transistor lane far over its CPU budget
---------------------------------------
The plan allows about 3 CPU seconds a bit for the transistor lane. With the real driver the lane took
2751 CPU seconds for 190 bits at typical (14.5 s a bit), before the clock receiver was swapped in. A
short run of the driver alone showed why: the load phase of the BSIM-CMG models takes about 9 us a
device and iteration, the driver holds 5256 FinFETs (109 a leg, most of them the gating of the seven
branches of each path), and the 1 ps step limit gives about 12,000 time points at three iterations
each. The lane runs as it is, with its corners in parallel in the sign-off, so CI stays within its
time. A leaner leg, with fewer devices in the branch gating, is the fix for later lanes.

Single-pair duty loop amplifier
-------------------------------
A duty loop with a single input pair cannot hold the ck8 duty cycle within 1%, because the pair's
21 mV offset faces a sensed signal of only 14 mV per 1% of duty, whatever the loop gain. The first
amplifier stage is now 64 unit pairs and the second 16, each unit a separate device, so the offsets
average.

Clock receiver at a third of the clock rate
-------------------------------------------
At ss_cold, ck8 ran with a 375 ps period while the duty loop read 50%. The slicer saw only 0.1 V of
swing and the loop rang. The CML stage now carries 120 uA into 3.75 kohm loads with 12 fF coupling,
the slicer bias rests on a replica of the slicer, and the bench checks every period.

Duty loop ringing at ss_cold
----------------------------
The loop gain is about five times higher at -40 C than at 125 C, and the slicer coupling added a pole.
The dominant pole is sized at ss_cold and the replica node has a low impedance.

Clock receiver silent at the start of the lane
----------------------------------------------
With the clock receiver in place, the lane's characterisation run saw the near end toggle once in
1.3 ns. The lane starts from zero (uic), and the receiver's input bias divider settles in about 9 ns,
so its CML pair stayed off. The lane now starts the divider node and both input gates at 0.65 VDD,
beside the duty loop's averages, which it already started at their resting points.

Lane silent at ss_cold
----------------------
At ss_cold, and at ss_hot with doubled wire loads, the near end toggled at most twice in the
characterisation run, so the lane gave no figures there. The clock receiver started from guessed
initial conditions and needed about a nanosecond to give regular edges. The lane now starts the
receiver from the settled state that a short search finds at the corner, and ss_cold carries data.

Lane supply node renamed by ngspice
-----------------------------------
The lane first failed with "singular matrix: check node {vdd}", and the IP supply drew no current.
ngspice replaces a node named like a ``.param`` with the parameter on an X line of more than 100
tokens, and the tx_lane instance has 127. The bench's supply node is named ``vddip``.

Lane operating point
--------------------
The operating point of the whole lane failed in gmin and source stepping and then in a ten-minute
pseudo-transient, because of the latches and the legs. The lane starts from zero with ``uic``, with its
slow clock-receiver nodes set by ``.ic``.

Comparator decisions remembered the last result
-----------------------------------------------
A NAND latch driven straight from the StrongARM outputs loaded them differently by its state, so
decisions on small inputs were erratic. Equal inverters now buffer both outputs into a NOR latch.

Comparator offset from kickback
-------------------------------
With inp fed from 150 ohm and inn from a 10 kohm divider, kickback left about 15 mV of offset. zcal
now passes inn through an always-on transmission gate of the same size as the select gates, and the
benches feed both inputs through 2 kohm.

Comparator trim gain and bow
----------------------------
The trim DAC and the reference gate had an RC filter that the main inputs lacked, which gave a trim
gain of 1.034 at ff_cold (a 2.04 mV step) and a 0.9 mV bow at the ends. The same RC on the main inputs
brought the gain to about 1.002 and the bow under 0.14 mV.

Comparator trim range short of 60 mV (open)
-------------------------------------------
The trim DAC is a fraction of the supply (VDD/373 a code), so its step follows the supply. A 2 mV step
at 0.735 V leaves 1.78 mV at 0.665 V, and 31.5 codes then span 55.7 mV, not 60 mV. The step row was
kept because it sets the calibration error. The range row stays open.

Comparator and replica operating points at the cold corners
-----------------------------------------------------------
The trim DAC's DC sweep failed at ff_cold because the comparator's tail node floats during reset, and
the replica sweep failed at -40 C with resistors in series with the trim pins. The DAC is stepped in a
transient with the clock held low, and the replica trims are driven straight from their sources with a
1 Gohm shunt.

Driver operating point at ff_cold
---------------------------------
Newton's method did not converge on the BSIM-CMG devices even for two inverters, so every operating
point fell back to gmin stepping (about 22 s a point on the full driver), and at ff_cold the search
failed for the pair (1, 0). The ffe bench reads its levels from settled windows of a transient from
zero instead, which agrees with the operating point within 1e-7 V. The model's PRBS run through the driver
runs on ngspice's default solver, because KLU reported a singular matrix on the switched-off trim inverters.

Reserved word on the byte port
------------------------------
``byte`` is a SystemVerilog keyword, so the byte output of tx_ctrl would not parse. The port is an
escaped identifier, ``\byte``, and appears as ``byte`` in a netlist.

Stray word after a mode change
------------------------------
On a change to a PRBS mode, one word of the old generator state left ahead of the seed word. The source
mux now follows the mode one cycle late.

Glitch on the comparator trim after calibration
-----------------------------------------------
cmp_trim fell back to the old register value for one pclk cycle before the register took the new
code. The output now holds the calibrated code while the load is asserted.

Bench never saw the sampler's answer
------------------------------------
In Verilator with ``--timing``, a task that polled the one-cycle margin_valid pulse never saw it. An
always block now latches the answer and the task waits on the latch.

Model slow on long runs
-----------------------
Verilator copies arrays passed by ``ref``, so the model took minutes for 100,000 bits. Fixed arrays
and step responses sampled once for each phase bring it to about 4.5 s.

Model comment lines left unread
-------------------------------
File reads placed inside assertions, and an unused ``$fgets`` result, left comment lines of the
parameter file unread. The reads now stand outside the assertions.

BER estimate stuck at 1e-300
----------------------------
The estimate underflowed, so every deep tail read the same. It is now computed in log10.

hr_mux too slow with junction capacitance
-----------------------------------------
With junction areas on every FinFET, the hr_mux took 28.1 ps from clock to output at ss_hot, because
the inverter after the select node added about 10 ps. The clocked stacks now drive q and qb directly,
which gives 17.5 ps.

Clock receiver stopped at ss_cold
---------------------------------
The slicer in regular-threshold devices missed whole periods of its 0.27 V swing at ss_cold, and the
duty loop rang in a 1.5 ns limit cycle. The slicer, the split stage, the first true stage, the pass
gate, the aligners and the trip replica are now low-threshold (slvt) devices.

Clock receiver slow to start
----------------------------
The common level of the two duty averages charged with a time constant near 100 ns, so the error
amplifier stayed off for over 100 ns after power-up. 175 fF now sits between the two averages, with
20 fF from each to ground, so the difference keeps its slow pole while the common level settles in
about 6 ns. The receiver starts in about 11 ns.

Settling runs without an operating point
----------------------------------------
The operating point of a short clock-receiver run failed in gmin and source stepping for some held
loop states, in opposite ways at ss_hot and ss_cold. Each run now tries the outputs free, then held at
half supply, and then a start from zero.

Setup margin at the 8 GHz boundary
----------------------------------
With the first clock offsets the 8 GHz setup margin was 11.7% at tt. ck4g and ck2g moved 36 ps
earlier in all, to 64 ps and 147 ps after the rising crossing of ckp - ckn.

Clock duty cycle over mismatch
------------------------------
Over eight mismatch seeds at tt the worst settled ck8 duty error was 1.72% and the worst skew
2.23 ps, against 1% and 1.5 ps, and four seeds did not settle in five search runs. The clock buffer
after the receiver added its own rise and fall imbalance and mismatch (-1.8% on one seed), which the
duty loop could not see because it sensed at the receiver's outputs. Resizing the buffer moved the
duty cycle in steps of more than 1% a fin. ckrx now drives the ffe_mux clock pins itself, so the loop
senses at the hr_mux load, and ckbuf serves only ck2g and ck4g.

Eye measured at the wrong latency
---------------------------------
Two latencies matched the sent bits equally, and the eye measurement took the first, whose centre
fell past the end of its phase range. tt read 59.75 mV instead of 278 mV. Ties now go to the latency
with the larger eye.

Far-end eye closed at ss_hot
----------------------------
With junction capacitance the grouped lane gave a far-end eye of 59.2 mV at ss_hot, against 254 mV
before, with 10 ps of data-dependent crossing spread at the near end. The spread starts at the leg's
mux output node and grows through the pull-down pre-driver, whose nodes no longer settle within a
bit at ss_hot. Stronger turn-on pre-drivers alone gave 3 ps faster edges and left the spread.

Leg switch share at a crossed corner
------------------------------------
At ss_hot with resistors and capacitors at 0.85 of nominal, a crossing outside the locked corners,
the leg's pull-up switches carried 24.3% of their branch against 20%. Switches 1.35 times wider gave
18.7%, but raised the pad-side capacitance from 4.39 to 5.29 fF a leg. The pull-up switches are now
pmos_slvt and the pull-down switches nmos_lvt with a 26-fin base, and every branch resistor is
reset so that resistor and switch keep the old total at tt. The share at that crossing is 19.09%,
and the pad-side capacitance fell at three of the four corners.

No operating point with slvt switches on both sides
---------------------------------------------------
With pmos_slvt and nmos_slvt switches together, gmin stepping, source stepping and the transient
start all failed at ff_cold, and the zout bench stopped there. Either flavour alone converged. The
pull-down switches are nmos_lvt instead, with the base widened from 23 to 26 fins to keep the share
under 20%.

Output impedance states not settled
-----------------------------------
The zout bench's 300 ps state windows were too short at ss_hot, where the driver needs about 250 ps
to settle within 50 uV. The windows are now 500 ps. The full driver's operating point also took 30 s
and raised singular-matrix warnings, so both steps of the measurement run as transients from zero.

Settling search short of the rest point
---------------------------------------
Three mismatch seeds needed 3.7 to 6.8 mV on the loop's sensed difference, but the search moved at
most 0.5 mV a run over five runs. The search now chains 3 ns runs of the loop itself, each restarted
from the node averages of the last, with an Aitken step on the sensed difference, at most eight runs.

Clock input bias kicked at the start of a run
---------------------------------------------
With ``uic`` the clock pins started at 0 V, and the coupling capacitors lifted the input bias by tens
of millivolts, further with each chained run. The ckrx, rank and lane decks now give ckp and ckn an
``.ic`` at their source's first value.

Duty loop blind to a shared shrink
----------------------------------
The loop compares the averages of ck and ckb, so it cannot see both clocks shrink together when the
falling edges lead. With 10/8-fin output drivers every duty reading sat low by 0.4 to 0.9 ps. The
drivers are now 12/9 fins, which centres the crossings at the load.

Setup margin at 8 GHz after the clock buffer left the ck8 path
--------------------------------------------------------------
Without the clock buffer ck8 arrived earlier, and the 8 GHz setup margin at tt fell to 19.3%. ck4g
and ck2g moved 15 ps earlier, to 49 ps and 132 ps after the rising crossing of ckp - ckn, the same
at every corner.

Comparator DAC sweep stopped on the clock node
----------------------------------------------
On one mismatch seed the DAC sweep aborted on its time step. The clock, held low through 100 ohm,
rested about 0.3 nV from ground, and numerical noise carried it across zero, where the gate current
changes sign. The sweep now drives the clock and trims straight from their sources, and a failed run
is retried once with a 5 ps step, which is logged.

Replica sweep warning in gmin stepping
--------------------------------------
On another seed the replica sweep's operating point raised a singular-matrix warning on a switch's
internal node during dynamic gmin stepping. The sweep now starts by source stepping, with a logged
gmin-stepping retry.

Comparator trim gain through the common mode
--------------------------------------------
To flatten the trim step over the corners, the trim pair was moved to a raised common mode (0.56 to
0.66 VDD) with a complementary DAC. Off VDD/2 the trip point no longer equals the DAC difference and
the device current is strongly convex, so at tt code 0 tripped at +60.6 mV and code 63 lay beyond
-163 mV. Not taken.

Return-loss operating point check
---------------------------------
The rl bench first required the pads to sit VDD/2 apart in a steady state, which failed at ss_hot
with post 4, where the borrowed legs pull the pads to 222 mV apart. The check now expects the
state's own swing, VDD/2 times (24 - 2(pre + post))/24, within 15%.

Pad node over its budget
------------------------
The die side adds 108 to 119 fF to each pad beyond the pad cell's 150 fF times cap_scale, against
the plan's 90 fF, and 144 to 160 fF with doubled wire loads. Return loss still meets both rows with at
least 1.5 dB to spare at 8 GHz, so the leg was not changed.

Model eye high at ss_hot
------------------------
The model's eye was 38% above the transistor eye at ss_hot (244 mV against 176 mV) and within 11% at
the other corners. Its pulse came from an ideal 15 ps ramp at the tap_buf inputs, while the real
hr_mux gives 19 ps edges (20 to 80%) at ss_hot and tap_buf adds about 7 ps between its rising and
falling edges, so the model's pulse was too sharp. The pulse is now fitted by least squares to a
PRBS7 run through the real ffe_mux, tap_buf and grouped legs, one fit for each sample of the UI.

Far end not linear in the bits at ss_hot
----------------------------------------
At ss_hot the best linear fit of the far end against the bits leaves 8.4 mV rms, against 1.8 mV or
less at the other corners. Isolated bits and long runs come out 9 to 13 mV smaller than a linear
model predicts, a compression at the driver that the model's superposition cannot hold. It costs
about 5 to 15% of the eye agreement at ss_hot, inside the row's 20%.

The model now fits a rising and a falling edge response, each placed at its own transition,
and the resized leg settles within a UI. In the sign-off of commit d89204f the fit leaves
0.94 mV rms at ss_hot (0.31 to 0.53 mV at the other corners), and the lane's model eye is 1.58%
from the transistor eye there.

Retiming latches half written with doubled wire loads
-----------------------------------------------------
With every wire load doubled at ss_hot, the near end did not toggle in the lane's phase run. ck8
started with 40% pulses and settled only after about 2 ns, and the ffe_mux latches e2 and o4 were
left half written when their windows closed, so the serializer bench at 2x had 14 errors on main and
35 on post in 64 bits. The hr_latch input stack went from 3 to 4 fins and its output from 4 to 5. A
4/6 sizing also passed at 2x, but it cost the clock receiver's settling search its operating point
at ss_hot, so it was not taken. The lane's phase run now reads the near end from 1.5 to 2.0 ns,
after the receiver has settled.

Model characterisation stops with doubled wire loads
----------------------------------------------------
At ss_hot with every wire load doubled, the near-end crossings of the model's PRBS7 run spread
21.4 ps from their mean phase, and the fit's quarter-UI check stopped the characterisation, so the
lane, zout and rl benches printed no figure there. Every one of the 159 near-end bits was right.
The crossing-spread bound and the mid-UI level bound only stood in for correct bits, so the fit now
compares the near-end bits with the sent PRBS7 bits at one latency and fails on any mismatch. At
wire_scale 1 the fitted pulses of the four corners are unchanged to the bit.

Training short of convergence with doubled wire loads
-----------------------------------------------------
At ss_hot with every wire load doubled, training on the model wins with a margin of 32 mV at pre 0,
post 5 (commit 57eb457), under the 50 mV that it needs to converge, while the transistor lane at
those codes gives 0 errors in 143 bits and a 104.1 mV eye. After the leg and hr_mux changes, in the
sign-off of commit 6d6714c, the margin is 48 mV at the same pair and the lane gives 0 errors and a
120.4 mV eye. No locked row holds training at doubled loads, and no circuit was resized for it.

After the leg was resized for doubled wire loads, training converges with them at every corner,
and a project row holds it. In the sign-off of commit d89204f the margins are 116, 94, 102 and
126 mV at tt, ss_hot, ss_cold and ff_cold, and the lane at ss_hot gives 0 errors in 143 bits
and a 203.94 mV eye at pre 0, post 4.

One-fin data switches slow the hr_mux
-------------------------------------
With every hr_mux device split into one-fin units for the mismatch run, the junction perimeter of
each unit on q took clock to q to 23.5 ps at ss_hot, against 20 ps. The nmos data switches stay
whole at 7 fins and the pmos data switches are two-fin units, and the clock rows grew to 16 pmos and
14 nmos units. Clock to q at ss_hot is now 19.64 ps.

q against qb unbalanced by the split
------------------------------------
After the split the nominal q to qb skew of the hr_mux rose from 0.50 to 0.89 ps at tt. The nmos
clock row went from 12 to 14 units, which brought it back to 0.54 ps.

Receiver skew passes into q to qb skew
--------------------------------------
The hr_mux pmos stacks switch on ckb and the nmos stacks on ck, so the receiver's ck to ckb skew
reaches the streams unchanged. On one seed, 0.81 ps at the clock pins gave 2.13 ps on the post
stream. Each of the receiver's four output drivers moved the crossing by about 0.23 ps per 15 mV.
The output drivers and the output latch are now one-fin units, which cut the worst pin skew over
the eight seeds from 0.81 to 0.50 ps.

Crosstalk ratio under its stretch goal at the new codes (open)
--------------------------------------------------------------
After the leg and hr_mux changes, training at tt picks pre 0, post 3 instead of pre 1, post 5. In the
sign-off of commit 6d6714c the switching eye at tt is 279.36 mV, against 250.75 mV at the old codes,
but the quiet eye grew more, to 342.14 mV, so the ratio fell from 0.898 to 0.816 against the stretch
goal of 0.85 and the penalty rose from 28.6 to 62.8 mV. Training maximises the margin with both
aggressors switching at the phase the model finds worst, which is the eye that the link sees, so the
codes were left as training finds them. No circuit was changed for the ratio. In the sign-off of
commit d89204f the ratio is 0.818 and the penalty 64.3 mV, at the same codes.

Receiver settling runs stopped short of rest
--------------------------------------------
The settling search restarted each run with ``uic`` from the last run's averages. ngspice does not
hold the model's internal nodes there, so the error amplifier's tail started at 0 V and kicked the
averages' common level by 15 to 30 mV in every run. Two runs kicked alike agreed within the search's
limit while the loop was still 0.1 to 0.3% of duty cycle from rest, so the mismatch figures of the
sign-off of commit 6d6714c came from seeds that had not settled. Each run now reads the duty change
still to come from the averaging network, a corner or a seed counts as settled only within 0.3% of
rest, and its figures are taken at rest. The mismatch row's worst duty error moved from 0.74% to
0.79% (``ckrx`` bench at tt, transistors), still under 1%.

Characterisation over its CPU line
-----------------------------------
Without a shared result each bench characterises its own corner, and at 6 to 10 CPU minutes a
corner the sign-off would have run near 28 characterisations in about 3 CPU hours. At ss_hot the
PRBS run took 195 CPU s, the comparator offsets 93 s and the receiver settling 43 s. The PRBS run
now starts from the settled receiver with ``uic``, fits from 0.5 ns on and takes steps of up to
3 ps with KLU, the comparator's trip search places fine time points only after each clock edge,
and the receiver settles in one or two runs. A characterisation now takes 133 to 199 CPU s.

Model eye far off at ss_hot with doubled wire loads
---------------------------------------------------
In the sign-off of commit e7795f6, with every wire load doubled at ss_hot, the lane carried its 143
bits without error with a 112.7 mV eye, but the model's eye on the same bits was 57.9% higher (at
nominal loads the error there is 19.9%, against the 20% row). The model takes one symmetric pulse
per leg from a least-squares fit, and at ss_hot the pull-up and pull-down differ, which the doubled
loads make worse. No row holds the model at doubled loads, so nothing fails, but training's margin
of 64 mV there is the model's own figure. The plan's rising and falling edge responses, judged by a
replay of the fit's own run, are the fix and are not built yet.

Both are now built, and project rows hold the model within 10% of the lane at every corner and
within 20% with doubled wire loads. In the sign-off of commit d89204f the model eye with doubled
loads is 220.68 mV against 203.94 mV on transistors at ss_hot (8.21%) and 246.46 mV against
242.86 mV at ss_cold (1.48%). At nominal loads the error is 1.58 to 2.48% over the corners.

Flow on one thread in the sign-off
----------------------------------
The flow script counted its cores with ``nproc``, which follows ``OMP_NUM_THREADS``. The sign-off
sets that to 1 for every bench, so in the sign-off of commit e7795f6 the flow and its fault ran
OpenROAD on one thread, and the flow took 23 minutes of wall time against about 12 on two
threads. The script now counts the cores with ``getconf _NPROCESSORS_ONLN``.

Stopped step that had already ended
-----------------------------------
In the sign-off of commit c65eaad the pull-up MSB resistor fault was not counted as caught. At
ss_hot training did not converge, as the fault intends, and the model bench printed
``converged = 0``, but on its way out it stopped the Verilator build that it no longer needed.
That build had already ended, ``Popen.terminate`` polled and reaped it, and the bench's own
``wait4`` then found no child and raised, so the bench exited 1 and the training row read no
value. A step is now reaped with ``wait4`` before it is signalled, and a test stops a step that
has ended and one already joined.

Driver stages unsettled with doubled wire loads
-----------------------------------------------
In the sign-off of commit 535138b, with every wire load doubled at ss_hot, the far-end eye fell
from 176.6 to 112.9 mV, and the characterisation's near end showed that the driver itself no longer
settled: with 24 legs on main its smallest mid-UI level fell from 251.1 to 137.7 mV. The leg's mux
node data_b rose in 33 ps (20 to 80%), and the pull-down was turned on through a gated nand, whose
nmos stack and the weak turn-on side of the base driver added two more slow edges, so a lone zero
left the pull-down gate at 0.4 to 0.6 V. Four arrangements were run at ss_hot in a design deck of
two tap buffers, 24 grouped legs a side, pads and the channel, with 165 bits of PRBS7, no FFE and
quiet aggressors (ngspice, 1 ps steps). The table gives the near end's smallest mid-UI level and the
far-end eye height with nominal and with doubled wire loads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Leg
     - Mid-UI level (mV)
     - Far-end eye (mV)
   * - As built, rvt stages and a gated nand on the pull-down path
     - 243.7 / 110.4
     - 191.6 / 70.0
   * - 1: both base drivers fed from data, the pull-down drivers powered from a rail that only an
       active leg turns on, rvt
     - 269.3 / 257.9
     - 240.9 / 198.3
   * - 2: stages as built, mux and restore stages lvt
     - 275.8 / 266.1
     - 251.3 / 219.4
   * - 3: attempts 1 and 2 together
     - 270.7 / 259.7
     - 272.3 / 247.4
   * - 4: attempt 3 with the base drivers' turn-off sides widened and turn-on sides narrowed
     - 272.4 / 261.9
     - 269.2 / 243.2

Attempt 3 turned the pull-down on 2.4 ps before the pull-up had turned off at tt, and the deck drew
11 fJ a bit more than the leg as built. Attempt 4 makes the pull-up and pull-down break before they
make again, by 2.1 and 1.2 ps at tt, for 8 fJ a bit more than the leg as built, and is the leg now.
In ``signoff sim`` of the lane at commit 4106759 the near end's smallest mid-UI level at ss_hot is
273.1 mV with nominal and 264.3 mV with doubled wire loads, the far-end eye 245.1 and 207.0 mV, and
with doubled wire loads at ss_cold the eye is 247.2 mV. The energy at tt is 0.3816 pJ/bit against
0.373 before, and the tap buffer's edge at the leg inputs at ss_hot is 19.15 ps against 18.24 ps,
because the lvt mux inputs load it more.

Model judged on other crosstalk than the lane's
-----------------------------------------------
With the double-edge model, ``signoff sim`` of the lane at ss_hot at commit 761a64e read a model eye
of 214.6 mV against 245.5 mV on transistors, 12.6% apart, at the trained pair (0, 5), while the fit's
replay of its own PRBS run agreed within 0.19%. A run of the same lane deck with the aggressors quiet
gave a far-end eye of 299.8 mV, and the model's victim alone, superposed in the lane's own time,
296.5 mV; the model's crosstalk waveform matched the difference of the two transistor runs with a
correlation of 1.000 and an amplitude ratio of 1.035. The fault was in the comparison. The lane's
aggressors start sending at the start of the run, and sent bit j reaches the pad about 15 UIs later,
but the model eye placed aggressor bit j beside victim bit j, so it was judged on another crosstalk
than the transistors saw. The lane now reads the pad latency from its own near end and gives the
model the aggressor bits that meet each victim bit, up to the last bit that it compares. On the same
run the model eye is 248.9 mV, 1.4% from the transistor eye, and with doubled wire loads 222.0 mV
against 206.9 mV, 7.3% apart, where it read 17.2%.

Idle leg with floating pull-down gates
--------------------------------------
The first leg with a gated rail for its pull-down drivers (commit 4106759) left the seven pull-down
gates of an idle leg floating: the rail is at vss there, but a pmos cannot pull a gate below its
threshold. In the sign-off of commit 5ed1b83 the return-loss deck of the pull-up resistor fault
found no operating point at ss_cold, and one seed of ``zout_mc`` stopped on a singular matrix at a
pull-down gate. Each pull-down gate now has a one-fin keeper to vss driven from the inverted active
signal, and the fault's deck converges. The same ``zout_mc`` seed still stopped on a time step too
small 11 ps after the main stream's edge in the 48-leg driver, with steps of up to 10 ps, and ran
clean at 5 ps. In the sign-off of commit 9882ca7 the same fault's deck then found no operating
point at ff_cold, while the deck without the keepers converged there. The inverter that makes the
keepers' and the rail's gate signal had one fin under 19 fins of gates. With two fins the static
point of each of the 52 return-loss decks of the sign-off of commit 9882ca7 converges, rows and
faults at every corner and state. The ``zout_mc`` seed still stops with steps of up to 10 ps
with that inverter. On that seed's held-pad deck, steps of up to 10 ps also failed with
trapezoidal integration, with gmin at 1e-11 and with the default sparse solver, while 8, 7 and 5 ps
ran clean with end currents within 1 nA of each other, the 8 ps run in 97 CPU s against 131 CPU s
at 5 ps. The output impedance runs take steps of up to 8 ps, and all eight seeds of ``zout_mc``
ran at 8 ps with the same worst value, 49.24 ohm, as at 5 ps. At ss_hot, the corner with the least
settling margin, the model bench's eight output impedance figures at the trained codes moved by at
most 0.001 ohm between 5 ps (sign-off of commit 9882ca7) and 8 ps (sign-off of commit d89204f).

Characterisation at 5 ps steps
------------------------------
To save CPU in each of the characterisations of a sign-off, the PRBS run was tried with steps of up
to 5 ps. ``make char-step`` at ss_hot, on commit 2a6e9d4 with that step, put the model eye 2.73%
from the one made with 1 ps steps (254.39 against 261.52 mV), against the 0.5% that the step may
cost, for a PRBS run of 74 CPU s. The run keeps its 3 ps steps.

Flow time at a lower placement density
--------------------------------------
The flow takes longer than the 6 minutes that the plan gives it, and most of that is the detailed
router's first two passes. With three flows of commit 2a6e9d4 side by side, a placement density of
0.30 in place of 0.45, and the same with a core utilisation of 20% in place of 30%, still left 460
and 476 violations after the first pass (489 as set), and the flows took 699 and 726 s against 710
s. The flow keeps its 30% and 0.45.
