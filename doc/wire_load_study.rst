Wire-load study
===============

No analog block of Texra is drawn, so no extraction gives its wire capacitance. Every local net of
the IP carries an estimated wire load of 0.15 fF times the corner parameter ``wire_scale``
instead, and this study shows how the far-end eye, the output impedance and the return loss move
when those loads double.

Every figure here comes from the sign-off of commit d89204f, the whole ``signoff run
signoff/texra.toml`` that ``.ci/run`` made on a clean clone of that commit. The eyes, the near end,
the output impedance, the return loss and the pad node come from ngspice on the schematics
(transistors, no layout extracted), the trained codes from the RTL on the model, and the model rows
compare the model with the transistors. The sign-off runs the ``lane`` bench at ss_hot and ss_cold
and the ``model`` bench at every corner with every wire load doubled, for the rows named wire2x:
four stretch goals (eye height and width, output impedance, return loss) and four project rows
(model agreement, eye height at ss_hot and at ss_cold, training). Each of those runs characterises,
calibrates and trains at its own wire loads, so the codes below are the codes that the sequencer
would load there.

Which loads scale
-----------------

``wire_scale`` 2 doubles every ``{0.15f*wire_scale}`` load of the IP: in ckrx, ckbuf, ser2,
serializer, hr_latch, ffe_mux, hr_mux, tap_buf, sst_leg, driver (with its six stream wires of 24
times 0.15 fF), tx_lane, zcal and zcal_cmp. The pads (150 fF a pin, scaled by ``cap_scale``) and
the channel are not wire loads, so no run changes them.

Margins at 1x and 2x
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 16 16

   * - Figure (limit)
     - ``wire_scale``
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trained pre, post and winning margin (training needs 50 mV, and must converge at 2x)
     - 1
     - 0, 3, 124 mV
     - 0, 4, 100 mV
     - 0, 4, 108 mV
     - 0, 3, 132 mV
   * -
     - 2
     - 0, 3, 116 mV
     - 0, 4, 94 mV
     - 0, 4, 102 mV
     - 0, 3, 126 mV
   * - Far-end eye height (80 mV, and at 2x 140 mV at ss_hot and 190 mV at ss_cold), ``lane``
       bench
     - 1
     - 287.7 mV
     - 241.7 mV
     - 256.4 mV
     - 292.8 mV
   * -
     - 2
     -
     - 203.9 mV
     - 242.9 mV
     -
   * - Far-end eye width (0.50 UI), ``lane`` bench
     - 1
     - 0.940 UI
     - 0.935 UI
     - 0.935 UI
     - 0.947 UI
   * -
     - 2
     -
     - 0.933 UI
     - 0.923 UI
     -
   * - Model eye against the transistor eye (10% at 1x, 20% at 2x), ``lane`` bench
     - 1
     - 2.16%
     - 1.58%
     - 1.83%
     - 2.48%
   * -
     - 2
     -
     - 8.21%
     - 1.48%
     -
   * - Eye of the characterisation's PRBS31 run through the fitted edges against transistors (no
       row, the bench fails over 5%), ``model`` bench
     - 1
     - 0.15%
     - 0.52%
     - 0.30%
     - 0.04%
   * -
     - 2
     - 0.20%
     - 0.73%
     - 0.07%
     - 0.11%
   * - Near end's smallest mid-UI level, 24 legs on main (no row), ``model`` bench
     - 1
     - 294.1 mV
     - 271.8 mV
     - 272.5 mV
     - 313.5 mV
   * -
     - 2
     - 284.2 mV
     - 262.7 mV
     - 260.9 mV
     - 303.7 mV
   * - Output impedance, four states and both pads (45 to 55 ohm), ``model`` bench
     - 1
     - 49.27 to 49.81
     - 49.88 to 50.57
     - 50.69 to 50.85
     - 49.51 to 49.91
   * -
     - 2
     - 49.25 to 49.78
     - 49.86 to 50.55
     - 50.65 to 50.81
     - 49.50 to 49.89
   * - Return loss 4 to 8 GHz (8 dB at the slow corners), ``model`` bench
     - 1
     - 10.70 dB
     - 10.21 dB
     - 10.03 dB
     - 11.01 dB
   * -
     - 2
     - 10.08 dB
     - 9.67 dB
     - 9.50 dB
     - 10.23 dB
   * - Pad node, pad cell and die side, ``model`` bench
     - 1
     - 257.7 fF
     - 274.8 fF
     - 285.4 fF
     - 246.1 fF
   * -
     - 2
     - 290.5 fF
     - 307.1 fF
     - 324.5 fF
     - 283.7 fF

Every lane above carried its 143 compared bits without an error. The lanes at doubled loads ran
at ss_hot and ss_cold only, where the eye rows are. The ``model`` bench prints the near end and the
fit from its own characterisation, and the ``lane`` bench's characterisation at the same corner and
loads printed the same figures.

Doubling the wire loads costs the most at ss_hot. The eye height falls from 241.7 to 203.9 mV, 16%,
and keeps 63.9 mV above the 140 mV project row, while the eye width hardly moves (0.935 to
0.933 UI). At ss_cold the eye falls by 5%, to 242.9 mV, 52.9 mV above its 190 mV row, and the width
to 0.923 UI. The near end's smallest mid-UI level falls by 9 to 12 mV at every corner, so the
driver's stages still settle with doubled loads (see Design failures, Driver stages unsettled with
doubled wire loads). Training converges at every corner and keeps its pair, with margins 6 to 8 mV
smaller, 94 mV at ss_hot against the 50 mV it needs. Output impedance moves by at most 0.04 ohm at
every corner, because the wire loads sit on the switches' gates and the stream nets and not in the
resistive path. Return loss at 4 to 8 GHz falls by about 0.54 dB at both slow corners, as the pad
node grows by 32 and 39 fF, and keeps 1.5 dB above its 8 dB row there.

The model follows the transistors with doubled loads. At ss_hot its eye is 8.21% above the
transistor eye (220.68 against 203.94 mV), within the 20% project row, and at ss_cold 1.48%
(246.46 against 242.86 mV). The fit's replay of its own PRBS31 run agrees within 0.73% at every
corner and load, and at tt and ff_cold with doubled loads that replay is the model's only check.

Running the study
-----------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``signoff sim signoff/texra.toml lane --corner ss_hot --at wire_scale=2``
     - one lane of the wire2x rows at one corner, with its own characterisation and training
   * - ``signoff sim signoff/texra.toml model --corner tt --at wire_scale=2``
     - calibration, training, output impedance and return loss at doubled loads at one corner
   * - ``make wire-sweep``
     - runs the lane and the model bench at ss_hot at ``wire_scale`` 1, 1.5, 2 and 3 and the lane
       with only the driver and final mux loads doubled (``TEXRA_DOUBLE_DRIVER_WIRES=1``, which
       doubles every load of hr_mux, tap_buf, the grouped sst_leg and the driver and the loads on
       the stream and pad nets of tx_lane), and writes ``doc/wire_sweep.txt`` and
       ``doc/figures/wire_scan.png`` through ``benches/plot_wire.py``

The sweep keeps each run's log in ``build/signoff/wire-sweep``, and a point whose log is there is
not run again, so you must remove that folder after you change a circuit or a bench. The sweep is
not part of the sign-off.
