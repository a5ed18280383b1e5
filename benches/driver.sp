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

* Clock the tap selectors at half rate through 50 ohm and the CKD wire (16 um a phase)
* CKD crosses mid-rail every 40 ps and is high in the even UIs, so A is selected in those. Its
* edges take 15 ps from 20 to 80 %, near what ck_delay gives CKD under its lane load at ss.
vckd CKD_DRIVE 0 pulse(0 {vdd} 67.5p 25p 25p 15p 80p)
vckbd CKBD_DRIVE 0 pulse({vdd} 0 67.5p 25p 25p 15p 80p)
rckd CKD_DRIVE CKD 50
rckbd CKBD_DRIVE CKBD 50
cwire_ckd CKD 0 {3.2f*wscale}
cwire_ckbd CKBD 0 {3.2f*wscale}

* Feed each selector input through 50 ohm and an inverter sized as latch_hr's output
* A latch output changes half a UI after the clock edge that deselects it, so it holds for the
* whole phase in which the selector passes it. Each source is the complement of its input,
* because the inverter turns it over.
* MAIN carries 0000 1 0000 11111111 00000000 after two idle bits, and POST the same one UI later.
vmain_a_drive MAIN_A_DRIVE 0 pwl(0p {vdd} 215p {vdd} 225p 0 295p 0 305p {vdd} 455p {vdd} 465p 0 775p 0 785p {vdd})
vmain_ab_drive MAIN_AB_DRIVE 0 pwl(0p 0 215p 0 225p {vdd} 295p {vdd} 305p 0 455p 0 465p {vdd} 775p {vdd} 785p 0)
vmain_b_drive MAIN_B_DRIVE 0 pwl(0p {vdd} 415p {vdd} 425p 0 735p 0 745p {vdd})
vmain_bb_drive MAIN_BB_DRIVE 0 pwl(0p 0 415p 0 425p {vdd} 735p {vdd} 745p 0)
vpost_a_drive POST_A_DRIVE 0 pwl(0p {vdd} 455p {vdd} 465p 0 775p 0 785p {vdd})
vpost_ab_drive POST_AB_DRIVE 0 pwl(0p 0 455p 0 465p {vdd} 775p {vdd} 785p 0)
vpost_b_drive POST_B_DRIVE 0 pwl(0p {vdd} 255p {vdd} 265p 0 335p 0 345p {vdd} 495p {vdd} 505p 0 815p 0 825p {vdd})
vpost_bb_drive POST_BB_DRIVE 0 pwl(0p 0 255p 0 265p {vdd} 335p {vdd} 345p 0 495p 0 505p {vdd} 815p {vdd} 825p 0)
vpre_a_drive PRE_A_DRIVE 0 pwl(0p {vdd} 1160p {vdd})
vpre_ab_drive PRE_AB_DRIVE 0 pwl(0p 0 1160p 0)
vpre_b_drive PRE_B_DRIVE 0 pwl(0p {vdd} 1160p {vdd})
vpre_bb_drive PRE_BB_DRIVE 0 pwl(0p 0 1160p 0)
.subckt latch_output A Y VDD VSS
N1 Y A VDD VDD pmos_lvt l=20n nfin=16 m=1 asej={16 * 27n * (54n-20n)} adej={16 * 27n * (54n-20n)} psej={16 * 2 * (54n-20n)} pdej={16 * 2 * (54n-20n)}
N2 Y A VSS VSS nmos_lvt l=20n nfin=16 m=1 asej={16 * 27n * (54n-20n)} adej={16 * 27n * (54n-20n)} psej={16 * 2 * (54n-20n)} pdej={16 * 2 * (54n-20n)}
C1 Y VSS {cwire*wscale}
.ends
rpre_a PRE_A_DRIVE PRE_A_IN 50
xpre_a PRE_A_IN PRE_A VBENCH 0 latch_output
cwire_pre_a PRE_A 0 {0.8f*wscale}
rpre_ab PRE_AB_DRIVE PRE_AB_IN 50
xpre_ab PRE_AB_IN PRE_AB VBENCH 0 latch_output
cwire_pre_ab PRE_AB 0 {0.8f*wscale}
rpre_b PRE_B_DRIVE PRE_B_IN 50
xpre_b PRE_B_IN PRE_B VBENCH 0 latch_output
cwire_pre_b PRE_B 0 {0.8f*wscale}
rpre_bb PRE_BB_DRIVE PRE_BB_IN 50
xpre_bb PRE_BB_IN PRE_BB VBENCH 0 latch_output
cwire_pre_bb PRE_BB 0 {0.8f*wscale}
rmain_a MAIN_A_DRIVE MAIN_A_IN 50
xmain_a MAIN_A_IN MAIN_A VBENCH 0 latch_output
cwire_main_a MAIN_A 0 {0.8f*wscale}
rmain_ab MAIN_AB_DRIVE MAIN_AB_IN 50
xmain_ab MAIN_AB_IN MAIN_AB VBENCH 0 latch_output
cwire_main_ab MAIN_AB 0 {0.8f*wscale}
rmain_b MAIN_B_DRIVE MAIN_B_IN 50
xmain_b MAIN_B_IN MAIN_B VBENCH 0 latch_output
cwire_main_b MAIN_B 0 {0.8f*wscale}
rmain_bb MAIN_BB_DRIVE MAIN_BB_IN 50
xmain_bb MAIN_BB_IN MAIN_BB VBENCH 0 latch_output
cwire_main_bb MAIN_BB 0 {0.8f*wscale}
rpost_a POST_A_DRIVE POST_A_IN 50
xpost_a POST_A_IN POST_A VBENCH 0 latch_output
cwire_post_a POST_A 0 {0.8f*wscale}
rpost_ab POST_AB_DRIVE POST_AB_IN 50
xpost_ab POST_AB_IN POST_AB VBENCH 0 latch_output
cwire_post_ab POST_AB 0 {0.8f*wscale}
rpost_b POST_B_DRIVE POST_B_IN 50
xpost_b POST_B_IN POST_B VBENCH 0 latch_output
cwire_post_b POST_B 0 {0.8f*wscale}
rpost_bb POST_BB_DRIVE POST_BB_IN 50
xpost_bb POST_BB_IN POST_BB VBENCH 0 latch_output
cwire_post_bb POST_BB 0 {0.8f*wscale}

* Select each tap in a sel2 cell, as in ffe_delay
xpre_select PRE_A PRE_B PRE_AB PRE_BB CKD CKBD PRE PREB VBENCH 0 sel2
xmain_select MAIN_A MAIN_B MAIN_AB MAIN_BB CKD CKBD MAIN MAINB VBENCH 0 sel2
xpost_select POST_A POST_B POST_AB POST_BB CKD CKBD POST POSTB VBENCH 0 sel2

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

* Compare the lone one, five UIs ahead of the run, with the settled level of the run
let lone_from = t_up - 5.5 * $ui
let lone_to = t_up - 3 * $ui
meas tran lone_peak max vd from=$&lone_from to=$&lone_to
let lone_ratio = lone_peak / flat_up
set lone_ratio = $&lone_ratio
let low_single = min(low_p, low_n)
set swing = $&swing
set tail_static = $&tail_static
set low_main = $&low_single
set tail_main = $&tail_main

* Run PRBS7 on all three taps at the lane's codes to read the bias ripple
* The drives are rebuilt as PWL vectors after reset: PRE carries bit k in slot k, MAIN in
* slot k+1 and POST in slot k+2, so all 127 bits pass every tap. Slot k is an even UI of the
* clock when k is even, so its bit goes to input A, and to B otherwise.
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
let start = 80p
let pairs = floor((slots + 1) / 2)
let pre_a_pwl = vector(2 + 4 * pairs)
let pre_a_pwl[1] = supply_v
let pre_b_pwl = pre_a_pwl
let main_a_pwl = pre_a_pwl
let main_b_pwl = pre_a_pwl
let post_a_pwl = pre_a_pwl
let post_b_pwl = pre_a_pwl

* Latch each slot's bit into its input half a UI before the slot, for two UIs
let k = 0
while k < 2 * pairs
  let pre_bit = 0
  let main_bit = 0
  let post_bit = 0
  if k < slots
    let pre_bit = bits[k]
  end
  if k >= 1
    let main_bit = bits[k-1]
  end
  if k >= 2
    let post_bit = bits[k-2]
  end
  let at = 2 + 4 * floor(k / 2)
  let change = start + (k - 0.5) * $ui
  if k - 2 * floor(k / 2) = 0
    let pre_a_pwl[at] = change + 5p
    let pre_a_pwl[at+1] = supply_v * (1 - pre_bit)
    let pre_a_pwl[at+2] = change + 2 * $ui - 5p
    let pre_a_pwl[at+3] = supply_v * (1 - pre_bit)
    let main_a_pwl[at] = pre_a_pwl[at]
    let main_a_pwl[at+1] = supply_v * (1 - main_bit)
    let main_a_pwl[at+2] = pre_a_pwl[at+2]
    let main_a_pwl[at+3] = supply_v * (1 - main_bit)
    let post_a_pwl[at] = pre_a_pwl[at]
    let post_a_pwl[at+1] = supply_v * (1 - post_bit)
    let post_a_pwl[at+2] = pre_a_pwl[at+2]
    let post_a_pwl[at+3] = supply_v * (1 - post_bit)
  else
    let pre_b_pwl[at] = change + 5p
    let pre_b_pwl[at+1] = supply_v * (1 - pre_bit)
    let pre_b_pwl[at+2] = change + 2 * $ui - 5p
    let pre_b_pwl[at+3] = supply_v * (1 - pre_bit)
    let main_b_pwl[at] = pre_b_pwl[at]
    let main_b_pwl[at+1] = supply_v * (1 - main_bit)
    let main_b_pwl[at+2] = pre_b_pwl[at+2]
    let main_b_pwl[at+3] = supply_v * (1 - main_bit)
    let post_b_pwl[at] = pre_b_pwl[at]
    let post_b_pwl[at+1] = supply_v * (1 - post_bit)
    let post_b_pwl[at+2] = pre_b_pwl[at+2]
    let post_b_pwl[at+3] = supply_v * (1 - post_bit)
  end
  let k = k + 1
end

* Complement every input for its AB or BB twin
let pre_ab_pwl = pre_a_pwl
let pre_bb_pwl = pre_b_pwl
let main_ab_pwl = main_a_pwl
let main_bb_pwl = main_b_pwl
let post_ab_pwl = post_a_pwl
let post_bb_pwl = post_b_pwl
let k = 1
while k < 2 + 4 * pairs
  let pre_ab_pwl[k] = supply_v - pre_a_pwl[k]
  let pre_bb_pwl[k] = supply_v - pre_b_pwl[k]
  let main_ab_pwl[k] = supply_v - main_a_pwl[k]
  let main_bb_pwl[k] = supply_v - main_b_pwl[k]
  let post_ab_pwl[k] = supply_v - post_a_pwl[k]
  let post_bb_pwl[k] = supply_v - post_b_pwl[k]
  let k = k + 2
end
alter @vpre_a_drive[pwl] = pre_a_pwl
alter @vpre_ab_drive[pwl] = pre_ab_pwl
alter @vpre_b_drive[pwl] = pre_b_pwl
alter @vpre_bb_drive[pwl] = pre_bb_pwl
alter @vmain_a_drive[pwl] = main_a_pwl
alter @vmain_ab_drive[pwl] = main_ab_pwl
alter @vmain_b_drive[pwl] = main_b_pwl
alter @vmain_bb_drive[pwl] = main_bb_pwl
alter @vpost_a_drive[pwl] = post_a_pwl
alter @vpost_ab_drive[pwl] = post_ab_pwl
alter @vpost_b_drive[pwl] = post_b_pwl
alter @vpost_bb_drive[pwl] = post_bb_pwl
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

* Read the lowest common source of the three taps and the pad's common mode under PRBS7
meas tran tail_prbs_main min v(xdut.tail_main) from=$settled to=$stop
meas tran tail_prbs_post min v(xdut.tail_post) from=$settled to=$stop
meas tran tail_prbs_pre min v(xdut.tail_pre) from=$settled to=$stop
let pad_common = (v(txp) + v(txn)) / 2
meas tran pad_common_high max pad_common from=$settled to=$stop
meas tran pad_common_low min pad_common from=$settled to=$stop
let tail_prbs = min(tail_prbs_main, min(tail_prbs_post, tail_prbs_pre))
let common_ripple = 1000 * (pad_common_high - pad_common_low)
set tail_prbs = $&tail_prbs
set common_ripple = $&common_ripple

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
echo "lone_bit_swing_ratio = $lone_ratio"
echo "vout_low_v = $&low"
echo "vtail_min_v = $&tail"
echo "vtail_static_v = $tail_static"
echo "driver_ma = $&current"
echo "vb_ripple_mv = $vb_ripple"
echo "tail_gate_ripple_mv = $gate_ripple"
echo "tail_gate_ripple_ui_mv = $&gate_ui_ripple"
echo "vtail_prbs_min_v = $tail_prbs"
echo "cm_ripple_mvpp = $common_ripple"
echo "prbs_tail_ma = $tail_current"
echo "predriver_power_uw = $predriver_power"
echo "termination_power_uw = $termination_power"
echo "line_power_uw = $line_power"
echo "bias_power_uw = $bias_power"
* Write the taps under PRBS7 as a register would, and read the swing after each write
* Write 1 is the main DAC's major carry (15 to 16) beside the lane's pre and post taps, and
* write 2 the move from the tt choice to the ss choice. Each written run starts settled at the
* old codes, writes at slot 32 with 20 ps code edges, and runs a span of 64 UIs (2.56 ns) past
* the write. A reference run of each write holds the new codes from its operating point on, and
* its UIs are the final levels.
* Give each write its own runs and operating points. An operating point costs about as much as
* 4 UIs, and a code move between the writes would need a settling wait of its own.
echo "driver bench: tran, tap writes under PRBS7"
set write_slot = 32
set span_uis = 64
set band_pct = 2
set swing_min_pct = unmeasured
set settle_worst_ns = unmeasured
set vb_move_worst_pct = unmeasured
set writes_read = 0
set writes_unsettled = 0

* Build a PRBS7 drive long enough for the write and its span
let supply_v = @vbench[dc]
let slots = $write_slot + $span_uis + 1
let bits = vector(slots)
let k = 0
while k < slots
  if k < 7
    let bits[k] = 1
  else
    let bits[k] = bits[k-6] + bits[k-7] - 2 * bits[k-6] * bits[k-7]
  end
  let k = k + 1
end
let start = 80p
let pairs = floor((slots + 1) / 2)
let pre_a_pwl = vector(2 + 4 * pairs)
let pre_a_pwl[1] = supply_v
let pre_b_pwl = pre_a_pwl
let main_a_pwl = pre_a_pwl
let main_b_pwl = pre_a_pwl
let post_a_pwl = pre_a_pwl
let post_b_pwl = pre_a_pwl

* Latch each slot's bit into its input half a UI before the slot, for two UIs
let k = 0
while k < 2 * pairs
  let pre_bit = 0
  let main_bit = 0
  let post_bit = 0
  if k < slots
    let pre_bit = bits[k]
  end
  if k >= 1
    let main_bit = bits[k-1]
  end
  if k >= 2
    let post_bit = bits[k-2]
  end
  let at = 2 + 4 * floor(k / 2)
  let change = start + (k - 0.5) * $ui
  if k - 2 * floor(k / 2) = 0
    let pre_a_pwl[at] = change + 5p
    let pre_a_pwl[at+1] = supply_v * (1 - pre_bit)
    let pre_a_pwl[at+2] = change + 2 * $ui - 5p
    let pre_a_pwl[at+3] = supply_v * (1 - pre_bit)
    let main_a_pwl[at] = pre_a_pwl[at]
    let main_a_pwl[at+1] = supply_v * (1 - main_bit)
    let main_a_pwl[at+2] = pre_a_pwl[at+2]
    let main_a_pwl[at+3] = supply_v * (1 - main_bit)
    let post_a_pwl[at] = pre_a_pwl[at]
    let post_a_pwl[at+1] = supply_v * (1 - post_bit)
    let post_a_pwl[at+2] = pre_a_pwl[at+2]
    let post_a_pwl[at+3] = supply_v * (1 - post_bit)
  else
    let pre_b_pwl[at] = change + 5p
    let pre_b_pwl[at+1] = supply_v * (1 - pre_bit)
    let pre_b_pwl[at+2] = change + 2 * $ui - 5p
    let pre_b_pwl[at+3] = supply_v * (1 - pre_bit)
    let main_b_pwl[at] = pre_b_pwl[at]
    let main_b_pwl[at+1] = supply_v * (1 - main_bit)
    let main_b_pwl[at+2] = pre_b_pwl[at+2]
    let main_b_pwl[at+3] = supply_v * (1 - main_bit)
    let post_b_pwl[at] = pre_b_pwl[at]
    let post_b_pwl[at+1] = supply_v * (1 - post_bit)
    let post_b_pwl[at+2] = pre_b_pwl[at+2]
    let post_b_pwl[at+3] = supply_v * (1 - post_bit)
  end
  let k = k + 1
end

* Complement every input for its AB or BB twin
let pre_ab_pwl = pre_a_pwl
let pre_bb_pwl = pre_b_pwl
let main_ab_pwl = main_a_pwl
let main_bb_pwl = main_b_pwl
let post_ab_pwl = post_a_pwl
let post_bb_pwl = post_b_pwl
let k = 1
while k < 2 + 4 * pairs
  let pre_ab_pwl[k] = supply_v - pre_a_pwl[k]
  let pre_bb_pwl[k] = supply_v - pre_b_pwl[k]
  let main_ab_pwl[k] = supply_v - main_a_pwl[k]
  let main_bb_pwl[k] = supply_v - main_b_pwl[k]
  let post_ab_pwl[k] = supply_v - post_a_pwl[k]
  let post_bb_pwl[k] = supply_v - post_b_pwl[k]
  let k = k + 2
end
alter @vpre_a_drive[pwl] = pre_a_pwl
alter @vpre_ab_drive[pwl] = pre_ab_pwl
alter @vpre_b_drive[pwl] = pre_b_pwl
alter @vpre_bb_drive[pwl] = pre_bb_pwl
alter @vmain_a_drive[pwl] = main_a_pwl
alter @vmain_ab_drive[pwl] = main_ab_pwl
alter @vmain_b_drive[pwl] = main_b_pwl
alter @vmain_bb_drive[pwl] = main_bb_pwl
alter @vpost_a_drive[pwl] = post_a_pwl
alter @vpost_ab_drive[pwl] = post_ab_pwl
alter @vpost_b_drive[pwl] = post_b_pwl
alter @vpost_bb_drive[pwl] = post_bb_pwl
let write_at = start + $write_slot * $ui
let write_done = write_at + 20p
let read_until = write_at + $span_uis * $ui
let stop = start + slots * $ui
let phase_from = start + 8 * $ui
set write_at = $&write_at
set write_done = $&write_done
set read_until = $&read_until
set stop = $&stop
set phase_from = $&phase_from

foreach write 1 2
  if $write = 1
    let old_code = vector(3)
    let old_code[0] = 1
    let old_code[1] = 15
    let old_code[2] = 9
    let new_code = old_code
    let new_code[1] = 16
  else
    let old_code = vector(3)
    let old_code[0] = 1
    let old_code[1] = 22
    let old_code[2] = 9
    let new_code = old_code
    let new_code[0] = 2
    let new_code[1] = 21
  end

  * Step each code bit at the write, bit b of a tap at index b
  * The DC values follow, so the operating point is that of the old codes.
  set code_plot = $curplot
  let supply_v = @vbench[dc]
  let weights = 2^vector(5)
  let pre_from = supply_v * (floor(old_code[0] / weights) - 2 * floor(old_code[0] / weights / 2))
  let pre_to = supply_v * (floor(new_code[0] / weights) - 2 * floor(new_code[0] / weights / 2))
  let main_from = supply_v * (floor(old_code[1] / weights) - 2 * floor(old_code[1] / weights / 2))
  let main_to = supply_v * (floor(new_code[1] / weights) - 2 * floor(new_code[1] / weights / 2))
  let post_from = supply_v * (floor(old_code[2] / weights) - 2 * floor(old_code[2] / weights / 2))
  let post_to = supply_v * (floor(new_code[2] / weights) - 2 * floor(new_code[2] / weights / 2))

  * Run the write, then a reference run that holds the new codes from its operating point on
  * Both runs carry the same data from the same start, so each UI after the write is compared
  * with the same UI at settled new codes, and data cannot pass for a dip.
  foreach run 1 2
    if $run = 2
      setplot $code_plot
      let pre_from = pre_to
      let main_from = main_to
      let post_from = post_to
    end
    let times = vector(6)
    let times[0] = 0
    let times[1] = 0
    let times[2] = $write_at
    let times[3] = 0
    let times[4] = $write_done
    let times[5] = 0
    let hold = vector(6)
    let hold[0] = 0
    let hold[1] = 1
    let hold[2] = 0
    let hold[3] = 1
    let hold[4] = 0
    let hold[5] = 0
    let after = vector(6)
    let after[0] = 0
    let after[1] = 0
    let after[2] = 0
    let after[3] = 0
    let after[4] = 0
    let after[5] = 1
    let code_pwl = times + pre_from[2] * hold + pre_to[2] * after
    alter @vprecode2[pwl] = code_pwl
    alter @vprecode2[dc] = code_pwl[1]
    let code_pwl = times + pre_from[1] * hold + pre_to[1] * after
    alter @vprecode1[pwl] = code_pwl
    alter @vprecode1[dc] = code_pwl[1]
    let code_pwl = times + pre_from[0] * hold + pre_to[0] * after
    alter @vprecode0[pwl] = code_pwl
    alter @vprecode0[dc] = code_pwl[1]
    let code_pwl = times + main_from[4] * hold + main_to[4] * after
    alter @vmaincode4[pwl] = code_pwl
    alter @vmaincode4[dc] = code_pwl[1]
    let code_pwl = times + main_from[3] * hold + main_to[3] * after
    alter @vmaincode3[pwl] = code_pwl
    alter @vmaincode3[dc] = code_pwl[1]
    let code_pwl = times + main_from[2] * hold + main_to[2] * after
    alter @vmaincode2[pwl] = code_pwl
    alter @vmaincode2[dc] = code_pwl[1]
    let code_pwl = times + main_from[1] * hold + main_to[1] * after
    alter @vmaincode1[pwl] = code_pwl
    alter @vmaincode1[dc] = code_pwl[1]
    let code_pwl = times + main_from[0] * hold + main_to[0] * after
    alter @vmaincode0[pwl] = code_pwl
    alter @vmaincode0[dc] = code_pwl[1]
    let code_pwl = times + post_from[3] * hold + post_to[3] * after
    alter @vpostcode3[pwl] = code_pwl
    alter @vpostcode3[dc] = code_pwl[1]
    let code_pwl = times + post_from[2] * hold + post_to[2] * after
    alter @vpostcode2[pwl] = code_pwl
    alter @vpostcode2[dc] = code_pwl[1]
    let code_pwl = times + post_from[1] * hold + post_to[1] * after
    alter @vpostcode1[pwl] = code_pwl
    alter @vpostcode1[dc] = code_pwl[1]
    let code_pwl = times + post_from[0] * hold + post_to[0] * after
    alter @vpostcode0[pwl] = code_pwl
    alter @vpostcode0[dc] = code_pwl[1]
    if $run = 1
      echo "driver bench: write $write, codes $&old_code to $&new_code"
    else
      echo "driver bench: write $write, reference at codes $&new_code"
    end
    tran 2p $stop 0 2p
    if $run = 1

      * Keep the written pad on a 2 ps grid, with its data phase and VB's extremes
      * Clear the previous write's phase first, so that a pad with no data edge leaves nothing
      * to read. The UI in which the code edge falls still carries the old codes and is skipped.
      unset data_edge first_read vb_high vb_low written_plot
      let vd = v(txp) - v(txn)
      meas tran data_edge when vd=0 cross=1 td=$phase_from
      let first_read = data_edge + (ceil(($write_at + $ui - data_edge) / $ui - 0.5) + 0.5) * $ui
      set data_edge = $&data_edge
      set first_read = $&first_read
      meas tran vb_high max v(xdut.vb) from=$write_at to=$read_until
      meas tran vb_low min v(xdut.vb) from=$write_at to=$read_until
      set vb_high = $&vb_high
      set vb_low = $&vb_low
      linearize vd
      set written_plot = $curplot
    end
  end

  * Read the swing of each UI at mid-UI against the same UI of the reference run
  * The reference must show the written run's data phase, or it is not read.
  unset vb_move
  let vd = v(txp) - v(txn)
  let reference_edge = 0
  meas tran reference_edge when vd=0 cross=1 td=$phase_from
  set phase_lost = 0
  if abs(reference_edge - $data_edge) > $ui / 4
    set phase_lost = 1
  end
  meas tran vb_final avg v(xdut.vb) from=$write_at to=$read_until
  let vb_move = 100 * max($vb_high - vb_final, vb_final - $vb_low) / vb_final
  set vb_move = $&vb_move
  linearize vd
  let written = {$written_plot}.vd
  let step = time[1] - time[0]
  let read_at = $first_read
  let lowest = 1e9
  let smallest_level = 1e9
  let outside_at = 0
  let last_ratio = 0
  let last_read = 0
  let reads = 0
  while read_at < $read_until
    let level = abs(written[floor(read_at / step + 0.5)])
    let final_level = abs(vd[floor(read_at / step + 0.5)])
    let ratio = 100 * level / final_level
    if ratio < lowest
      let lowest = ratio
    end
    if abs(ratio - 100) > $band_pct
      let outside_at = read_at
    end
    if final_level < smallest_level
      let smallest_level = final_level
    end
    let last_read = read_at
    let last_ratio = ratio
    let reads = reads + 1
    let read_at = read_at + $ui
  end

  * Time the settling to the end of the last UI outside the band
  * A write still outside the band when its span ends has no settling time. If its last UI has
  * not also risen by more than the band from the lowest, the dip may go on deepening past the
  * span, so its swing is not read either.
  let settle = 0
  if outside_at > 0
    let settle = 1e9 * (outside_at + $ui / 2 - $write_at)
  end
  let unsettled = 0
  if outside_at = last_read
    echo "driver bench: write $write is still outside the band at the end of its span"
    let unsettled = 1
    if last_ratio - lowest < $band_pct
      echo "driver bench: write $write has not risen from its lowest UI by the end of its span, so its swing is not read"
      let lowest = -1
    end
  end
  if $phase_lost = 1
    echo "driver bench: write $write has a reference run out of phase with it, so its swing is not read"
    let lowest = -1
  end
  if smallest_level < 10m
    echo "driver bench: write $write has a final UI under 10 mV, so its swing is not read"
    let lowest = -1
  end
  let reads_least = $span_uis - 2
  if reads < reads_least
    echo "driver bench: write $write gave fewer than $&reads_least UIs to read"
    let lowest = -1
  end
  if lowest >= 0
    echo "code_step_min_swing_pct_w$write = $&lowest"
  else
    echo "code_step_min_swing_pct_w$write = unmeasured"
  end
  if unsettled
    echo "code_step_settle_ns_w$write = unsettled"
  else
    echo "code_step_settle_ns_w$write = $&settle"
  end
  echo "code_step_vb_move_pct_w$write = $vb_move"

  * Keep the worse of the writes
  if lowest >= 0
    if $writes_read = 0
      set swing_min_pct = $&lowest
      set settle_worst_ns = $&settle
      set vb_move_worst_pct = $vb_move
    else
      let worse = min($swing_min_pct, lowest)
      set swing_min_pct = $&worse
      let worse = max($settle_worst_ns, settle)
      set settle_worst_ns = $&worse
      let worse = max($vb_move_worst_pct, $vb_move)
      set vb_move_worst_pct = $&worse
    end
    let count = $writes_read + 1
    set writes_read = $&count
    if unsettled
      set writes_unsettled = 1
    end
  end
end
if $writes_unsettled = 1
  set settle_worst_ns = unsettled
end
if $writes_read < 2
  set swing_min_pct = unmeasured
  set settle_worst_ns = unmeasured
  set vb_move_worst_pct = unmeasured
end
echo "code_step_min_swing_pct = $swing_min_pct"
echo "code_step_settle_ns = $settle_worst_ns"
echo "code_step_vb_move_pct = $vb_move_worst_pct"
.endc
.end
