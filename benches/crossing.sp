crossing bench: clkdiv16 stage 1, serializer rank 3 and ffe_delay
.include spice/clkgen.sp
.include spice/ffe_delay.sp
.include spice/duty_detector.sp
.include spice/ffe_driver.sp

* route estimates of the levels (their subcircuits stay unused)
.include spice/serializer.sp
.include spice/bastap.sp

.param launch=20n
.param precode=2 maincode=22 postcode=8

* ramp the supply from zero
* The dividers have no reset and no operating point, so the run starts from zero with uic
* and the supply ramps up under a running clock.
vsupply vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 {vdd}
vline vline 0 {vdd}

* drive the 12.5 GHz pad clock, 10 ps 20-80 % edges through 50 ohm per side
vckp srcp 0 pulse(0 {vdd} 20p 16.667p 16.667p 23.333p 80p)
vckn srcn 0 pulse({vdd} 0 20p 16.667p 16.667p 23.333p 80p)
rckp srcp ckp 50
rckn srcn ckn 50

* hold the trim at code 64
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* divide the clock
xclkgen ckp ckn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ck ckb c2 c4 c8 wck vdd 0 clkgen

* add the CK spine
cspine_ck ck 0 {bastap_ck_spine*wscale}
cspine_ckb ckb 0 {bastap_ck_spine*wscale}

* load C8 and WCK with rank 1, rank 0 and the logic clock root, and their routes
cload_c8 c8 0 {8*2f + serializer_c8_run*wscale}
cload_wck wck 0 {16*2f + 3f + (serializer_wck_run + bastap_wck_route)*wscale}

* add the C4 and C2 runs
crun_c4 c4 0 {serializer_c4_run*wscale}
crun_c2 c2 0 {serializer_c2_run*wscale}

* launch the rank 1 outputs after each C4 rise
* Source j carries bits j, j+8, ... of a 48-bit sequence, so E and O make every pair of
* rise, fall and no change in both A and B slots of rank 3. The sequence repeats every 1.92 ns.
vr1_0 src0 0 pwl(0p 0 12.5p {vdd} 640p {vdd} 652.5p 0 1280p 0 1292.5p {vdd} 1600p {vdd} 1612.5p 0
+ 1920p 0 1932.5p {vdd} 2560p {vdd} 2572.5p 0 3200p 0 3212.5p {vdd} 3520p {vdd} 3532.5p 0
+ 3840p 0 3852.5p {vdd} 4480p {vdd} 4492.5p 0 5120p 0 5132.5p {vdd} 5440p {vdd} 5452.5p 0
+ ) td={launch}
vr1_1 src1 0 pwl(0p 0 12.5p {vdd} 960p {vdd} 972.5p 0 1920p 0 1932.5p {vdd} 2880p {vdd} 2892.5p 0
+ 3840p 0 3852.5p {vdd} 4800p {vdd} 4812.5p 0
+ ) td={launch}
vr1_2 src2 0 pwl(0p 0 12.5p {vdd} 320p {vdd} 332.5p 0 640p 0 652.5p {vdd} 1600p {vdd} 1612.5p 0
+ 1920p 0 1932.5p {vdd} 2240p {vdd} 2252.5p 0 2560p 0 2572.5p {vdd} 3520p {vdd} 3532.5p 0
+ 3840p 0 3852.5p {vdd} 4160p {vdd} 4172.5p 0 4480p 0 4492.5p {vdd} 5440p {vdd} 5452.5p 0
+ ) td={launch}
vr1_3 src3 0 pwl(0p {vdd} 12.5p 0 1600p 0 1612.5p {vdd} 1920p {vdd} 1932.5p 0 3520p 0 3532.5p {vdd}
+ 3840p {vdd} 3852.5p 0 5440p 0 5452.5p {vdd}
+ ) td={launch}
vr1_4 src4 0 pwl(0p {vdd} 640p {vdd} 652.5p 0 1280p 0 1292.5p {vdd} 2560p {vdd} 2572.5p 0 3200p 0
+ 3212.5p {vdd} 4480p {vdd} 4492.5p 0 5120p 0 5132.5p {vdd}
+ ) td={launch}
vr1_5 src5 0 pwl(0p {vdd} 12.5p 0 320p 0 332.5p {vdd} 640p {vdd} 652.5p 0 960p 0 972.5p {vdd}
+ 1920p {vdd} 1932.5p 0 2240p 0 2252.5p {vdd} 2560p {vdd} 2572.5p 0 2880p 0 2892.5p {vdd}
+ 3840p {vdd} 3852.5p 0 4160p 0 4172.5p {vdd} 4480p {vdd} 4492.5p 0 4800p 0 4812.5p {vdd}
+ ) td={launch}
vr1_6 src6 0 pwl(0p {vdd} 12.5p 0 640p 0 652.5p {vdd} 960p {vdd} 972.5p 0 1600p 0 1612.5p {vdd}
+ 1920p {vdd} 1932.5p 0 2560p 0 2572.5p {vdd} 2880p {vdd} 2892.5p 0 3520p 0 3532.5p {vdd}
+ 3840p {vdd} 3852.5p 0 4480p 0 4492.5p {vdd} 4800p {vdd} 4812.5p 0 5440p 0 5452.5p {vdd}
+ ) td={launch}
vr1_7 src7 0 pwl(0p 0 12.5p {vdd} 1600p {vdd} 1612.5p 0 1920p 0 1932.5p {vdd} 3520p {vdd} 3532.5p 0
+ 3840p 0 3852.5p {vdd} 5440p {vdd} 5452.5p 0
+ ) td={launch}
rr1_0 src0 r1_0 200
rr1_1 src1 r1_1 200
rr1_2 src2 r1_2 200
rr1_3 src3 r1_3 200
rr1_4 src4 r1_4 200
rr1_5 src5 r1_5 200
rr1_6 src6 r1_6 200
rr1_7 src7 r1_7 200
cr1_0 r1_0 0 {serializer_rank1_net*wscale}
cr1_1 r1_1 0 {serializer_rank1_net*wscale}
cr1_2 r1_2 0 {serializer_rank1_net*wscale}
cr1_3 r1_3 0 {serializer_rank1_net*wscale}
cr1_4 r1_4 0 {serializer_rank1_net*wscale}
cr1_5 r1_5 0 {serializer_rank1_net*wscale}
cr1_6 r1_6 0 {serializer_rank1_net*wscale}
cr1_7 r1_7 0 {serializer_rank1_net*wscale}

* build rank 2 on C4
x2_0 r1_0 r1_4 c4 r2_0 vdd 0 mux2_latch
x2_1 r1_1 r1_5 c4 r2_1 vdd 0 mux2_latch
x2_2 r1_2 r1_6 c4 r2_2 vdd 0 mux2_latch
x2_3 r1_3 r1_7 c4 r2_3 vdd 0 mux2_latch
cr2_0 r2_0 0 {serializer_rank2_net*wscale}
cr2_1 r2_1 0 {serializer_rank2_net*wscale}
cr2_2 r2_2 0 {serializer_rank2_net*wscale}
cr2_3 r2_3 0 {serializer_rank2_net*wscale}

* build rank 3 on C2
xe r2_0 r2_2 c2 e vdd 0 mux2_tspc
xo r2_1 r2_3 c2 o vdd 0 mux2_tspc

* add the E and O leads
cline_e e 0 {bastap_stream*wscale}
cline_o o 0 {bastap_stream*wscale}

* capture E and O
vswap swap 0 0
xdly e o ck ckb swap pre preb main mainb post postb dy dyb vdd 0 ffe_delay

* load the replica with the detector
cline_dy dy 0 {bastap_replica_line*wscale}
cline_dyb dyb 0 {bastap_replica_line*wscale}
xdet dy dyb wck dcc_up vdd 0 duty_detector
cload_up dcc_up 0 {2f + bastap_dcc_up_line*wscale}

* add the tap lines
ctap_pre pre 0 {bastap_tap_line*wscale}
ctap_preb preb 0 {bastap_tap_line*wscale}
ctap_main main 0 {bastap_tap_line*wscale}
ctap_mainb mainb 0 {bastap_tap_line*wscale}
ctap_post post 0 {bastap_tap_line*wscale}
ctap_postb postb 0 {bastap_tap_line*wscale}

* set the tap codes, 32 units in all
vprecode2 precode2 0 {vdd*(floor(precode/4)-2*floor(precode/8))}
vprecode1 precode1 0 {vdd*(floor(precode/2)-2*floor(precode/4))}
vprecode0 precode0 0 {vdd*(floor(precode/1)-2*floor(precode/2))}
vmaincode4 maincode4 0 {vdd*(floor(maincode/16)-2*floor(maincode/32))}
vmaincode3 maincode3 0 {vdd*(floor(maincode/8)-2*floor(maincode/16))}
vmaincode2 maincode2 0 {vdd*(floor(maincode/4)-2*floor(maincode/8))}
vmaincode1 maincode1 0 {vdd*(floor(maincode/2)-2*floor(maincode/4))}
vmaincode0 maincode0 0 {vdd*(floor(maincode/1)-2*floor(maincode/2))}
vpostcode3 postcode3 0 {vdd*(floor(postcode/8)-2*floor(postcode/16))}
vpostcode2 postcode2 0 {vdd*(floor(postcode/4)-2*floor(postcode/8))}
vpostcode1 postcode1 0 {vdd*(floor(postcode/2)-2*floor(postcode/4))}
vpostcode0 postcode0 0 {vdd*(floor(postcode/1)-2*floor(postcode/2))}
iref vbench iref 50u

* load the taps with the driver
xdrv pre preb main mainb post postb precode2 precode1 precode0
+ maincode4 maincode3 maincode2 maincode1 maincode0 postcode3 postcode2 postcode1 postcode0
+ iref txp txn vdd 0 ffe_driver

* load the pads with their leads and the line
clead_p txp 0 {bastap_lead*wscale}
clead_n txn 0 {bastap_lead*wscale}
rline_p txp vline 50
rline_n txn vline 50

.options klu

.control
set num_threads=1

* list the sent pairs, even bit then odd bit
compose even_bits values 1 1 1 0 1 0 1 0 0 1 0 1 0 1 0 0 1 1 1 0 0 0 1 1
compose odd_bits values 1 0 0 1 1 0 1 1 1 0 0 1 0 0 1 1 0 0 1 1 0 1 1 0
let pairs = 24
let period = 80e-12
let rank1_delay = 0
let window = 1.25e-9

* find the C4 phase in a short run
* The dividers start in a phase that only a simulation tells, so the sources are placed
* after it. The main run starts from the same state, and rank1_launch_ps shows the result.
echo "crossing: short run to find the C4 phase"
tran 1p 800p 0 1p uic
let half = vecmax(v(vdd))/2
meas tran c4_rise when v(c4)=$&half rise=1 td=300p > /dev/null
meas tran c8_edge when v(c8)=$&half cross=1 td=$&c4_rise > /dev/null

* launch rank 1 a stage 3 delay plus 20 ps of mux delay after each C4 rise
let const.rank1_delay = c8_edge - c4_rise + 20e-12
let first = c4_rise + rank1_delay - 6.25e-12
let first = first - 320e-12*floor(first/320e-12)
let rank1_delay_ps = rank1_delay*1e12
echo "crossing: rank 1 launched $&rank1_delay_ps ps after C4 rises"
alterparam launch = $&first
reset

* simulate the whole sequence
echo "crossing: main run, 3.75 ns"
tran 1p 3.75n 0 1p uic
let half = vecmax(v(vdd))/2

* check where the rank 1 edges landed
meas tran source_edge when v(r1_0)=$&half cross=1 td=$&window > /dev/null
let before = source_edge - 320e-12
meas tran c4_before when v(c4)=$&half rise=1 td=$&before > /dev/null
let rank1_launch_ps = (source_edge - c4_before)*1e12
if abs(rank1_launch_ps - rank1_delay*1e12) gt 5
  echo "crossing: warning, the C4 phase moved between the runs"
end

* find the clock edges
* Every setup and hold is taken against the rising CKD inside the stage, which closes L1E
* and L1O. Each CK rise is paired with the CKD rise after it and with the C2 edge that it
* launches, because CK to CKD and CK to C2 can each exceed a quarter period.
echo "crossing: timing $&pairs CK cycles from 1.25 ns against CKD"
let ck_rises = vector(pairs + 2)
let ckd_rises = vector(pairs + 2)
let ckd_falls = vector(pairs + 2)
let c2_edges = vector(pairs + 2)
let ckd_delay_sum = 0
let n = 0
while n lt pairs + 2
  let count = n + 1
  meas tran ck_rise when v(ck)=$&half rise=$&count td=$&window > /dev/null
  meas tran ckd_rise when v(xdly.ckd)=$&half rise=1 td=$&ck_rise > /dev/null
  meas tran ckd_fall when v(xdly.ckd)=$&half fall=1 td=$&ckd_rise > /dev/null
  meas tran c2_edge when v(c2)=$&half cross=1 td=$&ck_rise > /dev/null
  let ck_rises[n] = ck_rise
  let ckd_rises[n] = ckd_rise
  let ckd_falls[n] = ckd_fall
  let c2_edges[n] = c2_edge
  let ckd_delay_sum = ckd_delay_sum + ckd_rise - ck_rise
  let n = n + 1
end
let ckd_delay = ckd_delay_sum/(pairs + 2)
if ckd_delay gt 0.5*period
  echo "crossing: warning, CKD follows CK by more than half a period"
end

* time every E and O change
* The changes launched by CK rise n are those between the C2 edge that it launches and the
* next one. They are timed against CKD rise n+1 whether they arrive before it or not, so a
* late change gives a negative setup and never a hold against the following edge.
let e_setup = 1
let o_setup = 1
let e_hold = 1
let o_hold = 1
let l1e_setup = 1
let l1o_setup = 1
let a_setup = 1
let b_setup = 1
let e_changes = 0
let o_changes = 0
let glitches = 0
let missed = 0
let n = 0
while n lt pairs
  let start = c2_edges[n]
  let stop = c2_edges[n + 1]
  let open = ckd_rises[n]
  let close = ckd_rises[n + 1]
  let reopen = ckd_falls[n + 1]

  * pick the slot from the C2 edge
  let probe = start + 10e-12
  meas tran c2_level find v(c2) at=$&probe > /dev/null
  let a_slot = c2_level lt half

  * even stream
  meas tran change when v(e)=$&half cross=1 td=$&start > /dev/null
  if change lt stop
    let e_changes = e_changes + 1
    let e_hold = min(e_hold, change - open)
    meas tran again when v(e)=$&half cross=2 td=$&start > /dev/null
    if again lt stop
      let glitches = glitches + 1
      let change = again
    end
    let e_setup = min(e_setup, close - change)
    meas tran latched when v(xdly.l1e)=$&half cross=1 td=$&change > /dev/null
    if latched lt reopen
      let l1e_setup = min(l1e_setup, close - latched)
    else
      let missed = missed + 1
      let latched = change
    end
    if a_slot
      let a_setup = min(a_setup, min(close - change, close - latched))
    else
      let b_setup = min(b_setup, min(close - change, close - latched))
    end
  end

  * odd stream
  meas tran change when v(o)=$&half cross=1 td=$&start > /dev/null
  if change lt stop
    let o_changes = o_changes + 1
    let o_hold = min(o_hold, change - open)
    meas tran again when v(o)=$&half cross=2 td=$&start > /dev/null
    if again lt stop
      let glitches = glitches + 1
      let change = again
    end
    let o_setup = min(o_setup, close - change)
    meas tran latched when v(xdly.l1o)=$&half cross=1 td=$&change > /dev/null
    if latched lt reopen
      let l1o_setup = min(l1o_setup, close - latched)
    else
      let missed = missed + 1
      let latched = change
    end
    if a_slot
      let a_setup = min(a_setup, min(close - change, close - latched))
    else
      let b_setup = min(b_setup, min(close - change, close - latched))
    end
  end
  let n = n + 1
end

* measure CKD to PRE from both CKD edges
let tap_delay_sum = 0
let tap_edges = 0
let n = 0
while n lt pairs
  let edge = ckd_rises[n]
  meas tran tap_edge when v(pre)=$&half cross=1 td=$&edge > /dev/null
  if tap_edge lt edge + 0.5*period
    let tap_delay_sum = tap_delay_sum + tap_edge - edge
    let tap_edges = tap_edges + 1
  end
  let edge = ckd_falls[n]
  meas tran tap_edge when v(pre)=$&half cross=1 td=$&edge > /dev/null
  if tap_edge lt edge + 0.5*period
    let tap_delay_sum = tap_delay_sum + tap_edge - edge
    let tap_edges = tap_edges + 1
  end
  let n = n + 1
end
let ckd_to_tap = 0
if tap_edges gt 0
  let ckd_to_tap = tap_delay_sum/tap_edges
else
  echo "crossing: warning, no PRE edge within half a period of CKD"
end

* sample PRE mid-UI, the even bit while CKD is high and the odd bit while it is low
let pre_even = vector(pairs)
let pre_odd = vector(pairs)
let n = 0
while n lt pairs
  let at = ckd_rises[n] + ckd_to_tap + 0.25*period
  meas tran sample find v(pre) at=$&at > /dev/null
  let pre_even[n] = sample gt half
  let at = ckd_falls[n] + ckd_to_tap + 0.25*period
  meas tran sample find v(pre) at=$&at > /dev/null
  let pre_odd[n] = sample gt half
  let n = n + 1
end

* compare with the sent pairs at every alignment and keep the best
* The latency of the tree depends on the divider start-up, so every alignment is tried. A
* swapped pair or a slip of one UI still leaves 18 of the 48 bits wrong.
let order_errors = 2*pairs
let shift = 0
while shift lt pairs
  let errors = 0
  let n = 0
  while n lt pairs
    let p = n + shift - pairs*floor((n + shift)/pairs)
    let errors = errors + abs(pre_even[n] - even_bits[p]) + abs(pre_odd[n] - odd_bits[p])
    let n = n + 1
  end
  let order_errors = min(order_errors, errors)
  let shift = shift + 1
end

* report in ps
let e_setup_ps = e_setup*1e12
let o_setup_ps = o_setup*1e12
let e_hold_ps = e_hold*1e12
let o_hold_ps = o_hold*1e12
let l1e_setup_ps = l1e_setup*1e12
let l1o_setup_ps = l1o_setup*1e12
let entry_setup_ps = min(min(e_setup_ps, o_setup_ps), min(l1e_setup_ps, l1o_setup_ps))
let entry_hold_ps = min(e_hold_ps, o_hold_ps)
let a_slot_setup_ps = a_setup*1e12
let b_slot_setup_ps = b_setup*1e12
let ckd_delay_ps = ckd_delay*1e12
let ckd_to_pre_ps = ckd_to_tap*1e12
let bits_compared = 2*pairs
echo "crossing: $&e_changes E and $&o_changes O changes timed, $&glitches with a second crossing"
echo "e_setup_ps = $&e_setup_ps"
echo "o_setup_ps = $&o_setup_ps"
echo "e_hold_ps = $&e_hold_ps"
echo "o_hold_ps = $&o_hold_ps"
echo "l1e_setup_ps = $&l1e_setup_ps"
echo "l1o_setup_ps = $&l1o_setup_ps"
echo "entry_setup_ps = $&entry_setup_ps"
echo "entry_hold_ps = $&entry_hold_ps"
echo "a_slot_setup_ps = $&a_slot_setup_ps"
echo "b_slot_setup_ps = $&b_slot_setup_ps"
echo "ckd_delay_ps = $&ckd_delay_ps"
echo "ckd_to_pre_ps = $&ckd_to_pre_ps"
echo "rank1_launch_ps = $&rank1_launch_ps"
echo "l1_missed = $&missed"
echo "order_errors = $&order_errors"
echo "bits_compared = $&bits_compared"
.endc
.end
