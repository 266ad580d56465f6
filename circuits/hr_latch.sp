* Half-rate retiming latch
.subckt hr_latch d ck ckb q vdd vss

* Sample while ck is high
Nmpd ip d vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: the data settles a quarter period before the closing edge
Nmpc n ckb ip vdd pmos_rvt l=20n nfin=2
Nmnc n ck in vss nmos_rvt l=20n nfin=2
Nmnd in d vss vss nmos_rvt l=20n nfin=2

* Drive q
Nmpo q n vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins: an hr_mux input of 20 fins and the next latch
Nmno q n vss vss nmos_rvt l=20n nfin=4

* Hold while ck is low
Nmpk kp q vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: clocked off while the input drives
Nmpkc n ck kp vdd pmos_rvt l=20n nfin=1
Nmnkc n ckb kn vss nmos_rvt l=20n nfin=1
Nmnk kn q vss vss nmos_rvt l=20n nfin=1

* Wire loads
Cwn n vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
Cwip ip vss {0.15f*wire_scale}
Cwin in vss {0.15f*wire_scale}
Cwkp kp vss {0.15f*wire_scale}
Cwkn kn vss {0.15f*wire_scale}
.ends hr_latch
