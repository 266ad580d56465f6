* Half-rate retiming latch
.subckt hr_latch d ck ckb q vdd vss

* Sample while ck is high
Nmpd ip d vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: the data settles a quarter period before the closing edge
Nmpc n ckb ip vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnc n ck in vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnd in d vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}

* Drive q
Nmpo q n vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: an hr_mux input of 25 fins and the next latch
Nmno q n vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}

* Hold while ck is low
Nmpk kp q vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: clocked off while the input drives
Nmpkc n ck kp vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnkc n ckb kn vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnk kn q vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Wire loads
Cwn n vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
Cwip ip vss {0.15f*wire_scale}
Cwin in vss {0.15f*wire_scale}
Cwkp kp vss {0.15f*wire_scale}
Cwkn kn vss {0.15f*wire_scale}
.ends hr_latch
