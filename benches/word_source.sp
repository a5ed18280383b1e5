* PRBS7 word source on the transistor word clock

* Use KLU. Under Sparse 1.3 the operating point of the bridge-driven cells fails.
.option klu

* Take the logic's output cell at the corner
* The values are keyed on the supply, because the header names no corner. The resistance gives
* the kit cell's rising delay slope (1.71, 2.56 and 1.16 ps/fF at tt, ss and ff, the slower
* direction). The cell's edges are faster than any resistance with that slope gives, so the
* bridge takes 5 ps, within 0.2 ps of a step's edge. The launch delays allow the word source
* 16 ps from its launch to the rank 0 pin, so the launch moves by the lag, the stand-in's own
* delay at the word load less those 16 ps (drive_lag_ps of the check). The lag is rounded to
* whole picoseconds, because Icarus runs in 1 ps steps and a delay of half a picosecond stopped
* the check on a time step too small.
.param word_drive_ohms = {vdd < 0.69 ? 3700 : (vdd > 0.71 ? 1680 : 2470)}
.param word_drive_edge = 5p
.param word_drive_lag = {vdd < 0.69 ? 4p : (vdd > 0.71 ? -6p : -2p)}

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

* Run the RTL, its outputs delayed by the launch delay less the lag
* Icarus lists a vector MSB first.
Artl [clock] [word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0] word_source_rtl
.model word_source_rtl d_cosim delay={launch - word_drive_lag} simulation="ivlng" sim_args=["$ROOT/build/word_source/prbs7_word.vvp"]

* Drive each bit through the stand-in for the logic's output cell
Xdrive0 word0 D0 word_drive
Xdrive1 word1 D1 word_drive
Xdrive2 word2 D2 word_drive
Xdrive3 word3 D3 word_drive
Xdrive4 word4 D4 word_drive
Xdrive5 word5 D5 word_drive
Xdrive6 word6 D6 word_drive
Xdrive7 word7 D7 word_drive
Xdrive8 word8 D8 word_drive
Xdrive9 word9 D9 word_drive
Xdrive10 word10 D10 word_drive
Xdrive11 word11 D11 word_drive
Xdrive12 word12 D12 word_drive
Xdrive13 word13 D13 word_drive
Xdrive14 word14 D14 word_drive
Xdrive15 word15 D15 word_drive
Xdrive16 word16 D16 word_drive
Xdrive17 word17 D17 word_drive
Xdrive18 word18 D18 word_drive
Xdrive19 word19 D19 word_drive
Xdrive20 word20 D20 word_drive
Xdrive21 word21 D21 word_drive
Xdrive22 word22 D22 word_drive
Xdrive23 word23 D23 word_drive
Xdrive24 word24 D24 word_drive
Xdrive25 word25 D25 word_drive
Xdrive26 word26 D26 word_drive
Xdrive27 word27 D27 word_drive
Xdrive28 word28 D28 word_drive
Xdrive29 word29 D29 word_drive
Xdrive30 word30 D30 word_drive
Xdrive31 word31 D31 word_drive
.ends word_source

* Drive a word bit like the logic's output cell
* An ideal bridge and a resistor stand in for the kit's BUFx2_ASAP7_75t_L, whose extracted nodes
* would slow the lane. The resistor carries no rscale, because its value comes from the cell at
* the corner.
.subckt word_drive BIT OUT
Abridge [BIT] [edge] word_drive_bridge
.model word_drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={word_drive_edge} t_fall={word_drive_edge}
Rout edge OUT {word_drive_ohms}
.ends word_drive
