# Return loss of a tail switch at the drain

## What failed

A code switch of 80 fins a unit in series between each tail device's drain and the tap's common source, with the tail gate held on VB through 10 kΩ·rscale or 2 kΩ·rscale per unit, made tap writes clean (99.98 % and 99.97 % of the final swing after the major carry at ss). It cost the pad 0.4 dB of return loss at ss (12.29 to 11.89 dB) and 1 % of swing (378 to 375 mVppd).

## Cause

The switch's drain junctions, 80 fins a unit, sit on the common source. The pair passes that node to the pad at high frequency, and it carried twice the junction area of the tail devices alone.

## Fix

The switch was moved under the tail device's source, where its junctions sit on a node of its own and the common source keeps only the tail device's drain, as before. The bias diode got the same switch at a fifth of the size, so the mirror still matches. The source switch costs no return loss (12.28 dB at ss) and keeps the swing, but its unit kicks its gate when it turns on (failure note Gate kick of a tail unit switched at its source).

## Run

Copies of the driver bench's deck at ss with wires single (transistors), with the cells edited, run with plain ngspice, one thread each (study decks in the build folder, not kept).
