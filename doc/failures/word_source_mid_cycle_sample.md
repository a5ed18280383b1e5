# Word source check reads a word that is still moving

## What failed

With the word drive fitted to the kit's BUFx2, the word source check at ss with `--at wscale=2` found 110 undecided samples out of 256, with no bit error.

## Cause

The check read every word 640 ps after the WCK rise that launched it. At ss the word leaves 565 ps after that rise and now reaches half the supply at 597 ps, behind a 3.7 kΩ stand-in and 12.5 fF, so most bits were still between 10 and 90 % of the supply when they were read.

## Fix

The check reads each word half a WCK period after its own launch, as rank 0 would see it. A test with a 700 ps launch finds every word, and reads the wrong words when the launch is left out.

## Run that showed it

`signoff sim signoff/bastap.toml word_source_check --corner ss --at wscale=2` (kit cells from the PDK netlist).
