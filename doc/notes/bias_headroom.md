# Bias headroom at 1.14 V and the top codes

## What failed

The bias bench reads the least Vds − Vdsat of every mirror and starve device at the corner's supply and at 1.14 V, over coarse codes 0, 16 and 31 and ranges 0 to 3. Against the 50 mV of the row `bias_headroom` it reads −241.4 mV at tt_1v20_25c (`xpulse.xmrs1a`), −385.1 mV at ss_1v14_125c (`xcore.xring.xmbn`) and −196.2 mV at ff_1v26_m40c (`xcore.xring.xmp0s`), each at 1.14 V, range 3 and coarse 31. The least margin of each group at 1.14 V and coarse 31 is given below in mV, for range 2 (the circuit as it stands) and range 3.

| Devices | tt r2 | tt r3 | ss r2 | ss r3 | ff r2 | ff r3 |
|---|---|---|---|---|---|---|
| ring pbias mirror (xmbn) | −151 | −210 | −310 | −385 | −54 | −120 |
| reference branch's pbias_ref mirror (xmbn2) | −58 | −136 | −244 | −325 | 72 | −16 |
| nbias_ref mirror (xmbp3) | 60 | 33 | −9 | −28 | 116 | 72 |
| reach bias (xmbr1) | −98 | −167 | −271 | −349 | 25 | −60 |
| reach bias (xmbr3) | 104 | 64 | 14 | −10 | 193 | 126 |
| ring and replica starve PMOS | −200 | −224 | −247 | −263 | −157 | −196 |
| ring and replica starve NMOS | −16 | −83 | −194 | −277 | 71 | 11 |
| reference branch starve PMOS (xmpis) | −187 | −231 | −265 | −288 | −104 | −170 |
| reference branch starve NMOS (xmnis) | 46 | 32 | −5 | −14 | 77 | 54 |
| reach starve PMOS | −207 | −241 | −271 | −290 | −135 | −195 |
| reach starve NMOS | 64 | 42 | −2 | −14 | 116 | 78 |
| DAC units | 262 | 220 | 86 | 5 | 347 | 320 |
| DAC output mirror (xmm) | 231 | 239 | 199 | 210 | 236 | 242 |

Read at every coarse code, at 1.14 V and range 2 every device keeps 50 mV only up to coarse 3 at tt_1v20_25c and coarse 9 at ff_1v26_m40c, and at no code at ss_1v14_125c, where the ring's starve PMOS read 0 mV at coarse 0. The mirrors alone keep it up to coarse 11, 2 and 20. The codes that give 1.0 GHz lie at about 10 to 12.

The shortfall is not confined to 1.14 V. At the corner's own supply and range 2 the ring's starve PMOS reads −80 mV at coarse 16 at tt_1v20_25c, and −0.2 mV already at coarse 0 at ss_1v14_125c.

## How it is read

The ring core and the injection pulse are held at DC with sources on the ring's nodes, the replica's nodes, `win`, `edge` and the reach stages' nodes. A starve device is read with its stage's input at the rail that turns the stage's switch on and its output at mid-supply, where the edge crosses and where the device's current sets the delay. A running ring can give its starve devices less room than this, since its input has not always reached the rail when the output crosses. Vds and Vdsat are the PSP model's operating-point quantities `vds` and `vdss`, which the model gives for the device's own type, so a PMOS reads positive. The DAC's output and dump switches and the degeneration devices work in triode by design and are tabled but not counted, and a device carrying less than 10 nA (the dump mirror with every unit steered to the output) sets no margin. Until the DAC has its range select, range 3 is read with every unit's multiplier raised by 1.2, and ranges 0 and 1 with 0.7 and 0.85.

## Cause

At the top codes the ring's stages run close to the current of an unstarved inverter. At ss_1v14_125c, range 3 and coarse 31 the pbias diode (xmbp) takes 1.03 V of the 1.14 V supply, so pbias sits at 0.11 V while xmbn, whose gate is nbias, needs 0.49 V to saturate. The reach bias and the reference branch's bias repeat this with their own diodes. A starve device at mid-supply shares 0.57 to 0.60 V with the stage's switch, and the PMOS switch (8 µm by 0.13 µm) drops about 0.31 V at that current, leaving the starve PMOS 0.25 to 0.29 V against a Vdsat of 0.48 to 0.52 V. The triode of the mirrors compresses the top of the tuning range, in keeping with a top-to-bottom frequency ratio of 2.0 at ss_1v14_125c against 2.5 at tt_1v20_25c.

## Attempts

The devices on each bias line were multiplied with their ratios kept: every PMOS of the pbias, pbias_ref and reach mirrors and every PMOS starve device by kp, and every NMOS on nbias, nbias_ref and the reach's nbias copy, the DAC's output and dump mirrors and their degeneration by kn. Copies (m) were used so that each device stays the one the model was fitted for. The headroom is the bias bench's reading, and the frequencies are the tuning bench's band runs at fine 0 (coarse 31 at fine 127 for the top), both on scratch copies of the cells.

| kp, kn | headroom tt (mV) | headroom ss (mV) | headroom ff (mV) | tt lowest, top (GHz) | ss lowest, top (GHz) | ff lowest, top (GHz) |
|---|---|---|---|---|---|---|
| 1, 1 (as built) | −241.4 | −385.1 | −196.2 | 0.614, 1.557 | 0.641, 1.278 | 0.623, 1.822 |
| 2, 1 | −205.4 | −305.3 | −136.6 | 0.689, 1.749 | 0.707, 1.475 | 0.717, 2.031 |
| 2, 2 | −161.8 | −260.1 | −81.2 | 0.778, 1.725 | 0.743, 1.489 | low swing: 1.247 at coarse 0, above coarse 2's 1.000 |
| 4, 3 | −66.8 | −177.6 | 13.1 | low swing: 1.144 at coarse 0, ph1 0.24 to 1.15 V | 0.932, 1.639 | low swing: 2.114 at coarse 0, ph1 0.51 to 0.96 V |

Doubling the PMOS alone raises the lowest band by 10 to 15 % at every corner, although the bias currents at coarse 0 stay within 4 % of the circuit as built (tt_1v20_25c), so the shift comes from the stages themselves, most likely from the charge that the larger starve devices' drains hand to the output at each switch. Doubling the NMOS as well takes the ring at ff_1v26_m40c into the low-swing mode of the lowest bands that the starve devices' length was chosen to avoid, since each device then runs at a lower current density. At kp = 4 and kn = 3 every mirror meets 50 mV at every corner (100.4 mV at least, xmbn at ss_1v14_125c, range 3), but the ring swings low at tt_1v20_25c and ff_1v26_m40c, the lowest band at ss_1v14_125c lies at 0.932 GHz, and the starve PMOS still read −177.6 mV at ss_1v14_125c, range 3, set by the switch's drop.

The kit's PSP model gives a single-finger PMOS wider than about 15 µm less current per micrometre than a narrow one: at tt, Vsg 0.7 V, |Vds| 1.2 V and L 0.5 µm, 9.23 µA/µm at 10 µm, 7.29 at 20 µm and 3.41 at 30 µm, where an NMOS at Vgs 0.6 V gives 4.35, 4.84 and 5.14. The ring's starve PMOS are single fingers of 20 µm, so the schematic runs its pull-up at about 1.58 times the pbias diode instead of 2, while the drawn core folds each into four fingers of 5 µm. A wider device must therefore be drawn in fingers of 10 µm or less.

## Fix

None is in the design. Widening with the ratios kept cannot reach 50 mV at ss_1v14_125c, and any widening large enough to matter moves the bands at every corner. Less current at the top codes does not suffice either, since the ring's starve PMOS at ss_1v14_125c are at their limit at coarse 0. As read at mid-supply, the rule asks for a stage whose switch drops less (wider switches, which load the ring and move β) or a reading point other than the edge's crossing, and that choice is left open.

## Runs

- `signoff sim signoff/ascilo.toml bias --corner tt_1v20_25c` (and `ss_1v14_125c`, `ff_1v26_m40c`), sim c7ab7e4: the figures and the first table. The mirrors alone read −209.7, −385.1 and −119.7 mV (`xcore.xring.xmbn` at every corner), the starve devices alone −241.4, −290.1 and −196.2 mV. The headroom deck adds 22 to 36 s to the bench at each corner.
- The attempts: the bias bench's headroom deck and the tuning bench's band runs on copies of the cells with the devices multiplied, on 91cd970, not committed.
- The code map: the same headroom deck at every coarse code, fine 0, ranges 2 and 3, at 1.14 V, on c7ab7e4.
- The width test: one PMOS and one NMOS of each width at a fixed bias in a scratch deck at tt.
