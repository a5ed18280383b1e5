trim_weights bench: weight of each trim bit at CKD
.include spice/clkgen.sp
.include spice/ffe_delay.sp
.include spice/duty_detector.sp

* route estimates of the levels (their subcircuits stay unused)
.include spice/serializer.sp
.include spice/bastap.sp

* Code 0, each bit alone, and code 127, eight CK periods each as in dcc_range. The figure of a
* code is read after five periods and is the mean of two periods, because the divider loads
* alternate periods differently.

* supply ramp from zero, as in the clkgen bench
vsupply vdd 0 pwl(0 0 100p {vdd})

* 12.5 GHz pad clock, 10 ps 20-80 % edges through 50 ohm per side
vckp srcp 0 pulse(0 {vdd} 20p 16.667p 16.667p 23.333p 80p)
vckn srcn 0 pulse({vdd} 0 20p 16.667p 16.667p 23.333p 80p)
rckp srcp ckp 50
rckn srcn ckn 50

* step through the codes
vtrim0 trim0 0 pwl(0 0 1040p 0 1045p {vdd} 1680p {vdd} 1685p 0 2320p 0 2325p 0 2960p 0 2965p 0 3600p 0 3605p 0 4240p 0 4245p 0 4880p 0 4885p 0 5520p 0 5525p {vdd})
vtrim1 trim1 0 pwl(0 0 1040p 0 1045p 0 1680p 0 1685p {vdd} 2320p {vdd} 2325p 0 2960p 0 2965p 0 3600p 0 3605p 0 4240p 0 4245p 0 4880p 0 4885p 0 5520p 0 5525p {vdd})
vtrim2 trim2 0 pwl(0 0 1040p 0 1045p 0 1680p 0 1685p 0 2320p 0 2325p {vdd} 2960p {vdd} 2965p 0 3600p 0 3605p 0 4240p 0 4245p 0 4880p 0 4885p 0 5520p 0 5525p {vdd})
vtrim3 trim3 0 pwl(0 0 1040p 0 1045p 0 1680p 0 1685p 0 2320p 0 2325p 0 2960p 0 2965p {vdd} 3600p {vdd} 3605p 0 4240p 0 4245p 0 4880p 0 4885p 0 5520p 0 5525p {vdd})
vtrim4 trim4 0 pwl(0 0 1040p 0 1045p 0 1680p 0 1685p 0 2320p 0 2325p 0 2960p 0 2965p 0 3600p 0 3605p {vdd} 4240p {vdd} 4245p 0 4880p 0 4885p 0 5520p 0 5525p {vdd})
vtrim5 trim5 0 pwl(0 0 1040p 0 1045p 0 1680p 0 1685p 0 2320p 0 2325p 0 2960p 0 2965p 0 3600p 0 3605p 0 4240p 0 4245p {vdd} 4880p {vdd} 4885p 0 5520p 0 5525p {vdd})
vtrim6 trim6 0 pwl(0 0 1040p 0 1045p 0 1680p 0 1685p 0 2320p 0 2325p 0 2960p 0 2965p 0 3600p 0 3605p 0 4240p 0 4245p 0 4880p 0 4885p {vdd} 5520p {vdd} 5525p {vdd})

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
tran 1p 6.3n 0 1p uic
let half = vecmax(v(vdd))/2
let mismatch = vector(9)
let k = 0
while k < 9
  let td = 400p + k*640p + 410p
  meas tran fall_a when v(xdly.ckd)=$&half fall=1 td=$&td
  meas tran rise_a when v(xdly.ckd)=$&half rise=1 td=$&fall_a
  meas tran fall_b when v(xdly.ckd)=$&half fall=1 td=$&rise_a
  meas tran rise_b when v(xdly.ckd)=$&half rise=1 td=$&fall_b
  meas tran fall_c when v(xdly.ckd)=$&half fall=1 td=$&rise_b
  let mismatch[k] = 1e12*((fall_b - rise_a) - (rise_a - fall_a) + (fall_c - rise_b) - (rise_b - fall_b))/2
  let k = k + 1
end

* weights against code 0, with the ends
let value = mismatch[0]
echo "ui_mismatch_ps_code0 = $&value"
let value = mismatch[1] - mismatch[0]
echo "trim_weight_ps_bit0 = $&value"
let value = mismatch[2] - mismatch[0]
echo "trim_weight_ps_bit1 = $&value"
let value = mismatch[3] - mismatch[0]
echo "trim_weight_ps_bit2 = $&value"
let value = mismatch[4] - mismatch[0]
echo "trim_weight_ps_bit3 = $&value"
let value = mismatch[5] - mismatch[0]
echo "trim_weight_ps_bit4 = $&value"
let value = mismatch[6] - mismatch[0]
echo "trim_weight_ps_bit5 = $&value"
let value = mismatch[7] - mismatch[0]
echo "trim_weight_ps_bit6 = $&value"
let value = mismatch[7]
echo "ui_mismatch_ps_code64 = $&value"
let value = mismatch[8]
echo "ui_mismatch_ps_code127 = $&value"
.endc
.end
