dcc_range bench: UI mismatch at CKD against every trim code
.include spice/clkgen.sp
.include spice/ffe_delay.sp
.include spice/duty_detector.sp

* route estimates of the levels (their subcircuits stay unused)
.include spice/serializer.sp
.include spice/bastap.sp

* Each code is held for eight CK periods. The figure is read from the two periods that start
* after five periods, once the clock has settled, and the two periods that start after three
* give the settling drift. The divider loads alternate CK periods differently, so each figure
* is the mean of two periods. The counter starts once the dividers run.
.param hold=640p start=400p

* supply ramp from zero, as in the clkgen bench
vsupply vdd 0 pwl(0 0 100p {vdd})

* 12.5 GHz pad clock, 10 ps 20-80 % edges through 50 ohm per side
vckp srcp 0 pulse(0 {vdd} 20p 16.667p 16.667p 23.333p 80p)
vckn srcn 0 pulse({vdd} 0 20p 16.667p 16.667p 23.333p 80p)
rckp srcp ckp 50
rckn srcn ckn 50

* count the trim code up from 0, one code a hold
vtrim0 trim0 0 pulse(0 {vdd} {start+hold} 5p 5p {hold-5p} {2*hold})
vtrim1 trim1 0 pulse(0 {vdd} {start+2*hold} 5p 5p {2*hold-5p} {4*hold})
vtrim2 trim2 0 pulse(0 {vdd} {start+4*hold} 5p 5p {4*hold-5p} {8*hold})
vtrim3 trim3 0 pulse(0 {vdd} {start+8*hold} 5p 5p {8*hold-5p} {16*hold})
vtrim4 trim4 0 pulse(0 {vdd} {start+16*hold} 5p 5p {16*hold-5p} {32*hold})
vtrim5 trim5 0 pulse(0 {vdd} {start+32*hold} 5p 5p {32*hold-5p} {64*hold})
vtrim6 trim6 0 pulse(0 {vdd} {start+64*hold} 5p 5p {64*hold-5p} {128*hold})
vswap swap 0 0

xclk ckp ckn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ck ckb c2 c4 c8 wck vdd 0 clkgen

* CK spine, serializer and logic clock pins with their runs
cspine_ck ck 0 {bastap_ck_spine*wscale}
cspine_ckb ckb 0 {bastap_ck_spine*wscale}
cload_c2 c2 0 {2*2f + serializer_c2_run*wscale}
cload_c4 c4 0 {4*2f + serializer_c4_run*wscale}
cload_c8 c8 0 {8*2f + serializer_c8_run*wscale}
cload_wck wck 0 {16*2f + 3f + (serializer_wck_run + bastap_wck_route)*wscale}

* the delay stage with its seven latches, three tap selectors and the replica on CKD
ve e_src 0 {vdd}
vo o_src 0 0
re e_src e 200
ro o_src o 200
cline_e e 0 {bastap_stream*wscale}
cline_o o 0 {bastap_stream*wscale}
xdly e o ck ckb swap pre preb main mainb post postb dy dyb vdd 0 ffe_delay

* tap lines and predriver inputs
ctap_pre pre 0 {bastap_tap_line*wscale + 1.5f}
ctap_preb preb 0 {bastap_tap_line*wscale + 1.5f}
ctap_main main 0 {bastap_tap_line*wscale + 1.5f}
ctap_mainb mainb 0 {bastap_tap_line*wscale + 1.5f}
ctap_post post 0 {bastap_tap_line*wscale + 1.5f}
ctap_postb postb 0 {bastap_tap_line*wscale + 1.5f}

* the detector on the replica
cline_dy dy 0 {bastap_replica_line*wscale}
cline_dyb dyb 0 {bastap_replica_line*wscale}
xdet dy dyb wck dcc_up vdd 0 duty_detector
cload_up dcc_up 0 {2f + bastap_dcc_up_line*wscale}

.options klu
.save v(xdly.ckd) v(vdd)

.control
set num_threads=1
tran 1p 82.6n 0 1p uic
let half = vecmax(v(vdd))/2
let mismatch = vector(128)
let drift = vector(128)
let k = 0
while k < 128
  let td = 400p + k*640p + 410p
  meas tran fall_a when v(xdly.ckd)=$&half fall=1 td=$&td
  meas tran rise_a when v(xdly.ckd)=$&half rise=1 td=$&fall_a
  meas tran fall_b when v(xdly.ckd)=$&half fall=1 td=$&rise_a
  meas tran rise_b when v(xdly.ckd)=$&half rise=1 td=$&fall_b
  meas tran fall_c when v(xdly.ckd)=$&half fall=1 td=$&rise_b
  let value = 1e12*((fall_b - rise_a) - (rise_a - fall_a) + (fall_c - rise_b) - (rise_b - fall_b))/2
  let mismatch[k] = value
  echo "ui_mismatch_ps_code$&k = $&value"

  * the same two periods two periods earlier
  let td = 400p + k*640p + 250p
  meas tran fall_a when v(xdly.ckd)=$&half fall=1 td=$&td
  meas tran rise_a when v(xdly.ckd)=$&half rise=1 td=$&fall_a
  meas tran fall_b when v(xdly.ckd)=$&half fall=1 td=$&rise_a
  meas tran rise_b when v(xdly.ckd)=$&half rise=1 td=$&fall_b
  meas tran fall_c when v(xdly.ckd)=$&half fall=1 td=$&rise_b
  let early = 1e12*((fall_b - rise_a) - (rise_a - fall_a) + (fall_c - rise_b) - (rise_b - fall_b))/2
  let drift[k] = abs(value - early)
  let k = k + 1
end

* signed steps, and the worst of them over every code
let steps = mismatch[1,127] - mismatch[0,126]
let k = 0
while k < 127
  let value = steps[k]
  echo "trim_step_ps_code$&k = $&value"
  let k = k + 1
end
let trim_step_max_ps = vecmax(steps)
let trim_step_min_ps = vecmin(steps)
let trim_step_mean_ps = (mismatch[127] - mismatch[0])/127
let trim_range_up_ps = mismatch[127] - mismatch[64]
let trim_range_down_ps = mismatch[0] - mismatch[64]
let mismatch_nominal_ps = mismatch[64]
echo "trim_range_up_ps = $&trim_range_up_ps"
echo "trim_range_down_ps = $&trim_range_down_ps"
echo "trim_step_mean_ps = $&trim_step_mean_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "ui_mismatch_nominal_ps = $&mismatch_nominal_ps"
let settle_drift_ps_max = vecmax(drift)
echo "settle_drift_ps_max = $&settle_drift_ps_max"
.endc
.end
