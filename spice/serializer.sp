* bastap serializer, 32:2

* route estimates at 0.2 fF/um
* Each is loaded times wscale inside the level, and the crossing bench and the model's
* block decks read these lines.
* WCK along rank 0, 16 cells over 20 um
.param serializer_wck_run = {20*0.2f}
* C8 along rank 1, 8 cells over 10 um
.param serializer_c8_run = {10*0.2f}
* C4 along rank 2, 4 cells over 5 um
.param serializer_c4_run = {5*0.2f}
* C2 to the two rank 3 cells, 5 um
.param serializer_c2_run = {5*0.2f}
* R0_r to rank 1 cell r mod 8, half the rank 0 row on average, 10 um
.param serializer_rank0_net = {10*0.2f}
* R1_r and R2_r to the next rank, 5 um
.param serializer_rank1_net = {5*0.2f}
.param serializer_rank2_net = {5*0.2f}

.subckt serializer D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 WCK C8 C4 C2 E O VDD VSS

* rank 0, 32:16 on WCK
* Every cell sends A in the low phase of its clock and B in the high phase. R0_r therefore
* carries D(r) then D(r+16), R1_r the bits equal to r modulo 8, R2_r those equal to r
* modulo 4, and E and O the even and odd bits in word order.
* Ranks 0 to 2 read A straight through and latch only B (mux2_latch). Rank 0's inputs come from
* the logic's flip-flops, which hold each bit from the launch after one WCK rise to the launch
* after the next, and the inputs of ranks 1 and 2 change only just after a rising edge of their
* own clock. A is read in the low phase, so it needs no retiming. Rank 3 retimes both inputs
* (mux2_tspc), so that E and O leave on the C2 edges alone.
X0_0 D0 D16 WCK R0_0 VDD VSS mux2_latch
X0_1 D1 D17 WCK R0_1 VDD VSS mux2_latch
X0_2 D2 D18 WCK R0_2 VDD VSS mux2_latch
X0_3 D3 D19 WCK R0_3 VDD VSS mux2_latch
X0_4 D4 D20 WCK R0_4 VDD VSS mux2_latch
X0_5 D5 D21 WCK R0_5 VDD VSS mux2_latch
X0_6 D6 D22 WCK R0_6 VDD VSS mux2_latch
X0_7 D7 D23 WCK R0_7 VDD VSS mux2_latch
X0_8 D8 D24 WCK R0_8 VDD VSS mux2_latch
X0_9 D9 D25 WCK R0_9 VDD VSS mux2_latch
X0_10 D10 D26 WCK R0_10 VDD VSS mux2_latch
X0_11 D11 D27 WCK R0_11 VDD VSS mux2_latch
X0_12 D12 D28 WCK R0_12 VDD VSS mux2_latch
X0_13 D13 D29 WCK R0_13 VDD VSS mux2_latch
X0_14 D14 D30 WCK R0_14 VDD VSS mux2_latch
X0_15 D15 D31 WCK R0_15 VDD VSS mux2_latch

* rank 1, 16:8 on C8
X1_0 R0_0 R0_8 C8 R1_0 VDD VSS mux2_latch
X1_1 R0_1 R0_9 C8 R1_1 VDD VSS mux2_latch
X1_2 R0_2 R0_10 C8 R1_2 VDD VSS mux2_latch
X1_3 R0_3 R0_11 C8 R1_3 VDD VSS mux2_latch
X1_4 R0_4 R0_12 C8 R1_4 VDD VSS mux2_latch
X1_5 R0_5 R0_13 C8 R1_5 VDD VSS mux2_latch
X1_6 R0_6 R0_14 C8 R1_6 VDD VSS mux2_latch
X1_7 R0_7 R0_15 C8 R1_7 VDD VSS mux2_latch

* rank 2, 8:4 on C4
X2_0 R1_0 R1_4 C4 R2_0 VDD VSS mux2_latch
X2_1 R1_1 R1_5 C4 R2_1 VDD VSS mux2_latch
X2_2 R1_2 R1_6 C4 R2_2 VDD VSS mux2_latch
X2_3 R1_3 R1_7 C4 R2_3 VDD VSS mux2_latch

* rank 3, 4:2 on C2
XE R2_0 R2_2 C2 E VDD VSS mux2_tspc
XO R2_1 R2_3 C2 O VDD VSS mux2_tspc

* clock runs along the ranks
Cwck_run WCK VSS {serializer_wck_run*wscale}
Cc8_run C8 VSS {serializer_c8_run*wscale}
Cc4_run C4 VSS {serializer_c4_run*wscale}
Cc2_run C2 VSS {serializer_c2_run*wscale}

* rank nets
Cr0_0 R0_0 VSS {serializer_rank0_net*wscale}
Cr0_1 R0_1 VSS {serializer_rank0_net*wscale}
Cr0_2 R0_2 VSS {serializer_rank0_net*wscale}
Cr0_3 R0_3 VSS {serializer_rank0_net*wscale}
Cr0_4 R0_4 VSS {serializer_rank0_net*wscale}
Cr0_5 R0_5 VSS {serializer_rank0_net*wscale}
Cr0_6 R0_6 VSS {serializer_rank0_net*wscale}
Cr0_7 R0_7 VSS {serializer_rank0_net*wscale}
Cr0_8 R0_8 VSS {serializer_rank0_net*wscale}
Cr0_9 R0_9 VSS {serializer_rank0_net*wscale}
Cr0_10 R0_10 VSS {serializer_rank0_net*wscale}
Cr0_11 R0_11 VSS {serializer_rank0_net*wscale}
Cr0_12 R0_12 VSS {serializer_rank0_net*wscale}
Cr0_13 R0_13 VSS {serializer_rank0_net*wscale}
Cr0_14 R0_14 VSS {serializer_rank0_net*wscale}
Cr0_15 R0_15 VSS {serializer_rank0_net*wscale}
Cr1_0 R1_0 VSS {serializer_rank1_net*wscale}
Cr1_1 R1_1 VSS {serializer_rank1_net*wscale}
Cr1_2 R1_2 VSS {serializer_rank1_net*wscale}
Cr1_3 R1_3 VSS {serializer_rank1_net*wscale}
Cr1_4 R1_4 VSS {serializer_rank1_net*wscale}
Cr1_5 R1_5 VSS {serializer_rank1_net*wscale}
Cr1_6 R1_6 VSS {serializer_rank1_net*wscale}
Cr1_7 R1_7 VSS {serializer_rank1_net*wscale}
Cr2_0 R2_0 VSS {serializer_rank2_net*wscale}
Cr2_1 R2_1 VSS {serializer_rank2_net*wscale}
Cr2_2 R2_2 VSS {serializer_rank2_net*wscale}
Cr2_3 R2_3 VSS {serializer_rank2_net*wscale}

.ends serializer
