* Byte serializer tree
.subckt serializer b0 b1 b2 b3 b4 b5 b6 b7 ck2 ck2b ck4 ck4b ev od vdd vss

* First rank at 2 GHz
* Each first-rank stage takes bits four apart, so ev carries bits 0, 2, 4, 6 and od bits 1, 3, 5, 7.
Xr1a b0 b4 ck2 ck2b r1a vdd vss ser2
Xr1b b2 b6 ck2 ck2b r1b vdd vss ser2
Xr1c b1 b5 ck2 ck2b r1c vdd vss ser2
Xr1d b3 b7 ck2 ck2b r1d vdd vss ser2

* Second rank at 4 GHz
Xr2e r1a r1b ck4 ck4b ev vdd vss ser2
Xr2o r1c r1d ck4 ck4b od vdd vss ser2

* Wire loads
Cwr1a r1a vss {0.15f*wire_scale}
Cwr1b r1b vss {0.15f*wire_scale}
Cwr1c r1c vss {0.15f*wire_scale}
Cwr1d r1d vss {0.15f*wire_scale}
.ends serializer
