ffe_delay testbench

* ffe_delay level with ck_delay on its own supply
* This copies spice/ffe_delay.sp, because the level gives every cell one VDD pin. The power
* budget's tests compare the two, so keep them equal when the level changes.
.subckt ffe_delay_supplies E O CK CKB SWAP PRE PREB MAIN MAINB POST POSTB DY DYB VDD VDDCK VSS
XCKD CK CKB SWAP CKD CKBD SWAPB VDDCK VSS ck_delay
XL1E E CKBD CKD L1E L1EB VDD VSS latch_hr
XL1O O CKBD CKD L1O L1OB VDD VSS latch_hr
XL2E L1E CKD CKBD L2E L2EB VDD VSS latch_hr
XL3E L2E CKBD CKD L3E L3EB VDD VSS latch_hr
XL2O L1O CKD CKBD L2O L2OB VDD VSS latch_hr
XL3O L2O CKBD CKD L3O L3OB VDD VSS latch_hr
XL4O L3O CKD CKBD L4O L4OB VDD VSS latch_hr
XPRE L1E L2O L1EB L2OB CKD CKBD PRE PREB VDD VSS sel2
XMAIN L3O L2E L3OB L2EB CKD CKBD MAIN MAINB VDD VSS sel2
XPOST L3E L4O L3EB L4OB CKD CKBD POST POSTB VDD VSS sel2
XDUTY SWAPB SWAP SWAP SWAPB CKD CKBD DY DYB VDD VSS sel2
CL1E L1E VSS {0.8f*wscale}
CL1EB L1EB VSS {0.8f*wscale}
CL2E L2E VSS {0.8f*wscale}
CL2EB L2EB VSS {0.8f*wscale}
CL3E L3E VSS {0.8f*wscale}
CL3EB L3EB VSS {0.8f*wscale}
CL1O L1O VSS {0.8f*wscale}
CL2O L2O VSS {0.8f*wscale}
CL2OB L2OB VSS {0.8f*wscale}
CL3O L3O VSS {0.8f*wscale}
CL3OB L3OB VSS {0.8f*wscale}
CL4O L4O VSS {0.8f*wscale}
CL4OB L4OB VSS {0.8f*wscale}
CCKD CKD VSS {3.2f*wscale}
CCKBD CKBD VSS {3.2f*wscale}
CCK CK VSS {0.4f*wscale}
CCKB CKB VSS {0.4f*wscale}
.ends ffe_delay_supplies

.include spice/ffe_driver.sp
.param tlaunch=40p

* feed the block alone
VSUP VDD 0 {vdd}
VSUPCK VDDCK 0 {vdd}

* drive the clock through 100 ohm and the top-level spine
VCK CKS 0 PULSE(0 {vdd} 0 10p 10p 30p 80p)
VCKB CKBS 0 PULSE({vdd} 0 0 10p 10p 30p 80p)
RCK CKS CK 100
RCKB CKBS CKB 100
CSPINE CK 0 {4f*wscale}
CSPINEB CKB 0 {4f*wscale}

* launch the even and odd halves of PRBS7
* The PWL edges sit 40 ps before each CK edge, so td adds 45 ps to tlaunch (5 ps is the CK midpoint).
VE ES 0 PWL( 0 {vdd} 275p {vdd} 285p 0 755p 0 765p {vdd} 835p {vdd} 845p 0 1235p 0 1245p {vdd} 1395p
+ {vdd} 1405p 0 1715p 0 1725p {vdd} 1795p {vdd} 1805p 0 1875p 0 1885p {vdd} 1955p {vdd} 1965p 0
+ 2195p 0 2205p {vdd} 2515p {vdd} 2525p 0 2675p 0 2685p {vdd} 2755p {vdd} 2765p 0 2995p 0 3005p
+ {vdd} 3075p {vdd} 3085p 0 3155p 0 3165p {vdd} 3315p {vdd} 3325p 0 3475p 0 3485p {vdd} 3715p {vdd}
+ 3725p 0 3795p 0 3805p {vdd} 3875p {vdd} 3885p 0 3955p 0 3965p {vdd} 4035p {vdd} 4045p 0 4195p 0
+ 4205p {vdd} 4595p {vdd} 4605p 0 4675p 0 4685p {vdd} 4755p {vdd} 4765p 0 5075p 0 5085p {vdd})
+ td={tlaunch+45p}
VO OS 0 PWL( 0 {vdd} 195p {vdd} 205p 0 435p 0 445p {vdd} 515p {vdd} 525p 0 675p 0 685p {vdd} 755p
+ {vdd} 765p 0 915p 0 925p {vdd} 1075p {vdd} 1085p 0 1155p 0 1165p {vdd} 1315p {vdd} 1325p 0 1395p 0
+ 1405p {vdd} 1475p {vdd} 1485p 0 1555p 0 1565p {vdd} 1715p {vdd} 1725p 0 1795p 0 1805p {vdd} 2115p
+ {vdd} 2125p 0 2195p 0 2205p {vdd} 2355p {vdd} 2365p 0 2595p 0 2605p {vdd} 2755p {vdd} 2765p 0
+ 2835p 0 2845p {vdd} 2915p {vdd} 2925p 0 3075p 0 3085p {vdd} 3155p {vdd} 3165p 0 3235p 0 3245p
+ {vdd} 3475p {vdd} 3485p 0 3555p 0 3565p {vdd} 3795p {vdd} 3805p 0 3955p 0 3965p {vdd} 4115p {vdd}
+ 4125p 0 4275p 0 4285p {vdd} 4355p {vdd} 4365p 0 4435p 0 4445p {vdd} 4515p {vdd} 4525p 0 4595p 0
+ 4605p {vdd} 4675p {vdd} 4685p 0 4755p 0 4765p {vdd})
+ td={tlaunch+45p}
RE ES E 100
RO OS O 100
CE E 0 {2f*wscale}
CO O 0 {2f*wscale}

VSWAP SWAP 0 0
XDUT E O CK CKB SWAP PRE PREB MAIN MAINB POST POSTB DY DYB VDD VDDCK 0 ffe_delay_supplies

* load the replica with its wire and the detector's averaging network
CDY DY 0 {4f*wscale}
CDYB DYB 0 {4f*wscale}
XRC DY DYB AVG AVGB 0 duty_rc

* add the tap lines, 10 um each
CPRE PRE 0 {2f*wscale}
CPREB PREB 0 {2f*wscale}
CMAIN MAIN 0 {2f*wscale}
CMAINB MAINB 0 {2f*wscale}
CPOST POST 0 {2f*wscale}
CPOSTB POSTB 0 {2f*wscale}

* tie the chosen tap codes, pre 1, main 22, post 9
VPRECODE2 PRECODE2 0 0
VPRECODE1 PRECODE1 0 0
VPRECODE0 PRECODE0 0 {vdd}
VMAINCODE4 MAINCODE4 0 {vdd}
VMAINCODE3 MAINCODE3 0 0
VMAINCODE2 MAINCODE2 0 {vdd}
VMAINCODE1 MAINCODE1 0 {vdd}
VMAINCODE0 MAINCODE0 0 0
VPOSTCODE3 POSTCODE3 0 {vdd}
VPOSTCODE2 POSTCODE2 0 0
VPOSTCODE1 POSTCODE1 0 0
VPOSTCODE0 POSTCODE0 0 {vdd}

* load the taps with the driver on its own supply
VDRV VDRV 0 {vdd}
VBENCH VBENCH 0 {vdd}
IREF VBENCH IREF 50u
XDRV PRE PREB MAIN MAINB POST POSTB PRECODE2 PRECODE1 PRECODE0
+ MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0 POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0
+ IREF TXP TXN VDRV 0 ffe_driver

* load the pads with their leads (30 um) and the line
VLINE VLINE 0 {vdd}
CLEAD_P TXP 0 {6f*wscale}
CLEAD_N TXN 0 {6f*wscale}
RLINE_P TXP VLINE 50
RLINE_N TXN VLINE 50

.control
* build the PRBS7 sequence, x^7 + x^6 + 1 from all ones
let bits = vector(127)
let state = 127
let k = 0
while k lt 127
  let msb = floor(state / 64)
  let second = floor(state / 32) - 2 * msb
  let bits[k] = msb
  let state = 2 * state - 128 * msb + msb + second - 2 * msb * second
  let k = k + 1
end

* set up the search state
let hold_fail = -24e-12
let hold_pass = 40e-12
let setup_pass = 40e-12
let setup_fail = 104e-12
let delay_pre = 0
let delay_main = 0
let delay_post = 0
let skew_nominal = 0
let pin_offset = 0
let launch = 40e-12
let last_bit = 123
let run = 0

while run lt 13
  * pick the launch delay of this run
  if run eq 0
    let const.launch = 40e-12
  else
    if run lt 7
      let const.launch = (hold_fail + hold_pass) / 2
    else
      let const.launch = (setup_pass + setup_fail) / 2
    end
  end
  alterparam tlaunch = $&launch
  reset

  * simulate the whole pattern once, a short piece while searching
  * Start from zero volts because the latch loops defeat the operating point at ff.
  if run eq 0
    let const.last_bit = 123
    echo "ffe_delay: nominal run, launch 40 ps"
    tran 1p 5.3n 0 1p uic
  else
    let const.last_bit = 30
    let launch_ps = launch * 1e12
    echo "ffe_delay: search run $&run, launch $&launch_ps ps"
    tran 1p 1.6n 0 1p uic
  end
  let half = v(vdd)[0] / 2

  * find the CKD rise after the fifth CK rise
  * The slots are placed from CKD, because CK to PRE exceeds half a UI once ck_delay is in and
  * an edge would otherwise be paired with the slot before its own.
  meas tran ck_edge when v(ck)=$&half rise=1 td=300p > /dev/null
  meas tran ckd_edge when v(xdut.ckd)=$&half rise=1 td=$&ck_edge > /dev/null
  let ckd_offset = ckd_edge - 325e-12

  * time each tap edge against its ideal slot
  let skew = 0
  let comp_skew = 0
  let missing = 0
  let edges = 0
  let sum_pre = 0
  let sum_main = 0
  let sum_post = 0
  let early = 1
  let late = 0
  let j = 5
  while j le last_bit
    let now = bits[j - 127 * floor(j / 127)]
    let before = bits[j - 1 - 127 * floor((j - 1) / 127)]
    if now ne before
      * Bit j opens its PRE slot at the CKD crossing that follows the CK crossing at 85 ps + 40 ps j.
      let slot = 85e-12 + 40e-12 * j + ckd_offset
      let start = slot + 5e-12
      let t_pre = -1
      let t_preb = -1
      meas tran t_pre when v(pre)=$&half cross=1 td=$&start > /dev/null
      meas tran t_preb when v(preb)=$&half cross=1 td=$&start > /dev/null
      let start = start + 40e-12
      let t_main = -1
      let t_mainb = -1
      meas tran t_main when v(main)=$&half cross=1 td=$&start > /dev/null
      meas tran t_mainb when v(mainb)=$&half cross=1 td=$&start > /dev/null
      let start = start + 40e-12
      let t_post = -1
      let t_postb = -1
      meas tran t_post when v(post)=$&half cross=1 td=$&start > /dev/null
      meas tran t_postb when v(postb)=$&half cross=1 td=$&start > /dev/null
      let d_pre = t_pre - slot
      let d_main = t_main - slot - 40e-12
      let d_post = t_post - slot - 80e-12
      if (d_pre gt 45e-12) | (d_main gt 45e-12) | (d_post gt 45e-12) | (d_pre lt 0) | (d_main lt 0) | (d_post lt 0)
        let missing = missing + 1
      else
        let edges = edges + 1
        let sum_pre = sum_pre + d_pre
        let sum_main = sum_main + d_main
        let sum_post = sum_post + d_post
        let early = min(early, min(d_pre, min(d_main, d_post)))
        let late = max(late, max(d_pre, max(d_main, d_post)))
        let skew = max(skew, max(abs(d_main - d_pre), abs(d_post - d_main)))
        let comp_skew = max(comp_skew, max(abs(t_preb - t_pre), max(abs(t_mainb - t_main), abs(t_postb - t_post))))
      end
    end
    let j = j + 1
  end

  * keep the nominal delays for the sampling instants
  if run eq 0
    let const.delay_pre = sum_pre / edges
    let const.delay_main = sum_main / edges
    let const.delay_post = sum_post / edges
    let const.skew_nominal = skew
  end

  * sample each tap mid-UI against the sent bits
  let errors = 0
  let j = 5
  while j le last_bit
    let expect = bits[j - 127 * floor(j / 127)]
    let slot = 85e-12 + 40e-12 * j + ckd_offset + 20e-12
    let at = slot + delay_pre
    meas tran sample find v(pre) at=$&at > /dev/null
    let errors = errors + abs((sample gt half) - expect)
    let at = slot + 40e-12 + delay_main
    meas tran sample find v(main) at=$&at > /dev/null
    let errors = errors + abs((sample gt half) - expect)
    let at = slot + 80e-12 + delay_post
    meas tran sample find v(post) at=$&at > /dev/null
    let errors = errors + abs((sample gt half) - expect)
    let j = j + 1
  end
  let pass = (errors eq 0) & (missing eq 0) & (skew le skew_nominal + 2e-12)
  echo "ffe_delay: errors $&errors, missing edges $&missing, pass $&pass"

  * report the nominal run
  if run eq 0
    let bits_compared = 3 * (last_bit - 4)
    let tap_skew_ps = skew * 1e12
    let comp_skew_ps = comp_skew * 1e12
    let jitter_ps = (late - early) * 1e12
    let clock_to_tap_ps = (ckd_offset + delay_pre) * 1e12
    let ckd_delay_ps = (ckd_edge - ck_edge) * 1e12
    let ckd_to_pre_ps = delay_pre * 1e12
    meas tran supply avg i(vsup) from=1.005n to=5.085n > /dev/null
    meas tran supply_ck avg i(vsupck) from=1.005n to=5.085n > /dev/null
    let latch_selector_power_uw = -supply * 2 * half * 1e6
    let ck_delay_power_uw = -supply_ck * 2 * half * 1e6
    let power_uw = latch_selector_power_uw + ck_delay_power_uw
    let energy_fj_per_bit = power_uw * 1e-6 / 25e9 * 1e15
    meas tran e_edge when v(e)=$&half cross=1 td=$&ck_edge > /dev/null
    let const.pin_offset = e_edge - ckd_edge - 40e-12
    echo "order_errors = $&errors"
    echo "bits_compared = $&bits_compared"
    echo "tap_skew_ps = $&tap_skew_ps"
    echo "complement_skew_ps = $&comp_skew_ps"
    echo "tap_jitter_ps = $&jitter_ps"
    echo "clock_to_tap_ps = $&clock_to_tap_ps"
    echo "ckd_delay_ps = $&ckd_delay_ps"
    echo "ckd_to_pre_ps = $&ckd_to_pre_ps"
    echo "power_uw = $&power_uw"
    echo "energy_fj_per_bit = $&energy_fj_per_bit"
    echo "ck_delay_power_uw = $&ck_delay_power_uw"
    echo "latch_selector_power_uw = $&latch_selector_power_uw"

    * place each tap against the mean of the three
    * The three taps share CKD, so each one's ideal place is the common clock-to-tap delay, and
    * a tap whose line carries more load lands late by the difference.
    let mean_delay = (delay_pre + delay_main + delay_post) / 3
    let pre_offset_ps = (delay_pre - mean_delay) * 1e12
    let main_offset_ps = (delay_main - mean_delay) * 1e12
    let post_offset_ps = (delay_post - mean_delay) * 1e12
    let tap_offset_max_ps = max(abs(pre_offset_ps), max(abs(main_offset_ps), abs(post_offset_ps)))
    echo "pre_offset_ps = $&pre_offset_ps"
    echo "main_offset_ps = $&main_offset_ps"
    echo "post_offset_ps = $&post_offset_ps"
    echo "tap_offset_max_ps = $&tap_offset_max_ps"
  end

  * narrow the entry window
  if run gt 0
    if run lt 7
      if pass
        let const.hold_pass = launch
      else
        let const.hold_fail = launch
      end
    else
      if pass
        let const.setup_pass = launch
      else
        let const.setup_fail = launch
      end
    end
  end
  let const.run = run + 1
end

* report the entry window at the block pins
let entry_hold_ps = (hold_pass + pin_offset) * 1e12
let entry_setup_ps = (80e-12 - setup_pass - pin_offset) * 1e12
let hold_margin_ps = (40e-12 - hold_pass) * 1e12
let setup_margin_ps = (setup_pass - 40e-12) * 1e12
echo "entry_hold_ps = $&entry_hold_ps"
echo "entry_setup_ps = $&entry_setup_ps"
echo "entry_hold_margin_ps = $&hold_margin_ps"
echo "entry_setup_margin_ps = $&setup_margin_ps"
.endc

.end
