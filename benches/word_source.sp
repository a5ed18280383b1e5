* PRBS7 word source on the transistor word clock

* Use KLU. Under Sparse 1.3 the operating point of the bridge-driven cells fails.
.option klu

.subckt word_source WCK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ VDDL VSS
+ launch=150p

* Load WCK with the root of the logic clock tree
Xroot VSS VDDL WCK clock_tree BUFx2_ASAP7_75t_L
Ctree clock_tree VSS {4f*wscale}

* Sense WCK
Asense [WCK] [clock] word_source_sense
.model word_source_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the RTL, its outputs delayed by the launch delay
* Icarus lists a vector MSB first.
Artl [clock] [word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0] word_source_rtl
.model word_source_rtl d_cosim delay={launch} simulation="ivlng" sim_args=["$ROOT/build/word_source/prbs7_word.vvp"]

* Drive each bit through a kit inverter and buffer
* A bridge that drives a BUFx2 input directly stalls the transient for minutes per ns,
* so an inverter sits between them and the bridge levels are swapped to keep the polarity.
Adrive [word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+ word16 word17 word18 word19 word20 word21 word22 word23 word24 word25 word26 word27 word28 word29 word30 word31]
+ [edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
+ edge16 edge17 edge18 edge19 edge20 edge21 edge22 edge23 edge24 edge25 edge26 edge27 edge28 edge29 edge30 edge31] word_source_drive
.model word_source_drive dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=15p t_fall=15p
XI0 VSS VDDL edge0 bit0 INVx2_ASAP7_75t_L
XD0 VSS VDDL bit0 D0 BUFx2_ASAP7_75t_L
XI1 VSS VDDL edge1 bit1 INVx2_ASAP7_75t_L
XD1 VSS VDDL bit1 D1 BUFx2_ASAP7_75t_L
XI2 VSS VDDL edge2 bit2 INVx2_ASAP7_75t_L
XD2 VSS VDDL bit2 D2 BUFx2_ASAP7_75t_L
XI3 VSS VDDL edge3 bit3 INVx2_ASAP7_75t_L
XD3 VSS VDDL bit3 D3 BUFx2_ASAP7_75t_L
XI4 VSS VDDL edge4 bit4 INVx2_ASAP7_75t_L
XD4 VSS VDDL bit4 D4 BUFx2_ASAP7_75t_L
XI5 VSS VDDL edge5 bit5 INVx2_ASAP7_75t_L
XD5 VSS VDDL bit5 D5 BUFx2_ASAP7_75t_L
XI6 VSS VDDL edge6 bit6 INVx2_ASAP7_75t_L
XD6 VSS VDDL bit6 D6 BUFx2_ASAP7_75t_L
XI7 VSS VDDL edge7 bit7 INVx2_ASAP7_75t_L
XD7 VSS VDDL bit7 D7 BUFx2_ASAP7_75t_L
XI8 VSS VDDL edge8 bit8 INVx2_ASAP7_75t_L
XD8 VSS VDDL bit8 D8 BUFx2_ASAP7_75t_L
XI9 VSS VDDL edge9 bit9 INVx2_ASAP7_75t_L
XD9 VSS VDDL bit9 D9 BUFx2_ASAP7_75t_L
XI10 VSS VDDL edge10 bit10 INVx2_ASAP7_75t_L
XD10 VSS VDDL bit10 D10 BUFx2_ASAP7_75t_L
XI11 VSS VDDL edge11 bit11 INVx2_ASAP7_75t_L
XD11 VSS VDDL bit11 D11 BUFx2_ASAP7_75t_L
XI12 VSS VDDL edge12 bit12 INVx2_ASAP7_75t_L
XD12 VSS VDDL bit12 D12 BUFx2_ASAP7_75t_L
XI13 VSS VDDL edge13 bit13 INVx2_ASAP7_75t_L
XD13 VSS VDDL bit13 D13 BUFx2_ASAP7_75t_L
XI14 VSS VDDL edge14 bit14 INVx2_ASAP7_75t_L
XD14 VSS VDDL bit14 D14 BUFx2_ASAP7_75t_L
XI15 VSS VDDL edge15 bit15 INVx2_ASAP7_75t_L
XD15 VSS VDDL bit15 D15 BUFx2_ASAP7_75t_L
XI16 VSS VDDL edge16 bit16 INVx2_ASAP7_75t_L
XD16 VSS VDDL bit16 D16 BUFx2_ASAP7_75t_L
XI17 VSS VDDL edge17 bit17 INVx2_ASAP7_75t_L
XD17 VSS VDDL bit17 D17 BUFx2_ASAP7_75t_L
XI18 VSS VDDL edge18 bit18 INVx2_ASAP7_75t_L
XD18 VSS VDDL bit18 D18 BUFx2_ASAP7_75t_L
XI19 VSS VDDL edge19 bit19 INVx2_ASAP7_75t_L
XD19 VSS VDDL bit19 D19 BUFx2_ASAP7_75t_L
XI20 VSS VDDL edge20 bit20 INVx2_ASAP7_75t_L
XD20 VSS VDDL bit20 D20 BUFx2_ASAP7_75t_L
XI21 VSS VDDL edge21 bit21 INVx2_ASAP7_75t_L
XD21 VSS VDDL bit21 D21 BUFx2_ASAP7_75t_L
XI22 VSS VDDL edge22 bit22 INVx2_ASAP7_75t_L
XD22 VSS VDDL bit22 D22 BUFx2_ASAP7_75t_L
XI23 VSS VDDL edge23 bit23 INVx2_ASAP7_75t_L
XD23 VSS VDDL bit23 D23 BUFx2_ASAP7_75t_L
XI24 VSS VDDL edge24 bit24 INVx2_ASAP7_75t_L
XD24 VSS VDDL bit24 D24 BUFx2_ASAP7_75t_L
XI25 VSS VDDL edge25 bit25 INVx2_ASAP7_75t_L
XD25 VSS VDDL bit25 D25 BUFx2_ASAP7_75t_L
XI26 VSS VDDL edge26 bit26 INVx2_ASAP7_75t_L
XD26 VSS VDDL bit26 D26 BUFx2_ASAP7_75t_L
XI27 VSS VDDL edge27 bit27 INVx2_ASAP7_75t_L
XD27 VSS VDDL bit27 D27 BUFx2_ASAP7_75t_L
XI28 VSS VDDL edge28 bit28 INVx2_ASAP7_75t_L
XD28 VSS VDDL bit28 D28 BUFx2_ASAP7_75t_L
XI29 VSS VDDL edge29 bit29 INVx2_ASAP7_75t_L
XD29 VSS VDDL bit29 D29 BUFx2_ASAP7_75t_L
XI30 VSS VDDL edge30 bit30 INVx2_ASAP7_75t_L
XD30 VSS VDDL bit30 D30 BUFx2_ASAP7_75t_L
XI31 VSS VDDL edge31 bit31 INVx2_ASAP7_75t_L
XD31 VSS VDDL bit31 D31 BUFx2_ASAP7_75t_L
.ends word_source
