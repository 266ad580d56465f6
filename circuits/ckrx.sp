* Clock receiver with duty-cycle correction
.subckt ckrx ckp ckn iref ck ckb vdd vss

* Bias mirror input
Nbias_diode iref iref vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 10 uA a fin, every tail mirrors this density

* Input coupling
Rin_top vdd in_bias {140k*res_scale}
Rin_bottom in_bias vss {260k*res_scale}
Cin_bias in_bias vss {100f*cap_scale}
Ccouple_p ckp gate_p {20f*cap_scale}
Ccouple_n ckn gate_n {20f*cap_scale}
Rbias_p in_bias gate_p {20k*res_scale}
Rbias_n in_bias gate_n {20k*res_scale}

* CML stage
Ncml_p cml_n gate_p cml_tail vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; slvt: gates near 0.45 V leave the tail 0.2 V at ss_cold
Ncml_n cml_p gate_n cml_tail vss nmos_slvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Ncml_tail cml_tail iref vss vss nmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; 120 uA keeps the 8 GHz swing near 0.25 V peak to peak
Rload_p vdd cml_n {3.75k*res_scale}
Rload_n vdd cml_p {3.75k*res_scale}

* Slicer, AC coupled and biased by the duty loop
Cslicer cml_p slicer_in {12f*cap_scale}
Rslicer slicer_bias slicer_in {3k*res_scale}
Nslicer_n slicer_out slicer_in vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt: at ss_cold an rvt slicer missed whole periods of the 0.27 V swing and the loop rang
Nslicer_p slicer_out slicer_in vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Cdummy cml_n dummy_in {12f*cap_scale}
Rdummy trip_ref dummy_in {5k*res_scale}
Ndummy_n dummy_out dummy_in vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; loads cml_n as the slicer loads cml_p
Ndummy_p dummy_out dummy_in vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nsplit_n split slicer_out vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; slvt: full swing at 8 GHz at ss_cold
Nsplit_p split slicer_out vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}

* True path to ck
Ntrue1_n true1 split vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Ntrue1_p true1 split vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Ntrue2_n true2 true1 vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; slvt: more overdrive, less delay shift per mV of mismatch
Ntrue2_p true2 true1 vdd vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Ndrive_ck_n ck true2 vss vss nmos_slvt l=20n nfin=1 m=9 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; drives the ffe_mux clock pins, 12 to 9 centres rise and fall, in one-fin units because a whole driver's offset set most of the ck to ckb skew under mismatch
Ndrive_ck_p ck true2 vdd vdd pmos_slvt l=20n nfin=1 m=12 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Complement path to ckb
Npass_n split vdd comp1 vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; pass gate stands in for one inverter delay
Npass_p split vss comp1 vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Ncomp2_n comp2 comp1 vss vss nmos_slvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Ncomp2_p comp2 comp1 vdd vdd pmos_slvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Ndrive_ckb_n ckb comp2 vss vss nmos_slvt l=20n nfin=1 m=9 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ndrive_ckb_p ckb comp2 vdd vdd pmos_slvt l=20n nfin=1 m=12 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Cross-coupled aligners
Nalign1_n comp1 true1 vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; half the forward drive, so no hysteresis
Nalign1_p comp1 true1 vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nalign2_n true1 comp1 vss vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nalign2_p true1 comp1 vdd vdd pmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nalign3_n comp2 true2 vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nalign3_p comp2 true2 vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nalign4_n true2 comp2 vss vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nalign4_p true2 comp2 vdd vdd pmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nalign5_n ck ckb vss vss nmos_slvt l=20n nfin=1 m=5 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; output latch at about 0.6 of the drivers pulls the crossings together, in one-fin units as the drivers
Nalign5_p ck ckb vdd vdd pmos_slvt l=20n nfin=1 m=5 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nalign6_n ckb ck vss vss nmos_slvt l=20n nfin=1 m=5 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nalign6_p ckb ck vdd vdd pmos_slvt l=20n nfin=1 m=5 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Duty sense
* Most of the averaging capacitance sits between the two averages, so their difference keeps
* its 100 ns pole while their common level charges in 6 ns. With 350 fF to ground on each
* side the amplifier stayed off for over 100 ns after power-up at ss_cold.
Ravg_ck ck avg_ck {270k*res_scale}
Ravg_ckb ckb avg_ckb {270k*res_scale}
Cavg_diff avg_ck avg_ckb {175f*cap_scale}
Cavg_ck avg_ck vss {20f*cap_scale}
Cavg_ckb avg_ckb vss {20f*cap_scale}

* Error amplifier, first stage of 64 unit pairs
* Every unit is a separate device so that the threshold mismatch of the pair averages; one 2 mV offset here
* moves the duty cycle by 0.14%, and a single pair would carry 21 mV.
Namp1_a0 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; slvt: inputs sit at vdd/2
Namp1_a1 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a2 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a3 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a4 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a5 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a6 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a7 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a8 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a9 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a10 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a11 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a12 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a13 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a14 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a15 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a16 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a17 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a18 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a19 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a20 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a21 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a22 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a23 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a24 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a25 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a26 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a27 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a28 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a29 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a30 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a31 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a32 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a33 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a34 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a35 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a36 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a37 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a38 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a39 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a40 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a41 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a42 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a43 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a44 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a45 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a46 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a47 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a48 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a49 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a50 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a51 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a52 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a53 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a54 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a55 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a56 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a57 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a58 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a59 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a60 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a61 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a62 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_a63 amp1_a avg_ck amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b0 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b1 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b2 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b3 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b4 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b5 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b6 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b7 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b8 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b9 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b10 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b11 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b12 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b13 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b14 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b15 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b16 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b17 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b18 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b19 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b20 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b21 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b22 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b23 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b24 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b25 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b26 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b27 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b28 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b29 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b30 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b31 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b32 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b33 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b34 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b35 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b36 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b37 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b38 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b39 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b40 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b41 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b42 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b43 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b44 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b45 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b46 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b47 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b48 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b49 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b50 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b51 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b52 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b53 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b54 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b55 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b56 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b57 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b58 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b59 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b60 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b61 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b62 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_b63 amp1_b avg_ckb amp1_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp1_tail amp1_tail iref vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Ramp1_a vdd amp1_a {15k*res_scale}
Ramp1_b vdd amp1_b {15k*res_scale}

* Error amplifier, second stage of 16 unit pairs
Namp2_a0 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a1 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a2 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a3 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a4 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a5 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a6 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a7 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a8 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a9 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a10 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a11 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a12 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a13 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a14 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_a15 amp2_a amp1_a amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b0 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b1 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b2 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b3 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b4 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b5 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b6 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b7 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b8 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b9 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b10 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b11 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b12 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b13 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b14 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_b15 amp2_b amp1_b amp2_tail vss nmos_slvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Namp2_tail amp2_tail iref vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Ramp2_a vdd amp2_a {30k*res_scale}
Ramp2_b vdd amp2_b {30k*res_scale}

* Output stage around the slicer trip point
* The mirror sends the difference current through Rtrip, so slicer_bias rests on the trip voltage of a
* replica of the slicer at every corner and the loop only trims the rest.
Namp3_a slicer_bias amp2_b amp3_tail vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Namp3_b amp3_mirror amp2_a amp3_tail vss nmos_slvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Namp3_tail amp3_tail iref vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmirror_in amp3_mirror amp3_mirror vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmirror_out slicer_bias amp3_mirror vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Rtrip slicer_bias trip_ref {4k*res_scale}
Ntrip_n trip_ref trip_ref vss vss nmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; slicer replica in the slicer's flavour, twice its size for a low source resistance
Ntrip_p trip_ref trip_ref vdd vdd pmos_slvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}

* Wire loads
Cwire_in_bias in_bias vss {0.15f*wire_scale}
Cwire_gate_p gate_p vss {0.15f*wire_scale}
Cwire_gate_n gate_n vss {0.15f*wire_scale}
Cwire_cml_tail cml_tail vss {0.15f*wire_scale}
Cwire_cml_p cml_p vss {0.15f*wire_scale}
Cwire_cml_n cml_n vss {0.15f*wire_scale}
Cwire_slicer_in slicer_in vss {0.15f*wire_scale}
Cwire_slicer_out slicer_out vss {0.15f*wire_scale}
Cwire_dummy_in dummy_in vss {0.15f*wire_scale}
Cwire_dummy_out dummy_out vss {0.15f*wire_scale}
Cwire_split split vss {0.15f*wire_scale}
Cwire_true1 true1 vss {0.15f*wire_scale}
Cwire_true2 true2 vss {0.15f*wire_scale}
Cwire_comp1 comp1 vss {0.15f*wire_scale}
Cwire_comp2 comp2 vss {0.15f*wire_scale}
Cwire_ck ck vss {0.15f*wire_scale}
Cwire_ckb ckb vss {0.15f*wire_scale}
Cwire_avg_ck avg_ck vss {0.15f*wire_scale}
Cwire_avg_ckb avg_ckb vss {0.15f*wire_scale}
Cwire_amp1_a amp1_a vss {0.15f*wire_scale}
Cwire_amp1_b amp1_b vss {0.15f*wire_scale}
Cwire_amp1_tail amp1_tail vss {0.15f*wire_scale}
Cwire_amp2_a amp2_a vss {0.15f*wire_scale}
Cwire_amp2_b amp2_b vss {0.15f*wire_scale}
Cwire_amp2_tail amp2_tail vss {0.15f*wire_scale}
Cwire_slicer_bias slicer_bias vss {0.15f*wire_scale}
Cwire_amp3_mirror amp3_mirror vss {0.15f*wire_scale}
Cwire_amp3_tail amp3_tail vss {0.15f*wire_scale}
Cwire_trip_ref trip_ref vss {0.15f*wire_scale}
.ends
