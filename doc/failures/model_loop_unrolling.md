# Model build swamped by unrolled loops

## What failed

The first Verilator build of the model wrote 954 C++ files of up to 1.3 MB each and had not finished compiling after ten minutes on one core.

## Cause

Verilator unrolls loops with constant bounds of up to 64 iterations by default, and it inlines functions into the calling process. The search's phase, tap and bit loops, inlined into the top-level initial block, were unrolled inside one another.

## Fix

mk/model.mk passes --unroll-count 4. The generated model is 7 C++ files and builds in about 45 CPU s.

## Run

`make model`, on this machine.
