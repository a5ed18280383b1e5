* Matched 10 dB attenuator in place of the channel

* Each side is a 50 ohm T pad with K = 10^(10/20)
.subckt channel INP INN OUTP OUTN
R1P INP MP 25.97469
R2P MP 0 35.13642
R3P MP OUTP 25.97469
R1N INN MN 25.97469
R2N MN 0 35.13642
R3N MN OUTN 25.97469
.ends
