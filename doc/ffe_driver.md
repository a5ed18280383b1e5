# FFE output driver

The output driver is a current-mode (CML) stage with three differential pairs, one for each FFE tap, that share the 50 Ω termination at the pad. Each pair is switched rail to rail by a CMOS predriver, and its tail current comes from a binary-weighted DAC of 0.25 mA units. The main pair pulls the pad one way and the pre and post pairs are cross-wired, so their currents subtract from it. With MAIN high, TXN is pulled low and TXP − TXN is positive.

```
.subckt ffe_driver PRE PREB MAIN MAINB POST POSTB PRECODE2 PRECODE1 PRECODE0 MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0 POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0 IREF TXP TXN VDD VSS
```

You can find the level in spice/ffe_driver.sp and its testbench in benches/driver.sp.

## Ports

| Port | Direction | Description |
|---|---|---|
| PRE, PREB | in | Pre tap and its complement, 25 Gb/s, rail to rail |
| MAIN, MAINB | in | Main tap and its complement |
| POST, POSTB | in | Post tap and its complement |
| PRECODE[2:0] | in | Pre tail code, static |
| MAINCODE[4:0] | in | Main tail code, static |
| POSTCODE[3:0] | in | Post tail code, static |
| IREF | in | 50 µA reference current, sunk by the driver |
| TXP, TXN | out | Pad, with 50 Ω·rscale to VDD and 150 fF·cscale to VSS per side |
| VDD, VSS | supply | 0.7 V |

Each tap input loads its selector with about 2 fF (main), 1 fF (post) or 0.5 fF (pre), estimated from 0.052 fF of gate per fin. The pad lead (30 µm, 6 fF·wscale per side) is not part of the level and must be added by the level above.

## Codes

| Tap | Bits | Range | Pair and predriver units |
|---|---|---|---|
| Pre | 3 | 0 to 1.75 mA | 2 |
| Main | 5 | 0 to 7.75 mA | 8 |
| Post | 4 | 0 to 3.75 mA | 4 |

A code of n puts n tail units on the tap, at 0.25 mA each. The sum of the three codes must not exceed 32 units (8 mA), which the logic enforces. Every tap has as many predriver units as pair units, so the load per predriver and the delay from each tap input to the pad are the same for all three taps.

Each tap is one predrv and one cml_pair instance, and each code bit is one tail_unit instance. The instance's units parameter is passed down to the m of every device and wire capacitor in the cell, so one instance with units=8 is the same circuit as eight cells in parallel. An instance m on the subcircuit would not do, because the OSDI devices ignore it. The driver bench gave the same figures to five digits with eight separate cells and with one cell of units=8 at tt (`signoff sim signoff/bastap.toml driver --corner tt`, transistors), and took 13 CPU seconds instead of 50.

## Leaf cells

| Cell | Contents |
|---|---|
| predrv | Two chains of three inverters (2, 6 and 18/12 fins), with a 2-fin cross-coupled pair on the middle nodes to align the edges. OUT is taken from the INB chain, so it follows IN. |
| cml_pair | Two nmos_lvt of 192 fins, sized to carry 1 mA at 0.375 V of gate drive at ss. |
| tail_unit | An nmos_lvt current source (8 fins, m=5·units) whose gate is passed VB when CODE is high and grounded when it is low. |
| bias | A diode of 8 fins that sinks IREF, and a 10 kΩ, 200 fF filter to VB. |
| term_pad | 50 Ω·rscale to VDD and 150 fF·cscale to VSS per side. |

predrv, cml_pair and tail_unit take a units parameter (default 1), set beside each schematic in its .sym file, which xschem writes on the .subckt line. The tail units are switched at the gate, so no series switch costs headroom. The output stage of the predriver is pmos heavy, so the two gates of a pair cross above mid-rail and the common source does not collapse at each edge.

## Testbench

The testbench drives every tap input through 50 Ω and a 4-fin inverter, with 10 ps source edges and 2 fF·wscale of tap line. The pad carries its 6 fF lead and the line's 50 Ω to a separate VDD on each side. It runs two cases at each corner:

- De-emphasis: main 17, post 15 and pre 0, the most post-heavy setting within 32 units. MAIN carries 0000 1 0000 11111111 00000000 and POST the same pattern one UI (40 ps) later.
- Main alone: main 31 with the same MAIN pattern.

Each case starts with an .ac run from 100 MHz to 6.25 GHz with every tap input held low. The line stays connected so that the driver keeps its real bias point, and its 100 Ω is removed from the measured differential impedance to give Zd looking into the pad. Return loss is −20 log10 |(Zd − 100)/(Zd + 100)|, and return_loss_db is the worst of both cases over the band.

| Figure | Definition |
|---|---|
| return_loss_db | Worst differential return loss, 100 MHz to 6.25 GHz, both cases |
| deemphasis_db | 20 log10 of the peak-to-peak amplitude of the transition bit over that of the eighth bit of a run, at mid-UI after the zero crossing, de-emphasis case |
| swing_mvppd | Settled differential swing, main alone |
| vout_low_v | Lowest single-ended pad voltage, both cases |
| vtail_min_v | Lowest common-source voltage of an active tap during the transients, both cases |
| vtail_static_v | Settled main common source at code 31 |
| driver_ma | Average current into VSS in the de-emphasis case, predrivers and IREF included |

The measurements have known-answer tests in tests/test_decks.py, run by pytest with ngspice. The return loss lines of the bench are run on a load of 60 Ω and 200 fF a side in place of the driver (tests/cases/driver_rc_load.sp) and must give the analytic worst case to 0.01 dB. The whole bench is run at tt with POST and POSTB swapped at the driver, and deemphasis_db must come out below -3 dB.

## Results

These figures come from the transistors (schematic netlists of the leaf cells) in the driver testbench. The 10 dB return loss and 8 dB de-emphasis are the specification's limits.

| Figure | tt | ss | ff | ss, wires doubled |
|---|---|---|---|---|
| return_loss_db | 14.0 | 12.9 | 14.8 | 12.5 |
| deemphasis_db | 23.3 | 22.8 | 23.5 | 22.7 |
| swing_mvppd | 387 | 388 | 375 | 388 |
| vout_low_v | 0.491 | 0.456 | 0.532 | 0.460 |
| vtail_min_v | 0.159 | 0.146 | 0.209 | 0.158 |
| vtail_static_v | 0.353 | 0.313 | 0.398 | 0.314 |
| driver_ma | 8.46 | 8.11 | 8.69 | 8.14 |

The swing at main 31 implies a main tail current of 7.74 mA at tt, 7.41 mA at ss and 7.93 mA at ff, against 7.75 mA nominal. The short dip of the common source to vtail_min_v lasts a few picoseconds at each edge, and the static value is what keeps the tail in saturation. The ideal de-emphasis of main 17 with post 15 is 24.1 dB.

## Limitations

Mismatch was not simulated, and neither was noise. The pre tap was run only at code 0. Its transient behaviour is expected to match that of the post tap, which is built from the same cells. The testbench stands in for the selectors with a 4-fin inverter. The lane bench runs the driver behind the real ffe_delay and into the channel (see the lane page).
