Texra datasheet
===============

Texra is a 16 Gb/s NRZ serial transmitter slice for links between chiplets on an organic
package. It takes a 32-bit word at 500 MHz and drives a differential pair of pads through a
source-series-terminated (SST) driver with a three-tap feed-forward equalizer (FFE). It is
designed on the ASAP7 predictive FinFET kit at 0.7 V (5% either way) from -40 to 125 C.

You integrate three parts. The analog macro ``tx_lane`` holds the clock receiver, the clock
buffers, the serializer, the FFE muxes, the tap buffers, the driver and the pads. The analog
macro ``zcal`` holds the impedance calibration replicas and their comparator. The synthesizable
SystemVerilog block ``tx_ctrl`` holds the APB registers, the PRBS generator, the gearbox and the
calibration and training sequencers.

The driver is built from 24 unit legs per pad. Every leg picks the pre-cursor, main or
post-cursor stream through its own selection mux, so the FFE taps borrow main legs and no
separate tap driver exists. Each leg's pull-up and pull-down is a base resistor branch and six
binary-weighted branches, trimmed to 1200 ohm, so 24 legs give 50 ohm per pad. Every branch
has its own data switch. The pull-up switches are low-threshold PMOS (``pmos_slvt``) and the
pull-down switches are ``nmos_lvt`` with a 26-fin base switch, so that no switch carries more than
20% of its branch at ss_hot, even with resistors and capacitors at 0.85 of nominal there. Super-low
threshold devices on both sides left the driver without an operating point at ff_cold, which is why
the pull-down side is one flavour higher.

Every figure in this datasheet names its corner, its source and the run that made it. The
source is one of: transistors (ngspice on the schematics, with estimated junction areas and wire
loads and no layout extracted), the real-number model of the link in Verilator, or the RTL. No
analog block is drawn yet.

Block diagram
-------------

::

   word[31:0] +---------+ byte[7:0] +---------+ 4 x 4G +---------+ 2 x 8G +---------+ 6 x 16G +---------+   +-----------------+ txp,txn +--------+
   ---------> | gearbox | --------> | ser2 x4 | -----> | ser2 x2 | -----> | ffe_mux | ------> | tap_buf |-->| 24 + 24 sst_leg |-------->| pad x2 |--> channel
    500 MHz   |  (RTL)  |  2 GHz    +---------+        +---------+        | 3 hr_mux|  pre,   |  x6     |   | selection mux   |         | 150 fF |
              +---------+               ^ ck2g             ^ ck4g         +---------+  main,  +---------+   | in every leg    |         +--------+
                                        | ckbuf            | ckbuf            ^ ck8      post                 +-----------------+
   ckp, ckn (8 GHz) --> ckrx (duty loop sensing at the ffe_mux clock pins, iref) ---+                        ^ selects, trims (static)
                                                                                                            |
   tx_ctrl (RTL): APB registers, PRBS, zcal_fsm, ffe_train, leg_map ----------------------------------------+
   zq <-- zcal: 3 replicas of 4 sst_leg, vref divider, zcal_cmp (StrongARM, 6-bit offset trim) --> cmp_out --> tx_ctrl

Two ranks of CMOS 2:1 serializers (``ser2``), clocked at 2 GHz and 4 GHz, turn each byte into
two 8 Gb/s streams. The ``ffe_mux`` retimes them in a chain of latches (``hr_latch``) and three
half-rate muxes (``hr_mux``) clocked at 8 GHz make the pre-cursor, main and post-cursor streams
at 16 Gb/s, one UI apart. Six tap buffers (``tap_buf``) carry the three streams and their
complements to the legs. Bit 0 of each word, and of each byte, leaves the pad first.

The clock devices of each ``hr_mux`` are rows of one-fin units (16 PMOS and 14 NMOS) and its PMOS
data switches are five two-fin units, so that under mismatch every unit takes its own offset and the
offsets of a row average. The NMOS data switches stay whole at 7 fins, because one-fin units put
enough junction capacitance on q to push the clock to output delay past 20 ps at ss_hot. The output
drivers and the output latch of the clock receiver are one-fin units for the same reason.

Pins
----

The analog macros run from one supply. The selects and trims reach the legs as static levels
from the registers of ``tx_ctrl``.

.. list-table:: ``tx_lane``
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``b0`` to ``b7``
     - in
     - Byte from ``tx_ctrl`` (``byte[7:0]``), CMOS. Bit 0 leaves first.
   * - ``ck2g``, ``ck4g``
     - in
     - 2 GHz and 4 GHz CMOS clocks, 100 ohm source, 15 ps edges
   * - ``ckp``, ``ckn``
     - in
     - 8 GHz differential clock, sine waves in antiphase, 0.45 V common mode, 0.15 V amplitude on
       each side, 50 ohm source per side
   * - ``iref``
     - in
     - Reference current of 20 uA into the pin, for the clock receiver
   * - ``sm0`` to ``sm23``, ``sa0`` to ``sa23``, ``sb0`` to ``sb23``
     - in
     - Leg selects for main, pre-cursor and post-cursor, from ``sel_main``, ``sel_pre`` and
       ``sel_post``
   * - ``tp0`` to ``tp5``, ``tn0`` to ``tn5``
     - in
     - Pull-up and pull-down trim codes of every leg, from ``trim_p`` and ``trim_n``
   * - ``txp``, ``txn``
     - out
     - Pads, 150 fF of pad and ESD capacitance each, 50 ohm each after calibration
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V, 5% either way

.. list-table:: ``zcal``
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``zq``
     - analog
     - Reference resistor of 300 ohm to ``vss``
   * - ``cmp_clk``, ``cmp_trim[5:0]``, ``cmp_sel[1:0]``
     - in
     - Comparator clock (250 MHz while calibration runs), offset trim and input select from
       ``tx_ctrl``
   * - ``rep_on[2:0]``, ``rep_trim_p[5:0]``, ``rep_trim_n[5:0]``
     - in
     - Replica enables and replica trims from ``tx_ctrl``
   * - ``cmp_out``
     - out
     - Comparator decision, 1 when the selected node is above vref (VDD/2)
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V, the same supply as ``tx_lane``

.. list-table:: ``tx_ctrl``
   :header-rows: 1
   :widths: 30 10 60

   * - Pin
     - Direction
     - Function
   * - ``pclk``, ``presetn``
     - in
     - APB clock at 500 MHz and its active-low reset, which also resets the word and byte domains
       through their own synchronizers
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - APB requests
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB responses. ``pready`` is always high, so no access waits.
   * - ``word_clk``, ``word[31:0]``
     - in
     - 500 MHz word clock and the data word, bit 0 first
   * - ``byte_clk``
     - in
     - 2 GHz byte clock, from the same source as ``word_clk`` and ``ck2g``
   * - ``byte[7:0]``
     - out
     - Byte to ``tx_lane``
   * - ``sel_main[23:0]``, ``sel_pre[23:0]``, ``sel_post[23:0]``, ``trim_p[5:0]``, ``trim_n[5:0]``
     - out
     - Static leg selects and trims to ``tx_lane``
   * - ``cmp_clk``, ``cmp_trim[5:0]``, ``cmp_sel[1:0]``, ``rep_on[2:0]``, ``rep_trim_p[5:0]``,
       ``rep_trim_n[5:0]``
     - out
     - Calibration controls to ``zcal``
   * - ``cmp_out``
     - in
     - Comparator decision from ``zcal``
   * - ``margin_req``, ``margin_threshold[6:0]``
     - out
     - Margin request, a one-cycle pulse with the threshold (2 mV a code) in the same cycle
   * - ``margin_count[15:0]``, ``margin_valid``
     - in
     - Count of the 1016 bits on the right side of the threshold, valid in the cycle of the
       one-cycle ``margin_valid`` pulse

Clock interface
---------------

Deliver ``ckp``, ``ckn``, ``ck4g``, ``ck2g`` and the byte from one divider. Every time below is
taken from a rising crossing of ``ckp - ckn`` and holds at every corner. The delays of the clock
receiver (``ckrx``), the clock buffers (``ckbuf``) and their wires are absorbed inside the IP,
so you must keep the same relation at every corner. ``ckrx`` drives the ``ffe_mux`` clock pins
itself, and ``ckbuf`` buffers only ``ck2g`` and ``ck4g``.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Pin
     - Nominal offset
     - Tolerance
   * - ``ck4g`` rising
     - 49 ps
     - plus or minus 10 ps, with ``ck2g`` and the byte moving together
   * - ``ck2g`` rising
     - 132 ps
     - as above
   * - ``b0`` to ``b7`` change
     - 265 ps after each rising ``ck2g``
     - as above

The rank-boundary bench drives these pins at both ends of the tolerance at every corner. The host
pins move only the 8 GHz boundary, so both runs hold the 2 and 4 GHz boundaries at their nominal
phase, and the 8 GHz nominal lies between the two ends. Its setup and hold margins are in the results table below.

The clock receiver holds the 8 GHz duty cycle with a loop that senses at the ``ffe_mux`` clock
pins. It took 11.26 ns at ss_hot and 11.00 ns at ss_cold from power-up to a clock within 1% duty
cycle (transistors, ``ckrx`` bench in the sign-off of commit d89204f). Allow the loop this time
before you send data. This time holds from power-up only. Keep ``ckp`` and ``ckn`` running while
the supply is on, because after a stop the loop's averages run to the rails and the loop takes far
longer to settle.

Operating modes
---------------

Write the mode to the ``CTRL`` register. The mode reaches the word domain through a handshake,
and every change of mode restarts the PRBS generator from its all-ones seed, so the first word
after a change to a PRBS mode is the seed word.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Code
     - Mode
     - Behaviour
   * - 0
     - Data
     - ``word[31:0]`` passes to the pads.
   * - 1
     - PRBS7
     - The generator sends x^7 + x^6 + 1.
   * - 2
     - PRBS15
     - The generator sends x^15 + x^14 + 1.
   * - 3
     - PRBS31
     - The generator sends x^31 + x^28 + 1.
   * - 4
     - Electrical idle (reset value)
     - Every leg select is cleared, so no leg pulls either pad up or down, and the word is zero.
   * - 5
     - Calibration
     - The generator sends PRBS7, and the calibration or training sequencer may be started.

Register map
------------

The registers sit on the APB bus in the ``pclk`` domain and reach the driver as static levels.
A read of an address not listed returns zero with ``pslverr``. A write is refused with
``pslverr``, and changes nothing, when it goes to a read-only register, when it breaks a rule
in the table, or while either sequencer runs.

.. list-table::
   :header-rows: 1
   :widths: 8 11 30 15 9 27

   * - Address
     - Name
     - Fields
     - Reset
     - Access
     - Rules
   * - 0x00
     - ``CTRL``
     - ``mode`` [2:0], ``zcal_start`` [8], ``train_start`` [9]
     - 0x00000004 (electrical idle)
     - RW, starts write-only
     - ``mode`` at most 5. A start needs ``mode`` 5 in the same write, and only one start a
       write. A start bit reads back as 0.
   * - 0x04
     - ``STATUS``
     - ``zcal_busy`` [0], ``zcal_done`` [1], ``zcal_timeout`` [2], ``train_busy`` [3],
       ``train_done`` [4], ``train_timeout`` [5], ``train_converged`` [6]
     - 0x00000000
     - RO
     - The done and flag bits hold until the next start of that sequencer.
   * - 0x08
     - ``TRIM``
     - ``trim_p`` [5:0], ``trim_n`` [13:8], ``cmp_trim`` [21:16]
     - 0x00202020 (code 32 each)
     - RW
     - A calibration that ends without a time-out loads all three codes.
   * - 0x0C
     - ``FFE``
     - ``pre`` [3:0] on write and [2:0] on read, ``post`` [11:8] on write and [10:8] on read
     - 0x00000000
     - RW
     - ``pre`` at most 4 and ``post`` at most 7. Training loads the winning pair when it ends,
       and (0, 0) when it times out.
   * - 0x10
     - ``MARGIN``
     - ``margin`` [6:0], the winning margin of the last training, 2 mV a code
     - 0x00000000
     - RO
     -
   * - 0x14
     - ``DECISION``
     - ``decisions`` [15:0], comparator decisions of the last calibration
     - 0x00000000
     - RO
     -
   * - 0x18
     - ``REQUESTS``
     - ``requests`` [15:0], margin requests of the last training
     - 0x00000000
     - RO
     -

Legs 0 to ``pre`` - 1 take the pre-cursor, the next ``post`` legs take the post-cursor and the
rest take main, so the main tap keeps at least 13 legs at every legal pair. The P side takes
main against the inverted pre-cursor and post-cursor, and the N side the complements, so a
borrowed leg pulls against the main tap.

Calibration and training
------------------------

Calibrate the driver impedance first and train the FFE codes after it, both in mode 5. Use this
sequence after reset:

#. Connect a 300 ohm reference resistor from ``zq`` to ``vss``, and let the clock receiver
   settle.
#. Write 0x00000105 to ``CTRL`` (calibration mode and ``zcal_start``). Poll ``STATUS`` until
   ``zcal_done`` is set. If ``zcal_timeout`` is set, the trims keep their old values.
#. Write 0x00000205 to ``CTRL`` (calibration mode and ``train_start``). Poll ``STATUS`` until
   ``train_done`` is set, and check ``train_converged`` and ``train_timeout``.
#. Write the mode you want (0 to 3) to ``CTRL``.

Calibration runs three steps, as a DRAM ZQ calibration does. The comparator decides on each
rising edge of ``cmp_clk`` (250 MHz, made from ``pclk``), and the logic samples it 2 ns later.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 58

   * - Step
     - ``cmp_sel``
     - ``rep_on``
     - Search
   * - Offset
     - 00 (vref)
     - 000
     - ``cmp_trim`` until the comparator output toggles, with both inputs at vref
   * - Pull-up
     - 01 (``zq``)
     - 001
     - ``rep_trim_p`` of the replica on ``zq`` against the reference resistor
   * - Pull-down
     - 10 (internal node)
     - 110
     - ``rep_trim_n`` of replica 2 against replica 1 at the pull-up code

Each step starts at code 32 and tracks up and down, and it ends when the comparator output has
toggled twice. If the code reaches 0 or 63, or 64 decisions pass in one step, the sequencer
stops and sets ``zcal_timeout``. A calibration therefore takes at most 192 decisions, about
0.8 us. A reference of 1200 ohm or of 75 ohm, four times or a quarter of the target, is out of
range at every corner and must end in a time-out, which the ``model`` bench checks.

Training tries every pair, ``pre`` from 0 to 4 and ``post`` from 0 to 7. For each pair the
selects carry the trial pair for four ``pclk`` cycles, and then a binary search over
``margin_threshold`` finds, in seven requests, the largest threshold at which all 1016 bits of
PRBS7 land on the right side. That threshold is the pair's margin. The largest margin wins,
and a tie goes to the pair found first, the smaller ``pre`` and then the smaller ``post``.
Training has converged when the winning margin is at least 50 mV (code 25). A request that is
not answered within 4096 ``pclk`` cycles (8.2 us) ends training with ``train_timeout`` set and
the codes at (0, 0). The far end must therefore count margins for the 280 requests of a
training. In this release that count came from the far-end sampler of the real-number model.

These codes were found by calibration and training of the RTL on the model (model and RTL,
``model`` bench, sign-off of commit d89204f). The ``lane`` bench characterises, calibrates and
trains on its own at each corner, and it found the same codes and margins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 18 14 24

   * - Corner
     - ``cmp_trim``
     - ``trim_p``
     - ``trim_n``
     - ``pre``, ``post``
     - Winning margin
   * - tt
     - 32
     - 30
     - 31
     - 0, 3
     - 124 mV
   * - ss_hot
     - 32
     - 47
     - 47
     - 0, 4
     - 100 mV
   * - ss_cold
     - 32
     - 42
     - 42
     - 0, 4
     - 108 mV
   * - ff_cold
     - 32
     - 14
     - 15
     - 0, 3
     - 132 mV

Training picks no pre-cursor leg at any corner. With every wire load doubled it picks the same
pairs, with margins 6 to 8 mV smaller (see Wire-load sensitivity).

.. figure:: figures/training_tt.png

   Margin of every (pre, post) pair in training at tt, with the winner (0, 3) marked (model and
   RTL, ``model`` bench, sign-off of commit d89204f). The title names the equivalent ``signoff
   sim`` command.

Results at every corner
-----------------------

Every figure in this table comes from the sign-off of commit d89204f, the whole sign-off (``signoff
run signoff/texra.toml``) that ``.ci/run`` made on a clean clone of that commit. The corners are tt
(0.7 V, 25 C), ss_hot (0.665 V, 125 C), ss_cold (0.665 V, -40 C) and ff_cold (0.735 V, -40 C).
Resistors and capacitors are at 1.15 times nominal at the slow corners and 0.85 at ff_cold, and
every wire load is 0.15 fF times ``wire_scale`` (1 unless a row doubles it). The transistor lane
simulates 190 bits of PRBS7 through the pads and the channel with both aggressors switching, and
compares 143 of them. Such a short run shows that the lane carries data and proves no error rate.
The bit error rate is an estimate from the model's pulse and crosstalk responses with 1.5 ps rms
random jitter and 2 mV rms input noise. The output impedance, the tap weights and the return loss
are measured on transistors by the ``model`` bench, at the codes that its own calibration and
training found. Rows marked open are not met yet and are listed under Limitations.

That sign-off ended with SIGNOFF OPEN, so this release is not signed off. It passed 66 of its 67
rows, and the one open row is the comparator's trim range. All four planted faults were caught.
The pull-up MSB resistor of the leg at the value of bit 4 made calibration time out at ss_hot,
and the training row read 0 there against the 1 it needs.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source, bench
   * - PRBS7 bit errors, both aggressors switching
     - 0
     - 0 of 143
     - 0 of 143
     - 0 of 143
     - 0 of 143
     - transistors, ``lane``
   * - Far-end eye height, trained codes
     - at least 80 mV (slow corners)
     - 287.73 mV
     - 241.67 mV
     - 256.42 mV
     - 292.76 mV
     - transistors, ``lane``
   * - Far-end eye width
     - at least 0.50 UI (slow corners)
     - 0.940 UI
     - 0.935 UI
     - 0.935 UI
     - 0.947 UI
     - transistors, ``lane``
   * - Energy, byte pins to pad, clock buffers included
     - at most 0.6 pJ/bit at tt (stretch 0.45)
     - 0.3836 pJ/bit
     - 0.3488
     - 0.3271
     - 0.4261
     - transistors, ``lane``
   * - ck8 duty-cycle error over the compared bits
     - (design target: 1%)
     - 0.26%
     - 0.05%
     - 0.33%
     - 0.42%
     - transistors, ``lane``
   * - Model eye height against the transistor eye
     - at most 20%
     - 2.16%
     - 1.58%
     - 1.83%
     - 2.48%
     - model and transistors, ``lane``
   * - Model eye height against the transistor eye, rising and falling edge responses
     - at most 10%
     - 2.16%
     - 1.58%
     - 1.83%
     - 2.48%
     - model and transistors, ``lane``
   * - CPU time of the lane
     - (design target: 3 s a bit)
     - 2.395 s a bit
     - 2.325 s a bit
     - 2.324 s a bit
     - 2.489 s a bit
     - ``lane``
   * - Eye height with aggressors switching over quiet, and the penalty
     - stretch: at least 0.85
     - 0.8175 (missed), 64.25 mV (351.99 mV quiet)
     -
     -
     -
     - transistors, ``lane``
   * - Output impedance, four states, both pads
     - 45 to 55 ohm
     - 49.27 to 49.81
     - 49.88 to 50.57
     - 50.69 to 50.85
     - 49.51 to 49.91
     - transistors, ``model``
   * - Output impedance at the largest pair (4, 7)
     - (no limit)
     - 49.27 to 49.77
     - 49.88 to 50.56
     - 50.69 to 50.96
     - 49.51 to 49.90
     - transistors, ``model``
   * - Output impedance over eight mismatch seeds at tt
     - 45 to 55 ohm
     - 49.24 to 50.35
     -
     -
     -
     - transistors, ``zout_mc``
   * - Return loss, 0.1 to 4 GHz and 4 to 8 GHz
     - at least 10 dB and 8 dB (slow corners)
     - 16.142 / 10.699 dB
     - 15.635 / 10.211 dB
     - 15.352 / 10.033 dB
     - 16.485 / 11.006 dB
     - transistors, ``model``
   * - Pad node, pad cell and die side
     - (design target: 150 fF times cap_scale plus 90 fF)
     - 257.7 fF
     - 274.8 fF
     - 285.4 fF
     - 246.1 fF
     - transistors, ``model``
   * - Post-cursor de-emphasis at post 7
     - at least 6 dB
     - 7.60 dB
     - 7.59 dB
     - 7.59 dB
     - 7.60 dB
     - transistors, ``model``
   * - Pre-cursor preshoot at pre 4
     - at least 3 dB
     - 3.52 dB
     - 3.51 dB
     - 3.52 dB
     - 3.52 dB
     - transistors, ``model``
   * - Joint de-emphasis, and peak over the level after a transition, at (4, 7)
     - at least 6 dB and 3 dB
     - 18.06 / 3.52 dB
     - 18.05 / 3.51 dB
     - 18.06 / 3.52 dB
     - 18.06 / 3.52 dB
     - transistors, ``model``
   * - Taps at code 0, both taps monotonic
     - at most 0.1 dB, monotonic
     - 0.00 dB, yes
     - 0.00 dB, yes
     - 0.00 dB, yes
     - 0.00 dB, yes
     - transistors, ``model``
   * - Calibration and training converge
     - converged
     - yes
     - yes
     - yes
     - yes
     - model and RTL, ``model``
   * - Time-out with 1200 ohm and with 75 ohm
     - both reported
     - yes
     - yes
     - yes
     - yes
     - model and RTL, ``model``
   * - Estimated log10 BER at the trained codes
     - at most -12
     - -84.67
     - -80.96
     - -82.16
     - -85.55
     - model, ``model`` (estimate)
   * - PRBS31 errors at the trained codes
     - 0 of at least 100,000
     - 0 of 100,000
     - 0 of 100,000
     - 0 of 100,000
     - 0 of 100,000
     - model, ``model``
   * - Logic bench failures and cases
     - 0 failures, at least 6 cases
     - 0 of 31
     -
     -
     -
     - RTL on the model, ``logic``
   * - Outputs unknown after reset, bits checked
     - 0, at least 100
     - 0 of 158
     -
     -
     -
     - RTL in Icarus, ``reset``
   * - Channel loss at 8 GHz, pads excluded
     - 5.75 to 6.25 dB
     - 6.00 dB
     -
     -
     -
     - channel model, ``channel``
   * - Channel far-end crosstalk at 8 GHz, each aggressor
     - -27 to -25 dB
     - -26.0 dB
     -
     -
     -
     - channel model, ``channel``
   * - Leg trim code for 1200 ohm, pull-up / pull-down
     - 3 to 60
     - 29 / 30
     - 48 / 48
     - 43 / 43
     - 14 / 14
     - transistors, ``leg``
   * - Largest trim step, switch share of a branch
     - at most 1.5%, at most 20%
     - 1.053%, 12.38%
     - 0.904%, 14.78%
     - 0.924%, 12.05%
     - 1.292%, 11.15%
     - transistors, ``leg``
   * - Leg pad-side capacitance
     - (design target: 90 fF for 24 legs)
     - 4.291 fF
     - 4.267 fF
     - 4.117 fF
     - 4.808 fF
     - transistors, ``leg``
   * - Rank-boundary setup / hold margin, worst of both ends of the pins' tolerance, 2 GHz
     - at least 15%
     - 42.97 / 42.97%
     - 42.97 / 39.06%
     - 42.97 / 35.16%
     - 42.97 / 42.97%
     - transistors, ``ser2``
   * - Rank-boundary setup / hold margin, 4 GHz
     - at least 15%
     - 42.97 / 46.88%
     - 31.25 / 54.69%
     - 35.16 / 50.78%
     - 46.88 / 42.97%
     - transistors, ``ser2``
   * - Rank-boundary setup / hold margin, 8 GHz
     - at least 15%
     - 38.88 / 31.06%
     - 31.06 / 27.16%
     - 31.06 / 38.88%
     - 42.78 / 31.06%
     - transistors, ``ser2``
   * - Byte to tap streams from the host pins, bit errors
     - 0
     - 0 of 65
     - 0 of 65
     - 0 of 65
     - 0 of 65
     - transistors, ``serializer``
   * - hr_mux clock to output, and q to qb skew
     - at most 20 ps (clock to output)
     - 14.95 ps, 0.405 ps
     - 19.64 ps, 0.483 ps
     - 17.83 ps, 0.661 ps
     - 11.60 ps, 0.462 ps
     - transistors, ``hr_mux``
   * - Tap stream skew and edge at the legs
     - at most 1.5 ps, at most 20 ps
     - 0.51, 13.1 ps
     - 0.96, 19.2 ps
     - 0.43, 14.2 ps
     - 0.28, 9.7 ps
     - transistors, ``tap_buf``
   * - ckrx duty-cycle error and ck to ckb skew at the clock pins
     - at most 1%, at most 1.5 ps
     - 0.26%, 0.38 ps
     - 0.02%, 0.25 ps
     - 0.34%, 0.50 ps
     - 0.45%, 0.62 ps
     - transistors, ``ckrx``
   * - UI-width error and q to qb skew of the ffe_mux streams
     - (no limit)
     - 0.05%, 0.53 ps
     - 0.13%, 0.60 ps
     - 0.02%, 0.55 ps
     - 0.03%, 0.56 ps
     - transistors, ``ckrx``
   * - Mismatch over eight seeds at tt, worst at the streams (at the clock pins)
     - at most 1%, at most 1.5 ps
     - 0.79%, 1.39 ps (0.68%, 0.50 ps), every seed settled
     -
     -
     -
     - transistors, ``ckrx``
   * - Comparator trim range, largest step
     - at least 60 mV, at most 2 mV
     - 59.4 mV (open), 1.90 mV
     - 56.3 mV (open), 1.80 mV
     - 56.4 mV (open), 1.80 mV
     - 62.4 mV, 1.99 mV
     - transistors, ``zcal_cmp``
   * - Wire loads doubled: eye height and width
     - stretch: 80 mV, 0.50 UI
     -
     - 203.94 mV, 0.933 UI
     - 242.86 mV, 0.923 UI
     -
     - transistors, ``lane``
   * - Wire loads doubled: eye height
     - at least 140 mV at ss_hot, 190 mV at ss_cold
     -
     - 203.94 mV
     - 242.86 mV
     -
     - transistors, ``lane``
   * - Wire loads doubled: model eye height against the transistor eye
     - at most 20%
     -
     - 8.21%
     - 1.48%
     -
     - model and transistors, ``lane``
   * - Wire loads doubled: calibration and training converge
     - converged
     - yes
     - yes
     - yes
     - yes
     - model and RTL, ``model``
   * - Wire loads doubled: output impedance
     - stretch: 45 to 55 ohm
     - 49.25 to 49.78
     - 49.86 to 50.55
     - 50.65 to 50.81
     - 49.50 to 49.89
     - transistors, ``model``
   * - Wire loads doubled: return loss 4 to 8 GHz
     - stretch: at least 8 dB (slow corners)
     - 10.082 dB
     - 9.670 dB
     - 9.497 dB
     - 10.229 dB
     - transistors, ``model``

Three figures sit close to their limits. At ss_hot the ``hr_mux`` clock to output is 19.64 ps and
the tap streams' edge at the legs 19.15 ps, both against 20 ps. Over the eight mismatch seeds the
worst q to qb skew of a stream is 1.39 ps, against 1.5 ps. The crosstalk ratio misses its stretch
goal (see Crosstalk penalty), and the comparator's trim range is open (see Limitations). The lane
took 2.324 to 2.489 CPU seconds a bit, under the 3 s a bit that the design aims at.

Eyes and taps
-------------

The eyes below are the far-end differential voltage of the transistor lane, folded over its 143
compared bits at the trained codes with both aggressors switching. They were drawn by ``make
corner-figures`` from the lane folders of the sign-off of commit d89204f, so their heights and
widths match the results table. Each title names the equivalent ``signoff sim`` command.

.. figure:: figures/eye_tt.png

   Far-end eye at tt, FFE (0, 3), 287.73 mV and 0.940 UI (transistors, ``lane`` bench, sign-off
   of commit d89204f).

.. figure:: figures/eye_ss_hot.png

   Far-end eye at ss_hot, FFE (0, 4), 241.67 mV and 0.935 UI (transistors, ``lane`` bench,
   sign-off of commit d89204f).

.. figure:: figures/eye_ss_cold.png

   Far-end eye at ss_cold, FFE (0, 4), 256.42 mV and 0.935 UI (transistors, ``lane`` bench,
   sign-off of commit d89204f).

.. figure:: figures/eye_ff_cold.png

   Far-end eye at ff_cold, FFE (0, 3), 292.76 mV and 0.947 UI (transistors, ``lane`` bench,
   sign-off of commit d89204f).

.. figure:: figures/taps_tt.png

   DC tap weights at the pads into 100 ohm against the pre-cursor code (post at 0) and the
   post-cursor code (pre at 0) at tt (transistors, ``model`` bench, sign-off of commit d89204f,
   which the title names).

Each borrowed leg moves about 14.6 mV of weight from main to its tap at tt, out of 351.9 mV with
every leg on main. Post-cursor
de-emphasis is 20 log10((w_main + w_post) / (w_main - w_post)) with pre at 0, and pre-cursor
preshoot is 20 log10((w_main + w_pre) / (w_main - w_pre)) with post at 0. With both taps on, the
pad has four levels: the steady level w_main - w_pre - w_post, the level before a transition
w_main + w_pre - w_post, the level after a transition w_main + w_post - w_pre and the peak
w_main + w_pre + w_post. The joint de-emphasis is the level after a transition over the steady
level, and the joint preshoot is the level before a transition over the steady level. The joint
row of the results table at (4, 7) gives the de-emphasis (18.06 dB at tt) and the peak over the
level after a transition (3.52 dB at tt), which is not the preshoot. The bench drives the steady,
after-transition and peak states only. Taking the taps as adding linearly, as the tap weights do,
its levels give a joint preshoot of about 14 dB at (4, 7) at every corner (worked out from the two
joint figures of the same run, transistors, ``model`` bench, sign-off of commit d89204f).

.. figure:: figures/bathtub_tt.png

   Estimated bit error rate against the sampling phase at the trained codes (0, 3) at tt, with
   1.5 ps rms random jitter and 2 mV rms input noise (model, ``model`` bench, sign-off of commit
   d89204f).

.. figure:: figures/return_loss.png

   Differential return loss at the pads at the trained codes, in the worst data state, at the four
   corners with ``wire_scale`` 1 and 2 (transistors, ``model`` bench, sign-off of commit d89204f).

Crosstalk penalty
-----------------

The penalty was measured on transistors by the ``lane`` bench, which at tt runs two lanes at
once from one setup, with the same codes, bits and near-end phase. In the first, both aggressor
pairs switch with their own PRBS patterns at the phase that the model finds worst for the victim.
In the second they are quiet, each line held at its rail through its 50 ohm source and terminated
as usual.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Aggressors switching
     - Aggressors quiet
     - Result
   * - Far-end eye height
     - 287.73 mV
     - 351.99 mV
     -
   * - Far-end eye width
     - 0.940 UI
     - 0.961 UI
     -
   * - Bits compared, errors
     - 143, 0
     - 143, 0
     -
   * - Ratio, switching over quiet (stretch: at least 0.85)
     -
     -
     - 0.8175, missed
   * - Penalty, quiet less switching
     -
     -
     - 64.25 mV

Source: transistors, ``lane`` bench at the trained codes (0, 3), sign-off of commit d89204f.
Each aggressor gives -26.0 dB of far-end crosstalk at 8 GHz in the channel model.

The ratio misses the specification's stretch goal of 0.85, which gates no release. Training
maximises the margin with both aggressors switching at their worst phase, which is the eye that
the link sees, so the codes are left as training finds them.

Power by block
--------------

``make power`` runs each block at tt with the load and activity of its own block bench, every block
on a supply of its own, and gives the mean supply power over whole bytes or bits of PRBS7 at 16
Gb/s. The clock receiver, clock buffers, serializer and ``ffe_mux`` run together from the host pins
at the nominal clock phase, as in the serializer bench, with six tap buffers as the load. The tap
buffers and the 48 legs run together at the trained codes (0, 3), each stream driven like an
``hr_mux`` output as in the tap buffer bench, into the pads, the channel with quiet aggressors and
the far-end 100 ohm termination. ``zcal`` rests as it does after calibration, with the replicas off
and ``cmp_clk`` low. Each run checks that its data arrived (no errors on the three tap streams, and
none on the near end against the main stream).

The table comes from ``make power`` on a clean clone of commit a43e175. Its leg is the one from
before the redesign of commit 4106759, and ``make power`` was not run again on the circuits of the
sign-off of commit d89204f.

.. list-table:: Power by block at tt (transistors, ``make power`` at commit a43e175)
   :header-rows: 1
   :widths: 30 14 14 42

   * - Block
     - Power (uW)
     - Energy (fJ/bit)
     - Load and activity
   * - ``ckrx``
     - 351.4
     - 22.0
     - Serializer run, drives the ffe_mux clock pins
   * - ``ckbuf`` (2)
     - 23.7
     - 1.5
     - Serializer run, ck2g and ck4g to the serializer ranks
   * - ``serializer`` (6 ``ser2``)
     - 35.5
     - 2.2
     - Serializer run, PRBS7 bytes, ffe_mux inputs as load
   * - ``ffe_mux`` (7 ``hr_latch``, 3 ``hr_mux``)
     - 112.8
     - 7.1
     - Serializer run, six tap_buf inputs as load
   * - ``tap_buf`` (6)
     - 354.1
     - 22.1
     - Driver run, 24 leg inputs each and their wires
   * - ``sst_leg`` in the driver (48)
     - 5031.8
     - 314.5
     - Driver run, pads, channel and 100 ohm far-end load
   * - Data path, the blocks of ``tx_lane``
     - 5909.3
     - 369.3
     - Sum of the rows above
   * - ``zcal``
     - 36.4
     - 2.3
     - At rest after calibration, replicas off, cmp_clk low

The blocks of ``tx_lane`` add up to 5.91 mW, or 0.369 pJ/bit at 16 Gb/s. The lane's own energy
at tt is 0.3836 pJ/bit (6.14 mW), measured on one supply over its 143 compared bits with both
aggressors switching (transistors, ``lane`` bench, sign-off of commit d89204f). The sum is 3.7%
lower than the lane. Every block runs with the load that it has in the lane, and the two differ in
these ways:

- The table was measured on the leg from before its redesign, and the lane on the redesigned leg.
- The lane measures 143 bits with both aggressors switching, while the serializer run averages
  48 bits and the driver run one whole PRBS7 period of 127 bits, each from its own start, so the
  data patterns and the share of transitions differ.
- In the driver run each stream comes from a 3-fin inverter rather than from an ``hr_mux``, so
  the tap buffers see slightly different input edges.
- In the serializer run the tap buffers that load the ``ffe_mux`` drive no legs, which changes
  their input capacitance a little.

The driver takes 85% of the data path. At DC, 2.9 mA flows from the pull-up of one pad through the
channel (20 ohm a line) and the far-end termination to the pull-down of the other pad, which is 2.0
mW. Whenever a tap disagrees with main, its borrowed legs pull against the main legs of the same
pad and add to that current. The rest goes into the legs' selection muxes, pre-drivers and switches
and into the pads. The reference current into ``iref`` (20 uA) comes from the host and is in no
row. ``zcal`` draws most of its power in the divider of two 20 kohm resistors that makes vref
(12.3 uW), and it is not part of the lane's energy.

Area by block
-------------

No analog block is drawn, so the analog area is an estimate from the circuits, counted by ``make
area`` over every subcircuit with the instance counts of the lane hierarchy. Devices take the
drawn area per fin of the kit's ``INVx1_ASAP7_75t_R`` cell (0.162 um by 0.27 um for 6 fins,
0.00729 um2 a fin). That is five times the fin pitch (27 nm) times the gate pitch (54 nm), an
overhead factor that covers contacts, diffusion breaks, well ties and supply rails. The kit
draws no resistor or capacitor, so resistors are taken as strips of 500 ohm a square, 0.1 um
wide on a 0.2 um pitch (25 kohm/um2), and capacitors as metal finger capacitors of 2 fF/um2.
Wire loads are not counted, and the pads are bumps with ESD, outside the estimate. The analog
rows come from ``make area`` on the circuits as last changed in commit 9ba5d33 (``doc/area.txt``).
The ``tx_ctrl`` row is the flow's cell area in the sign-off of commit d89204f.

.. list-table:: Analog area estimate (``make area``, circuits as last changed in commit 9ba5d33)
   :header-rows: 1
   :widths: 22 8 9 11 9 10 10 10 11

   * - Block
     - Count
     - Fins
     - Resistors (kohm)
     - Capacitors (fF)
     - Devices (um2)
     - Resistors (um2)
     - Capacitors (um2)
     - Total (um2)
   * - ``ckrx``
     - 1
     - 330
     - 1089.5
     - 379.0
     - 2.41
     - 43.58
     - 189.50
     - 235.49
   * - ``ckbuf``
     - 2
     - 104
     - 0.0
     - 0.0
     - 0.76
     - 0.00
     - 0.00
     - 0.76
   * - ``serializer`` (6 ``ser2``)
     - 1
     - 612
     - 0.0
     - 0.0
     - 4.46
     - 0.00
     - 0.00
     - 4.46
   * - ``ffe_mux`` (7 ``hr_latch``, 3 ``hr_mux``)
     - 1
     - 822
     - 0.0
     - 0.0
     - 5.99
     - 0.00
     - 0.00
     - 5.99
   * - ``tap_buf``
     - 6
     - 822
     - 0.0
     - 0.0
     - 5.99
     - 0.00
     - 0.00
     - 5.99
   * - ``sst_leg`` in the driver
     - 48
     - 16800
     - 20019.7
     - 0.0
     - 122.47
     - 800.79
     - 0.00
     - 923.26
   * - ``zcal`` (12 ``sst_leg``, ``zcal_cmp``)
     - 1
     - 4412
     - 12948.7
     - 280.0
     - 32.16
     - 517.95
     - 140.00
     - 690.11
   * - Analog total
     -
     -
     -
     -
     -
     -
     -
     - 1866.06
   * - ``tx_ctrl`` (logic, standard cells from the flow)
     -
     -
     -
     -
     -
     -
     -
     - 337

Resistors set the analog area. Each leg carries about 417 kohm in its 14 branches, so the 48
driver legs and the 12 replica legs hold 1001 um2 of the 1866 um2, and the binary-weighted
resistor DAC of the comparator's offset trim (7.9 Mohm) holds another 316 um2. The clock
receiver's 379 fF of capacitors add 190 um2. A denser resistor shrinks the estimate in
proportion.

Logic timing and area
---------------------

The logic, ``tx_ctrl``, goes through the kit's stock OpenROAD flow with the slow corner for
synthesis, and it is timed after routing at the kit's slow and fast libraries with a 5% derate.
The figures below come from the ``flow`` bench in the sign-off of commit d89204f (RTL through
the flow, routed and extracted by the flow).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack, pclk and word_clk at 500 MHz, byte_clk at 2 GHz
     - 34.9 ps
     - 155.1 ps
   * - Worst hold slack
     - 32.4 ps
     - 22.8 ps
   * - Routing violations
     - 0
     -
   * - Standard-cell area
     - 337 um2
     -
   * - Core and die
     - 936 um2 core, die 34.8 um by 34.8 um
     -
   * - Power with the timer's default switching activity
     - 0.816 mW
     -

The cells fill 36% of the core, which the flow sized for 30% before placement. The power figure
is the timer's own estimate and is not part of the data path's energy above, which starts at the
byte pins.

.. figure:: figures/tx_ctrl_routed.png

   Routed ``tx_ctrl`` from the kit's stock OpenROAD flow, drawn from the flow's final DEF by
   ``make flow`` (RTL through the flow, commit 3d1bc94). It was not redrawn after commit 9cc8642
   changed the flow's detailed routing. The logic is unchanged since.

Wire-load sensitivity
---------------------

Every local net carries an estimated wire load of 0.15 fF times ``wire_scale``, because no
layout exists. The study of the specification's use case 3, described in the Wire-load study,
doubled these loads and found that the eye is the margin that moves, while the output impedance
and the return loss move little. With every load doubled, each run characterises, calibrates and
trains at its own loads, so its codes are the ones that the sequencers would load there.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case (transistors)
     - Corner
     - 1x
     - 2x
     - Run
   * - Eye height and width, every load doubled
     - ss_hot
     - 241.67 mV, 0.935 UI
     - 203.94 mV, 0.933 UI
     - sign-off of commit d89204f
   * - Eye height and width, every load doubled
     - ss_cold
     - 256.42 mV, 0.935 UI
     - 242.86 mV, 0.923 UI
     - sign-off of commit d89204f
   * - Model eye against the transistor eye, every load doubled
     - ss_hot
     - 1.58%
     - 8.21%
     - sign-off of commit d89204f
   * - Model eye against the transistor eye, every load doubled
     - ss_cold
     - 1.83%
     - 1.48%
     - sign-off of commit d89204f
   * - Trained pair and winning margin, every load doubled
     - tt
     - (0, 3), 124 mV
     - (0, 3), 116 mV
     - sign-off of commit d89204f
   * - Trained pair and winning margin, every load doubled
     - ss_hot
     - (0, 4), 100 mV
     - (0, 4), 94 mV
     - sign-off of commit d89204f
   * - Trained pair and winning margin, every load doubled
     - ss_cold
     - (0, 4), 108 mV
     - (0, 4), 102 mV
     - sign-off of commit d89204f
   * - Trained pair and winning margin, every load doubled
     - ff_cold
     - (0, 3), 132 mV
     - (0, 3), 126 mV
     - sign-off of commit d89204f
   * - Near end's smallest mid-UI level, 24 legs on main, every load doubled
     - ss_hot
     - 271.8 mV
     - 262.7 mV
     - sign-off of commit d89204f
   * - Output impedance, four states, both pads
     - tt, ss_hot, ss_cold, ff_cold
     - 49.27 to 50.85 ohm
     - 49.25 to 50.81 ohm
     - sign-off of commit d89204f
   * - Return loss, 4 to 8 GHz
     - ss_hot
     - 10.211 dB
     - 9.670 dB
     - sign-off of commit d89204f
   * - Return loss, 4 to 8 GHz
     - ss_cold
     - 10.033 dB
     - 9.497 dB
     - sign-off of commit d89204f
   * - Eye height, driver, tap buffer and hr_mux loads doubled
     - ss_hot
     - 169.63 mV
     - 77.60 mV (under 80 mV)
     - ``make wire-sweep``, commits eb8e1aa (1x) and 36236d7
   * - Eye height, every load at 1.5x
     - ss_hot
     - 169.63 mV
     - 136.55 mV (at 1.5x)
     - ``make wire-sweep``, commits eb8e1aa (1x) and 36236d7

With every load doubled, the lane kept every bit at both slow corners, and each of the eight wire2x
rows, four stretch goals and four project rows, is met wherever it applies. The eye at ss_hot lost
37.73 mV (16%), and at ss_cold 13.56 mV (5%), and the near end's smallest mid-UI level at ss_hot
fell by 9.1 mV, so the driver's stages still settle. Training converged at every corner with the
same pair as at nominal loads. The output impedance is a DC figure and moved by at most 0.04 ohm at
every corner. The return loss from 4 to 8 GHz fell by 0.5 to 0.8 dB at every corner, to 10.082 dB
at tt and 10.229 dB at ff_cold. At ss_hot the model's eye is 8.21% above the transistor eye, within
the 20% that its row allows at doubled loads, so the 94 mV margin there comes from a model that the
transistor lane checks.

The last two rows come from ``make wire-sweep`` at ss_hot, at commits eb8e1aa and 36236d7. Their
circuits are older than those in the tree, from before the leg was redesigned, and the sweep was
not rerun since. With only the driver, tap buffer and ``hr_mux`` loads doubled, the lane kept
every bit and 0.803 UI of width, but its eye fell under the 80 mV that the slow corners need. If your layout adds more than the
estimated wire load to the driver, the tap buffers or the ``hr_mux`` outputs, expect the
slow-corner eye to shrink first.

Channel model
-------------

The channel is the project's own model of 20 mm of coupled differential stripline on an organic
package substrate, three pairs side by side with the victim between two aggressor pairs. It is a
ladder of 30 RLGC sections. The line constants are per-length values, not a drawn cross-section.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Property
     - Value
   * - Lines
     - six in one layer, aggressor 1, victim, aggressor 2, only neighbours coupled
   * - Conductor
     - 1 ohm/mm at DC (a fine line of about 16 um2 of copper), with a skin-effect ladder whose
       rungs at 1.7, 9.9 and 106 GHz make R rise as the square root of frequency above 0.7 GHz
   * - Inductance and capacitance
     - 0.308 nH/mm and 0.1075 pF/mm a line, odd mode 50 ohm and 6.5 ps/mm at 8 GHz
   * - Dielectric
     - RC branch ladders on G equal to a loss tangent of 0.069 from 0.5 to 40 GHz
   * - Coupling within a pair
     - 0.1, inductive and capacitive alike
   * - Coupling between pairs
     - capacitive ratio 0.02, inductive coupling 0.081
   * - Pads
     - 150 fF a pin at each end, times ``cap_scale`` (the channel itself keeps its values at every
       corner)

Between 100 ohm differential ports without pads, the victim loses 1.59 dB at 0.1 GHz, nearly
all of it the 40 ohm DC resistance of its two lines against the ports, and 6.00 dB at 8 GHz.
About 1.6 dB of the loss at 8 GHz is dielectric and the rest is conductor loss. Each aggressor
pair gives -26.0 dB of far-end crosstalk at 8 GHz (channel model, ``channel`` bench at tt,
sign-off of commit d89204f). The loss tangent is a fitted value, not a material's figure. It was
chosen, with the DC resistance, to give the 6 dB at 8 GHz while keeping the odd-mode impedance
near 50 ohm at low frequency. The inductive coupling between pairs is four times the capacitive
ratio to stand for the uneven permittivity of core and prepreg, because a homogeneous stripline
would cancel its far-end crosstalk. The link budget checks the channel's pulse response against
an inverse FFT of its S-parameters. No compliance with any standard is claimed.

.. figure:: figures/channel.png

   Insertion loss and far-end crosstalk of the channel model, pads excluded (channel model,
   ``channel`` bench at tt, commit 0a19fed, since when the channel is unchanged).

Limitations
-----------

These parts were not checked or are not met. Treat them as open when you integrate Texra.

- The sign-off of commit d89204f ended with SIGNOFF OPEN, so this release is not signed off. The
  comparator's trim range is its one open row. All four planted faults were caught (see Results at
  every corner).
- No block is drawn, so every transistor figure comes from schematics with estimated junction
  areas and wire loads. No DRC, LVS or extraction was run on the analog macros.
- The comparator's offset trim spans 56.3 mV at ss_hot against the 60 mV asked (59.4 mV at tt,
  56.4 mV at ss_cold, 62.4 mV at ff_cold), with every step at most 2 mV. This is out of reach
  within the comparator's ports after three attempts and stays unmet. It is the one row left
  open.
- The crosstalk ratio at tt is 0.8175, under the stretch goal of 0.85, at the codes (0, 3) that
  training picks. The stretch goal gates no release.
- The model takes a rising and a falling edge response a leg, fitted from a PRBS31 run of the
  transistor driver, and sums them over the bits. The characterisation fails when the model's
  replay of that run differs from the run's transistor eye by more than 5%, and it differed by
  0.04 to 0.73% at every corner and load. The model eye was checked against the transistor lane
  only over the lane's 143 bits a corner, where it came within 2.48% (8.21% with every wire load
  doubled at ss_hot). With doubled loads the lane ran at the slow corners only.
- With every wire load doubled at ss_hot, the lane carries its bits with a 203.94 mV eye and
  training converges with 94 mV. With only the driver, tap buffer and ``hr_mux`` loads doubled, the
  eye at ss_hot was 77.6 mV, under 80 mV, in ``make wire-sweep`` at commit 36236d7, on circuits
  from before the leg was redesigned. The sweep was not rerun since.
- The ``hr_mux`` clock to output at ss_hot is 19.64 ps against 20 ps. Its bench drives the clocks
  with faster edges than ``ckrx`` gives with the whole ``ffe_mux`` as load, and the Design review
  (Review of the released design and of the plan for release and modes, finding 20) found
  22.06 ps with 32 ps clock ramps. The lane, clocked by the real receiver, carries its bits at
  every corner.
- Corners outside the four were not run in the sign-off. At ss_hot with resistors and capacitors
  at 0.85 of nominal, the leg's switches carry at most 19.09% of their branch against 20%, from a
  ``leg`` bench run outside the sign-off on the leg as last changed in commit cdbdd88, before its
  drivers were redesigned.
- The transistor lane compares 143 bits a corner and ngspice's devices are silent, so no error
  rate is proven on transistors. PRBS31 ran only on the model.
- Mismatch was drawn at tt only (15 mV sigma, eight fixed seeds), for the output impedance and
  for the clock path up to the ``ffe_mux`` outputs (every device of ``ckrx``, ``hr_mux`` and
  ``hr_latch``). The tap buffers and the legs' input stages were not drawn.
- Power was measured at tt only, with quiet aggressors in the driver run, by ``make power`` at
  commit a43e175, on the leg from before its redesign.
  The area is an estimate.
- The rows of the sign-off of commit d89204f took 25.6 minutes (1534 s) on 8 cores and its four
  fault runs 10.4 minutes (625 s). The set-up and the 537 tests took 158 s, 50.5 s of it in pytest.
  The whole ``.ci/run`` took 38.6 minutes (2317 s), 8.6 minutes over the 30 minutes that the
  specification aims at. The ``flow`` bench took 461 s of wall time (1038 CPU s) in the rows and
  621 s as the run of the ``byte_clock_half_rate`` fault, both over the 6 minutes that the design
  aims at.
- Durations and CPU times move from run to run on this machine, for the same decks as well. The
  whole ``.ci/run`` took 26.3 to 55.6 minutes in the eight runs from commit c65eaad to commit
  6c2de8e. The run of 6c2de8e gave every figure of the run of d89204f and took 45.0 minutes. The runs at commits 5ed1b83 and 9882ca7 ended with SIGNOFF FAIL on simulator runs of the
  leg that found no operating point or stopped, which are fixed since (see Design failures, Idle leg
  with floating pull-down gates).
- Icarus Verilog 13 evaluates tx_ctrl's port expression ``.idle(mode == MODE_IDLE)`` as false, so
  in Icarus every main select is driven in reset and in electrical idle. Verilator and the
  synthesised logic clear them. Simulate the logic's behaviour in Verilator. The Icarus reset test
  checks only for unknown outputs.
- The far-end margin counter that training needs was exercised only as the model's sampler. The
  receiver slice is later work.
