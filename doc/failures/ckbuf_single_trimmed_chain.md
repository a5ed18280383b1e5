# One trimmed chain from CKP was slow and spread over corners

## What failed

The first attempt to put two trimmed nodes in series on each CK edge ran a single chain of four skewed inverters (SP1, SP2, SN2, SN1, each a resistor pull-up with a fast nmos pull-down) from an input pair on CKP and CKN, and split CK and CKB from its last node. With an 8-fin pmos behind 2 kΩ and the switched-capacitor banks at 0.6 times their size, CKP to CK took 83 ps at ss and 49 ps at ff (46 and 30 ps with the former buffer). The UI mismatch at CK spanned 9.95 ps from code 0 to 127 at ss and 3.27 ps at ff, a ratio of 3.0. A 12-fin pmos behind 4 kΩ gave 20.9 ps at ff, but at ss the skewed nodes reached only 81 to 91 % of VDD and the clock stopped at code 127.

## Cause

Each skewed node was read by the next skewed stage, whose strong nmos switches it once the rising node passes about the nmos threshold. Only the first third of each slow rise moved the edge, while the node still had to settle to the rail within the half period, so the trim could take only a small share of a node's time constant. The pmos in series with the resistor also set much of the time constant, and its current falls far more from ff to ss than the resistor's 20 %.

## Fix

Each pad phase now has its own chain of a slow rise followed by a slow fall (a resistor under the nmos), so the stage that reads a slow rise has a strong pmos and switches late in the rise, and the slow fall is read by an inverter with a strong nmos. The P chain times CK's fall and the N chain CK's rise, and a latch joins them (failure notes The ckbuf latch's lag set CK's duty, and A ratioed latch gave the clock path memory). The trim elements became nmos varactors on static code lines. With them the span at CK came out 35.3 ps at ss against 31.9 ps at ff.

## Runs

Scratch decks of ckbuf, dcc_trim, divider stage 1 and ck_delay with 12 fF on CKD, at codes 0, 64 and 127, tt, ss and ff (build/scratch, transistors, not kept in the project).
