clkgen bench: duty, skew and divider delays at trim code 64

* route estimates of the levels (their subcircuits stay unused)
.include spice/serializer.sp
.include spice/bastap.sp

* clkgen level with the buffer and the divider on their own supplies
* This copies spice/clkgen.sp, because the level gives every cell one VDD pin. The power budget's
* tests compare the two, so keep them equal when the level changes.
.subckt clkgen_supplies CKP CKN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CK CKB C2 C4 C8 WCK VDDBUF VDDDIV VSS
xbuffer CKP CKN CK CKB SP1 SP2 SN1 SN2 VDDBUF VSS ckbuf
xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SP1 SP2 SN1 SN2 VDDBUF VSS dcc_trim
xstage1 CK C2 VDDDIV VSS div2_tspc
xstage2 C2 C4 VDDDIV VSS div2_tspc
xstage3 C4 C8 VDDDIV VSS div2_tspc
xstage4 C8 WCK VDDDIV VSS div2_tspc
cwire_ck CK VSS {1f*wscale}
cwire_c2 C2 VSS {1f*wscale}
cwire_c4 C4 VSS {1f*wscale}
cwire_c8 C8 VSS {1f*wscale}
.ends clkgen_supplies

.param code=64
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)} b6={floor(code/64)-2*floor(code/128)}

* supply ramp from zero
* The dividers have no reset and no operating point of their own, so the run starts from a powered-down
* state with uic and the supply ramps up under a running clock.
vsupply vdd 0 pwl(0 0 100p {vdd})
vdivider vdd_divider 0 pwl(0 0 100p {vdd})

* 12.5 GHz pad clock, 10 ps 20-80 % edges through 50 ohm per side
vckp srcp 0 pulse(0 {vdd} 20p 16.667p 16.667p 23.333p 80p)
vckn srcn 0 pulse({vdd} 0 20p 16.667p 16.667p 23.333p 80p)
rckp srcp ckp 50
rckn srcn ckn 50

* trim register outputs
vtrim6 trim6 0 {vdd*b6}
vtrim5 trim5 0 {vdd*b5}
vtrim4 trim4 0 {vdd*b4}
vtrim3 trim3 0 {vdd*b3}
vtrim2 trim2 0 {vdd*b2}
vtrim1 trim1 0 {vdd*b1}
vtrim0 trim0 0 {vdd*b0}

xdut ckp ckn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ck ckb c2 c4 c8 wck vdd vdd_divider 0 clkgen_supplies

* CK spine (20 um) and its clock pins: seven latch_hr, three sel2, replica sel2
cspine_ck ck 0 {bastap_ck_spine*wscale}
cspine_ckb ckb 0 {bastap_ck_spine*wscale}
cpins_ck ck 0 12f
cpins_ckb ckb 0 12f

* serializer clock pins at 2 fF each with their runs, logic clock root on WCK
cload_c2 c2 0 {2*2f + serializer_c2_run*wscale}
cload_c4 c4 0 {4*2f + serializer_c4_run*wscale}
cload_c8 c8 0 {8*2f + serializer_c8_run*wscale}
cload_wck wck 0 {16*2f + 3f + (serializer_wck_run + bastap_wck_route)*wscale}

.control
set num_threads=1
echo "clkgen: start-up and divider run, code 64"
tran 0.5p 5n uic
let half = vecmax(v(vdd))/2

* duty and skew over 16 CK periods after start-up
meas tran ck_rise_a when v(ck)=$&half rise=1 td=3n
meas tran ck_fall_a when v(ck)=$&half fall=1 td=3n
meas tran ck_rise_b when v(ck)=$&half rise=17 td=3n
meas tran ck_fall_b when v(ck)=$&half fall=17 td=3n
meas tran ckb_rise_a when v(ckb)=$&half rise=1 td=3n
meas tran ckb_fall_a when v(ckb)=$&half fall=1 td=3n
meas tran ckb_fall_b when v(ckb)=$&half fall=17 td=3n
let period = (ck_rise_b - ck_rise_a)/16
let ck_high = ck_fall_a - ck_rise_a
if ck_high < 0
  let ck_high = ck_high + period
end
let ckb_high = ckb_fall_a - ckb_rise_a
if ckb_high < 0
  let ckb_high = ckb_high + period
end
let ckb_duty_pct = 100*ckb_high/period
let skew_a = ck_rise_a - ckb_fall_a
let skew_b = ck_rise_b - ckb_fall_b
let ck_skew_ps = 1e12*(skew_a + skew_b)/2

* average the high time over the same 16 periods
let ck_duty_pct = 100*((ck_fall_b - ck_fall_a) - (ck_rise_b - ck_rise_a) + 16*ck_high)/(16*period)

* walk back from a WCK rise to the CK rise that started it
meas tran t_wck when v(wck)=$&half rise=1 td=3.2n
let window = t_wck - 150p
meas tran t_c8 when v(c8)=$&half rise=1 td=$&window
let window = t_c8 - 75p
meas tran t_c4 when v(c4)=$&half rise=1 td=$&window
let window = t_c4 - 75p
meas tran t_c2 when v(c2)=$&half rise=1 td=$&window
let window = t_c2 - 75p
meas tran t_ck when v(ck)=$&half rise=1 td=$&window
let c2_delay_ps = 1e12*(t_c2 - t_ck)
let c4_delay_ps = 1e12*(t_c4 - t_ck)
let c8_delay_ps = 1e12*(t_c8 - t_ck)
let wck_delay_ps = 1e12*(t_wck - t_ck)
meas tran wck_a when v(wck)=$&half rise=1 td=1.5n
meas tran wck_b when v(wck)=$&half rise=2 td=1.5n
let wck_freq_mhz = 1e-6/(wck_b - wck_a)
meas tran supply_current avg i(vsupply) from=2n to=4.56n
meas tran divider_current avg i(vdivider) from=2n to=4.56n
let ckbuf_power_uw = -1e6*supply_current*vecmax(v(vdd))
let divider_power_uw = -1e6*divider_current*vecmax(v(vdd))
let clkgen_power_uw = ckbuf_power_uw + divider_power_uw

echo "ck_duty_pct = $&ck_duty_pct"
echo "ckb_duty_pct = $&ckb_duty_pct"
echo "ck_skew_ps = $&ck_skew_ps"
echo "c2_delay_ps = $&c2_delay_ps"
echo "c4_delay_ps = $&c4_delay_ps"
echo "c8_delay_ps = $&c8_delay_ps"
echo "wck_delay_ps = $&wck_delay_ps"
echo "wck_freq_mhz = $&wck_freq_mhz"
echo "clkgen_power_uw = $&clkgen_power_uw"
echo "ckbuf_power_uw = $&ckbuf_power_uw"
echo "divider_power_uw = $&divider_power_uw"

* UI mismatch (CK high minus CK low) at three codes
foreach trimcode 0 64 127
  echo "clkgen: trim code $trimcode"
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
  let mismatch = 1e12*(2*high - period)
  echo "ui_mismatch_ps_code$trimcode = $&mismatch"
end
.endc
.end
