# Final levels of a short tap write span

## What failed

The driver bench's tap write case was first shortened by cutting each write's window from 600 UIs to a span of 64 UIs, with the final levels still read from the pattern period that follows the span. At tt the major carry then read 96.6 % instead of 96.2 % and its VB move 0.34 % instead of 0.43 %. At ss it read 98.1 % instead of 97.7 %, so its lowest UI moved inside the 2 % band and its settling time fell from 0.13 ns to 0. At ff it read 95.1 % instead of 94.7 %.

## Cause

The final levels came 2.6 to 7.6 ns after the write, where the former window read them 24 to 29 ns after it. The bias line recovers through the bias filter's 5 kΩ into its 200 fF and the 1.27 pF of tail gate capacitors, about 7 ns, so part of a write's kick on VB can still be in the final levels. The UIs that are judged also come 1.3 to 2.6 ns after the start of the data, and a final level read much later does not share what that start leaves on the pad. How the two split was not traced.

## Fix

Each write now has a reference run that holds the new codes from its own operating point on and carries the same data from the same start. Each UI of the span is compared with the same UI of the reference run, so neither part remains in the comparison. The kept case reads 96.4, 98.1 and 94.9 % at tt, ss and ff. It runs four transients of 97 UIs where the first attempt ran two of 224, and it costs about 56 CPU s a run at tt against 62 s.

The first version of the reference run failed at tt with "no such vector code_pwl". The written run's linearize had made its own plot current, where the code vectors of the write did not exist, so the reference run kept the written run's codes and read 100 %. The bench now returns to the plot of the code vectors before it sets the reference codes, and ngspice's error voids such a run.

## Run

The first attempt is revision 7121668, `signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/cost_CORNER` at tt, ss and ff (transistors). The former window is revision 6e3e15a, build/runs/drv_CORNER, and the kept case revision 2fdeb1a, build/runs/cost_CORNER.
