* Texra package channel

* Report only faulty K sets, because lines that are not adjacent are left uncoupled
.options indverbosity=1

* Series branch of one section
.subckt channel_series a1p a1n vp vn a2p a2n b1p b1n bvp bvn b2p b2n
* a1p
Rdca1p a1p a1p1 0.6667 ; 1 ohm/mm, a fine line of about 16 um2 of copper
Rs1a1p a1p1 a1p2 0.4
Ls1a1p a1p1 a1p2 37.09p ; rungs at 1.7, 9.9 and 106 GHz, so R rises as sqrt(f) above 0.7 GHz
Rs2a1p a1p2 a1p3 1.425
Ls2a1p a1p2 a1p3 22.97p
Rs3a1p a1p3 a1p4 10.08
Ls3a1p a1p3 a1p4 15.17p
La1p a1p4 b1p 205.2p ; 0.308 nH/mm, odd mode 50 ohm and 6.5 ps/mm at 8 GHz
* a1n
Rdca1n a1n a1n1 0.6667
Rs1a1n a1n1 a1n2 0.4
Ls1a1n a1n1 a1n2 37.09p
Rs2a1n a1n2 a1n3 1.425
Ls2a1n a1n2 a1n3 22.97p
Rs3a1n a1n3 a1n4 10.08
Ls3a1n a1n3 a1n4 15.17p
La1n a1n4 b1n 205.2p
* vp
Rdcvp vp vp1 0.6667
Rs1vp vp1 vp2 0.4
Ls1vp vp1 vp2 37.09p
Rs2vp vp2 vp3 1.425
Ls2vp vp2 vp3 22.97p
Rs3vp vp3 vp4 10.08
Ls3vp vp3 vp4 15.17p
Lvp vp4 bvp 205.2p
* vn
Rdcvn vn vn1 0.6667
Rs1vn vn1 vn2 0.4
Ls1vn vn1 vn2 37.09p
Rs2vn vn2 vn3 1.425
Ls2vn vn2 vn3 22.97p
Rs3vn vn3 vn4 10.08
Ls3vn vn3 vn4 15.17p
Lvn vn4 bvn 205.2p
* a2p
Rdca2p a2p a2p1 0.6667
Rs1a2p a2p1 a2p2 0.4
Ls1a2p a2p1 a2p2 37.09p
Rs2a2p a2p2 a2p3 1.425
Ls2a2p a2p2 a2p3 22.97p
Rs3a2p a2p3 a2p4 10.08
Ls3a2p a2p3 a2p4 15.17p
La2p a2p4 b2p 205.2p
* a2n
Rdca2n a2n a2n1 0.6667
Rs1a2n a2n1 a2n2 0.4
Ls1a2n a2n1 a2n2 37.09p
Rs2a2n a2n2 a2n3 1.425
Ls2a2n a2n2 a2n3 22.97p
Rs3a2n a2n3 a2n4 10.08
Ls3a2n a2n3 a2n4 15.17p
La2n a2n4 b2n 205.2p

* Magnetic coupling
* A homogeneous stripline has equal inductive and capacitive coupling ratios, so its far-end
* crosstalk cancels. The inter-pair K is set four times the capacitive ratio of 0.02 to stand for
* the uneven permittivity of core and prepreg, and gives -26 dB far-end crosstalk at 8 GHz.
Ka1 La1p La1n 0.1 ; intra-pair, equal to the capacitive ratio
Kv Lvp Lvn 0.1
Ka2 La2p La2n 0.1
Kx1 La1n Lvp 0.08112
Kx2 Lvn La2p 0.08112
.ends channel_series

* Shunt branch of one section, part=0.5 at either end
.subckt channel_shunt a1p a1n vp vn a2p a2n params: part=1
* a1p
Cga1p a1p 0 {64.52f*part} ; 0.1075 pF/mm in all, 10% of it to the partner line
Rd1a1p a1p a1pd1 {37.37k/part} ; tan delta 0.069 from 0.5 to 40 GHz, about 1.6 of the 6 dB at 8 GHz
Cd1a1p a1pd1 0 {7.223f*part}
Rd2a1p a1p a1pd2 {6.689k/part}
Cd2a1p a1pd2 0 {5.32f*part}
Rd3a1p a1p a1pd3 {649.6/part}
Cd3a1p a1pd3 0 {7.223f*part}
* a1n
Cga1n a1n 0 {63.08f*part} ; less the inter-pair share, so every line has the same total
Rd1a1n a1n a1nd1 {37.37k/part}
Cd1a1n a1nd1 0 {7.223f*part}
Rd2a1n a1n a1nd2 {6.689k/part}
Cd2a1n a1nd2 0 {5.32f*part}
Rd3a1n a1n a1nd3 {649.6/part}
Cd3a1n a1nd3 0 {7.223f*part}
* vp
Cgvp vp 0 {63.08f*part}
Rd1vp vp vpd1 {37.37k/part}
Cd1vp vpd1 0 {7.223f*part}
Rd2vp vp vpd2 {6.689k/part}
Cd2vp vpd2 0 {5.32f*part}
Rd3vp vp vpd3 {649.6/part}
Cd3vp vpd3 0 {7.223f*part}
* vn
Cgvn vn 0 {63.08f*part}
Rd1vn vn vnd1 {37.37k/part}
Cd1vn vnd1 0 {7.223f*part}
Rd2vn vn vnd2 {6.689k/part}
Cd2vn vnd2 0 {5.32f*part}
Rd3vn vn vnd3 {649.6/part}
Cd3vn vnd3 0 {7.223f*part}
* a2p
Cga2p a2p 0 {63.08f*part}
Rd1a2p a2p a2pd1 {37.37k/part}
Cd1a2p a2pd1 0 {7.223f*part}
Rd2a2p a2p a2pd2 {6.689k/part}
Cd2a2p a2pd2 0 {5.32f*part}
Rd3a2p a2p a2pd3 {649.6/part}
Cd3a2p a2pd3 0 {7.223f*part}
* a2n
Cga2n a2n 0 {64.52f*part}
Rd1a2n a2n a2nd1 {37.37k/part}
Cd1a2n a2nd1 0 {7.223f*part}
Rd2a2n a2n a2nd2 {6.689k/part}
Cd2a2n a2nd2 0 {5.32f*part}
Rd3a2n a2n a2nd3 {649.6/part}
Cd3a2n a2nd3 0 {7.223f*part}

* Coupling capacitance
Cma1 a1p a1n {7.168f*part}
Cmv vp vn {7.168f*part}
Cma2 a2p a2n {7.168f*part}
Cx1 a1n vp {1.434f*part}
Cx2 vn a2p {1.434f*part}
.ends channel_shunt

* Channel, 20 mm in 30 sections
.subckt channel a1p a1n vp vn a2p a2n fa1p fa1n fvp fvn fa2p fa2n
Xnear a1p a1n vp vn a2p a2n channel_shunt part=0.5
Xs1 a1p a1n vp vn a2p a2n a1p_1 a1n_1 vp_1 vn_1 a2p_1 a2n_1 channel_series
Xp1 a1p_1 a1n_1 vp_1 vn_1 a2p_1 a2n_1 channel_shunt
Xs2 a1p_1 a1n_1 vp_1 vn_1 a2p_1 a2n_1 a1p_2 a1n_2 vp_2 vn_2 a2p_2 a2n_2 channel_series
Xp2 a1p_2 a1n_2 vp_2 vn_2 a2p_2 a2n_2 channel_shunt
Xs3 a1p_2 a1n_2 vp_2 vn_2 a2p_2 a2n_2 a1p_3 a1n_3 vp_3 vn_3 a2p_3 a2n_3 channel_series
Xp3 a1p_3 a1n_3 vp_3 vn_3 a2p_3 a2n_3 channel_shunt
Xs4 a1p_3 a1n_3 vp_3 vn_3 a2p_3 a2n_3 a1p_4 a1n_4 vp_4 vn_4 a2p_4 a2n_4 channel_series
Xp4 a1p_4 a1n_4 vp_4 vn_4 a2p_4 a2n_4 channel_shunt
Xs5 a1p_4 a1n_4 vp_4 vn_4 a2p_4 a2n_4 a1p_5 a1n_5 vp_5 vn_5 a2p_5 a2n_5 channel_series
Xp5 a1p_5 a1n_5 vp_5 vn_5 a2p_5 a2n_5 channel_shunt
Xs6 a1p_5 a1n_5 vp_5 vn_5 a2p_5 a2n_5 a1p_6 a1n_6 vp_6 vn_6 a2p_6 a2n_6 channel_series
Xp6 a1p_6 a1n_6 vp_6 vn_6 a2p_6 a2n_6 channel_shunt
Xs7 a1p_6 a1n_6 vp_6 vn_6 a2p_6 a2n_6 a1p_7 a1n_7 vp_7 vn_7 a2p_7 a2n_7 channel_series
Xp7 a1p_7 a1n_7 vp_7 vn_7 a2p_7 a2n_7 channel_shunt
Xs8 a1p_7 a1n_7 vp_7 vn_7 a2p_7 a2n_7 a1p_8 a1n_8 vp_8 vn_8 a2p_8 a2n_8 channel_series
Xp8 a1p_8 a1n_8 vp_8 vn_8 a2p_8 a2n_8 channel_shunt
Xs9 a1p_8 a1n_8 vp_8 vn_8 a2p_8 a2n_8 a1p_9 a1n_9 vp_9 vn_9 a2p_9 a2n_9 channel_series
Xp9 a1p_9 a1n_9 vp_9 vn_9 a2p_9 a2n_9 channel_shunt
Xs10 a1p_9 a1n_9 vp_9 vn_9 a2p_9 a2n_9 a1p_10 a1n_10 vp_10 vn_10 a2p_10 a2n_10 channel_series
Xp10 a1p_10 a1n_10 vp_10 vn_10 a2p_10 a2n_10 channel_shunt
Xs11 a1p_10 a1n_10 vp_10 vn_10 a2p_10 a2n_10 a1p_11 a1n_11 vp_11 vn_11 a2p_11 a2n_11 channel_series
Xp11 a1p_11 a1n_11 vp_11 vn_11 a2p_11 a2n_11 channel_shunt
Xs12 a1p_11 a1n_11 vp_11 vn_11 a2p_11 a2n_11 a1p_12 a1n_12 vp_12 vn_12 a2p_12 a2n_12 channel_series
Xp12 a1p_12 a1n_12 vp_12 vn_12 a2p_12 a2n_12 channel_shunt
Xs13 a1p_12 a1n_12 vp_12 vn_12 a2p_12 a2n_12 a1p_13 a1n_13 vp_13 vn_13 a2p_13 a2n_13 channel_series
Xp13 a1p_13 a1n_13 vp_13 vn_13 a2p_13 a2n_13 channel_shunt
Xs14 a1p_13 a1n_13 vp_13 vn_13 a2p_13 a2n_13 a1p_14 a1n_14 vp_14 vn_14 a2p_14 a2n_14 channel_series
Xp14 a1p_14 a1n_14 vp_14 vn_14 a2p_14 a2n_14 channel_shunt
Xs15 a1p_14 a1n_14 vp_14 vn_14 a2p_14 a2n_14 a1p_15 a1n_15 vp_15 vn_15 a2p_15 a2n_15 channel_series
Xp15 a1p_15 a1n_15 vp_15 vn_15 a2p_15 a2n_15 channel_shunt
Xs16 a1p_15 a1n_15 vp_15 vn_15 a2p_15 a2n_15 a1p_16 a1n_16 vp_16 vn_16 a2p_16 a2n_16 channel_series
Xp16 a1p_16 a1n_16 vp_16 vn_16 a2p_16 a2n_16 channel_shunt
Xs17 a1p_16 a1n_16 vp_16 vn_16 a2p_16 a2n_16 a1p_17 a1n_17 vp_17 vn_17 a2p_17 a2n_17 channel_series
Xp17 a1p_17 a1n_17 vp_17 vn_17 a2p_17 a2n_17 channel_shunt
Xs18 a1p_17 a1n_17 vp_17 vn_17 a2p_17 a2n_17 a1p_18 a1n_18 vp_18 vn_18 a2p_18 a2n_18 channel_series
Xp18 a1p_18 a1n_18 vp_18 vn_18 a2p_18 a2n_18 channel_shunt
Xs19 a1p_18 a1n_18 vp_18 vn_18 a2p_18 a2n_18 a1p_19 a1n_19 vp_19 vn_19 a2p_19 a2n_19 channel_series
Xp19 a1p_19 a1n_19 vp_19 vn_19 a2p_19 a2n_19 channel_shunt
Xs20 a1p_19 a1n_19 vp_19 vn_19 a2p_19 a2n_19 a1p_20 a1n_20 vp_20 vn_20 a2p_20 a2n_20 channel_series
Xp20 a1p_20 a1n_20 vp_20 vn_20 a2p_20 a2n_20 channel_shunt
Xs21 a1p_20 a1n_20 vp_20 vn_20 a2p_20 a2n_20 a1p_21 a1n_21 vp_21 vn_21 a2p_21 a2n_21 channel_series
Xp21 a1p_21 a1n_21 vp_21 vn_21 a2p_21 a2n_21 channel_shunt
Xs22 a1p_21 a1n_21 vp_21 vn_21 a2p_21 a2n_21 a1p_22 a1n_22 vp_22 vn_22 a2p_22 a2n_22 channel_series
Xp22 a1p_22 a1n_22 vp_22 vn_22 a2p_22 a2n_22 channel_shunt
Xs23 a1p_22 a1n_22 vp_22 vn_22 a2p_22 a2n_22 a1p_23 a1n_23 vp_23 vn_23 a2p_23 a2n_23 channel_series
Xp23 a1p_23 a1n_23 vp_23 vn_23 a2p_23 a2n_23 channel_shunt
Xs24 a1p_23 a1n_23 vp_23 vn_23 a2p_23 a2n_23 a1p_24 a1n_24 vp_24 vn_24 a2p_24 a2n_24 channel_series
Xp24 a1p_24 a1n_24 vp_24 vn_24 a2p_24 a2n_24 channel_shunt
Xs25 a1p_24 a1n_24 vp_24 vn_24 a2p_24 a2n_24 a1p_25 a1n_25 vp_25 vn_25 a2p_25 a2n_25 channel_series
Xp25 a1p_25 a1n_25 vp_25 vn_25 a2p_25 a2n_25 channel_shunt
Xs26 a1p_25 a1n_25 vp_25 vn_25 a2p_25 a2n_25 a1p_26 a1n_26 vp_26 vn_26 a2p_26 a2n_26 channel_series
Xp26 a1p_26 a1n_26 vp_26 vn_26 a2p_26 a2n_26 channel_shunt
Xs27 a1p_26 a1n_26 vp_26 vn_26 a2p_26 a2n_26 a1p_27 a1n_27 vp_27 vn_27 a2p_27 a2n_27 channel_series
Xp27 a1p_27 a1n_27 vp_27 vn_27 a2p_27 a2n_27 channel_shunt
Xs28 a1p_27 a1n_27 vp_27 vn_27 a2p_27 a2n_27 a1p_28 a1n_28 vp_28 vn_28 a2p_28 a2n_28 channel_series
Xp28 a1p_28 a1n_28 vp_28 vn_28 a2p_28 a2n_28 channel_shunt
Xs29 a1p_28 a1n_28 vp_28 vn_28 a2p_28 a2n_28 a1p_29 a1n_29 vp_29 vn_29 a2p_29 a2n_29 channel_series
Xp29 a1p_29 a1n_29 vp_29 vn_29 a2p_29 a2n_29 channel_shunt
Xs30 a1p_29 a1n_29 vp_29 vn_29 a2p_29 a2n_29 fa1p fa1n fvp fvn fa2p fa2n channel_series
Xp30 fa1p fa1n fvp fvn fa2p fa2n channel_shunt part=0.5
.ends channel
