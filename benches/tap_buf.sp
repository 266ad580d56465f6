Tap buffer skew and edge bench

* Start from rest and ramp the supply from zero with the stream sources
vsupply vdd 0 pwl(0 0 50p {vdd})

* Drive each stream like an hr_mux output, a 3-fin inverter from a 15 ps source
vsource_pre source_pre 0 pwl(0p 0 50p {vdd} 142.5p {vdd} 157.5p 0 292.5p 0 307.5p {vdd} 442.5p {vdd} 457.5p 0)
Nsource_pre_n pre source_pre 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_pre_p pre source_pre vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_pre pre 0 {0.15f*wire_scale}
vsource_preb source_preb 0 pwl(0p 0 50p 0 142.5p 0 157.5p {vdd} 292.5p {vdd} 307.5p 0 442.5p 0 457.5p {vdd})
Nsource_preb_n preb source_preb 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_preb_p preb source_preb vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_preb preb 0 {0.15f*wire_scale}
vsource_main source_main 0 pwl(0p 0 50p {vdd} 142.5p {vdd} 157.5p 0 292.5p 0 307.5p {vdd} 442.5p {vdd} 457.5p 0)
Nsource_main_n main source_main 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_main_p main source_main vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_main main 0 {0.15f*wire_scale}
vsource_mainb source_mainb 0 pwl(0p 0 50p 0 142.5p 0 157.5p {vdd} 292.5p {vdd} 307.5p 0 442.5p 0 457.5p {vdd})
Nsource_mainb_n mainb source_mainb 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_mainb_p mainb source_mainb vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_mainb mainb 0 {0.15f*wire_scale}
vsource_post source_post 0 pwl(0p 0 50p {vdd} 142.5p {vdd} 157.5p 0 292.5p 0 307.5p {vdd} 442.5p {vdd} 457.5p 0)
Nsource_post_n post source_post 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_post_p post source_post vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_post post 0 {0.15f*wire_scale}
vsource_postb source_postb 0 pwl(0p 0 50p 0 142.5p 0 157.5p {vdd} 292.5p {vdd} 307.5p 0 442.5p 0 457.5p {vdd})
Nsource_postb_n postb source_postb 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_postb_p postb source_postb vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_postb postb 0 {0.15f*wire_scale}

* Select main on every leg, so the main streams carry 24 selected leg inputs and the
* pre and post streams 24 unselected ones, the largest load mismatch among the streams
vselect high 0 {vdd}
vunused low 0 0

* Drive the pads and a 100 ohm differential load, with both trims at code 31
xdriver pre preb main mainb post postb high high high high high high high high high high high high
+ high high high high high high high high high high high high low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low high high high high high low high high
+ high high high low txp txn vdd 0 driver_grouped
xpad_p txp vdd 0 pad
xpad_n txn vdd 0 pad
rterm txp txn 100

* Drive the legs of a side as one leg with a multiplier of 24, which is exact here because
* they share their selects and trims. tests/test_tap_buf.py checks that this copy still
* matches what benches/group.py makes of circuits/sst_leg.sp.
* SST driver with grouped legs
.subckt driver_grouped pre preb main mainb post postb sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10
+ sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sb0 sb1 sb2 sb3 sb4
+ sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 tp0 tp1
+ tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp txn vdd vss

* Buffer the six streams
xbuf_pre pre leg_pre vdd vss tap_buf
xbuf_preb preb leg_preb vdd vss tap_buf
xbuf_main main leg_main vdd vss tap_buf
xbuf_mainb mainb leg_mainb vdd vss tap_buf
xbuf_post post leg_post vdd vss tap_buf
xbuf_postb postb leg_postb vdd vss tap_buf

* Distribute each stream along its 24 legs
Cw_leg_pre leg_pre vss {24*0.15f*wire_scale}
Cw_leg_preb leg_preb vss {24*0.15f*wire_scale}
Cw_leg_main leg_main vss {24*0.15f*wire_scale}
Cw_leg_mainb leg_mainb vss {24*0.15f*wire_scale}
Cw_leg_post leg_post vss {24*0.15f*wire_scale}
Cw_leg_postb leg_postb vss {24*0.15f*wire_scale}
Cw_txp txp vss {0.15f*wire_scale}
Cw_txn txn vss {0.15f*wire_scale}

* Group legs, P side main against pre_b and post_b, N side main_b against pre and post
xleg_p0 leg_main leg_preb leg_postb sm0 sa0 sb0 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg_group legs=24
xleg_n0 leg_mainb leg_pre leg_post sm0 sa0 sb0 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg_group legs=24
.ends driver_grouped

* SST unit leg
.subckt sst_leg_group m a b sm sa sb tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 pad vdd vss legs=1

* Invert the selects
Nsel_m_inv_n sm_b sm vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nsel_m_inv_p sm_b sm vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nsel_a_inv_n sa_b sa vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nsel_a_inv_p sa_b sa vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nsel_b_inv_n sb_b sb vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nsel_b_inv_p sb_b sb vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}

* Decode active, high when any stream is selected
Nactive_p1 active sm_b vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nactive_p2 active sa_b vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nactive_p3 active sb_b vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nactive_n1 active sm_b active_stack1 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nactive_n2 active_stack1 sa_b active_stack2 vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nactive_n3 active_stack2 sb_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}

* Select the stream
* Three equal tristate inverters share data_b. An AOI222 would put the three inputs at
* different depths of its pmos stack and delay the post tap 6 ps behind main at ss_cold.
* The stacks are lvt, because in rvt data_b rose in 33 ps (20 to 80%) at ss_hot under its
* six drain junctions, and a lone bit left it and the pull-down gate short of the rails.
Nmux_m_p1 mux_m_pstack m vdd vdd pmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs} ; 6 fins, the largest the tap_buf drives in 20 ps
Nmux_m_p2 data_b sm_b mux_m_pstack vdd pmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_m_n2 data_b sm mux_m_nstack vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_m_n1 mux_m_nstack m vss vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_a_p1 mux_a_pstack a vdd vdd pmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_a_p2 data_b sa_b mux_a_pstack vdd pmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_a_n2 data_b sa mux_a_nstack vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_a_n1 mux_a_nstack a vss vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_b_p1 mux_b_pstack b vdd vdd pmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_b_p2 data_b sb_b mux_b_pstack vdd pmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_b_n2 data_b sb mux_b_nstack vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}
Nmux_b_n1 mux_b_nstack b vss vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs}

* Hold data_b high when idle
Nidle data_b active vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}

* Restore the selected data for both switch drivers
* data drives the pull-up and the pull-down drivers alike, so neither path has a stacked
* gate. With a separate gated nand for the pull-down, the pad followed a falling stream 78 ps
* later at ss_hot and a lone zero barely turned the pull-down on.
Ndata_n data data_b vss vss nmos_lvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} m={legs} ; fan-out 4 into both base drivers and 12 branch gates
Ndata_p data data_b vdd vdd pmos_lvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} m={legs}

* Gate the pull-down drivers from a rail that only an active leg powers
* An idle leg holds data low, so its pull-up drivers are off by logic. Its pull-down drivers
* lose their rail, and the keepers below hold their outputs at vss, because a pmos cannot
* pull a gate below its threshold. The rail pmos is shared by all seven drivers and stays on.
Nrail_inv_n active_b active vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} m={legs} ; 2 fins for the rail pmos and seven keepers, where 1 fin left the static operating point of the return-loss decks unsolved at ff_cold
Nrail_inv_p active_b active vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} m={legs}
Nrail_n nrail active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nrail_p nrail active_b vdd vdd pmos_lvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} m={legs} ; static, wide enough that the turn-on pmos below sets the edge

* Invert the pull-down trims
Ntrim_n0_inv_n tn0_b tn0 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n0_inv_p tn0_b tn0 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n1_inv_n tn1_b tn1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n1_inv_p tn1_b tn1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n2_inv_n tn2_b tn2 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n2_inv_p tn2_b tn2 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n3_inv_n tn3_b tn3 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n3_inv_p tn3_b tn3 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n4_inv_n tn4_b tn4 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n4_inv_p tn4_b tn4 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n5_inv_n tn5_b tn5 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ntrim_n5_inv_p tn5_b tn5 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}

* Drive the pull-up switches
* Each driver turns its switch on through a weaker side than it turns it off, so the
* pull-up and pull-down of a leg break before they make and the crowbar current stays low.
Ngate_p_base_n gate_p_base data vss vss nmos_lvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} m={legs} ; turn-on, fan-out 9
Ngate_p_base_p gate_p_base data vdd vdd pmos_lvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)} m={legs} ; turn-off, 2 ps ahead of the pull-down's turn-on at tt
Ngate_p0_n1 gate_p0 data gate_p0_stack vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p0_n2 gate_p0_stack tp0 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p0_p1 gate_p0 data vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p0_p2 gate_p0 tp0 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p1_n1 gate_p1 data gate_p1_stack vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p1_n2 gate_p1_stack tp1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p1_p1 gate_p1 data vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p1_p2 gate_p1 tp1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p2_n1 gate_p2 data gate_p2_stack vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p2_n2 gate_p2_stack tp2 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p2_p1 gate_p2 data vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p2_p2 gate_p2 tp2 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p3_n1 gate_p3 data gate_p3_stack vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p3_n2 gate_p3_stack tp3 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p3_p1 gate_p3 data vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p3_p2 gate_p3 tp3 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p4_n1 gate_p4 data gate_p4_stack vss nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} m={legs}
Ngate_p4_n2 gate_p4_stack tp4 vss vss nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} m={legs}
Ngate_p4_p1 gate_p4 data vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} m={legs}
Ngate_p4_p2 gate_p4 tp4 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_p5_n1 gate_p5 data gate_p5_stack vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} m={legs}
Ngate_p5_n2 gate_p5_stack tp5 vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} m={legs}
Ngate_p5_p1 gate_p5 data vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} m={legs}
Ngate_p5_p2 gate_p5 tp5 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}

* Drive the pull-down switches
Ngate_n_base_n gate_n_base data vss vss nmos_lvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)} m={legs} ; turn-off, 2 ps ahead of the pull-up's turn-on at tt
Ngate_n_base_p gate_n_base data nrail vdd pmos_lvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} m={legs} ; turn-on, fan-out 6
Ngate_n0_p1 gate_n0_stack tn0_b nrail vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n0_p2 gate_n0 data gate_n0_stack vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n0_n1 gate_n0 data vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n0_n2 gate_n0 tn0_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n1_p1 gate_n1_stack tn1_b nrail vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n1_p2 gate_n1 data gate_n1_stack vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n1_n1 gate_n1 data vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n1_n2 gate_n1 tn1_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n2_p1 gate_n2_stack tn2_b nrail vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n2_p2 gate_n2 data gate_n2_stack vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n2_n1 gate_n2 data vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n2_n2 gate_n2 tn2_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n3_p1 gate_n3_stack tn3_b nrail vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n3_p2 gate_n3 data gate_n3_stack vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n3_n1 gate_n3 data vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n3_n2 gate_n3 tn3_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n4_p1 gate_n4_stack tn4_b nrail vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} m={legs}
Ngate_n4_p2 gate_n4 data gate_n4_stack vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} m={legs}
Ngate_n4_n1 gate_n4 data vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} m={legs}
Ngate_n4_n2 gate_n4 tn4_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Ngate_n5_p1 gate_n5_stack tn5_b nrail vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} m={legs}
Ngate_n5_p2 gate_n5 data gate_n5_stack vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} m={legs}
Ngate_n5_n1 gate_n5 data vss vss nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} m={legs}
Ngate_n5_n2 gate_n5 tn5_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}

* Hold every pull-down gate low in an idle leg
Nkeep_n_base gate_n_base active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nkeep_n_0 gate_n0 active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nkeep_n_1 gate_n1 active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nkeep_n_2 gate_n2 active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nkeep_n_3 gate_n3 active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nkeep_n_4 gate_n4 active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}
Nkeep_n_5 gate_n5 active_b vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs}

* Pull-up branches, resistors on the pad side to keep the switch drains off the pad node
* Each resistor is its branch's share of 1200 ohm less the switch at tt, so the branches
* are binary at tt and the base carries 69% of the path conductance.
* The pull-up switches are slvt and the pull-down switches lvt. An rvt switch loses more
* drive from tt to ss_hot and carried 24% of its branch there with resistors at 0.85 of
* nominal. Widening rvt to match put 0.9 fF more on the pad, where these flavours at nearly
* the same fins put slightly less.
Nsw_p_base mid_p_base gate_p_base vdd vdd pmos_slvt l=20n nfin=34 asej={junction_area(34)} adej={junction_area(34)} psej={junction_perimeter(34)} pdej={junction_perimeter(34)} m={legs} ; slvt for drive at ss_hot, 14% of the branch there and 19% with resistors at 0.85
Rp_base mid_p_base pad {1544*res_scale} m={legs}
Nsw_p0 mid_p0 gate_p0 vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs} ; slvt as the other switches, 8% at ss_hot
Rp0 mid_p0 pad {107605*res_scale} m={legs}
Nsw_p1 mid_p1 gate_p1 vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs} ; slvt, 15% at ss_hot and 19% with resistors at 0.85
Rp1 mid_p1 pad {50515*res_scale} m={legs}
Nsw_p2 mid_p2 gate_p2 vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} m={legs} ; slvt, 15% at ss_hot and 19% with resistors at 0.85
Rp2 mid_p2 pad {25257*res_scale} m={legs}
Nsw_p3 mid_p3 gate_p3 vdd vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} m={legs} ; slvt, 15% at ss_hot and 19% with resistors at 0.85
Rp3 mid_p3 pad {12629*res_scale} m={legs}
Nsw_p4 mid_p4 gate_p4 vdd vdd pmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} m={legs} ; slvt, 15% at ss_hot and 19% with resistors at 0.85
Rp4 mid_p4 pad {6315*res_scale} m={legs}
Nsw_p5 mid_p5 gate_p5 vdd vdd pmos_slvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} m={legs} ; slvt, 15% at ss_hot and 19% with resistors at 0.85
Rp5 mid_p5 pad {3157*res_scale} m={legs}

* Pull-down branches, resistors on the pad side
* Keep these lvt, not slvt. With slvt on both sides the driver's operating point at ff_cold
* found no solution in the grouped driver deck, while either side alone converged.
Nsw_n_base mid_n_base gate_n_base vss vss nmos_lvt l=20n nfin=26 asej={junction_area(26)} adej={junction_area(26)} psej={junction_perimeter(26)} pdej={junction_perimeter(26)} m={legs} ; lvt and 26 fins for drive at ss_hot, 14% of the branch there and 18% with resistors at 0.85
Rn_base mid_n_base pad {1534*res_scale} m={legs}
Nsw_n0 mid_n0 gate_n0 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs} ; lvt as the other pull-down switches, 6% at ss_hot
Rn0 mid_n0 pad {108930*res_scale} m={legs}
Nsw_n1 mid_n1 gate_n1 vss vss nmos_lvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} m={legs} ; lvt, 11% at ss_hot
Rn1 mid_n1 pad {51801*res_scale} m={legs}
Nsw_n2 mid_n2 gate_n2 vss vss nmos_lvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} m={legs} ; lvt, 11% at ss_hot
Rn2 mid_n2 pad {25900*res_scale} m={legs}
Nsw_n3 mid_n3 gate_n3 vss vss nmos_lvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} m={legs} ; lvt, 15% at ss_hot and 19% with resistors at 0.85
Rn3 mid_n3 pad {12508*res_scale} m={legs}
Nsw_n4 mid_n4 gate_n4 vss vss nmos_lvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} m={legs} ; lvt, 15% at ss_hot and 19% with resistors at 0.85
Rn4 mid_n4 pad {6255*res_scale} m={legs}
Nsw_n5 mid_n5 gate_n5 vss vss nmos_lvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} m={legs} ; lvt, 15% at ss_hot and 19% with resistors at 0.85
Rn5 mid_n5 pad {3127*res_scale} m={legs}

* Wire loads
Cw_sm_b sm_b vss {0.15f*wire_scale} m={legs}
Cw_sa_b sa_b vss {0.15f*wire_scale} m={legs}
Cw_sb_b sb_b vss {0.15f*wire_scale} m={legs}
Cw_active active vss {0.15f*wire_scale} m={legs}
Cw_active_stack1 active_stack1 vss {0.15f*wire_scale} m={legs}
Cw_active_stack2 active_stack2 vss {0.15f*wire_scale} m={legs}
Cw_mux_m_pstack mux_m_pstack vss {0.15f*wire_scale} m={legs}
Cw_mux_m_nstack mux_m_nstack vss {0.15f*wire_scale} m={legs}
Cw_mux_a_pstack mux_a_pstack vss {0.15f*wire_scale} m={legs}
Cw_mux_a_nstack mux_a_nstack vss {0.15f*wire_scale} m={legs}
Cw_mux_b_pstack mux_b_pstack vss {0.15f*wire_scale} m={legs}
Cw_mux_b_nstack mux_b_nstack vss {0.15f*wire_scale} m={legs}
Cw_data_b data_b vss {0.15f*wire_scale} m={legs}
Cw_data data vss {0.15f*wire_scale} m={legs}
Cw_active_b active_b vss {0.15f*wire_scale} m={legs}
Cw_nrail nrail vss {0.15f*wire_scale} m={legs}
Cw_tn0_b tn0_b vss {0.15f*wire_scale} m={legs}
Cw_tn1_b tn1_b vss {0.15f*wire_scale} m={legs}
Cw_tn2_b tn2_b vss {0.15f*wire_scale} m={legs}
Cw_tn3_b tn3_b vss {0.15f*wire_scale} m={legs}
Cw_tn4_b tn4_b vss {0.15f*wire_scale} m={legs}
Cw_tn5_b tn5_b vss {0.15f*wire_scale} m={legs}
Cw_gate_p_base gate_p_base vss {0.15f*wire_scale} m={legs}
Cw_gate_p0 gate_p0 vss {0.15f*wire_scale} m={legs}
Cw_gate_p0_stack gate_p0_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_p1 gate_p1 vss {0.15f*wire_scale} m={legs}
Cw_gate_p1_stack gate_p1_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_p2 gate_p2 vss {0.15f*wire_scale} m={legs}
Cw_gate_p2_stack gate_p2_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_p3 gate_p3 vss {0.15f*wire_scale} m={legs}
Cw_gate_p3_stack gate_p3_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_p4 gate_p4 vss {0.15f*wire_scale} m={legs}
Cw_gate_p4_stack gate_p4_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_p5 gate_p5 vss {0.15f*wire_scale} m={legs}
Cw_gate_p5_stack gate_p5_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_n_base gate_n_base vss {0.15f*wire_scale} m={legs}
Cw_gate_n0 gate_n0 vss {0.15f*wire_scale} m={legs}
Cw_gate_n0_stack gate_n0_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_n1 gate_n1 vss {0.15f*wire_scale} m={legs}
Cw_gate_n1_stack gate_n1_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_n2 gate_n2 vss {0.15f*wire_scale} m={legs}
Cw_gate_n2_stack gate_n2_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_n3 gate_n3 vss {0.15f*wire_scale} m={legs}
Cw_gate_n3_stack gate_n3_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_n4 gate_n4 vss {0.15f*wire_scale} m={legs}
Cw_gate_n4_stack gate_n4_stack vss {0.15f*wire_scale} m={legs}
Cw_gate_n5 gate_n5 vss {0.15f*wire_scale} m={legs}
Cw_gate_n5_stack gate_n5_stack vss {0.15f*wire_scale} m={legs}
Cw_mid_p_base mid_p_base vss {0.15f*wire_scale} m={legs}
Cw_mid_p0 mid_p0 vss {0.15f*wire_scale} m={legs}
Cw_mid_p1 mid_p1 vss {0.15f*wire_scale} m={legs}
Cw_mid_p2 mid_p2 vss {0.15f*wire_scale} m={legs}
Cw_mid_p3 mid_p3 vss {0.15f*wire_scale} m={legs}
Cw_mid_p4 mid_p4 vss {0.15f*wire_scale} m={legs}
Cw_mid_p5 mid_p5 vss {0.15f*wire_scale} m={legs}
Cw_mid_n_base mid_n_base vss {0.15f*wire_scale} m={legs}
Cw_mid_n0 mid_n0 vss {0.15f*wire_scale} m={legs}
Cw_mid_n1 mid_n1 vss {0.15f*wire_scale} m={legs}
Cw_mid_n2 mid_n2 vss {0.15f*wire_scale} m={legs}
Cw_mid_n3 mid_n3 vss {0.15f*wire_scale} m={legs}
Cw_mid_n4 mid_n4 vss {0.15f*wire_scale} m={legs}
Cw_mid_n5 mid_n5 vss {0.15f*wire_scale} m={legs}
Cw_pad pad vss {0.15f*wire_scale} m={legs}
.ends sst_leg_group

.options method=gear
.control
tran 0.5p 5.2e-10 0 1p uic

* Take the levels from the settled supply
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let skew = 0
let edge = 0
let missing = 0

* Compare the six arrivals after source edge 1
let first = 1
let last = 0
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_pre)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_pre)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_pre)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_preb)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_preb)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_preb)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_main)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_main)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_main)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_mainb)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_mainb)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_mainb)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_post)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_post)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_post)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_postb)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_postb)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_postb)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let skew = max(skew, last - first)

* Compare the six arrivals after source edge 2
let first = 1
let last = 0
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_pre)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_pre)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_pre)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_preb)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_preb)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_preb)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_main)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_main)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_main)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_mainb)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_mainb)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_mainb)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_post)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_post)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_post)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_postb)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_postb)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_postb)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let skew = max(skew, last - first)

* Compare the six arrivals after source edge 3
let first = 1
let last = 0
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_pre)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_pre)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_pre)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_preb)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_preb)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_preb)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_main)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_main)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_main)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_mainb)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_mainb)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_mainb)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_post)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_post)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_post)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_postb)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_postb)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_postb)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let skew = max(skew, last - first)

* Report, or fail on any missing measure
if missing > 0
  echo FAIL tap_buf: $&missing streams missed an edge
else
  let skew_ps = skew * 1e12
  let edge_ps = edge * 1e12
  echo skew_ps = $&skew_ps
  echo edge_ps = $&edge_ps
end
.endc
.end
