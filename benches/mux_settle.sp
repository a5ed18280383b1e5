* rank 3 settle behind mux2_latch rank 2

* route estimates of the levels (their subcircuits stay unused)
.include spice/serializer.sp
.include spice/bastap.sp

* supplies
VDUT VDD 0 {vdd}
VGND VSS 0 0

* clocks, C4 rising 15 ps after C2 rising
VC2 SC2 VSS PULSE(0 {vdd} 95p 10p 10p 70p 160p)
RC2 SC2 C2 200
VC4 SC4 VSS PULSE(0 {vdd} 110p 10p 10p 150p 320p)
RC4 SC4 C4 200

* rank 1 style data, 40 ps after each C4 rise
VRA0 SRA0 VSS PWL(0 0 471p 0 479p {vdd} 1111p {vdd} 1119p 0 1431p 0 1439p {vdd} 1751p {vdd} 1759p 0 2071p 0 2079p {vdd} 2391p {vdd} 2399p 0 3031p 0 3039p {vdd} 3671p {vdd} 3679p 0)
VRB0 SRB0 VSS PWL(0 {vdd} 471p {vdd} 479p 0 1111p 0 1119p {vdd} 1751p {vdd} 1759p 0 2071p 0 2079p {vdd} 2391p {vdd} 2399p 0 2711p 0 2719p {vdd} 3031p {vdd} 3039p 0 3351p 0 3359p {vdd} 3671p {vdd} 3679p 0)
VRA1 SRA1 VSS PWL(0 {vdd} 471p {vdd} 479p 0 791p 0 799p {vdd} 1111p {vdd} 1119p 0 1751p 0 1759p {vdd} 2391p {vdd} 2399p 0 2711p 0 2719p {vdd} 3031p {vdd} 3039p 0 3671p 0 3679p {vdd})
VRB1 SRB1 VSS PWL(0 0 471p 0 479p {vdd} 791p {vdd} 799p 0 1111p 0 1119p {vdd} 1431p {vdd} 1439p 0 1751p 0 1759p {vdd} 2071p {vdd} 2079p 0 2391p 0 2399p {vdd} 3031p {vdd} 3039p 0 3351p 0 3359p {vdd} 3671p {vdd} 3679p 0)
RRA0 SRA0 RA0 200
RRB0 SRB0 RB0 200
RRA1 SRA1 RA1 200
RRB1 SRB1 RB1 200

* rank 2 into rank 3
* mux2_latch sends A in the C4 low phase after the rise that launched it and B in the high
* phase after that, so Y carries RA0, RA1, RB0 and RB1 of one word one C4 period earlier than
* a retiming rank 2 would.
XR2A RA0 RB0 C4 Q2A VDD VSS mux2_latch
XR2B RA1 RB1 C4 Q2B VDD VSS mux2_latch
XR3 Q2A Q2B C2 Y VDD VSS mux2_tspc
CQ2A Q2A VSS {serializer_rank2_net*wscale}
CQ2B Q2B VSS {serializer_rank2_net*wscale}

* ffe_delay latch input and the E lead
CLOAD Y VSS {1f + bastap_stream*wscale}

* give the dynamic nodes a DC path, 0.7 nA at 0.7 V, or the operating point fails
.option rshunt=1e9

.tran 1p 4.4n 0 1p

.control
echo "mux_settle: rank 2 into rank 3, 4.4 ns"
run

* levels and capture offset
let vsup = v(VDD)[0]
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup
let divider = 15e-12
compose expected values 1 0 0 1 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1 1 1 1 0 0 0 0 1 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0 0

* time each change of Y from its selecting edge
echo "timing every change of Y against its C2 edge"
* Slot 0 starts at the C2 fall near 820 ps; even slots are A, odd slots are B.
let a_worst = 0
let b_worst = 0
let a_slowest = 0
let b_slowest = 0
let a_count = 0
let b_count = 0
let k = 1
while k lt 44
  if expected[k] ne expected[k - 1]
    let from = 800e-12 + 80e-12*k
    meas tran edge when v(C2)=$&half cross=1 td=$&from
    if expected[k] eq 1
      meas tran middle when v(Y)=$&half rise=1 td=$&from
      meas tran arrival when v(Y)=$&high rise=1 td=$&from
    else
      meas tran middle when v(Y)=$&half fall=1 td=$&from
      meas tran arrival when v(Y)=$&low fall=1 td=$&from
    end
    let delay = middle - edge
    let settle = arrival - edge
    if k % 2 eq 0
      let a_count = a_count + 1
      if delay gt a_slowest
        let a_slowest = delay
      end
      if settle gt a_worst
        let a_worst = settle
      end
    else
      let b_count = b_count + 1
      if delay gt b_slowest
        let b_slowest = delay
      end
      if settle gt b_worst
        let b_worst = settle
      end
    end
  end
  let k = k + 1
end

* sample Y late in every slot against the expected bits
let order_errors = 0
let k = 0
while k lt 44
  let at = 880e-12 + 80e-12*k
  meas tran sample find v(Y) at=$&at
  let order_errors = order_errors + abs((sample gt half) - expected[k])
  let k = k + 1
end

* worst delay to 50 % and settle to 90 %
let a_delay_ps = a_slowest*1e12
let b_delay_ps = b_slowest*1e12
let a_settle_ps = a_worst*1e12
let b_settle_ps = b_worst*1e12

* margin to the next CK rise
* ffe_delay captures on the CK rise 80 ps after the CK rise that made the selecting C2 edge,
* which is one divider delay earlier than the C2 edge itself.
let a_margin_ps = (80e-12 - divider - a_worst)*1e12
let b_margin_ps = (80e-12 - divider - b_worst)*1e12
echo "A slots timed: $&a_count, B slots timed: $&b_count"
print a_delay_ps b_delay_ps a_settle_ps b_settle_ps a_margin_ps b_margin_ps order_errors
.endc
.end
