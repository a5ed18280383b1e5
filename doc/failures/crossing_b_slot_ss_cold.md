# Rank 3 B slot late at ss and -40 °C

## What failed

In the crossing bench at ss with the temperature at -40 °C (0.665 V), the rank 3 B slot reached L1E 6.6 ps before CKD rose, against 15 ps of setup that the timing budget asks for. The L1O setup was 10.5 ps. The A slot kept 23.2 ps, every hold kept at least 28.5 ps, and all 48 bits came out in order. At the locked ss corner (125 °C) the same bench gives 16.7 ps, so the cold end costs about 10 ps of the B slot's setup. At ff with 125 °C and 0.665 V every crossing kept at least 17.5 ps.

## Cause

This is the slow falling B-slot edge of the rank 3 mux described in design review R2, whose two branches fight until the cell's own SB falls. CKD follows CK by 21.1 ps at -40 °C, about as much as at 125 °C, so the capture edge does not move with the later B slot. Which devices make the B slot slower at the cold end was not isolated.

## Fix

The B slot needed at least 8.4 ps more setup at ss and -40 °C, with 15 ps of hold kept at ff. The later revision of rank 3 and the clock cells (mux2_tspc, ck_delay, div2_tspc and latch_hr in revision 75628fe) gives it: the same run then shows an L1E setup of 26.6 ps at ss and -40 °C and 29.4 ps at ff with 125 °C and 0.665 V, and the worst hold is 21.1 ps.

## Run

`signoff sim signoff/bastap.toml crossing --corner ss --at temp=-40` from `make corners`, transistors (schematic netlists of the leaf cells), at revision 295e160 (junction areas added) and again at revision 75628fe. The table is in the crossed-corner page.
