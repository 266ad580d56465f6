* Texra lane
.subckt tx_lane b0 b1 b2 b3 b4 b5 b6 b7 ck2g ck4g ckp ckn iref sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8
+ sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sa0 sa1 sa2 sa3 sa4 sa5
+ sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sb0 sb1 sb2
+ sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 txp txn vdd vss

* byte and quarter-rate clocks
Xck2buf ck2g ck2 ck2b vdd vss ckbuf
Xck4buf ck4g ck4 ck4b vdd vss ckbuf

* half-rate clock, straight to the ffe_mux clock pins
Xckrx ckp ckn iref ck8 ck8b vdd vss ckrx

* serializer ranks
Xser b0 b1 b2 b3 b4 b5 b6 b7 ck2 ck2b ck4 ck4b ev od vdd vss serializer

* tap streams
Xffe ev od ck8 ck8b pre preb main mainb post postb vdd vss ffe_mux

* legs and pads
Xdrv pre preb main mainb post postb sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14
+ sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11
+ sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8
+ sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 tp0 tp1 tp2 tp3 tp4 tp5
+ tn0 tn1 tn2 tn3 tn4 tn5 txp txn vdd vss driver
Xpadp txp vdd vss pad
Xpadn txn vdd vss pad

* wire loads
Cw_ck2 ck2 vss {0.15f*wire_scale}
Cw_ck2b ck2b vss {0.15f*wire_scale}
Cw_ck4 ck4 vss {0.15f*wire_scale}
Cw_ck4b ck4b vss {0.15f*wire_scale}
Cw_ck8 ck8 vss {0.15f*wire_scale}
Cw_ck8b ck8b vss {0.15f*wire_scale}
Cw_ev ev vss {0.15f*wire_scale}
Cw_od od vss {0.15f*wire_scale}
Cw_pre pre vss {0.15f*wire_scale}
Cw_preb preb vss {0.15f*wire_scale}
Cw_main main vss {0.15f*wire_scale}
Cw_mainb mainb vss {0.15f*wire_scale}
Cw_post post vss {0.15f*wire_scale}
Cw_postb postb vss {0.15f*wire_scale}
Cw_txp txp vss {0.15f*wire_scale}
Cw_txn txn vss {0.15f*wire_scale}
.ends tx_lane
