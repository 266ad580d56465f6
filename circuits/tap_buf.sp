* Stream buffer
.subckt tap_buf a y vdd vss

* Two inverters, non-inverting
Nin_n mid a vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}     ; 1.2 fF for the hr_mux output
Nin_p mid a vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nout_n y mid vss vss nmos_rvt l=20n nfin=54 asej={junction_area(54)} adej={junction_area(54)} psej={junction_perimeter(54)} pdej={junction_perimeter(54)}    ; 24 leg inputs of 6 fins and their wire, 18 ps at ss_hot
Nout_p y mid vdd vdd pmos_rvt l=20n nfin=63 asej={junction_area(63)} adej={junction_area(63)} psej={junction_perimeter(63)} pdej={junction_perimeter(63)}    ; the nmos ratio of 7 to 6 kept

* Wire loads
Cw_mid mid vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
.ends tap_buf
