hr_mux at 8 GHz into tap buffer inputs

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock at 8 GHz, 15 ps edges through 100 ohm
Vck cks 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Vckb ckbs 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
Rck cks ck 100
Rckb ckbs ckb 100

* Data from retiming latches as in the ffe_mux
* The pattern gives q both edges of ck in both directions, each with d0 or d1 just changed and held.
Vs0 s0s 0 pwl(0p 0 867.5p 0 882.5p {vdd} 992.5p {vdd} 1007.5p 0 1117.5p 0 1132.5p {vdd}) td=13.5p
Vs1 s1s 0 pwl(0p 0 617.5p 0 632.5p {vdd} 742.5p {vdd} 757.5p 0 867.5p 0 882.5p {vdd} 1117.5p {vdd} 1132.5p 0) td=76p
Rs0 s0s s0 100
Rs1 s1s s1 100
Xl0 s0 ckb ck d0 vdd vss hr_latch
Xl1 s1 ck ckb d1 vdd vss hr_latch

* Device under test
Xmux d0 d1 ck ckb q qb vdd vss hr_mux

* Tap buffer inputs of 10 fins a side
Nmpl ql q vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnl ql q vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmplb qlb qb vdd vdd pmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nmnlb qlb qb vss vss nmos_rvt l=20n nfin=10 asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}

* Keep stack nodes that are cut off on both sides from breaking the operating point at ss_cold
.options rshunt=1e9
.tran 1p 1.607n

.control
let finished = 0
run
let finished = time[length(time) - 1] gt 1.606e-9

* List the events by ck cycle, edge and direction of q
compose event_cycle values 5 6 7 8 8 9 10 10
compose event_rise values 0 1 1 1 0 0 1 0
compose event_up values 1 0 1 0 1 0 1 0

* Time q and qb from the ck crossing at each event
let half = v(vdd)[0]/2
let events = length(event_cycle)
let worst = 0
let skew = 0
let missing = 0
if finished = 0
  let missing = events
end
let k = 0
while k < events
  let edge = 107.5e-12 + 125e-12*event_cycle[k] + 62.5e-12*(1 - event_rise[k])
  let start = edge - 15e-12
  let tc = 0
  let tq = 0
  let tqb = 0
  if event_rise[k] = 1
    meas tran tc when v(ck)=$&half rise=1 td=$&start > /dev/null
  else
    meas tran tc when v(ck)=$&half fall=1 td=$&start > /dev/null
  end
  if event_up[k] = 1
    meas tran tq when v(q)=$&half rise=1 td=$&start > /dev/null
    meas tran tqb when v(qb)=$&half fall=1 td=$&start > /dev/null
  else
    meas tran tq when v(q)=$&half fall=1 td=$&start > /dev/null
    meas tran tqb when v(qb)=$&half rise=1 td=$&start > /dev/null
  end
  let dq = tq - tc
  let dqb = tqb - tc
  if (tc = 0) or (dq le 0) or (dq ge 62.5e-12) or (dqb le 0) or (dqb ge 62.5e-12)
    let missing = missing + 1
  end
  let worst = max(worst, max(dq, dqb))
  let skew = max(skew, abs(dq - dqb))
  let k = k + 1
end
if missing > 0
  echo FAIL hr_mux output edges missing or late, or the run stopped early
  let worst = 1
end
let clk_q_ps = worst*1e12
let q_qb_skew_ps = skew*1e12
echo clk_q_ps = $&clk_q_ps
echo q_qb_skew_ps = $&q_qb_skew_ps
.endc
.end
