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

* Drive each bit with real edges through the logic's output resistance
* An ideal bridge stands in for the output flip-flop and its buffer. The 1.5 kOhm and 15 ps
* edges give 15 ps from 20 to 80 % at the rank 0 pin at tt, where the kit's INVx2 and BUFx2
* gave 18 ps rising and 15 ps falling, without the parasitic nodes of 64 extracted cells.
Adrive [word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+ word16 word17 word18 word19 word20 word21 word22 word23 word24 word25 word26 word27 word28 word29 word30 word31]
+ [edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
+ edge16 edge17 edge18 edge19 edge20 edge21 edge22 edge23 edge24 edge25 edge26 edge27 edge28 edge29 edge30 edge31] word_source_drive
.model word_source_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=15p t_fall=15p
Rsource0 edge0 D0 {1.5k*rscale}
Rsource1 edge1 D1 {1.5k*rscale}
Rsource2 edge2 D2 {1.5k*rscale}
Rsource3 edge3 D3 {1.5k*rscale}
Rsource4 edge4 D4 {1.5k*rscale}
Rsource5 edge5 D5 {1.5k*rscale}
Rsource6 edge6 D6 {1.5k*rscale}
Rsource7 edge7 D7 {1.5k*rscale}
Rsource8 edge8 D8 {1.5k*rscale}
Rsource9 edge9 D9 {1.5k*rscale}
Rsource10 edge10 D10 {1.5k*rscale}
Rsource11 edge11 D11 {1.5k*rscale}
Rsource12 edge12 D12 {1.5k*rscale}
Rsource13 edge13 D13 {1.5k*rscale}
Rsource14 edge14 D14 {1.5k*rscale}
Rsource15 edge15 D15 {1.5k*rscale}
Rsource16 edge16 D16 {1.5k*rscale}
Rsource17 edge17 D17 {1.5k*rscale}
Rsource18 edge18 D18 {1.5k*rscale}
Rsource19 edge19 D19 {1.5k*rscale}
Rsource20 edge20 D20 {1.5k*rscale}
Rsource21 edge21 D21 {1.5k*rscale}
Rsource22 edge22 D22 {1.5k*rscale}
Rsource23 edge23 D23 {1.5k*rscale}
Rsource24 edge24 D24 {1.5k*rscale}
Rsource25 edge25 D25 {1.5k*rscale}
Rsource26 edge26 D26 {1.5k*rscale}
Rsource27 edge27 D27 {1.5k*rscale}
Rsource28 edge28 D28 {1.5k*rscale}
Rsource29 edge29 D29 {1.5k*rscale}
Rsource30 edge30 D30 {1.5k*rscale}
Rsource31 edge31 D31 {1.5k*rscale}
.ends word_source
