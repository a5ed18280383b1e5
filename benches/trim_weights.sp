trim_weights bench: weight of each trim bit at CKD
.include spice/clkgen.sp
.include spice/ffe_delay.sp
.include spice/duty_detector.sp

* Code 0, each bit alone, and code 127, four CK periods each as in dcc_range. The figure of a
* code is the mean of two periods, because the divider loads alternate periods differently.

* supply ramp from zero, as in the clkgen bench
vsupply vdd 0 pwl(0 0 100p {vdd})

* 12.5 GHz pad clock, 10 ps 20-80 % edges through 50 ohm per side
vckp srcp 0 pulse(0 {vdd} 20p 16.667p 16.667p 23.333p 80p)
vckn srcn 0 pulse({vdd} 0 20p 16.667p 16.667p 23.333p 80p)
rckp srcp ckp 50
rckn srcn ckn 50

* step through the codes
vtrim0 trim0 0 pwl(0 0 720p 0 725p {vdd} 1040p {vdd} 1045p 0 1360p 0 1365p 0 1680p 0 1685p 0 2000p 0 2005p 0 2320p 0 2325p 0 2640p 0 2645p 0 2960p 0 2965p {vdd})
vtrim1 trim1 0 pwl(0 0 720p 0 725p 0 1040p 0 1045p {vdd} 1360p {vdd} 1365p 0 1680p 0 1685p 0 2000p 0 2005p 0 2320p 0 2325p 0 2640p 0 2645p 0 2960p 0 2965p {vdd})
vtrim2 trim2 0 pwl(0 0 720p 0 725p 0 1040p 0 1045p 0 1360p 0 1365p {vdd} 1680p {vdd} 1685p 0 2000p 0 2005p 0 2320p 0 2325p 0 2640p 0 2645p 0 2960p 0 2965p {vdd})
vtrim3 trim3 0 pwl(0 0 720p 0 725p 0 1040p 0 1045p 0 1360p 0 1365p 0 1680p 0 1685p {vdd} 2000p {vdd} 2005p 0 2320p 0 2325p 0 2640p 0 2645p 0 2960p 0 2965p {vdd})
vtrim4 trim4 0 pwl(0 0 720p 0 725p 0 1040p 0 1045p 0 1360p 0 1365p 0 1680p 0 1685p 0 2000p 0 2005p {vdd} 2320p {vdd} 2325p 0 2640p 0 2645p 0 2960p 0 2965p {vdd})
vtrim5 trim5 0 pwl(0 0 720p 0 725p 0 1040p 0 1045p 0 1360p 0 1365p 0 1680p 0 1685p 0 2000p 0 2005p 0 2320p 0 2325p {vdd} 2640p {vdd} 2645p 0 2960p 0 2965p {vdd})
vtrim6 trim6 0 pwl(0 0 720p 0 725p 0 1040p 0 1045p 0 1360p 0 1365p 0 1680p 0 1685p 0 2000p 0 2005p 0 2320p 0 2325p 0 2640p 0 2645p {vdd} 2960p {vdd} 2965p {vdd})

vswap swap 0 0

xclk ckp ckn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ck ckb c2 c4 c8 wck vdd 0 clkgen

* CK spine, serializer and logic loads
cspine_ck ck 0 {4f*wscale}
cspine_ckb ckb 0 {4f*wscale}
cload_c2 c2 0 {2*2f + 2f*wscale}
cload_c4 c4 0 {4*2f + 2f*wscale}
cload_c8 c8 0 {8*2f + 2f*wscale}
cload_wck wck 0 {16*2f + 3f + 2f*wscale}

* the delay stage with its seven latches, three tap selectors and the replica on CKD
ve e_src 0 {vdd}
vo o_src 0 0
re e_src e 200
ro o_src o 200
cline_e e 0 {2f*wscale}
cline_o o 0 {2f*wscale}
xdly e o ck ckb swap pre preb main mainb post postb dy dyb vdd 0 ffe_delay

* tap lines and predriver inputs
ctap_pre pre 0 {2f*wscale + 1.5f}
ctap_preb preb 0 {2f*wscale + 1.5f}
ctap_main main 0 {2f*wscale + 1.5f}
ctap_mainb mainb 0 {2f*wscale + 1.5f}
ctap_post post 0 {2f*wscale + 1.5f}
ctap_postb postb 0 {2f*wscale + 1.5f}

* the detector on the replica
cline_dy dy 0 {4f*wscale}
cline_dyb dyb 0 {4f*wscale}
xdet dy dyb wck dcc_up vdd 0 duty_detector
cload_up dcc_up 0 {2f + 4f*wscale}

.options klu
.save v(xdly.ckd) v(vdd)

.control
set num_threads=1
tran 1p 3.320n 0 1p uic
let half = vecmax(v(vdd))/2
let mismatch = vector(9)
let k = 0
while k < 9
  let td = 400p + k*320p + 100p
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
