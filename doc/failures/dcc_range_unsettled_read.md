# dcc_range read the clock two periods after a code change

## What failed

dcc_range held each code for four CK periods and measured the second and third, so at ss it read the clock while the slow skewed nodes of the former ckbuf were still settling from the code change. Its largest step at ss was 0.380 ps on revision 7767260.

## Cause

The skewed nodes of the former buffer kept part of each edge for the next ones (a 2 ps shift of a CKP edge moved the next CKD edge by -1.08 ps at ss), so a code change took several periods to settle.

## Fix

Each code is held for eight periods and read over the two periods that start after five, and the bench prints settle_drift_ps_max, the largest change from the two periods before those. With the former cells at ss the drift was 0.02 ps and the largest step 0.344 ps (`signoff sim signoff/bastap.toml dcc_range --corner ss`, revision ced1fec).

## Runs

dcc_range at ss on revisions 7767260 and ced1fec, transistors.
