* StrongARM comparator with offset trim
.subckt zcal_cmp inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss

* Filter the inputs like the trim pair
* The same RC as the DAC and tref, so kickback moves all four gates alike and the trim gain
* stays at one from end to end.
Rin_p inp inp_rc {10.72k*res_scale}
Cin_p inp_rc vss {20f*cap_scale}
Rin_n inn inn_rc {10.72k*res_scale}
Cin_n inn_rc vss {20f*cap_scale}

* Tail
Ntail tail clk vss vss nmos_rvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; 16 fins: 32 input fins above it

* Input pair, split with the trim pair between the two sides
* The decision balances when inp and tref on one side match inn and dac on the other. tref
* sits at VDD/2 like inn, so the trip point is the dac voltage itself, for any device curve.
* Each gate is eight one-fin devices, because a threshold offset does not shrink with fins and
* only separate devices average. They are slvt, so VDD/2 puts them in strong inversion, where a
* threshold offset moves the current by a few percent and the trim stays near unit gain.
Nin_p0 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; slvt, 1 fin a unit: strong inversion at VDD/2, eight units average
Nin_p1 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_p2 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_p3 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_p4 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_p5 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_p6 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_p7 int_p inp_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p0 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p1 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p2 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p3 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p4 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p5 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p6 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_p7 int_p tref tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n0 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n1 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n2 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n3 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n4 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n5 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n6 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nin_n7 int_n inn_rc tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n0 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n1 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n2 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n3 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n4 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n5 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n6 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nref_n7 int_n dac tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Regenerate
Nlatch_n_p out_p out_n int_p vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: regenerates well inside the 2 ns half period at every corner
Nlatch_n_n out_n out_p int_n vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nlatch_p_p out_p out_n vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nlatch_p_n out_n out_p vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}

* Reset while clk is low
Nreset_out_p out_p clk vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: precharges within the 2 ns low phase
Nreset_out_n out_n clk vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nreset_int_p int_p clk vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nreset_int_n int_n clk vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}

* Buffer the outputs
* Equal inverters keep the latch below from loading out_p and out_n by its state. A latch
* driven straight from them moved the trip point by about a millivolt with the last decision.
Nbuf_p_n set out_p vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: a light load on out_p and out_n
Nbuf_p_p set out_p vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nbuf_n_n clear out_n vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nbuf_n_p clear out_n vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Hold the decision until the next one
Nhold_q_n1 q clear vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives a logic input and its wire
Nhold_q_n2 q qb vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nhold_q_p1 hold_q_stack clear vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nhold_q_p2 q qb hold_q_stack vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nhold_qb_n1 qb set vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nhold_qb_n2 qb q vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nhold_qb_p1 hold_qb_stack set vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nhold_qb_p2 qb q hold_qb_stack vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}

* Invert the trim bits
Ntrim0_inv_n trim0_b trim0 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntrim0_inv_p trim0_b trim0 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntrim1_inv_n trim1_b trim1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntrim1_inv_p trim1_b trim1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntrim2_inv_n trim2_b trim2 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntrim2_inv_p trim2_b trim2 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntrim3_inv_n trim3_b trim3 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Ntrim3_inv_p trim3_b trim3 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Ntrim4_inv_n trim4_b trim4 vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Ntrim4_inv_p trim4_b trim4 vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Ntrim5_inv_n trim5_b trim5 vss vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; fins follow the bit weight from bit 2 up, so every bit loses the same share to its inverter
Ntrim5_inv_p trim5_b trim5 vdd vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}

* Trim DAC, dac = VDD * (216 - code) / 369
* One code is VDD/369, 1.99 mV at 0.735 V, the largest step that stays under 2 mV at ff_cold.
* The step follows the supply, so 31.5 codes span only 56 mV at 0.665 V.
Rdac0 trim0_b dac {3955.68k*res_scale}
Rdac1 trim1_b dac {1977.84k*res_scale}
Rdac2 trim2_b dac {988.92k*res_scale}
Rdac3 trim3_b dac {494.46k*res_scale}
Rdac4 trim4_b dac {247.23k*res_scale}
Rdac5 trim5_b dac {123.615k*res_scale}
Rdac_hi vdd dac {25.854k*res_scale} ; with Rdac_lo centres the DAC on VDD/2 at 10.72 kohm
Rdac_lo dac vss {25.854k*res_scale}
Cdac dac vss {20f*cap_scale} ; takes the kickback, 0.2 ns with the DAC's 10.7 kohm

* Trim pair reference, VDD/2 with the DAC's source resistance
Rtref_hi vdd tref {21.45k*res_scale}
Rtref_lo tref vss {21.45k*res_scale}
Ctref tref vss {20f*cap_scale}

* Wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_inp_rc inp_rc vss {0.15f*wire_scale}
Cw_inn_rc inn_rc vss {0.15f*wire_scale}
Cw_int_p int_p vss {0.15f*wire_scale}
Cw_int_n int_n vss {0.15f*wire_scale}
Cw_out_p out_p vss {0.15f*wire_scale}
Cw_out_n out_n vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
Cw_set set vss {0.15f*wire_scale}
Cw_clear clear vss {0.15f*wire_scale}
Cw_hold_q_stack hold_q_stack vss {0.15f*wire_scale}
Cw_hold_qb_stack hold_qb_stack vss {0.15f*wire_scale}
Cw_dac dac vss {0.15f*wire_scale}
Cw_tref tref vss {0.15f*wire_scale}
Cw_trim0_b trim0_b vss {0.15f*wire_scale}
Cw_trim1_b trim1_b vss {0.15f*wire_scale}
Cw_trim2_b trim2_b vss {0.15f*wire_scale}
Cw_trim3_b trim3_b vss {0.15f*wire_scale}
Cw_trim4_b trim4_b vss {0.15f*wire_scale}
Cw_trim5_b trim5_b vss {0.15f*wire_scale}
.ends zcal_cmp
