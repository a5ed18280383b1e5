* CML FFE output driver

* Each tap has as many predriver units as pair units, so the three predriver delays stay matched.
* Idle predriver input stages of half a unit (loads) bring every tap line to eight units and a
* half of input load. A tap's units are one instance whose units parameter sets
* every device's m, which is exact for identical units in parallel and saves devices. An
* instance m would be ignored by the OSDI devices.
.subckt ffe_driver PRE PREB MAIN MAINB POST POSTB PRECODE2 PRECODE1 PRECODE0 MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0 POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0 IREF TXP TXN VDD VSS

* Main tap, MAIN high pulls TXN low
xpredrv_main MAIN MAINB GATE_MAINP GATE_MAINN VDD VSS predrv units=8 loads=1
xpair_main GATE_MAINP GATE_MAINN TXP TXN TAIL_MAIN VSS cml_pair units=8
cwire_gate_mainp GATE_MAINP VSS {2f*wscale}
cwire_gate_mainn GATE_MAINN VSS {2f*wscale}
cwire_tail_main TAIL_MAIN VSS {2f*wscale}

* Main tail DAC, binary weighted
xtail_main4 MAINCODE4 VB TAIL_MAIN VDD VSS tail_unit units=16
xtail_main3 MAINCODE3 VB TAIL_MAIN VDD VSS tail_unit units=8
xtail_main2 MAINCODE2 VB TAIL_MAIN VDD VSS tail_unit units=4
xtail_main1 MAINCODE1 VB TAIL_MAIN VDD VSS tail_unit units=2
xtail_main0 MAINCODE0 VB TAIL_MAIN VDD VSS tail_unit units=1

* Post tap, cross-wired to subtract
xpredrv_post POST POSTB GATE_POSTP GATE_POSTN VDD VSS predrv units=4 loads=9
xpair_post GATE_POSTP GATE_POSTN TXN TXP TAIL_POST VSS cml_pair units=4
cwire_gate_postp GATE_POSTP VSS {2f*wscale}
cwire_gate_postn GATE_POSTN VSS {2f*wscale}
cwire_tail_post TAIL_POST VSS {2f*wscale}

* Post tail DAC, binary weighted
xtail_post3 POSTCODE3 VB TAIL_POST VDD VSS tail_unit units=8
xtail_post2 POSTCODE2 VB TAIL_POST VDD VSS tail_unit units=4
xtail_post1 POSTCODE1 VB TAIL_POST VDD VSS tail_unit units=2
xtail_post0 POSTCODE0 VB TAIL_POST VDD VSS tail_unit units=1

* Pre tap, cross-wired to subtract
xpredrv_pre PRE PREB GATE_PREP GATE_PREN VDD VSS predrv units=2 loads=13
xpair_pre GATE_PREP GATE_PREN TXN TXP TAIL_PRE VSS cml_pair units=2
cwire_gate_prep GATE_PREP VSS {2f*wscale}
cwire_gate_pren GATE_PREN VSS {2f*wscale}
cwire_tail_pre TAIL_PRE VSS {2f*wscale}

* Pre tail DAC, binary weighted
xtail_pre2 PRECODE2 VB TAIL_PRE VDD VSS tail_unit units=4
xtail_pre1 PRECODE1 VB TAIL_PRE VDD VSS tail_unit units=2
xtail_pre0 PRECODE0 VB TAIL_PRE VDD VSS tail_unit units=1

* Bias line
xbias IREF VB VDD VSS bias
cwire_vb VB VSS {12f*wscale}

* Termination and output rails
xterm TXP TXN VDD VSS term_pad
cwire_txp TXP VSS {4f*wscale}
cwire_txn TXN VSS {4f*wscale}
.ends ffe_driver
