detector bench: replica, duty_rc and StrongARM at known duty errors
.include spice/duty_detector.sp

* err is the UI mismatch of the bench clock (high minus low) in ps
.param err=10 swap=0

vsupply vdd 0 {vdd}
vdetector vdd_detector 0 {vdd}

* 12.5 GHz clock pair with 10 ps 20-80 % edges through 100 ohm
vck ck_src 0 pulse(0 {vdd} 20p 16.667p 16.667p {40p + err*0.5p - 16.667p} 80p)
vckb ckb_src 0 pulse({vdd} 0 20p 16.667p 16.667p {40p + err*0.5p - 16.667p} 80p)
rck ck_src ck 100
rckb ckb_src ckb 100

* word clock, first rise at 1.3 ns, with duty_rc well past the offsets
vwck wck_src 0 pulse(0 {vdd} 1.3n 16.667p 16.667p {640p - 16.667p} 1280p)
rwck wck_src wck 100
cwck wck 0 3f

* ck_delay makes CKD and SWAPB; the replica runs on CKD beside the load of ten cells
vswap swap 0 {vdd*swap}
xckd ck ckb swap ckd ckbd swapb vdd 0 ck_delay
cpins_ckd ckd 0 {7f + 3.2f*wscale}
cpins_ckbd ckbd 0 {7f + 3.2f*wscale}
xreplica swapb swap swap swapb ckd ckbd dy dyb vdd 0 sel2
cline_dy dy 0 {4f*wscale}
cline_dyb dyb 0 {4f*wscale}

* the detector and its wire to the logic
xdet dy dyb wck dcc_up vdd_detector 0 duty_detector
cload_up dcc_up 0 {2f + 4f*wscale}

* start duty_rc at mid supply, not at the replica's static level
.ic v(xdet.avg)={vdd/2} v(xdet.avgb)={vdd/2} v(xdet.xaverage.mid)={vdd/2} v(xdet.xaverage.midb)={vdd/2}

.options klu
.save v(vdd) v(ckd) v(dcc_up) v(xdet.avg) v(xdet.avgb) i(vdetector)

.control
set num_threads=1
let sign_errors = 0
let cases = 0

* decide at both signs of a 10 ps error, with SWAP clear and set
foreach swapvalue 0 1
  foreach errvalue -10 10
    alterparam swap=$swapvalue
    alterparam err=$errvalue
    reset
    tran 1p 1.5n 0 2p
    let half = vecmax(v(vdd))/2
    meas tran rise_a when v(ckd)=$&half rise=1 td=1n
    meas tran fall_a when v(ckd)=$&half fall=1 td=$&rise_a
    meas tran rise_b when v(ckd)=$&half rise=1 td=$&fall_a
    let ckd_mismatch = 1e12*(2*(fall_a - rise_a) - (rise_b - rise_a))
    meas tran up find v(dcc_up) at=1.49n
    let decision = up gt half
    if $swapvalue = 0
      let expected = ckd_mismatch lt 0
    else
      let expected = ckd_mismatch gt 0
    end
    if decision ne expected
      let sign_errors = sign_errors + 1
    end
    let cases = cases + 1
    echo "detector: swap $swapvalue, ckd mismatch $&ckd_mismatch ps, dcc_up $&decision, expected $&expected"
  end
end
echo "detector_cases = $&cases"
echo "sign_errors = $&sign_errors"

* run one whole WCK cycle, a decision and a precharge, for the detector's own supply
alterparam swap=0
alterparam err=10
reset
echo "detector: one WCK cycle for the supply power"
tran 1p 2.7n 0 2p
meas tran detector_current avg i(vdetector) from=1.25n to=2.53n
let detector_power_uw = -1e6*detector_current*vecmax(v(vdd))
echo "detector_power_uw = $&detector_power_uw"
.endc
.end
