# Deck test stopped by a wall-clock limit

## What failed

On a clean clone on a loaded machine, a test of tests/test_decks.py stopped ngspice at the 120 s wall-clock limit of its deck runner, and CI failed although the sign-off passed.

## Cause

The tests' simulations ran outside the core slots, beside every simulation of the sign-off, and the longest driver deck takes about 40 CPU s alone. The wall-clock time of a run grows with the load of the machine, so a wall-clock limit fails a correct run.

## Fix

Every simulator run of the tests and the benches now goes through run_simulation in benches/cores.py, which holds a core slot for the run and sets a CPU-time limit (RLIMIT_CPU) far above the run's cost. A run that reaches its limit is stopped with SIGXCPU, or SIGKILL 5 CPU s later, and fails with a message that names the command and the limit. The logic bench takes its slots and limits through the script entry of benches/cores.py. The project now limits no test or bench by wall-clock time.
