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

Lane silent at ss_cold (open)
-----------------------------
At ss_cold, and at ss_hot with doubled wire loads, the near end still toggles at most twice in the
characterisation run, so the lane gives no figures there. The cause is not found yet. The rows of
those corners stay in the pending list.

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
