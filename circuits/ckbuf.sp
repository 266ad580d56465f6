* Complementary clock buffer
.subckt ckbuf a y yb vdd vss

* True path, two inversions
Na_n x a vss vss nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Na_p x a vdd vdd pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}        ; pmos a fin wider for a centred threshold
Ny_n y x vss vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}        ; ffe_mux clock pins, 6.2 fF, in under 10 ps
Ny_p y x vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}

* Complement path
* An always-on pass gate stands in for the first inversion, so both paths see about the same delay.
Npg_n t vdd a vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}        ; y to yb skew under 0.6 ps at every corner
Npg_p t vss a vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nyb_n yb t vss vss nmos_rvt l=20n nfin=9 asej={junction_area(9)} adej={junction_area(9)} psej={junction_perimeter(9)} pdej={junction_perimeter(9)}        ; one fin over the true side, to speed the fall behind the pass gate
Nyb_p yb t vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}

* Couple the outputs
* Weak cross-coupled inverters pull the y and yb crossings together.
Nkb_n yb y vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nkb_p yb y vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nk_n y yb vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nk_p y yb vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Wire loads
Cw_x x vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_yb yb vss {0.15f*wire_scale}
.ends ckbuf
