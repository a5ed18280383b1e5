* bastap clock generator
.subckt clkgen CKP CKN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CK CKB C2 C4 C8 WCK VDD VSS

* buffer and duty trim
xbuffer CKP CKN CK CKB SP1 SP2 SN1 SN2 VDD VSS ckbuf
xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SP1 SP2 SN1 SN2 VDD VSS dcc_trim

* divide by 16, each stage on the rising edge of the one before
xstage1 CK C2 VDD VSS div2_tspc
xstage2 C2 C4 VDD VSS div2_tspc
xstage3 C4 C8 VDD VSS div2_tspc
xstage4 C8 WCK VDD VSS div2_tspc

* wires: 5 um from the CK spine to stage 1 and between stages
cwire_ck CK VSS {1f*wscale}
cwire_c2 C2 VSS {1f*wscale}
cwire_c4 C4 VSS {1f*wscale}
cwire_c8 C8 VSS {1f*wscale}
.ends clkgen
