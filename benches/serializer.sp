* serializer word order, margins and power

.include spice/serializer.sp

* route estimates of the top level (its subcircuit stays unused)
.include spice/bastap.sp

* supplies
VDUT VDD 0 {vdd}
VGND VSS 0 0

* clocks, each rising 15 ps after the faster one
* Source resistance falls with the fan-out (800 ohm over the cell count), so every clock pin
* sees the same RC and the 15 ps steps hold at the pins.
VC2 SC2 VSS PULSE(0 {vdd} 95p 10p 10p 70p 160p)
RC2 SC2 C2 400
VC4 SC4 VSS PULSE(0 {vdd} 110p 10p 10p 150p 320p)
RC4 SC4 C4 200
VC8 SC8 VSS PULSE(0 {vdd} 125p 10p 10p 310p 640p)
RC8 SC8 C8 100
VWCK SWCK VSS PULSE(0 {vdd} 140p 10p 10p 630p 1280p)
RWCK SWCK WCK 50

* launch delay by corner, keyed on the supply because the header names no corner
* The word's clock-to-output from the logic's flow, as in flow/launch_delay.txt before its
* word source allowance (tests/test_flow.py holds the two equal).
.param launch = {vdd < 0.69 ? 426p : (vdd > 0.71 ? 135p : 236p)}

* five words, one WCK cycle each
* Bit n of word k is bit k of n, so every D pin carries its own 5-bit code and any
* misrouted pin shows up as an order error.
VD0 SD0 VSS PWL(0 0)
RD0 SD0 D0 200
VD1 SD1 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0)
RD1 SD1 D1 200
VD2 SD2 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0)
RD2 SD2 D2 200
VD3 SD3 VSS PWL(0 {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0)
RD3 SD3 D3 200
VD4 SD4 VSS PWL(0 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0)
RD4 SD4 D4 200
VD5 SD5 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0)
RD5 SD5 D5 200
VD6 SD6 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0)
RD6 SD6 D6 200
VD7 SD7 VSS PWL(0 {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0)
RD7 SD7 D7 200
VD8 SD8 VSS PWL(0 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD8 SD8 D8 200
VD9 SD9 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD9 SD9 D9 200
VD10 SD10 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD10 SD10 D10 200
VD11 SD11 VSS PWL(0 {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD11 SD11 D11 200
VD12 SD12 VSS PWL(0 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD12 SD12 D12 200
VD13 SD13 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD13 SD13 D13 200
VD14 SD14 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD14 SD14 D14 200
VD15 SD15 VSS PWL(0 {vdd} {145p + launch + 3840p - 4p} {vdd} {145p + launch + 3840p + 4p} 0)
RD15 SD15 D15 200
VD16 SD16 VSS PWL(0 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD16 SD16 D16 200
VD17 SD17 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD17 SD17 D17 200
VD18 SD18 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD18 SD18 D18 200
VD19 SD19 VSS PWL(0 {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD19 SD19 D19 200
VD20 SD20 VSS PWL(0 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD20 SD20 D20 200
VD21 SD21 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD21 SD21 D21 200
VD22 SD22 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD22 SD22 D22 200
VD23 SD23 VSS PWL(0 {vdd} {145p + launch + 2560p - 4p} {vdd} {145p + launch + 2560p + 4p} 0 {145p + launch + 3840p - 4p} 0 {145p + launch + 3840p + 4p} {vdd})
RD23 SD23 D23 200
VD24 SD24 VSS PWL(0 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd})
RD24 SD24 D24 200
VD25 SD25 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd})
RD25 SD25 D25 200
VD26 SD26 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd})
RD26 SD26 D26 200
VD27 SD27 VSS PWL(0 {vdd} {145p + launch + 1280p - 4p} {vdd} {145p + launch + 1280p + 4p} 0 {145p + launch + 2560p - 4p} 0 {145p + launch + 2560p + 4p} {vdd})
RD27 SD27 D27 200
VD28 SD28 VSS PWL(0 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd})
RD28 SD28 D28 200
VD29 SD29 VSS PWL(0 {vdd} {145p + launch - 4p} {vdd} {145p + launch + 4p} 0 {145p + launch + 1280p - 4p} 0 {145p + launch + 1280p + 4p} {vdd})
RD29 SD29 D29 200
VD30 SD30 VSS PWL(0 0 {145p + launch - 4p} 0 {145p + launch + 4p} {vdd})
RD30 SD30 D30 200
VD31 SD31 VSS PWL(0 {vdd})
RD31 SD31 D31 200

* add the word bus from the logic
CD0 D0 VSS {bastap_word_line*wscale}
CD1 D1 VSS {bastap_word_line*wscale}
CD2 D2 VSS {bastap_word_line*wscale}
CD3 D3 VSS {bastap_word_line*wscale}
CD4 D4 VSS {bastap_word_line*wscale}
CD5 D5 VSS {bastap_word_line*wscale}
CD6 D6 VSS {bastap_word_line*wscale}
CD7 D7 VSS {bastap_word_line*wscale}
CD8 D8 VSS {bastap_word_line*wscale}
CD9 D9 VSS {bastap_word_line*wscale}
CD10 D10 VSS {bastap_word_line*wscale}
CD11 D11 VSS {bastap_word_line*wscale}
CD12 D12 VSS {bastap_word_line*wscale}
CD13 D13 VSS {bastap_word_line*wscale}
CD14 D14 VSS {bastap_word_line*wscale}
CD15 D15 VSS {bastap_word_line*wscale}
CD16 D16 VSS {bastap_word_line*wscale}
CD17 D17 VSS {bastap_word_line*wscale}
CD18 D18 VSS {bastap_word_line*wscale}
CD19 D19 VSS {bastap_word_line*wscale}
CD20 D20 VSS {bastap_word_line*wscale}
CD21 D21 VSS {bastap_word_line*wscale}
CD22 D22 VSS {bastap_word_line*wscale}
CD23 D23 VSS {bastap_word_line*wscale}
CD24 D24 VSS {bastap_word_line*wscale}
CD25 D25 VSS {bastap_word_line*wscale}
CD26 D26 VSS {bastap_word_line*wscale}
CD27 D27 VSS {bastap_word_line*wscale}
CD28 D28 VSS {bastap_word_line*wscale}
CD29 D29 VSS {bastap_word_line*wscale}
CD30 D30 VSS {bastap_word_line*wscale}
CD31 D31 VSS {bastap_word_line*wscale}

* serializer into the ffe_delay latch inputs and the E and O leads
XSER D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 WCK C8 C4 C2 E O VDD VSS serializer
CE E VSS {1f + bastap_stream*wscale}
CO O VSS {1f + bastap_stream*wscale}

* give the dynamic nodes a DC path, 0.7 nA at 0.7 V, or the operating point fails
.option rshunt=1e9

.tran 1p 8.9n 0 2p

.control
echo "serializer: five words through the tree, 8.9 ns"
run

* rank 0 window, D21 against two WCK cycles
* Rank 0 reads A straight through while WCK is low and latches B until WCK rises, so D must
* settle before WCK falls and hold past WCK rising.
let vsup = v(VDD)[0]
let half = 0.5*vsup
meas tran wck_second when v(WCK)=$&half rise=2
meas tran wck_third when v(WCK)=$&half rise=3
meas tran wck_sixth when v(WCK)=$&half rise=6
meas tran wck_fall_first when v(WCK)=$&half fall=1
meas tran wck_fall_second when v(WCK)=$&half fall=2
meas tran d21_first when v(D21)=$&half cross=1
meas tran d21_second when v(D21)=$&half cross=2
meas tran d21_third when v(D21)=$&half cross=3
let setup = wck_fall_first - d21_first
if wck_fall_second - d21_second lt setup
  let setup = wck_fall_second - d21_second
end
let hold = d21_second - wck_second
if d21_third - wck_third lt hold
  let hold = d21_third - wck_third
end
let rank0_setup_ps = setup*1e12
let rank0_hold_ps = hold*1e12
print rank0_setup_ps rank0_hold_ps

* supply power over four WCK cycles
meas tran supply_current avg i(VDUT) from=$&wck_second to=$&wck_sixth
let serializer_uw = -supply_current*vsup*1e6
print serializer_uw

* decode E and O on a 1 ps grid
* The word launched after the first WCK rise leaves E and O from the C2 fall at 1460 ps. Each
* slot is sampled 65 ps after it starts, after the slowest settle and before the next slot.
* Words 1 to 4 are decoded, because word 0 is replaced by word 1 before its A half is read.
echo "decoding E and O"
set threshold = "$&half"
linearize v(E) v(O)
let half = $threshold
let errors = 0
let word = 1
let weight = 2
while word lt 5
  set line = ""
  let slot = 0
  while slot lt 16
    let index = floor(1460 + 1280*(word - 1) + 80*slot + 65 + 0.5)
    let even_bit = v(E)[index] gt half
    let odd_bit = v(O)[index] gt half
    if even_bit ne floor(2*slot/weight) % 2
      let errors = errors + 1
    end
    if odd_bit ne floor((2*slot + 1)/weight) % 2
      let errors = errors + 1
    end
    set line = "$line$&even_bit$&odd_bit"
    let slot = slot + 1
  end
  echo "word $&word, D0 first: $line"
  let word = word + 1
  let weight = 2*weight
end
let order_errors = errors
let bits_checked = 128
print order_errors bits_checked
.endc
.end
