* Stream buffer
.subckt tap_buf a y vdd vss

* Two inverters, non-inverting
Nin_n mid a vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}     ; 1.2 fF for the hr_mux output
Nin_p mid a vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nout_n y mid vss vss nmos_rvt l=20n nfin=36 asej={junction_area(36)} adej={junction_area(36)} psej={junction_perimeter(36)} pdej={junction_perimeter(36)}    ; 24 leg inputs and their wire, under 20 ps at ss_hot
Nout_p y mid vdd vdd pmos_rvt l=20n nfin=42 asej={junction_area(42)} adej={junction_area(42)} psej={junction_perimeter(42)} pdej={junction_perimeter(42)}    ; rise and fall arrivals within 0.1 ps

* Wire loads
Cw_mid mid vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
.ends tap_buf
