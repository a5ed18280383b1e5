* bastap slice top level

.subckt bastap CKP CKN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP
+ PRECODE2 PRECODE1 PRECODE0 MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0
+ POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0 IREF WCK DCC_UP TXP TXN VDD VSS

* clocks
Xclkgen CKP CKN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CK CKB C2 C4 C8 WCK VDD VSS clkgen

* word to even and odd streams
Xserializer D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 WCK C8 C4 C2 E O VDD VSS serializer

* one-UI taps
Xffe_delay E O CK CKB SWAP PRE PREB MAIN MAINB POST POSTB DY DYB VDD VSS ffe_delay

* duty detector on the replica
Xduty_detector DY DYB WCK DCC_UP VDD VSS duty_detector

* output stage
Xffe_driver PRE PREB MAIN MAINB POST POSTB
+ PRECODE2 PRECODE1 PRECODE0 MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0
+ POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0 IREF TXP TXN VDD VSS ffe_driver

* estimated wires at 0.2 fF/um
Cspine_ck CK VSS {20*0.2f*wscale}
Cspine_ckb CKB VSS {20*0.2f*wscale}
Cstream_e E VSS {10*0.2f*wscale}
Cstream_o O VSS {10*0.2f*wscale}
Ctap_pre PRE VSS {10*0.2f*wscale}
Ctap_preb PREB VSS {10*0.2f*wscale}
Ctap_main MAIN VSS {10*0.2f*wscale}
Ctap_mainb MAINB VSS {10*0.2f*wscale}
Ctap_post POST VSS {10*0.2f*wscale}
Ctap_postb POSTB VSS {10*0.2f*wscale}
Creplica_dy DY VSS {20*0.2f*wscale}
Creplica_dyb DYB VSS {20*0.2f*wscale}
Cdcc_up DCC_UP VSS {20*0.2f*wscale}
Cword0 D0 VSS {30*0.2f*wscale}
Cword1 D1 VSS {30*0.2f*wscale}
Cword2 D2 VSS {30*0.2f*wscale}
Cword3 D3 VSS {30*0.2f*wscale}
Cword4 D4 VSS {30*0.2f*wscale}
Cword5 D5 VSS {30*0.2f*wscale}
Cword6 D6 VSS {30*0.2f*wscale}
Cword7 D7 VSS {30*0.2f*wscale}
Cword8 D8 VSS {30*0.2f*wscale}
Cword9 D9 VSS {30*0.2f*wscale}
Cword10 D10 VSS {30*0.2f*wscale}
Cword11 D11 VSS {30*0.2f*wscale}
Cword12 D12 VSS {30*0.2f*wscale}
Cword13 D13 VSS {30*0.2f*wscale}
Cword14 D14 VSS {30*0.2f*wscale}
Cword15 D15 VSS {30*0.2f*wscale}
Cword16 D16 VSS {30*0.2f*wscale}
Cword17 D17 VSS {30*0.2f*wscale}
Cword18 D18 VSS {30*0.2f*wscale}
Cword19 D19 VSS {30*0.2f*wscale}
Cword20 D20 VSS {30*0.2f*wscale}
Cword21 D21 VSS {30*0.2f*wscale}
Cword22 D22 VSS {30*0.2f*wscale}
Cword23 D23 VSS {30*0.2f*wscale}
Cword24 D24 VSS {30*0.2f*wscale}
Cword25 D25 VSS {30*0.2f*wscale}
Cword26 D26 VSS {30*0.2f*wscale}
Cword27 D27 VSS {30*0.2f*wscale}
Cword28 D28 VSS {30*0.2f*wscale}
Cword29 D29 VSS {30*0.2f*wscale}
Cword30 D30 VSS {30*0.2f*wscale}
Cword31 D31 VSS {30*0.2f*wscale}
Clead_p TXP VSS {30*0.2f*wscale}
Clead_n TXN VSS {30*0.2f*wscale}

.ends bastap
