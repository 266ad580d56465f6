* 2:1 serializer stage
.subckt ser2 d0 d1 ck ckb q vdd vss

* Capture d0 on the rising edge
Nmpaf m0x_pu d0 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: capture margins stay above 35% of the period
Nmpafc m0x ck m0x_pu vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnafc m0x ckb m0x_pd vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnaf m0x_pd d0 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpao m0 m0x vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnao m0 m0x vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpak m0x_kpu m0 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: clocked off while the input drives
Nmpakc m0x ckb m0x_kpu vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnakc m0x ck m0x_kpd vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnak m0x_kpd m0 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmpbf s0x_pu m0 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpbfc s0x ckb s0x_pu vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnbfc s0x ck s0x_pd vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnbf s0x_pd m0 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpbo s0 s0x vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnbo s0 s0x vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpbk s0x_kpu s0 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmpbkc s0x ck s0x_kpu vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnbkc s0x ckb s0x_kpd vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnbk s0x_kpd s0 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Capture d1 on the rising edge
Nmpcf m1x_pu d1 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpcfc m1x ck m1x_pu vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmncfc m1x ckb m1x_pd vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmncf m1x_pd d1 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpco m1 m1x vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnco m1 m1x vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpck m1x_kpu m1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmpckc m1x ckb m1x_kpu vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnckc m1x ck m1x_kpd vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnck m1x_kpd m1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmpdf s1x_pu m1 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpdfc s1x ckb s1x_pu vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmndfc s1x ck s1x_pd vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmndf s1x_pd m1 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpdo s1 s1x vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmndo s1 s1x vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpdk s1x_kpu s1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmpdkc s1x ck s1x_kpu vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmndkc s1x ckb s1x_kpd vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmndk s1x_kpd s1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Hold d1 for the second half
Nmpef h1x_pu s1 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpefc h1x ck h1x_pu vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnefc h1x ckb h1x_pd vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnef h1x_pd s1 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpeo h1 h1x vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmneo h1 h1x vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpek h1x_kpu h1 vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmpekc h1x ckb h1x_kpu vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnekc h1x ck h1x_kpd vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Nmnek h1x_kpd h1 vss vss nmos_rvt l=20n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* Send s0 while ck is low, h1 while ck is high
Nmpg g_pu s0 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: a 4 GHz slot leaves room for a slow clock to q
Nmpgc y ck g_pu vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmngc y ckb g_pd vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmng g_pd s0 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmph h_pu h1 vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmphc y ckb h_pu vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnhc y ck h_pd vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnh h_pd h1 vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}

* Drive q
Nmpq q y vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: one next-rank input and its wire
Nmnq q y vss vss nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}

* Wire loads
Cwm0xpu m0x_pu vss {0.15f*wire_scale}
Cwm0xpd m0x_pd vss {0.15f*wire_scale}
Cwm0xkpu m0x_kpu vss {0.15f*wire_scale}
Cwm0xkpd m0x_kpd vss {0.15f*wire_scale}
Cwm0x m0x vss {0.15f*wire_scale}
Cwm0 m0 vss {0.15f*wire_scale}
Cws0xpu s0x_pu vss {0.15f*wire_scale}
Cws0xpd s0x_pd vss {0.15f*wire_scale}
Cws0xkpu s0x_kpu vss {0.15f*wire_scale}
Cws0xkpd s0x_kpd vss {0.15f*wire_scale}
Cws0x s0x vss {0.15f*wire_scale}
Cws0 s0 vss {0.15f*wire_scale}
Cwm1xpu m1x_pu vss {0.15f*wire_scale}
Cwm1xpd m1x_pd vss {0.15f*wire_scale}
Cwm1xkpu m1x_kpu vss {0.15f*wire_scale}
Cwm1xkpd m1x_kpd vss {0.15f*wire_scale}
Cwm1x m1x vss {0.15f*wire_scale}
Cwm1 m1 vss {0.15f*wire_scale}
Cws1xpu s1x_pu vss {0.15f*wire_scale}
Cws1xpd s1x_pd vss {0.15f*wire_scale}
Cws1xkpu s1x_kpu vss {0.15f*wire_scale}
Cws1xkpd s1x_kpd vss {0.15f*wire_scale}
Cws1x s1x vss {0.15f*wire_scale}
Cws1 s1 vss {0.15f*wire_scale}
Cwh1xpu h1x_pu vss {0.15f*wire_scale}
Cwh1xpd h1x_pd vss {0.15f*wire_scale}
Cwh1xkpu h1x_kpu vss {0.15f*wire_scale}
Cwh1xkpd h1x_kpd vss {0.15f*wire_scale}
Cwh1x h1x vss {0.15f*wire_scale}
Cwh1 h1 vss {0.15f*wire_scale}
Cwgpu g_pu vss {0.15f*wire_scale}
Cwgpd g_pd vss {0.15f*wire_scale}
Cwhpu h_pu vss {0.15f*wire_scale}
Cwhpd h_pd vss {0.15f*wire_scale}
Cwy y vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
.ends ser2
