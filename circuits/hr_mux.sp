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
* The clock devices and the pmos data switches are rows of small units in parallel (m), so
* that under mismatch each unit takes its own offset and the offset of a row averages.
* One-fin data switches put so much junction on q that the clock to q passed 20 ps at
* ss_hot, so the pmos switches use two-fin units and the nmos switches stay whole.
Nmpa q d0b ap vdd pmos_rvt l=20n nfin=2 m=5 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 5 two-fin units against 7 nmos fins: q rises and falls with qb
Nmpac ap ckb vdd vdd pmos_rvt l=20n nfin=1 m=16 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 16 and 14 one-fin units: clock to q 19.6 ps at ss_hot with the junctions of the units
Nmnac an ck vss vss nmos_rvt l=20n nfin=1 m=14 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmna q d0b an vss nmos_rvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)}
Nmpb q d1b bp vdd pmos_rvt l=20n nfin=2 m=5 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpbc bp ck vdd vdd pmos_rvt l=20n nfin=1 m=16 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnbc bn ckb vss vss nmos_rvt l=20n nfin=1 m=14 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnb q d1b bn vss nmos_rvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)}

* Same selection onto qb from the true data
Nmpc qb d0 cp vdd pmos_rvt l=20n nfin=2 m=5 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpcc cp ckb vdd vdd pmos_rvt l=20n nfin=1 m=16 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmncc cn ck vss vss nmos_rvt l=20n nfin=1 m=14 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnc qb d0 cn vss nmos_rvt l=20n nfin=7 asej={junction_area(7)} adej={junction_area(7)} psej={junction_perimeter(7)} pdej={junction_perimeter(7)}
Nmpd qb d1 dp vdd pmos_rvt l=20n nfin=2 m=5 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpdc dp ck vdd vdd pmos_rvt l=20n nfin=1 m=16 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmndc dn ckb vss vss nmos_rvt l=20n nfin=1 m=14 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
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
