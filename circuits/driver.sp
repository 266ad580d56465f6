* SST driver, 24 legs a side
.subckt driver pre preb main mainb post postb sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12
+ sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9
+ sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sb0 sb1 sb2 sb3 sb4 sb5 sb6
+ sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 tp0 tp1 tp2 tp3
+ tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp txn vdd vss

* Buffer the six streams
* The buffers do not invert, so main high pulls txp up and txn down.
xbuf_pre pre leg_pre vdd vss tap_buf
xbuf_preb preb leg_preb vdd vss tap_buf
xbuf_main main leg_main vdd vss tap_buf
xbuf_mainb mainb leg_mainb vdd vss tap_buf
xbuf_post post leg_post vdd vss tap_buf
xbuf_postb postb leg_postb vdd vss tap_buf

* Distribute each stream along its 24 legs, 0.15 fF of wire a leg
Cw_leg_pre leg_pre vss {24*0.15f*wire_scale}
Cw_leg_preb leg_preb vss {24*0.15f*wire_scale}
Cw_leg_main leg_main vss {24*0.15f*wire_scale}
Cw_leg_mainb leg_mainb vss {24*0.15f*wire_scale}
Cw_leg_post leg_post vss {24*0.15f*wire_scale}
Cw_leg_postb leg_postb vss {24*0.15f*wire_scale}

* Wire loads of the outputs
Cw_txp txp vss {0.15f*wire_scale}
Cw_txn txn vss {0.15f*wire_scale}

* P side legs, main against pre_b and post_b
xleg_p0 leg_main leg_preb leg_postb sm0 sa0 sb0 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p1 leg_main leg_preb leg_postb sm1 sa1 sb1 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p2 leg_main leg_preb leg_postb sm2 sa2 sb2 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p3 leg_main leg_preb leg_postb sm3 sa3 sb3 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p4 leg_main leg_preb leg_postb sm4 sa4 sb4 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p5 leg_main leg_preb leg_postb sm5 sa5 sb5 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p6 leg_main leg_preb leg_postb sm6 sa6 sb6 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p7 leg_main leg_preb leg_postb sm7 sa7 sb7 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p8 leg_main leg_preb leg_postb sm8 sa8 sb8 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p9 leg_main leg_preb leg_postb sm9 sa9 sb9 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p10 leg_main leg_preb leg_postb sm10 sa10 sb10 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p11 leg_main leg_preb leg_postb sm11 sa11 sb11 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p12 leg_main leg_preb leg_postb sm12 sa12 sb12 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p13 leg_main leg_preb leg_postb sm13 sa13 sb13 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p14 leg_main leg_preb leg_postb sm14 sa14 sb14 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p15 leg_main leg_preb leg_postb sm15 sa15 sb15 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p16 leg_main leg_preb leg_postb sm16 sa16 sb16 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p17 leg_main leg_preb leg_postb sm17 sa17 sb17 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p18 leg_main leg_preb leg_postb sm18 sa18 sb18 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p19 leg_main leg_preb leg_postb sm19 sa19 sb19 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p20 leg_main leg_preb leg_postb sm20 sa20 sb20 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p21 leg_main leg_preb leg_postb sm21 sa21 sb21 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p22 leg_main leg_preb leg_postb sm22 sa22 sb22 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg
xleg_p23 leg_main leg_preb leg_postb sm23 sa23 sb23 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp vdd vss sst_leg

* N side legs, main_b against pre and post
xleg_n0 leg_mainb leg_pre leg_post sm0 sa0 sb0 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n1 leg_mainb leg_pre leg_post sm1 sa1 sb1 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n2 leg_mainb leg_pre leg_post sm2 sa2 sb2 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n3 leg_mainb leg_pre leg_post sm3 sa3 sb3 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n4 leg_mainb leg_pre leg_post sm4 sa4 sb4 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n5 leg_mainb leg_pre leg_post sm5 sa5 sb5 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n6 leg_mainb leg_pre leg_post sm6 sa6 sb6 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n7 leg_mainb leg_pre leg_post sm7 sa7 sb7 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n8 leg_mainb leg_pre leg_post sm8 sa8 sb8 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n9 leg_mainb leg_pre leg_post sm9 sa9 sb9 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n10 leg_mainb leg_pre leg_post sm10 sa10 sb10 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n11 leg_mainb leg_pre leg_post sm11 sa11 sb11 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n12 leg_mainb leg_pre leg_post sm12 sa12 sb12 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n13 leg_mainb leg_pre leg_post sm13 sa13 sb13 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n14 leg_mainb leg_pre leg_post sm14 sa14 sb14 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n15 leg_mainb leg_pre leg_post sm15 sa15 sb15 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n16 leg_mainb leg_pre leg_post sm16 sa16 sb16 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n17 leg_mainb leg_pre leg_post sm17 sa17 sb17 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n18 leg_mainb leg_pre leg_post sm18 sa18 sb18 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n19 leg_mainb leg_pre leg_post sm19 sa19 sb19 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n20 leg_mainb leg_pre leg_post sm20 sa20 sb20 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n21 leg_mainb leg_pre leg_post sm21 sa21 sb21 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n22 leg_mainb leg_pre leg_post sm22 sa22 sb22 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
xleg_n23 leg_mainb leg_pre leg_post sm23 sa23 sb23 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txn vdd vss sst_leg
.ends driver
