# Junction rule dropped by xschem

## What failed

The first junction rule in the device symbols was written as `asej=\{@nfin*27n*(54n-20n)\}`, and xschem wrote `asej={` with nothing after it on every device.

## Cause

xschem reads an @ token up to the next space, so it looked for an attribute called `nfin*27n*(54n-20n)\}` and, finding none, wrote nothing.

## Fix

The token is followed by a space: `asej=\{@nfin * 27n * (54n-20n)\}`. Any parser of the netlists must accept spaces inside a brace expression.

## Run

`make netlist`, then the device lines of build/xschem/cml_pair.spice.
