# Trim LSB measured at half its weight

## What failed

The first dcc_range at CKD held each code for three CK periods and measured one period. A fit of the 128 codes gave the LSB 0.53 (ss), 0.33 (tt) and 0.06 (ff) of its binary share while every other bit came within 6 %, so every odd step looked small and every even step large.

## Cause

Divider stage 1 loads CK differently on alternate periods, so the CKD UI mismatch alternates by 0.13 to 0.15 ps from one period to the next. With an odd hold the measured period changed parity with the code, and the alternation appeared as a bit 0 weight.

## Fix

Each code is now held for four periods and the figure is the mean of two consecutive periods. A private run that toggled code 0 and 1 every 20 periods confirmed the alternation and showed that a code change settles within one period.

## Run that showed it

dcc_range at tt, ss and ff with a three-period hold, then the private toggle run at tt and ss.
