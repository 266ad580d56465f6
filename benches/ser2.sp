ser2 at 2 GHz and 4 GHz with setup and hold search

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Nominal timing as in the lane, and the shifts of the search
.param t8=92.5p t4=177.5p t2=262.5p tb=20p
.param shift_byte=0 shift_ck2=0 shift_ck4=0

* Clocks with 15 ps edges through 100 ohm
V8 c8s 0 pulse(0 {vdd} {t8} 15p 15p 47.5p 125p)
V8b c8bs 0 pulse({vdd} 0 {t8} 15p 15p 47.5p 125p)
V4 c4s 0 pulse(0 {vdd} {t4+shift_ck4} 15p 15p 110p 250p)
V4b c4bs 0 pulse({vdd} 0 {t4+shift_ck4} 15p 15p 110p 250p)
V2 c2s 0 pulse(0 {vdd} {t2+shift_ck4+shift_ck2} 15p 15p 235p 500p)
V2b c2bs 0 pulse({vdd} 0 {t2+shift_ck4+shift_ck2} 15p 15p 235p 500p)
R8 c8s ck8 100
R8b c8bs ck8b 100
R4 c4s ck4 100
R4b c4bs ck4b 100
R2 c2s ck2 100
R2b c2bs ck2b 100

* Byte bits 0, 2, 4 and 6 through 100 ohm and two inverters
Vb0 b0s 0 pwl(0p 0 492.5p 0 507.5p {vdd} 992.5p {vdd} 1007.5p 0) td={tb+shift_ck4+shift_ck2+shift_byte}
Rb0 b0s b0r 100
Nmpb0a b0i b0r vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb0a b0i b0r vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpb0b b0 b0i vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb0b b0 b0i vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Vb2 b2s 0 pwl(0p {vdd}) td={tb+shift_ck4+shift_ck2+shift_byte}
Rb2 b2s b2r 100
Nmpb2a b2i b2r vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb2a b2i b2r vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpb2b b2 b2i vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb2b b2 b2i vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Vb4 b4s 0 pwl(0p {vdd} 492.5p {vdd} 507.5p 0 992.5p 0 1007.5p {vdd}) td={tb+shift_ck4+shift_ck2+shift_byte}
Rb4 b4s b4r 100
Nmpb4a b4i b4r vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb4a b4i b4r vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpb4b b4 b4i vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb4b b4 b4i vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Vb6 b6s 0 pwl(0p 0 492.5p 0 507.5p {vdd} 992.5p {vdd} 1007.5p 0) td={tb+shift_ck4+shift_ck2+shift_byte}
Rb6 b6s b6r 100
Nmpb6a b6i b6r vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb6a b6i b6r vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmpb6b b6 b6i vdd vdd pmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nmnb6b b6 b6i vss vss nmos_rvt l=20n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}

* First rank at 2 GHz
Xa b0 b4 ck2 ck2b qa vdd vss ser2
Xb b2 b6 ck2 ck2b qb vdd vss ser2

* Second rank at 4 GHz
Xe qa qb ck4 ck4b ev vdd vss ser2

* First retiming latches of the ffe_mux with the hr_mux inputs that they drive there
Xe1 ev ck8 ck8b e1 vdd vss hr_latch
Xe2 e1 ck8b ck8 e2 vdd vss hr_latch
Xmux e2 e1 ck8 ck8b mq mqb vdd vss hr_mux

* Keep stack nodes that are cut off on both sides from breaking the operating point at ss_cold
.options rshunt=1e9
.tran 1p 2.4n

.control
* Each run shifts the byte against ck2 (2 GHz boundary), ck2 against ck4 (4 GHz boundary)
* and ck4 against ck8 (8 GHz boundary) by the same share of each period, and each boundary
* is judged against what actually reached it, so the three searches share their runs.
compose qa_expect values 0 1 1 0 0 1
compose qb_expect values 1 0 1 1 1 0
compose period values 500e-12 250e-12 125e-12
let lo_setup = vector(3)*0
let hi_setup = vector(3)*0 + 0.625
let lo_hold = vector(3)*0
let hi_hold = vector(3)*0 + 0.625
let fraction = vector(3)*0
let failed = vector(3)*0
let slot = vector(24)*0
let clk_q = vector(2)*0
let bit_errors = 0
let broken = 0
let finished = 0
let half = 0
let steps = 4
let run_index = 0
while run_index < 2*steps + 1

* Pick the shifts, nominal first, then the setup side and the hold side
  if run_index = 0
    let fraction = vector(3)*0
  else
    if run_index <= steps
      let fraction = (lo_setup + hi_setup)/2
    else
      let fraction = -(lo_hold + hi_hold)/2
    end
  end
  let shift = fraction*period
  let shift_byte_value = shift[0]
  let shift_ck2_value = shift[1]
  let shift_ck4_value = shift[2]
  alterparam shift_byte = $&shift_byte_value
  alterparam shift_ck2 = $&shift_ck2_value
  alterparam shift_ck4 = $&shift_ck4_value
  destroy all
  reset
  let finished = 0
  run
  let finished = time[length(time) - 1] gt 2.399e-9
  let half = v(vdd)[0]/2
  let failed = vector(3)*0
  if finished = 0
    let broken = broken + 1
    let failed = vector(3)*0 + 24
  end
  let ck2_start = 2.7e-10 + shift_ck4_value + shift_ck2_value
  let ck4_start = 1.85e-10 + shift_ck4_value
  let ck8_start = 1e-10

* Check the first rank against the byte bits
  let k = 0
  while k < 6
    let ts = ck2_start + 395e-12 + 250e-12*k
    meas tran va find v(qa) at=$&ts > /dev/null
    meas tran vb find v(qb) at=$&ts > /dev/null
    let slot[2*k] = va gt half
    let slot[2*k+1] = vb gt half
    let failed[0] = failed[0] + (slot[2*k] ne qa_expect[k]) + (slot[2*k+1] ne qb_expect[k])
    let k = k + 1
  end

* Check the second rank against what the first rank sent
  let k = 0
  while k < 12
    let ts = ck4_start + 705e-12 + 125e-12*k
    meas tran ve find v(ev) at=$&ts > /dev/null
    let slot[12+k] = ve gt half
    let failed[1] = failed[1] + (slot[12+k] ne slot[k])
    let k = k + 1
  end

* Check the latches against what the second rank sent, e1 at the ck8 fall where pre takes it
  let k = 0
  while k < 12
    let ts = ck8_start + 812.5e-12 + 125e-12*k
    meas tran v1 find v(e1) at=$&ts > /dev/null
    let ts = ts + 72.5e-12
    meas tran v2 find v(e2) at=$&ts > /dev/null
    let failed[2] = failed[2] + (((v1 gt half) ne slot[12+k]) or ((v2 gt half) ne slot[12+k]))
    let k = k + 1
  end
  if run_index = 0
    let bit_errors = failed[0] + failed[1] + failed[2]
  end
  let failed = failed gt 0
  echo search run $&run_index: shift $&fraction of the 2, 4 and 8 GHz periods, failing $&failed

* Measure clock to q on the nominal run
  if run_index = 0
    let k = 2
    while k < 12
      let net = k - 2*floor(k/2)
      let te = ck2_start + 250e-12*(floor(k/2) + 1) - 10e-12
      if slot[k] ne slot[k-2]
        let tc = 0
        let tq = 0
        meas tran tc when v(ck2)=$&half cross=1 td=$&te > /dev/null
        if net = 0
          meas tran tq when v(qa)=$&half cross=1 td=$&te > /dev/null
        else
          meas tran tq when v(qb)=$&half cross=1 td=$&te > /dev/null
        end
        if (tq - tc le 0) or (tq - tc ge 125e-12)
          let broken = broken + 1
        end
        let clk_q[0] = max(clk_q[0], tq - tc)
      end
      let k = k + 1
    end
    let k = 1
    while k < 12
      if slot[12+k] ne slot[11+k]
        let te = ck4_start + 625e-12 + 125e-12*k - 10e-12
        let tc = 0
        let tq = 0
        meas tran tc when v(ck4)=$&half cross=1 td=$&te > /dev/null
        meas tran tq when v(ev)=$&half cross=1 td=$&te > /dev/null
        if (tq - tc le 0) or (tq - tc ge 62.5e-12)
          let broken = broken + 1
        end
        let clk_q[1] = max(clk_q[1], tq - tc)
      end
      let k = k + 1
    end
  end

* Narrow the passing and failing shifts of each boundary
  if run_index > 0
    if run_index <= steps
      let lo_setup = lo_setup + (1 - failed)*(fraction - lo_setup)
      let hi_setup = hi_setup + failed*(fraction - hi_setup)
    else
      let lo_hold = lo_hold + (1 - failed)*(-fraction - lo_hold)
      let hi_hold = hi_hold + failed*(-fraction - hi_hold)
    end
  end
  let run_index = run_index + 1
end

* Report the largest passing shifts as margins
if (broken > 0) or (bit_errors > 0)
  echo FAIL ser2 nominal run with $&bit_errors bit errors, $&broken runs unfinished or edges missing
  let lo_setup = vector(3)*0
  let lo_hold = vector(3)*0
  let clk_q = vector(2)*0 + 1e-9
end
let clk_q_2g_ps = clk_q[0]*1e12
let clk_q_4g_ps = clk_q[1]*1e12
let setup_margin_2g_pct = lo_setup[0]*100
let hold_margin_2g_pct = lo_hold[0]*100
let setup_margin_4g_pct = lo_setup[1]*100
let hold_margin_4g_pct = lo_hold[1]*100
let setup_margin_8g_pct = lo_setup[2]*100
let hold_margin_8g_pct = lo_hold[2]*100
echo bit_errors = $&bit_errors
echo clk_q_2g_ps = $&clk_q_2g_ps
echo clk_q_4g_ps = $&clk_q_4g_ps
echo setup_margin_2g_pct = $&setup_margin_2g_pct
echo hold_margin_2g_pct = $&hold_margin_2g_pct
echo setup_margin_4g_pct = $&setup_margin_4g_pct
echo hold_margin_4g_pct = $&hold_margin_4g_pct
echo setup_margin_8g_pct = $&setup_margin_8g_pct
echo hold_margin_8g_pct = $&hold_margin_8g_pct
.endc
.end
