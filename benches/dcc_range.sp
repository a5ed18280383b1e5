dcc_range bench: UI mismatch against the trim code
.include spice/clkgen.sp

.param code=32
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* supply ramp from zero, as in the clkgen bench
vsupply vdd 0 pwl(0 0 100p {vdd})

* 12.5 GHz pad clock, 10 ps 20-80 % edges through 50 ohm per side
vckp srcp 0 pulse(0 {vdd} 20p 16.667p 16.667p 23.333p 80p)
vckn srcn 0 pulse({vdd} 0 20p 16.667p 16.667p 23.333p 80p)
rckp srcp ckp 50
rckn srcn ckn 50

* trim register outputs
vtrim5 trim5 0 {vdd*b5}
vtrim4 trim4 0 {vdd*b4}
vtrim3 trim3 0 {vdd*b3}
vtrim2 trim2 0 {vdd*b2}
vtrim1 trim1 0 {vdd*b1}
vtrim0 trim0 0 {vdd*b0}

xdut ckp ckn trim5 trim4 trim3 trim2 trim1 trim0 ck ckb c2 c4 c8 wck vdd 0 clkgen

* CK spine and clock pins, serializer and logic loads
cspine_ck ck 0 {4f*wscale}
cspine_ckb ckb 0 {4f*wscale}
cpins_ck ck 0 12f
cpins_ckb ckb 0 12f
cload_c2 c2 0 {2*2f + 2f*wscale}
cload_c4 c4 0 {4*2f + 2f*wscale}
cload_c8 c8 0 {8*2f + 2f*wscale}
cload_wck wck 0 {16*2f + 3f + 2f*wscale}

.control
set num_threads=1
let codes = vector(7)
let mismatch = vector(7)
let k = 0

* sweep the codes around both ends and the MSB transition
foreach trimcode 0 1 31 32 33 62 63
  echo "dcc_range: trim code $trimcode"
  alterparam code=$trimcode
  reset
  tran 0.5p 1.2n uic
  let half = vecmax(v(vdd))/2
  meas tran rise_a when v(ck)=$&half rise=1 td=0.5n
  meas tran fall_a when v(ck)=$&half fall=1 td=0.5n
  meas tran rise_b when v(ck)=$&half rise=7 td=0.5n
  meas tran fall_b when v(ck)=$&half fall=7 td=0.5n
  let period = (rise_b - rise_a)/6
  let high = ((fall_b - fall_a) - (rise_b - rise_a) + 6*(fall_a - rise_a))/6
  if high < 0
    let high = high + period
  end
  let value = 1e12*(2*high - period)
  let mismatch[k] = value
  echo "ui_mismatch_ps_code$trimcode = $&value"
  let k = k + 1
end

* range about code 32 and steps
let range_up_ps = mismatch[6] - mismatch[3]
let range_down_ps = mismatch[0] - mismatch[3]
let step_mean_ps = (mismatch[6] - mismatch[0])/63
let steps = vector(4)
let steps[0] = abs(mismatch[1] - mismatch[0])
let steps[1] = abs(mismatch[3] - mismatch[2])
let steps[2] = abs(mismatch[4] - mismatch[3])
let steps[3] = abs(mismatch[6] - mismatch[5])
let step_max_ps = vecmax(steps)
echo "trim_range_up_ps = $&range_up_ps"
echo "trim_range_down_ps = $&range_down_ps"
echo "trim_step_mean_ps = $&step_mean_ps"
echo "trim_step_max_ps = $&step_max_ps"
.endc
.end
