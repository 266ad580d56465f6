Tap buffer skew and edge bench
.include circuits/driver.sp

* Ramp the supply from zero, because the operating point of the whole driver takes minutes
vsupply vdd 0 pwl(0 0 50p {vdd})

* Drive each stream like an hr_mux output, a 3-fin inverter from a 15 ps source
vsource_pre source_pre 0 pwl(0p 0 50p {vdd} 142.5p {vdd} 157.5p 0 292.5p 0 307.5p {vdd} 442.5p {vdd} 457.5p 0)
Nsource_pre_n pre source_pre 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_pre_p pre source_pre vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_pre pre 0 {0.15f*wire_scale}
vsource_preb source_preb 0 pwl(0p 0 50p 0 142.5p 0 157.5p {vdd} 292.5p {vdd} 307.5p 0 442.5p 0 457.5p {vdd})
Nsource_preb_n preb source_preb 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_preb_p preb source_preb vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_preb preb 0 {0.15f*wire_scale}
vsource_main source_main 0 pwl(0p 0 50p {vdd} 142.5p {vdd} 157.5p 0 292.5p 0 307.5p {vdd} 442.5p {vdd} 457.5p 0)
Nsource_main_n main source_main 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_main_p main source_main vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_main main 0 {0.15f*wire_scale}
vsource_mainb source_mainb 0 pwl(0p 0 50p 0 142.5p 0 157.5p {vdd} 292.5p {vdd} 307.5p 0 442.5p 0 457.5p {vdd})
Nsource_mainb_n mainb source_mainb 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_mainb_p mainb source_mainb vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_mainb mainb 0 {0.15f*wire_scale}
vsource_post source_post 0 pwl(0p 0 50p {vdd} 142.5p {vdd} 157.5p 0 292.5p 0 307.5p {vdd} 442.5p {vdd} 457.5p 0)
Nsource_post_n post source_post 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_post_p post source_post vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_post post 0 {0.15f*wire_scale}
vsource_postb source_postb 0 pwl(0p 0 50p 0 142.5p 0 157.5p {vdd} 292.5p {vdd} 307.5p 0 442.5p 0 457.5p {vdd})
Nsource_postb_n postb source_postb 0 0 nmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Nsource_postb_p postb source_postb vdd vdd pmos_rvt l=20n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)}
Cw_postb postb 0 {0.15f*wire_scale}

* Select main on every leg, so the main streams carry 24 selected leg inputs and the
* pre and post streams 24 unselected ones, the largest load mismatch among the streams
vselect high 0 {vdd}
vunused low 0 0

* Drive the pads and a 100 ohm differential load, with both trims at code 31
xdriver pre preb main mainb post postb high high high high high high high high high high high high
+ high high high high high high high high high high high high low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low high high high high high low high high
+ high high high low txp txn vdd 0 driver
xpad_p txp vdd 0 pad
xpad_n txn vdd 0 pad
rterm txp txn 100

.options method=gear
.control
tran 0.5p 5.2e-10 0 1p uic

* Take the levels from the settled supply
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let skew = 0
let edge = 0
let missing = 0

* Compare the six arrivals after source edge 1
let first = 1
let last = 0
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_pre)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_pre)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_pre)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_preb)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_preb)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_preb)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_main)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_main)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_main)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_mainb)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_mainb)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_mainb)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_post)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_post)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_post)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_postb)=$&half cross=1 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_postb)=$&low cross=1 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_postb)=$&high cross=1 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let skew = max(skew, last - first)

* Compare the six arrivals after source edge 2
let first = 1
let last = 0
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_pre)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_pre)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_pre)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_preb)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_preb)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_preb)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_main)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_main)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_main)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_mainb)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_mainb)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_mainb)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_post)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_post)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_post)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_postb)=$&half cross=2 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_postb)=$&low cross=2 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_postb)=$&high cross=2 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let skew = max(skew, last - first)

* Compare the six arrivals after source edge 3
let first = 1
let last = 0
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_pre)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_pre)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_pre)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_preb)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_preb)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_preb)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_main)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_main)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_main)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_mainb)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_mainb)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_mainb)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_post)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_post)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_post)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let arrival = -1
let at_low = -1
let at_high = -1
meas tran arrival when v(xdriver.leg_postb)=$&half cross=3 td=100p > /dev/null
meas tran at_low when v(xdriver.leg_postb)=$&low cross=3 td=100p > /dev/null
meas tran at_high when v(xdriver.leg_postb)=$&high cross=3 td=100p > /dev/null
if arrival < 0 | at_low < 0 | at_high < 0
  let missing = missing + 1
end
let first = min(first, arrival)
let last = max(last, arrival)
let edge = max(edge, abs(at_high - at_low))
let skew = max(skew, last - first)

* Report, or fail on any missing measure
if missing > 0
  echo FAIL tap_buf: $&missing streams missed an edge
else
  let skew_ps = skew * 1e12
  let edge_ps = edge * 1e12
  echo skew_ps = $&skew_ps
  echo edge_ps = $&edge_ps
end
.endc
.end
