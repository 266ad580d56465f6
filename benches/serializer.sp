Serializer and ffe_mux carrying PRBS7 bytes
* Clock phases at the block pins (50% crossings, every clock at 50% duty): ck8 rises at
* 0 ps (mod 125 ps), ck4 rises 85 ps after a ck8 rise, ck2 rises 85 ps after a ck4 rise, and
* the byte changes at the ck2 fall. Bit 0 of the byte taken at a ck2 rise starts on main at
* the ck8 rise 705 ps later, plus the hr_mux clock to q. The bits are read 45 ps after each
* ck8 edge, near the middle of each UI of main, pre and post.

* Supplies, one for each block so that energy is split
Vdd vdd 0 {vdd}
Vss vss 0 0
Vser vser 0 {vdd}
Vffe vffe 0 {vdd}

* Clocks with 15 ps edges through 100 ohm and two inverters on the block supply
* Sources lead the pins by the delay of their drivers at tt
V8 c8s 0 pulse(0 {vdd} 75.5p 15p 15p 47.5p 125p)
V8b c8bs 0 pulse({vdd} 0 75.5p 15p 15p 47.5p 125p)
V4 c4s 0 pulse(0 {vdd} 166.5p 15p 15p 110p 250p)
V4b c4bs 0 pulse({vdd} 0 166.5p 15p 15p 110p 250p)
V2 c2s 0 pulse(0 {vdd} 249.5p 15p 15p 235p 500p)
V2b c2bs 0 pulse({vdd} 0 249.5p 15p 15p 235p 500p)
Rck8 c8s ck8r 100
Nmpck8a ck8i ck8r vffe vffe pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnck8a ck8i ck8r vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmpck8b ck8 ck8i vffe vffe pmos_rvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)}
Nmnck8b ck8 ck8i vss vss nmos_rvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)}
Rck8b c8bs ck8br 100
Nmpck8ba ck8bi ck8br vffe vffe pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnck8ba ck8bi ck8br vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmpck8bb ck8b ck8bi vffe vffe pmos_rvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)}
Nmnck8bb ck8b ck8bi vss vss nmos_rvt l=20n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)}
Rck4 c4s ck4r 100
Nmpck4a ck4i ck4r vser vser pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnck4a ck4i ck4r vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmpck4b ck4 ck4i vser vser pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nmnck4b ck4 ck4i vss vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Rck4b c4bs ck4br 100
Nmpck4ba ck4bi ck4br vser vser pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnck4ba ck4bi ck4br vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmpck4bb ck4b ck4bi vser vser pmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nmnck4bb ck4b ck4bi vss vss nmos_rvt l=20n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Rck2 c2s ck2r 100
Nmpck2a ck2i ck2r vser vser pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnck2a ck2i ck2r vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmpck2b ck2 ck2i vser vser pmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}
Nmnck2b ck2 ck2i vss vss nmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}
Rck2b c2bs ck2br 100
Nmpck2ba ck2bi ck2br vser vser pmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmnck2ba ck2bi ck2br vss vss nmos_rvt l=20n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nmpck2bb ck2b ck2bi vser vser pmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}
Nmnck2bb ck2b ck2bi vss vss nmos_rvt l=20n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)}

* Eight bytes of PRBS7, bit 0 first, through 100 ohm
Vb0 b0s 0 pwl(0p {vdd} 492.5p {vdd} 507.5p 0 1992.5p 0 2007.5p {vdd} 2492.5p {vdd} 2507.5p 0 2992.5p 0 3007.5p {vdd}) td=20p
Rb0 b0s b0 100
Vb1 b1s 0 pwl(0p {vdd} 492.5p {vdd} 507.5p 0 1492.5p 0 1507.5p {vdd}) td=20p
Rb1 b1s b1 100
Vb2 b2s 0 pwl(0p {vdd} 492.5p {vdd} 507.5p 0 1992.5p 0 2007.5p {vdd} 2492.5p {vdd} 2507.5p 0 3492.5p 0 3507.5p {vdd}) td=20p
Rb2 b2s b2 100
Vb3 b3s 0 pwl(0p {vdd} 492.5p {vdd} 507.5p 0 992.5p 0 1007.5p {vdd} 1992.5p {vdd} 2007.5p 0 2492.5p 0 2507.5p {vdd}) td=20p
Rb3 b3s b3 100
Vb4 b4s 0 pwl(0p {vdd} 492.5p {vdd} 507.5p 0 992.5p 0 1007.5p {vdd} 1492.5p {vdd} 1507.5p 0 2492.5p 0 2507.5p {vdd} 2992.5p {vdd} 3007.5p 0 3492.5p 0 3507.5p {vdd}) td=20p
Rb4 b4s b4 100
Vb5 b5s 0 pwl(0p {vdd} 992.5p {vdd} 1007.5p 0 1992.5p 0 2007.5p {vdd} 2492.5p {vdd} 2507.5p 0 2992.5p 0 3007.5p {vdd} 3492.5p {vdd} 3507.5p 0) td=20p
Rb5 b5s b5 100
Vb6 b6s 0 pwl(0p {vdd} 492.5p {vdd} 507.5p 0 3492.5p 0 3507.5p {vdd}) td=20p
Rb6 b6s b6 100
Vb7 b7s 0 pwl(0p 0 1492.5p 0 1507.5p {vdd} 1992.5p {vdd} 2007.5p 0 2492.5p 0 2507.5p {vdd} 2992.5p {vdd} 3007.5p 0) td=20p
Rb7 b7s b7 100

* Devices under test
.include circuits/serializer.sp
.include circuits/ffe_mux.sp
Xser b0 b1 b2 b3 b4 b5 b6 b7 ck2 ck2b ck4 ck4b ev od vser vss serializer
Xffe ev od ck8 ck8b pre preb main mainb post postb vffe vss ffe_mux

* Tap buffer inputs of 10 fins a side
Nmplpre lpre pre vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnlpre lpre pre vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmplpreb lpreb preb vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnlpreb lpreb preb vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmplmain lmain main vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnlmain lmain main vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmplmainb lmainb mainb vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnlmainb lmainb mainb vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmplpost lpost post vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnlpost lpost post vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmplpostb lpostb postb vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnlpostb lpostb postb vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}

* Keep stack nodes that are cut off on both sides from breaking the operating point at ss_cold
.options rshunt=1e9
.tran 1p 4.95n

.control
let finished = 0
let latency_ps = 0
let energy_serializer_fj_per_bit = 0
let energy_ffe_mux_fj_per_bit = 0
run
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let finished = time[length(time) - 1] gt 4.949e-9
let half = v(vdd)[0]/2

* Compare each stream with the bits sent, main on bit m, pre on m+1, post on m-1
let errors_main = 0
let errors_pre = 0
let errors_post = 0
let checked = 0
let m = 1
while m < 63
  let ts = 1020e-12 + 62.5e-12*m
  meas tran vm find v(main) at=$&ts > /dev/null
  meas tran vmb find v(mainb) at=$&ts > /dev/null
  meas tran vp find v(pre) at=$&ts > /dev/null
  meas tran vpb find v(preb) at=$&ts > /dev/null
  meas tran vq find v(post) at=$&ts > /dev/null
  meas tran vqb find v(postb) at=$&ts > /dev/null
  if ((vm gt half) ne sent[m]) or ((vmb gt half) eq sent[m])
    let errors_main = errors_main + 1
  end
  if ((vp gt half) ne sent[m+1]) or ((vpb gt half) eq sent[m+1])
    let errors_pre = errors_pre + 1
  end
  if ((vq gt half) ne sent[m-1]) or ((vqb gt half) eq sent[m-1])
    let errors_post = errors_post + 1
  end
  let checked = checked + 1
  let m = m + 1
end

* Measure the latency from the ck2 edge that takes byte 7 to its bit 0 on main
let tc = 0
let tm = 0
meas tran tc when v(ck2)=$&half rise=1 td=3750.0p > /dev/null
meas tran tm when v(main)=$&half cross=1 td=4460.0p > /dev/null
let latency_ps = (tm - tc)*1e12

* Sum the energy of each block and its clock drivers over 48 bits
let pser = -v(vser)*i(vser)
let pffe = -v(vffe)*i(vffe)
meas tran eser integ pser from=1000p to=4000p > /dev/null
meas tran effe integ pffe from=1000p to=4000p > /dev/null
let energy_serializer_fj_per_bit = eser/48*1e15
let energy_ffe_mux_fj_per_bit = effe/48*1e15

if (finished = 0) or (latency_ps le 0) or (latency_ps ge 1000)
  echo FAIL serializer run unfinished or bit 0 edge missing on main
  let errors_main = checked
  let errors_pre = checked
  let errors_post = checked
end
echo bit_errors_main = $&errors_main
echo bit_errors_pre = $&errors_pre
echo bit_errors_post = $&errors_post
echo bits_checked = $&checked
echo latency_ps = $&latency_ps
echo energy_serializer_fj_per_bit = $&energy_serializer_fj_per_bit
echo energy_ffe_mux_fj_per_bit = $&energy_ffe_mux_fj_per_bit
.endc
.end
