# Idle predriver stages with a count of zero

## What failed

The first version of the idle input stages in predrv set their devices' m to the loads parameter, with a default of 0 and loads=0 on the main tap. The driver bench stopped at the operating point with a singular matrix at xdut.xpredrv_main.n18#di.

## Cause

A BSIM-CMG device with m=0 still has its internal drain and source nodes, and with m=0 every conductance to them vanishes, so they float.

## Fix

The idle stages are half a unit each (1 fin), and every predriver keeps at least one (loads=1 by default). The main tap carries eight units and one idle stage, post four units and nine idle stages, and pre two units and thirteen, so every tap line carries 17 pmos and 17 nmos input fins.

## Run

The driver bench at tt, `signoff sim signoff/bastap.toml driver --corner tt`, whose log showed the singular node.
