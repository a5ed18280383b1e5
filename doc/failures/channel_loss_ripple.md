# Ripple in the channel loss

## What failed

The first channel model placed the whole 48-section ladder at the near end and the 1.05 ns T line behind it. Its loss into the far-end 150 fF rippled by 0.16 dB peak to peak between 10 and 15 GHz and by 0.29 dB between 18 and 22 GHz, with a period of about 0.48 GHz.

## Cause

The ladder is compressed to 150 ps, so its loss per unit delay is eight times that of the board, and its impedance departs from 50 Ω by a few percent at high frequency. The T line is lossless, so a wave reflected by the far-end capacitance returned to the ladder's mismatch and back without loss. The period matches a round trip of the T line (2 × 1.05 ns).

## Fix

The ladder was split into two halves of 24 sections with the T line between them. A reflection from either end now passes through half the loss each way. The ripple fell to 0.04 dB peak to peak in both bands, and the skin stages were scaled up by 1.3 % to bring the loss at 12.5 GHz back to 14.0 dB.

## Run

The ripple was taken from the S21dd sweep of benches/channel_check.py (0 to 100 GHz in 50 MHz steps, 150 fF at the far end), detrended with a quadratic over each band. The figures of the fixed model come from the same check.
