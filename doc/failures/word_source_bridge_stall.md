# Word source stalls behind the bridges

## What failed

The word source check never finished. With the default Sparse 1.3 solver, a dac_bridge that drove a BUFx2_ASAP7_75t_L input found no operating point, because gmin and source stepping both failed, and the transient fallback ran for minutes. With KLU the operating point converged, but the transient with the bridges driving the 32 buffers directly slowed to minutes of CPU per nanosecond after the first few words, so a 12.5 ns run was stopped after 15 CPU minutes. A bridge driving an INVx2_ASAP7_75t_L input, or a PULSE source driving the buffers, ran normally.

## Cause

The cause inside ngspice was not found. The failed operating point needs only the bridge output (an ideal source with a ramp) and the buffer's extracted input network, since a deck of one adc_bridge, one dac_bridge and one buffer shows it without d_cosim. The slow transient under KLU was seen only in the full harness, with d_cosim running.

## Fix

The harness sets `.option klu`, and each bridge drives a kit INVx2 that drives the BUFx2. The bridge levels are swapped so that D keeps the polarity of the RTL word. The whole check at tt now takes about 160 CPU seconds.

## Run that showed it

The word_source_check bench at tt (kit cells from the PDK netlist, development signoff configuration), and reduced decks of one bridge and one buffer run directly in ngspice 45.
