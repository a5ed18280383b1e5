# Duty bench over its CPU budget, and no operating point at ff

## What failed

The duty bench cost 100 to 230 CPU s a seed against the aim of 60, so the three corners took about 130 CPU minutes. At ff the operating point of many decision runs failed (gmin stepping and source stepping both), and each such run was repeated from zero volts, whose slower settling needed further corrections of the duty_rc start. The ff run was stopped after two seeds.

## Cause

A seed took 12 to 25 decision runs, about half of them corrections of the duty_rc start, because the search aimed each code with a fixed guess of the trim step and with no estimate of the comparator's trip point beyond the bracket of earlier decisions. Dynamic gmin stepping took about 650 of the 1560 Newton iterations of a decision run, and the PULSE clock sources cut the time step at every edge. Why the operating point failed at ff was not found.

## Fix

The seed's detector is bisected alone at DC to find its trip point in one ngspice session of about a second, and that estimate aims the transistor decisions. The start of duty_rc for a new code is moved by the expected change of its settled input, and a decision stands when its settled input lies beyond any input at which the comparator chose the same side. Source stepping (gminsteps=0) finds the operating point in about 170 iterations, the clock sources are B-source trapezoids, and the decision and PRBS decks use the lane's tolerances. A failed operating point is retried with gmin stepping, then with rshunt and gmin, and only then from zero. With source stepping first, one decision run of the 167 at ff needed a repeat (with gmin stepping), and none needed a start from zero. The cost fell to 63 to 72 CPU s a seed on average, still over the aim of 60, because the PRBS run (about 40 CPU s) cannot take a longer time step without moving the figure by 0.26 ps.

## Run that showed it

`signoff sim signoff/bastap.toml duty --corner ff` (build/duty/duty_ff), stopped after seed 2, and the tt and ss runs build/duty/duty_tt and duty_ss.
