# word_source_check stops at the crossed corners

## What failed

At every crossed corner of corners/bastap_crossed.toml the word_source_check bench stopped before ngspice ran, with the message "corner ss_cold has no launch delay" (and the same for ff_hot_low, ss_rc_low and ff_rc_high). No bit, word or launch figure was measured at these corners.

## Cause

The bench picks the logic launch delay by the corner name (SIGNOFF_CORNER) from a table that holds only tt, ss and ff. A crossed corner has a name of its own, so the lookup fails. The lane bench picks the same delays by the process (SIGNOFF_PROCESS), which a crossed corner sets to ss or ff.

## Fix

Not fixed here. The bench must look up its launch delay by SIGNOFF_PROCESS, as the lane bench does. The delay then follows the process at every corner, while the supply and temperature of the crossed corner still apply to the transistors.

## Run

`signoff sim corners/bastap_crossed.toml word_source_check --corner ss_cold` and the same at ff_hot_low, ss_rc_low and ff_rc_high, from `make corners CORNER_BENCHES="detector channel word_source_check"`.

## Later design

The bench now takes its launch delay from benches/flow.py by the process of the corner (SIGNOFF_PROCESS), as the lane does. The crossed-corner page (`make corners`, revision 14b2f7b with uncommitted changes) shows it running at all four crossed corners with no bit error, at the launch delays assumed before the logic's flow reported them. It was not run again since the delays come from the flow.
