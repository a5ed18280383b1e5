# Model stops on a longer line

## What failed

On a line 1.25 times as long as the project's own (17.6 dB at 12.5 GHz), the model at tt stopped on its check of the live far end against the superposition, which departed by 319.5 µV with 52.2 µV allowed. The pulse record was 122 UI long and its tail already below 0.1 % of the peak.

## Cause

The eye bits ended one word (32 bits) before the end of the bit record. On the longer line the main cursor sits 1559 ps, about 39 UI, after its edge, so the samples of the last seven eye bits came after the edges of bits that the record no longer held. The live far end carried the real bits there, and the superposition held the last bit of the record. On the 14 dB line the cursor sits 31.4 to 31.7 UI after its edge, just inside the word, which is why the check had passed. The cut tail of the former 79-UI record is a second, smaller term.

## Fix

The eye bits now end where the bit record still holds every bit that reaches their samples: the main cursor's delay in whole UI and three bits more. The eye takes 278 to 280 bits on the 14 dB line (281 to 283 before) and 251 on the longer line. The departure fell to 0.25 µV on the longer line, and the eyes on the 14 dB line did not move.

## Run

`make model_long_line` on revision 3621b57 with the changes of this work (build/model_long_line), and the model binary run again on that run's parameter file.
