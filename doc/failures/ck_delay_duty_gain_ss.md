# ck_delay multiplies the duty error at ss

## What failed

With the trim step at ss held at or under 0.4 ps, the trim range at ff came out at about ±5 ps about code 64, short of the ±8 ps that the duty budget needs (design review R3 and D2). The ratio of the step at ss to the step at ff, measured at CKD, was 3.3 to 3.9 for every resistor and pmos size of ckbuf that was tried, while a ratio of about 2.8 at most would meet both aims.

## Cause

ck_delay loads its first-stage outputs (CKM, CKBM) with 8 fF·cscale to set CKD later. At ss the 17/12-fin first stage cannot swing that node fully in a half period: CKM runs from 0.04 to 0.64 V at code 64 (VDD 0.665 V). A stage that does not settle passes a change of the high time on with gain, so the same trim change moves the UI mismatch at CKD 1.46 times as much as at CK at ss, and 1.0 times at ff. The same gain multiplies every threshold offset ahead of ck_delay.

| Scratch deck of the trim_weights circuit, new ckbuf and dcc_trim, transistors | ss | ff |
|---|---|---|
| Mean step at CK (ps a code) | 0.186 | 0.076 |
| Mean step at CKD with 8 fF (ps a code) | 0.271 | 0.078 |
| Mean step at CKD with 4.5 fF (ps a code) | 0.210 | 0.078 |
| CK to CKD at code 64, 8 fF / 4.5 fF (ps) | 29.7 / 25.2 | 15.5 / 13.1 |

## Fix

Not built, because ck_delay sets the serializer's crossing into ffe_delay and belongs with that work. CKD must come later through stages that settle at ss, for example the 4.5 fF load with the remaining 4.5 ps of delay from a further inverter pair, so that the duty gain at ss falls to about 1. With a gain of 1, the present ckbuf and dcc_trim give 0.19 ps a code at CK at ss and 0.076 at ff, and capacitors about 1.7 times larger would then give ±8 ps at ff with a step of about 0.33 ps at ss. That was not run.

The load is now 7 fF·cscale. With it, dcc_range at CKD gives a mean step of 0.282 ps and at most 0.380 ps at ss, and a range of +5.09 / -5.22 ps at ff (build/runs/dr3_ss and dr3_ff).

## Runs

Scratch decks of the trim_weights circuit (build/runs/probe, transistors, not kept) at codes 0, 15, 16, 31, 32, 63, 64, 95, 96 and 127, measured at CK and at CKD, with C1 and C2 of ck_delay at 8 fF and at 4.5 fF·cscale.

dcc_range on revision 7767260 gives the same figures (`signoff sim signoff/bastap.toml dcc_range --corner CORNER --out build/runs/pg_dcc_range_CORNER`, clock generator user guide).

## Later design

ck_delay was later rebuilt from four inverters a phase (17/12 fins with 3 fF·cscale on its output, then 13/9, 24/17 and 48/34 fins), every node of which reaches 95 % of the rail within its half period at ss. Its duty gain from CK to CKD came to 1.00 to 1.05 at every corner, with wires at 1 and 2 (scratch decks on revision 78d8dd7, ffe_delay user guide). The statement above that the fix is not built held until then.
