* Half-rate output mux
.subckt hr_mux d0 d1 ck ckb q qb vdd vss

* Complement the data
Nmp0 d0b d0 vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: d0b settles well inside the half period with the q stacks on it
Nmn0 d0b d0 vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmp1 d1b d1 vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmn1 d1b d1 vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}

* Select onto q, d0 while ck is high and d1 while ck is low
* The outputs are driven straight from the clocked stacks. An output inverter after the
* select node cost 10 ps at ss_hot once the junctions were counted, and the limit is 20 ps.
* The clock devices sit at the rails so that the stack nodes start every selection from
* the same state and the delay does not follow the previous bit.
Nmpa q d0b ap vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)} ; 10 and 7 fins: q rises and falls within 1 ps of qb
Nmpac ap ckb vdd vdd pmos_rvt l=20n nfin=14 asej={junction_area(14)} adej={junction_area(14)} psej={junction_perimeter(14)} pdej={junction_perimeter(14)} ; 14 and 11 fins: clock to q 17.5 ps at ss_hot
Nmnac an ck vss vss nmos_rvt l=20n nfin=11 asej={junction_area(11)} adej={junction_area(11)} psej={junction_perimeter(11)} pdej={junction_perimeter(11)}
Nmna q d0b an vss nmos_rvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)}
Nmpb q d1b bp vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmpbc bp ck vdd vdd pmos_rvt l=20n nfin=14 asej={junction_area(14)} adej={junction_area(14)} psej={junction_perimeter(14)} pdej={junction_perimeter(14)}
Nmnbc bn ckb vss vss nmos_rvt l=20n nfin=11 asej={junction_area(11)} adej={junction_area(11)} psej={junction_perimeter(11)} pdej={junction_perimeter(11)}
Nmnb q d1b bn vss nmos_rvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)}

* Same selection onto qb from the true data
Nmpc qb d0 cp vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmpcc cp ckb vdd vdd pmos_rvt l=20n nfin=14 asej={junction_area(14)} adej={junction_area(14)} psej={junction_perimeter(14)} pdej={junction_perimeter(14)}
Nmncc cn ck vss vss nmos_rvt l=20n nfin=11 asej={junction_area(11)} adej={junction_area(11)} psej={junction_perimeter(11)} pdej={junction_perimeter(11)}
Nmnc qb d0 cn vss nmos_rvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)}
Nmpd qb d1 dp vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmpdc dp ck vdd vdd pmos_rvt l=20n nfin=14 asej={junction_area(14)} adej={junction_area(14)} psej={junction_perimeter(14)} pdej={junction_perimeter(14)}
Nmndc dn ckb vss vss nmos_rvt l=20n nfin=11 asej={junction_area(11)} adej={junction_area(11)} psej={junction_perimeter(11)} pdej={junction_perimeter(11)}
Nmnd qb d1 dn vss nmos_rvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)}

* Wire loads
Cwd0b d0b vss {0.15f*wire_scale}
Cwd1b d1b vss {0.15f*wire_scale}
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
