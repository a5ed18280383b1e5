* Channel insertion loss

.include spice/channel.sp

* Differential source, 50 ohm a side
VSP srcp 0 dc {vdd} ac 0.5
VSN srcn 0 dc {vdd} ac 0.5 180
RSP srcp inp 50
RSN srcn inn 50

XCH inp inn outp outn channel

* Far-end port, 50 ohm to VDD a side, and the receiver's 150 fF for the second sweep
VDD vdd 0 {vdd}
RTP outp vdd 50
RTN outn vdd 50
CTP outp 0 0
CTN outn 0 0

.control
set num_threads=1

* Sweep the line alone between 50 ohm ports
ac lin 2000 12.5e6 25e9
let s21dd = 2*(v(outp)-v(outn))
let loss = -db(s21dd)
let phase = cph(s21dd)
meas ac loss_db find loss at=12.5e9
meas ac loss_6g25_db find loss at=6.25e9
meas ac loss_25g_db find loss at=25e9

* Take the group delay from the phase slope at 6.25 GHz
* Points 498 and 500 lie at 6.2375 and 6.2625 GHz on the 12.5 MHz grid.
let delay = (phase[498] - phase[500])/(2*pi*25e6)*1e9
echo "delay_ns = $&delay"

* Repeat with the receiver's 150 fF, which the lane carries
alter CTP 150f
alter CTN 150f
ac lin 2000 12.5e6 25e9
let s21dd = 2*(v(outp)-v(outn))
let loss = -db(s21dd)
meas ac loss_receiver_db find loss at=12.5e9
meas ac loss_6g25_receiver_db find loss at=6.25e9
.endc

.end
