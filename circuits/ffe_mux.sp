* FFE tap muxes
.subckt ffe_mux ev od ck ckb pre preb main mainb post postb vdd vss

* Retime the even stream
Xe1 ev ck ckb e1 vdd vss hr_latch
Xe2 e1 ckb ck e2 vdd vss hr_latch
Xe3 e2 ck ckb e3 vdd vss hr_latch

* Retime the odd stream
Xo1 od ck ckb o1 vdd vss hr_latch
Xo2 o1 ckb ck o2 vdd vss hr_latch
Xo3 o2 ck ckb o3 vdd vss hr_latch
Xo4 o3 ckb ck o4 vdd vss hr_latch

* Interleave the pairs one UI apart
* Each hr_mux sends d0 while ck is high and d1 while ck is low, so main sends e2 then o3,
* pre sends the same stream one UI earlier and post one UI later.
Xpre o2 e1 ck ckb pre preb vdd vss hr_mux
Xmain e2 o3 ck ckb main mainb vdd vss hr_mux
Xpost o4 e3 ck ckb post postb vdd vss hr_mux

* Wire loads
Cwe1 e1 vss {0.15f*wire_scale}
Cwe2 e2 vss {0.15f*wire_scale}
Cwe3 e3 vss {0.15f*wire_scale}
Cwo1 o1 vss {0.15f*wire_scale}
Cwo2 o2 vss {0.15f*wire_scale}
Cwo3 o3 vss {0.15f*wire_scale}
Cwo4 o4 vss {0.15f*wire_scale}
.ends ffe_mux
