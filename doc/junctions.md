# Source and drain junctions

Every nmos_lvt and pmos_lvt in the design carries a source and a drain junction, sized from one rule per fin. The rule sits once in the format line of each device symbol (xschem/symbols/nmos_lvt.sym and pmos_lvt.sym), so every device of every leaf cell gets it when xschem writes the netlist:

```
asej={nfin * 27n * (54n-20n)} adej={nfin * 27n * (54n-20n)} psej={nfin * 2 * (54n-20n)} pdej={nfin * 2 * (54n-20n)}
```

## Rule

| Quantity per fin | Value | Origin |
|---|---|---|
| Fin pitch | 27 nm | ASAP7 PDK Design Rule Manual, Section 3.3 (FIN Design Rules), rule FIN.S.1 |
| Gate pitch (contacted) | 54 nm | ASAP7 PDK Design Rule Manual, Section 3.4 (GATE Design Rules), rule GATE.S.1 |
| Gate length | 20 nm | same section, rule GATE.W.1 |
| Source or drain length between two gates | 34 nm | gate pitch less gate length |
| Junction area (asej, adej) | 918 nm² | fin pitch × 34 nm |
| Junction perimeter (psej, pdej) | 68 nm | the two 34 nm edges along the fin |

The source or drain of one fin is taken as the cell of one fin pitch by the gap between two gates, because the raised source and drain of neighbouring fins merge. The two edges that face the gates are gate sidewall, which BSIM-CMG counts on its own (CJSWGS), so they are left out of the perimeter. Every device gets the full 34 nm on both sides. A real multi-finger layout shares inner diffusions between fingers, and an end diffusion extends only 25 nm past its gate (rule GATE.ACTIVE.EX.2), so the rule errs on the side of more capacitance.

If you write a device by hand (in a bench or in a SPICE level), give it the same four parameters with its own fin count, as benches/driver.sp and benches/junction.sp do.

## Where the capacitance comes from

The ASAP7 model cards of the three corners leave their junction section empty and only set bulkmod = 1, which turns the junction diodes on. Every junction parameter therefore takes its BSIM-CMG default, from the parameter definitions of the BSIM-CMG 111.0.0 model code that the kit compiles:

| Parameter | Default | Meaning |
|---|---|---|
| ASEJ, ADEJ, PSEJ, PDEJ | 0 | Instance junction area and perimeter, so without the rule a device has no junction at all |
| CJS, CJD | 5e-4 F/m² | Bottom junction capacitance at zero bias |
| CJSWS, CJSWD | 5e-10 F/m | Sidewall junction capacitance at zero bias |
| CJSWGS, CJSWGD | 0 | Gate-edge sidewall capacitance |
| PBS, PBD | 1.0 V | Built-in potential |
| MJS, MJD / MJSWS, MJSWD | 0.5 / 0.33 | Grading coefficients |
| JSS, JSD / JSWS, JSWD | 1e-4 A/m² / 0 | Saturation current densities |
| TCJ, TCJSW | 0 | No temperature coefficient, so the capacitance is the same at every corner |

With these defaults the perimeter term dominates. At zero bias one fin has 0.46 aF of area capacitance and 34 aF of sidewall capacitance.

## Capacitance per fin

The junction bench (benches/junction.sp) holds one fin off with its drain at mid-rail and reads the drain capacitance from its ac current at 1 GHz, with and without the rule. Figures are from the transistors, `signoff sim signoff/bastap.toml junction --corner CORNER`:

| Drain capacitance of one fin (aF) | tt | ss | ff |
|---|---|---|---|
| nmos_lvt without the rule | 11.3 | 10.6 | 12.0 |
| nmos_lvt with the rule | 42.5 | 41.9 | 43.1 |
| junction alone | 31.2 | 31.3 | 31.1 |

The pmos_lvt figures are the same to 0.01 aF, because the cards give both types the same overlap and junction defaults. The rule makes the drain of a fin about 3.8 times as heavy as the bare device, which is why the output pairs were halved (see the FFE driver page).

## Comparison with the kit's standard cells

The kit holds its standard cells in two forms. The CDL netlists are schematics with w, l and nfin on each device and no parasitics. The SPICE netlists are extracted views with resistors and capacitors of the wiring, the contacts and the trench source and drain, but their devices carry no junction area or perimeter either, so even the extracted cells have no junction capacitance under these model cards. The three cell views of the kit (DFFHQNx1, INVx1 and TAPCELL) are binary layout, schematic and symbol databases with no readable capacitance.

In the extracted INVx1_ASAP7_75t_L (3 nmos and 3 pmos fins) the output node carries 0.113 fF to ground and 0.080 fF of coupling to the input, which is 19 aF to ground and 32 aF in all per drain fin. INVx2 and INVx3 give 16 and 21 aF in all per drain fin. The rule's 31 aF of junction per fin is therefore about as large as everything that the kit's extraction puts on a standard cell's output, and it comes on top of it.

## Limitations

The defaults of BSIM-CMG are generic values and not data of a measured 7 nm process, and the rule ignores diffusion sharing. Wires are still estimated by cwire on every net, with no layout. The figures above are from transistors at one drain bias, and the capacitance falls slowly as the reverse bias grows (grading 0.33 on the sidewall).
