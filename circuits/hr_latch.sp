* Half-rate retiming latch
.subckt hr_latch d ck ckb q vdd vss

* Sample while ck is high
Nmpd ip d vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: at ss_hot with doubled wire loads 2 fins left the next latch half written when its window closed
Nmpc n ckb ip vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnc n ck in vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnd in d vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}

* Drive q
Nmpo q n vdd vdd pmos_rvt l=20n nfin=5 asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; 5 fins: an hr_mux input of 25 fins, the next latch of 8 and their wire
Nmno q n vss vss nmos_rvt l=20n nfin=5 asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)}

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
