ffe_driver bench: output return loss, de-emphasis and swing

.include spice/ffe_driver.sp

.param maincode=17 postcode=15 precode=0

* Scale the reference current, whose spread is +-10 % (signoff sets irefscale)
.param irefscale=1

* Supply the driver, bench and line separately
vdd VDD 0 {vdd}
vss VSS 0 0
vbench VBENCH 0 {vdd}
vline VLINE 0 {vdd}
iref VBENCH IREF {50u*irefscale}

* Drive the taps through 50 ohm and selector-sized inverters
* MAIN carries 0000 1 0000 11111111 00000000 after two idle bits, and POST the same one UI later.
* Each source is the complement of its tap because the inverter turns it over.
vmain_drive MAIN_DRIVE 0 pwl(0p {vdd} 235p {vdd} 245p 0 275p 0 285p {vdd} 435p {vdd} 445p 0 755p 0 765p {vdd})
vmainb_drive MAINB_DRIVE 0 pwl(0p 0 235p 0 245p {vdd} 275p {vdd} 285p 0 435p 0 445p {vdd} 755p {vdd} 765p 0)
vpost_drive POST_DRIVE 0 pwl(0p {vdd} 275p {vdd} 285p 0 315p 0 325p {vdd} 475p {vdd} 485p 0 795p 0 805p {vdd})
vpostb_drive POSTB_DRIVE 0 pwl(0p 0 275p 0 285p {vdd} 315p {vdd} 325p 0 475p 0 485p {vdd} 795p {vdd} 805p 0)
vpre_drive PRE_DRIVE 0 pwl(0p {vdd} 1160p {vdd})
vpreb_drive PREB_DRIVE 0 pwl(0p 0 1160p 0)
.subckt bench_inverter A Y VDD VSS
N1 Y A VDD VDD pmos_lvt l=20n nfin=4 m=1 asej={4 * 27n * (54n-20n)} adej={4 * 27n * (54n-20n)} psej={4 * 2 * (54n-20n)} pdej={4 * 2 * (54n-20n)}
N2 Y A VSS VSS nmos_lvt l=20n nfin=4 m=1 asej={4 * 27n * (54n-20n)} adej={4 * 27n * (54n-20n)} psej={4 * 2 * (54n-20n)} pdej={4 * 2 * (54n-20n)}
.ends
rmain MAIN_DRIVE MAIN_IN 50
xmain MAIN_IN MAIN VBENCH 0 bench_inverter
rmainb MAINB_DRIVE MAINB_IN 50
xmainb MAINB_IN MAINB VBENCH 0 bench_inverter
rpost POST_DRIVE POST_IN 50
xpost POST_IN POST VBENCH 0 bench_inverter
rpostb POSTB_DRIVE POSTB_IN 50
xpostb POSTB_IN POSTB VBENCH 0 bench_inverter
rpre PRE_DRIVE PRE_IN 50
xpre PRE_IN PRE VBENCH 0 bench_inverter
rpreb PREB_DRIVE PREB_IN 50
xpreb PREB_IN PREB VBENCH 0 bench_inverter

* Add the tap lines, 10 um each
cline_main MAIN 0 {2f*wscale}
cline_mainb MAINB 0 {2f*wscale}
cline_post POST 0 {2f*wscale}
cline_postb POSTB 0 {2f*wscale}
cline_pre PRE 0 {2f*wscale}
cline_preb PREB 0 {2f*wscale}

* Set the static codes
vprecode2 PRECODE2 0 {vdd*(floor(precode/4)-2*floor(precode/8))}
vprecode1 PRECODE1 0 {vdd*(floor(precode/2)-2*floor(precode/4))}
vprecode0 PRECODE0 0 {vdd*(floor(precode/1)-2*floor(precode/2))}
vmaincode4 MAINCODE4 0 {vdd*(floor(maincode/16)-2*floor(maincode/32))}
vmaincode3 MAINCODE3 0 {vdd*(floor(maincode/8)-2*floor(maincode/16))}
vmaincode2 MAINCODE2 0 {vdd*(floor(maincode/4)-2*floor(maincode/8))}
vmaincode1 MAINCODE1 0 {vdd*(floor(maincode/2)-2*floor(maincode/4))}
vmaincode0 MAINCODE0 0 {vdd*(floor(maincode/1)-2*floor(maincode/2))}
vpostcode3 POSTCODE3 0 {vdd*(floor(postcode/8)-2*floor(postcode/16))}
vpostcode2 POSTCODE2 0 {vdd*(floor(postcode/4)-2*floor(postcode/8))}
vpostcode1 POSTCODE1 0 {vdd*(floor(postcode/2)-2*floor(postcode/4))}
vpostcode0 POSTCODE0 0 {vdd*(floor(postcode/1)-2*floor(postcode/2))}

xdut PRE PREB MAIN MAINB POST POSTB PRECODE2 PRECODE1 PRECODE0 MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0 POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0 IREF TXP TXN VDD VSS ffe_driver

* Load the pad with its lead (30 um) and the matched line
clead_p TXP 0 {6f*wscale}
clead_n TXN 0 {6f*wscale}
rline_p TXP VLINE 50
rline_n TXN VLINE 50

* Probe differentially for the ac run
iprobe TXN TXP dc 0 ac 1

.control
set num_threads=1
set ui = 40e-12

* Run the de-emphasis case (main 17, post 15) with every tap input held low
* The line stays connected to hold the real bias point, and its 100 ohm is taken out of the measured impedance.
echo "driver bench: ac, main 17 post 15"
ac lin 125 100meg 6.25g
let zmeas = v(txp) - v(txn)
let zdriver = zmeas * 100 / (100 - zmeas)
let loss = -db((zdriver - 100) / (zdriver + 100))
let worst = vecmin(loss)
set loss_deemphasis = $&worst

echo "driver bench: tran, main 17 post 15"
tran 0.5p 1160p 0 1p
let vd = v(txp) - v(txn)
meas tran t_up when vd=0 rise=1 td=420p
meas tran t_down when vd=0 fall=1 td=740p
let at_peak_up = t_up + 0.5 * $ui
let at_flat_up = t_up + 7.5 * $ui
let at_peak_down = t_down + 0.5 * $ui
let at_flat_down = t_down + 7.5 * $ui
meas tran peak_up find vd at=$&at_peak_up
meas tran flat_up find vd at=$&at_flat_up
meas tran peak_down find vd at=$&at_peak_down
meas tran flat_down find vd at=$&at_flat_down
meas tran low_p min v(txp)
meas tran low_n min v(txn)
meas tran tail_main min v(xdut.tail_main)
meas tran tail_post min v(xdut.tail_post)
meas tran supply avg i(vss) from=200p to=1100p
let deemphasis = db((peak_up - peak_down) / (flat_up - flat_down))
let low = min(low_p, low_n)
let tail = min(tail_main, tail_post)
set deemphasis = $&deemphasis
set low_deemphasis = $&low
set tail_deemphasis = $&tail
set supply = $&supply

* Run main alone at code 31
alterparam maincode=31
alterparam postcode=0
reset
echo "driver bench: ac, main 31"
ac lin 125 100meg 6.25g
let zmeas = v(txp) - v(txn)
let zdriver = zmeas * 100 / (100 - zmeas)
let loss = -db((zdriver - 100) / (zdriver + 100))
let worst = vecmin(loss)
set loss_main = $&worst

echo "driver bench: tran, main 31"
tran 0.5p 1160p 0 1p
let vd = v(txp) - v(txn)
meas tran t_up when vd=0 rise=1 td=420p
meas tran t_down when vd=0 fall=1 td=740p
let at_flat_up = t_up + 7.5 * $ui
let at_flat_down = t_down + 7.5 * $ui
meas tran flat_up find vd at=$&at_flat_up
meas tran flat_down find vd at=$&at_flat_down
meas tran low_p min v(txp)
meas tran low_n min v(txn)
meas tran tail_main min v(xdut.tail_main)
meas tran tail_static find v(xdut.tail_main) at=$&at_flat_up
let swing = 1000 * (flat_up - flat_down)
let low_single = min(low_p, low_n)
set swing = $&swing
set tail_static = $&tail_static
set low_main = $&low_single
set tail_main = $&tail_main

* Run PRBS7 on all three taps at the lane's codes to read the bias ripple
* The drives are rebuilt as PWL vectors after reset: PRE carries bit k in slot k, MAIN in
* slot k+1 and POST in slot k+2, so all 127 bits pass every tap.
alterparam precode=1
alterparam maincode=22
alterparam postcode=9
reset
echo "driver bench: tran, PRBS7 at pre 1 main 22 post 9"
let supply_v = @vbench[dc]
let bit_count = 127
let slots = bit_count + 2
let bits = vector(slots)
let k = 0
while k < slots
  if k < 7
    let bits[k] = 1
  else
    let bits[k] = bits[k-6] + bits[k-7] - 2 * bits[k-6] * bits[k-7]
  end
  if k >= bit_count
    let bits[k] = 0
  end
  let k = k + 1
end
let start = 100p
let pre_pwl = vector(2 + 4 * slots)
let main_pwl = vector(2 + 4 * slots)
let post_pwl = vector(2 + 4 * slots)
let pre_pwl[1] = supply_v
let main_pwl[1] = supply_v
let post_pwl[1] = supply_v
let k = 0
while k < slots
  let pre_bit = bits[k]
  let main_bit = 0
  let post_bit = 0
  if k >= 1
    let main_bit = bits[k-1]
  end
  if k >= 2
    let post_bit = bits[k-2]
  end
  let at = 2 + 4 * k
  let pre_pwl[at] = start + k * $ui + 5p
  let pre_pwl[at+1] = supply_v * (1 - pre_bit)
  let pre_pwl[at+2] = start + (k + 1) * $ui - 5p
  let pre_pwl[at+3] = supply_v * (1 - pre_bit)
  let main_pwl[at] = pre_pwl[at]
  let main_pwl[at+1] = supply_v * (1 - main_bit)
  let main_pwl[at+2] = pre_pwl[at+2]
  let main_pwl[at+3] = supply_v * (1 - main_bit)
  let post_pwl[at] = pre_pwl[at]
  let post_pwl[at+1] = supply_v * (1 - post_bit)
  let post_pwl[at+2] = pre_pwl[at+2]
  let post_pwl[at+3] = supply_v * (1 - post_bit)
  let k = k + 1
end
let preb_pwl = pre_pwl
let mainb_pwl = main_pwl
let postb_pwl = post_pwl
let k = 1
while k < 2 + 4 * slots
  let preb_pwl[k] = supply_v - pre_pwl[k]
  let mainb_pwl[k] = supply_v - main_pwl[k]
  let postb_pwl[k] = supply_v - post_pwl[k]
  let k = k + 2
end
alter @vpre_drive[pwl] = pre_pwl
alter @vpreb_drive[pwl] = preb_pwl
alter @vmain_drive[pwl] = main_pwl
alter @vmainb_drive[pwl] = mainb_pwl
alter @vpost_drive[pwl] = post_pwl
alter @vpostb_drive[pwl] = postb_pwl
let stop = start + slots * $ui
let settled = start + 16 * $ui
set stop = $&stop
set settled = $&settled
tran 2p $stop 0 2p

* Split the supply power of the PRBS7 run
* The tail current leaves through the on-chip termination (VDD) and the line (VLINE). What
* else VDD gives goes to the predrivers and the DAC code inverters. IREF is drawn from VDD in
* the lane, so the bias counts VDD times IREF.
let drive_v = v(vdd)[0]
let term_ohms = @r.xdut.xterm.r1[resistance]
let term_drawn = (2 * v(vdd) - v(txp) - v(txn)) / term_ohms
meas tran driver_supply avg i(vdd) from=$settled to=$stop
meas tran line_supply avg i(vline) from=$settled to=$stop
meas tran term_current avg term_drawn from=$settled to=$stop
let predriver_power = 1e6 * drive_v * (-driver_supply - term_current)
let termination_power = 1e6 * drive_v * term_current
let line_power = -1e6 * drive_v * line_supply
let bias_power = 1e6 * drive_v * @iref[dc]
let tail_current = 1000 * (term_current - line_supply)
set predriver_power = $&predriver_power
set termination_power = $&termination_power
set line_power = $&line_power
set bias_power = $&bias_power
set tail_current = $&tail_current

meas tran vb_high max v(xdut.vb) from=$settled to=$stop
meas tran vb_low min v(xdut.vb) from=$settled to=$stop
meas tran main_gate_high max v(xdut.xtail_main4.gate) from=$settled to=$stop
meas tran main_gate_low min v(xdut.xtail_main4.gate) from=$settled to=$stop
meas tran post_gate_high max v(xdut.xtail_post3.gate) from=$settled to=$stop
meas tran post_gate_low min v(xdut.xtail_post3.gate) from=$settled to=$stop
let vb_ripple = 1000 * (vb_high - vb_low)
let gate_ripple = 1000 * max(main_gate_high - main_gate_low, post_gate_high - post_gate_low)
set vb_ripple = $&vb_ripple
set gate_ripple = $&gate_ripple

* Average each tail gate over one UI, which is what the tail current follows
* The running mean is the difference of the gate's integral one UI apart.
linearize v(xdut.xtail_main4.gate) v(xdut.xtail_post3.gate)
let step = time[1] - time[0]
let last = length(time) - 1
let first = floor($settled / step + 0.5)
let ui_points = floor($ui / step + 0.5)
let main_area = integ(v(xdut.xtail_main4.gate))
let post_area = integ(v(xdut.xtail_post3.gate))
let main_mean = (main_area[first + ui_points, last] - main_area[first, last - ui_points]) / (ui_points * step)
let post_mean = (post_area[first + ui_points, last] - post_area[first, last - ui_points]) / (ui_points * step)
let main_ui_ripple = vecmax(main_mean) - vecmin(main_mean)
let post_ui_ripple = vecmax(post_mean) - vecmin(post_mean)
let gate_ui_ripple = 1000 * max(main_ui_ripple, post_ui_ripple)

* Report the worst of both runs
let loss = min($loss_deemphasis, $loss_main)
let low = min($low_deemphasis, $low_main)
let tail = min($tail_deemphasis, $tail_main)
let current = 1000 * $supply
echo "return_loss_deemphasis_case_db = $loss_deemphasis"
echo "return_loss_main_case_db = $loss_main"
echo "return_loss_db = $&loss"
echo "deemphasis_db = $deemphasis"
echo "swing_mvppd = $swing"
echo "vout_low_v = $&low"
echo "vtail_min_v = $&tail"
echo "vtail_static_v = $tail_static"
echo "driver_ma = $&current"
echo "vb_ripple_mv = $vb_ripple"
echo "tail_gate_ripple_mv = $gate_ripple"
echo "tail_gate_ripple_ui_mv = $&gate_ui_ripple"
echo "prbs_tail_ma = $tail_current"
echo "predriver_power_uw = $predriver_power"
echo "termination_power_uw = $termination_power"
echo "line_power_uw = $line_power"
echo "bias_power_uw = $bias_power"
.endc
.end
