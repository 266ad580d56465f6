* Half-rate output mux
.subckt hr_mux d0 d1 ck ckb q qb vdd vss

* Complement the data
Nmp0 d0b d0 vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: the complement settles well inside the half period
Nmn0 d0b d0 vss vss nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nmp1 d1b d1 vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nmn1 d1b d1 vss vss nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}

* Select d0 while ck is high, d1 while ck is low
* The clock devices sit at the rails, so the stack nodes start each selection from the
* same state and the delay does not depend on the previous bit.
Nmpa x d0 ap vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: x rises as fast as it falls
Nmpac ap ckb vdd vdd pmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} ; 12 and 9 fins: clock to q within 20 ps at ss_cold and ss_hot
Nmnac an ck vss vss nmos_rvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)}
Nmna x d0 an vss nmos_rvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}
Nmpb x d1 bp vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nmpbc bp ck vdd vdd pmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}
Nmnbc bn ckb vss vss nmos_rvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)}
Nmnb x d1 bn vss nmos_rvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}

* Same selection on the complements
Nmpc xb d0b cp vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nmpcc cp ckb vdd vdd pmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}
Nmncc cn ck vss vss nmos_rvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)}
Nmnc xb d0b cn vss nmos_rvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}
Nmpd xb d1b dp vdd pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nmpdc dp ck vdd vdd pmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}
Nmndc dn ckb vss vss nmos_rvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)}
Nmnd xb d1b dn vss nmos_rvt l=20n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)}

* Drive q and qb
Nmpq q x vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; 10 and 8 fins: a tap buffer input of 10 fins a side, q to qb skew under 1 ps
Nmnq q x vss vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nmpqb qb xb vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnqb qb xb vss vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}

* Wire loads
Cwd0b d0b vss {0.15f*wire_scale}
Cwd1b d1b vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwxb xb vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
Cwqb qb vss {0.15f*wire_scale}
Cwap ap vss {0.15f*wire_scale}
Cwan an vss {0.15f*wire_scale}
Cwbp bp vss {0.15f*wire_scale}
Cwbn bn vss {0.15f*wire_scale}
Cwcp cp vss {0.15f*wire_scale}
Cwcn cn vss {0.15f*wire_scale}
Cwdp dp vss {0.15f*wire_scale}
Cwdn dn vss {0.15f*wire_scale}
.ends hr_mux
