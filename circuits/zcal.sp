* Impedance calibration replicas and comparator
.subckt zcal zq cmp_clk cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_sel0 cmp_sel1 rep_on0 rep_on1 rep_on2
+ rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 cmp_out vdd vss

* Replica 0, pull-up on zq against the reference resistor
* Every leg runs from the rails to its replica node, so its switches see a driver leg's gate
* drive. The enables give the legs their static stream levels.
xrep0_0 rep_on0 vss vss rep_on0 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zq vdd vss sst_leg
xrep0_1 rep_on0 vss vss rep_on0 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zq vdd vss sst_leg
xrep0_2 rep_on0 vss vss rep_on0 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zq vdd vss sst_leg
xrep0_3 rep_on0 vss vss rep_on0 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zq vdd vss sst_leg

* Replica 1, pull-up on the internal node
xrep1_0 rep_on1 vss vss rep_on1 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg
xrep1_1 rep_on1 vss vss rep_on1 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg
xrep1_2 rep_on1 vss vss rep_on1 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg
xrep1_3 rep_on1 vss vss rep_on1 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg

* Replica 2, pull-down on the internal node
xrep2_0 vss vss vss rep_on2 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg
xrep2_1 vss vss vss rep_on2 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg
xrep2_2 vss vss vss rep_on2 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg
xrep2_3 vss vss vss rep_on2 vss vss rep_trim_p0 rep_trim_p1 rep_trim_p2 rep_trim_p3 rep_trim_p4 rep_trim_p5 rep_trim_n0 rep_trim_n1 rep_trim_n2 rep_trim_n3 rep_trim_n4 rep_trim_n5 zint vdd vss sst_leg

* Reference at VDD/2
Rvref_hi vdd vref {20k*res_scale}
Rvref_lo vref vss {20k*res_scale}
Cvref vref vss {200f*cap_scale} ; holds vref while the comparator kicks back

* Decode cmp_sel, 01 zq, 10 the internal node, 00 and 11 vref
Nsel0_inv_n sel0_b cmp_sel0 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nsel0_inv_p sel0_b cmp_sel0 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nsel1_inv_n sel1_b cmp_sel1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nsel1_inv_p sel1_b cmp_sel1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_zq_n1 on_zq cmp_sel1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_zq_n2 on_zq sel0_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_zq_p1 on_zq_stack cmp_sel1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_zq_p2 on_zq sel0_b on_zq_stack vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_int_n1 on_int cmp_sel0 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_int_n2 on_int sel1_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_int_p1 on_int_stack cmp_sel0 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_int_p2 on_int sel1_b on_int_stack vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_vref_n1 on_vref on_zq vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_vref_n2 on_vref on_int vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_vref_p1 on_vref_stack on_zq vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_vref_p2 on_vref on_int on_vref_stack vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_zq_inv_n on_zq_b on_zq vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_zq_inv_p on_zq_b on_zq vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_int_inv_n on_int_b on_int vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_int_inv_p on_int_b on_int vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_vref_inv_n on_vref_b on_vref vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Non_vref_inv_p on_vref_b on_vref vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Select the comparator input
Npass_zq_n cmp_inp on_zq zq vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: 5.5 kohm at mid-rail at ss_cold, under the 10.7 kohm input resistor of the comparator
Npass_zq_p cmp_inp on_zq_b zq vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Npass_int_n cmp_inp on_int zint vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Npass_int_p cmp_inp on_int_b zint vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Npass_vref_n cmp_inp on_vref vref vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Npass_vref_p cmp_inp on_vref_b vref vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}

* Pass vref to inn through a gate that is always on, so both inputs see the same source
Npass_ref_n cmp_inn vdd vref vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Npass_ref_p cmp_inn vss vref vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}

* Comparator
xcmp cmp_inp cmp_inn cmp_clk cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_out vdd vss zcal_cmp

* Wire loads
Cw_zint zint vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_sel0_b sel0_b vss {0.15f*wire_scale}
Cw_sel1_b sel1_b vss {0.15f*wire_scale}
Cw_on_zq on_zq vss {0.15f*wire_scale}
Cw_on_zq_stack on_zq_stack vss {0.15f*wire_scale}
Cw_on_int on_int vss {0.15f*wire_scale}
Cw_on_int_stack on_int_stack vss {0.15f*wire_scale}
Cw_on_vref on_vref vss {0.15f*wire_scale}
Cw_on_vref_stack on_vref_stack vss {0.15f*wire_scale}
Cw_on_zq_b on_zq_b vss {0.15f*wire_scale}
Cw_on_int_b on_int_b vss {0.15f*wire_scale}
Cw_on_vref_b on_vref_b vss {0.15f*wire_scale}
Cw_cmp_inp cmp_inp vss {0.15f*wire_scale}
Cw_cmp_inn cmp_inn vss {0.15f*wire_scale}
.ends zcal
