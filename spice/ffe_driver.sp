* CML FFE output driver

* Each tap has as many predriver units as pair units, so the three tap delays stay matched.
* Units are repeated rather than given an instance multiplier, which the OSDI devices ignore.
.subckt ffe_driver PRE PREB MAIN MAINB POST POSTB PRECODE2 PRECODE1 PRECODE0 MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0 POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0 IREF TXP TXN VDD VSS

* Main tap, MAIN high pulls TXN low
xpredrv_main1 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpredrv_main2 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpredrv_main3 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpredrv_main4 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpredrv_main5 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpredrv_main6 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpredrv_main7 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpredrv_main8 MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv
xpair_main1 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
xpair_main2 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
xpair_main3 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
xpair_main4 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
xpair_main5 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
xpair_main6 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
xpair_main7 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
xpair_main8 GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair
cwire_gate_mainp GATE_MAINP VSS {2f*wscale}
cwire_gate_mainn GATE_MAINN VSS {2f*wscale}
cwire_tail_main TAIL_MAIN VSS {2f*wscale}

* Main tail DAC, binary weighted
xtail_main4_1 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_2 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_3 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_4 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_5 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_6 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_7 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_8 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_9 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_10 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_11 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_12 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_13 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_14 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_15 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main4_16 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_1 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_2 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_3 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_4 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_5 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_6 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_7 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main3_8 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit
xtail_main2_1 MAINCODE2 VB TAIL_MAIN VDD VSS tail_unit
xtail_main2_2 MAINCODE2 VB TAIL_MAIN VDD VSS tail_unit
xtail_main2_3 MAINCODE2 VB TAIL_MAIN VDD VSS tail_unit
xtail_main2_4 MAINCODE2 VB TAIL_MAIN VDD VSS tail_unit
xtail_main1_1 MAINCODE1 VB TAIL_MAIN VDD VSS tail_unit
xtail_main1_2 MAINCODE1 VB TAIL_MAIN VDD VSS tail_unit
xtail_main0_1 MAINCODE0 VB TAIL_MAIN VDD VSS tail_unit

* Post tap, cross-wired to subtract
xpredrv_post1 POST POSTB GATE_POSTP GATE_POSTN VDD VSS predrv
xpredrv_post2 POST POSTB GATE_POSTP GATE_POSTN VDD VSS predrv
xpredrv_post3 POST POSTB GATE_POSTP GATE_POSTN VDD VSS predrv
xpredrv_post4 POST POSTB GATE_POSTP GATE_POSTN VDD VSS predrv
xpair_post1 GATE_POSTP GATE_POSTN TXN TXP TAIL_POST VSS cml_pair
xpair_post2 GATE_POSTP GATE_POSTN TXN TXP TAIL_POST VSS cml_pair
xpair_post3 GATE_POSTP GATE_POSTN TXN TXP TAIL_POST VSS cml_pair
xpair_post4 GATE_POSTP GATE_POSTN TXN TXP TAIL_POST VSS cml_pair
cwire_gate_postp GATE_POSTP VSS {2f*wscale}
cwire_gate_postn GATE_POSTN VSS {2f*wscale}
cwire_tail_post TAIL_POST VSS {2f*wscale}

* Post tail DAC, binary weighted
xtail_post3_1 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post3_2 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post3_3 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post3_4 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post3_5 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post3_6 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post3_7 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post3_8 POSTCODE3 VB TAIL_POST VDD VSS tail_unit
xtail_post2_1 POSTCODE2 VB TAIL_POST VDD VSS tail_unit
xtail_post2_2 POSTCODE2 VB TAIL_POST VDD VSS tail_unit
xtail_post2_3 POSTCODE2 VB TAIL_POST VDD VSS tail_unit
xtail_post2_4 POSTCODE2 VB TAIL_POST VDD VSS tail_unit
xtail_post1_1 POSTCODE1 VB TAIL_POST VDD VSS tail_unit
xtail_post1_2 POSTCODE1 VB TAIL_POST VDD VSS tail_unit
xtail_post0_1 POSTCODE0 VB TAIL_POST VDD VSS tail_unit

* Pre tap, cross-wired to subtract
xpredrv_pre1 PRE PREB GATE_PREP GATE_PREN VDD VSS predrv
xpredrv_pre2 PRE PREB GATE_PREP GATE_PREN VDD VSS predrv
xpair_pre1 GATE_PREP GATE_PREN TXN TXP TAIL_PRE VSS cml_pair
xpair_pre2 GATE_PREP GATE_PREN TXN TXP TAIL_PRE VSS cml_pair
cwire_gate_prep GATE_PREP VSS {2f*wscale}
cwire_gate_pren GATE_PREN VSS {2f*wscale}
cwire_tail_pre TAIL_PRE VSS {2f*wscale}

* Pre tail DAC, binary weighted
xtail_pre2_1 PRECODE2 VB TAIL_PRE VDD VSS tail_unit
xtail_pre2_2 PRECODE2 VB TAIL_PRE VDD VSS tail_unit
xtail_pre2_3 PRECODE2 VB TAIL_PRE VDD VSS tail_unit
xtail_pre2_4 PRECODE2 VB TAIL_PRE VDD VSS tail_unit
xtail_pre1_1 PRECODE1 VB TAIL_PRE VDD VSS tail_unit
xtail_pre1_2 PRECODE1 VB TAIL_PRE VDD VSS tail_unit
xtail_pre0_1 PRECODE0 VB TAIL_PRE VDD VSS tail_unit

* Bias line
xbias IREF VB VSS bias
cwire_vb VB VSS {12f*wscale}

* Termination and output rails
xterm TXP TXN VDD VSS term_pad
cwire_txp TXP VSS {4f*wscale}
cwire_txn TXN VSS {4f*wscale}
.ends ffe_driver
