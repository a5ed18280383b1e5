* bastap slice top level

* route estimates at 0.2 fF/um
* Each is loaded times wscale at the top, and the block benches and the model's block decks
* read these lines.
* CK and CKB spine from clkgen to ffe_delay, 20 um a phase
.param bastap_ck_spine = {20*0.2f}
* WCK from the divider to rank 0, the detector and the logic's clock root, 10 um
.param bastap_wck_route = {10*0.2f}
* E and O from rank 3 to ffe_delay, 10 um
.param bastap_stream = {10*0.2f}
* each tap line to the predriver, 10 um
.param bastap_tap_line = {10*0.2f}
* DY and DYB to the detector, 20 um
.param bastap_replica_line = {20*0.2f}
* DCC_UP to the logic, 20 um
.param bastap_dcc_up_line = {20*0.2f}
* each word bit from the logic to rank 0, 30 um
.param bastap_word_line = {30*0.2f}
* TXP and TXN from the driver to the pads, 30 um
.param bastap_lead = {30*0.2f}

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

* routes
Cspine_ck CK VSS {bastap_ck_spine*wscale}
Cspine_ckb CKB VSS {bastap_ck_spine*wscale}
Croute_wck WCK VSS {bastap_wck_route*wscale}
Cstream_e E VSS {bastap_stream*wscale}
Cstream_o O VSS {bastap_stream*wscale}
Ctap_pre PRE VSS {bastap_tap_line*wscale}
Ctap_preb PREB VSS {bastap_tap_line*wscale}
Ctap_main MAIN VSS {bastap_tap_line*wscale}
Ctap_mainb MAINB VSS {bastap_tap_line*wscale}
Ctap_post POST VSS {bastap_tap_line*wscale}
Ctap_postb POSTB VSS {bastap_tap_line*wscale}
Creplica_dy DY VSS {bastap_replica_line*wscale}
Creplica_dyb DYB VSS {bastap_replica_line*wscale}
Cdcc_up DCC_UP VSS {bastap_dcc_up_line*wscale}
Cword0 D0 VSS {bastap_word_line*wscale}
Cword1 D1 VSS {bastap_word_line*wscale}
Cword2 D2 VSS {bastap_word_line*wscale}
Cword3 D3 VSS {bastap_word_line*wscale}
Cword4 D4 VSS {bastap_word_line*wscale}
Cword5 D5 VSS {bastap_word_line*wscale}
Cword6 D6 VSS {bastap_word_line*wscale}
Cword7 D7 VSS {bastap_word_line*wscale}
Cword8 D8 VSS {bastap_word_line*wscale}
Cword9 D9 VSS {bastap_word_line*wscale}
Cword10 D10 VSS {bastap_word_line*wscale}
Cword11 D11 VSS {bastap_word_line*wscale}
Cword12 D12 VSS {bastap_word_line*wscale}
Cword13 D13 VSS {bastap_word_line*wscale}
Cword14 D14 VSS {bastap_word_line*wscale}
Cword15 D15 VSS {bastap_word_line*wscale}
Cword16 D16 VSS {bastap_word_line*wscale}
Cword17 D17 VSS {bastap_word_line*wscale}
Cword18 D18 VSS {bastap_word_line*wscale}
Cword19 D19 VSS {bastap_word_line*wscale}
Cword20 D20 VSS {bastap_word_line*wscale}
Cword21 D21 VSS {bastap_word_line*wscale}
Cword22 D22 VSS {bastap_word_line*wscale}
Cword23 D23 VSS {bastap_word_line*wscale}
Cword24 D24 VSS {bastap_word_line*wscale}
Cword25 D25 VSS {bastap_word_line*wscale}
Cword26 D26 VSS {bastap_word_line*wscale}
Cword27 D27 VSS {bastap_word_line*wscale}
Cword28 D28 VSS {bastap_word_line*wscale}
Cword29 D29 VSS {bastap_word_line*wscale}
Cword30 D30 VSS {bastap_word_line*wscale}
Cword31 D31 VSS {bastap_word_line*wscale}
Clead_p TXP VSS {bastap_lead*wscale}
Clead_n TXN VSS {bastap_lead*wscale}

.ends bastap
