# I-to-V bend at 125 C: range-switch leakage and the output stage's swing

The dc bench read an I-to-V bend of 0.14 LSB on the upper range and 0.11 LSB on the lower one at the fast corner (ff, 1.32 V, 125 C), against a budget of 0.04 LSB, while tt and slow read 0.003 LSB. The bend was an odd S about mid-scale, so the endpoint fit could not take it out.

## Separating the causes

We ran an operating point at every other MSB code (fine and dither at 0) at the fast corner, upper range, on a copy of the schematic netlists with 0 V meters in series with each feedback resistor, each range switch and the arrays' outputs. The differential output is then the sum of four parts: the OTA's input difference SUMN - SUMP (finite loop gain), Rf times the switch currents, Rf times the array currents, and the resistors' own nonlinearity. Each part was put through the same endpoint fit over the ADC span as the dc bench's figure, so the parts add up to the bend. The OTA's incremental gain was read at three output levels from the same data.

| part of the bend, LSB | first cut | T-switch | T-switch and new output stage |
|---|---|---|---|
| whole bend | -0.140 | +0.085 | +0.007 |
| loop gain (SUMN - SUMP) | -0.073 | +0.085 | -0.006 |
| range-switch currents | -0.067 | +0.001 | 0.000 |
| array currents | +0.001 | +0.001 | +0.001 |
| feedback resistors | -0.003 | +0.003 | +0.002 |
| OTA gain at Vdiff -0.27, -0.05, +0.18 V | 394, 848, 607 | 318, 769, 515 | 1132, 1315, 1199 |

The two causes were about equal. The first was the off range switch. On the upper range the 160/0.13 um transmission gate sat between A1, which follows OUTN through the idle lower-range resistor, and SUMP. At 125 C its channel and the junction of its PMOS (whose well was at SUMP) passed from +28 nA to -4 nA as OUTN went from 0.8 V to 0.4 V, and all of that entered the summing node. The second was the loop gain. The class-A driver (4/2 um at 20 uA) had a gm that gave the second stage a gain of only about 2, so the first stage's output X1 had to swing 160 mV over the range. At the low end of that swing the NMOS cascode of the folded branch came within about 0.1 V of its source, and the first stage's gain fell by half at the ends.

## Fix

Each range switch is now a T-switch. Two transmission gates run in series from A1 to the summing node, and on the upper range a small NMOS holds the node between them at VSS. The gate at the summing node then sees a fixed voltage (SUMP to VSS) whatever the code, so its leakage is constant and only shifts the summing nodes' common mode. Its NMOS is 10 um wide, which cut that constant leakage from 490 nA to 67 nA at ff, 125 C; at ss, 1.08 V, -40 C its PMOS carries the current, and the two gates in series measure 538 Ohm (2.3% of Rf). The PMOS of the gate at A1 has its well at A1, so that its junctions leak into the A1 side only. With the switch held at fixed voltages, its current moved by 0.12 nA between OUTN at 0.8 V and 0.4 V, against 32 nA before.

The output stage now runs at 30 uA per side (load 60/1 um) with an 8/2 um driver, so the driver's gm is about 1.7 times higher and X1 swings half as far. The NMOS cascode gate diode in the OTA's bias was shortened from 0.5/4 um to 0.5/2 um, which lowers the cascodes' sources and leaves room for X1's swing at 125 C. This costs 24 uW at tt, and the output common mode moved by about -5 mV at the fast corner, within its budget.

## Result

The dc bench on the schematics (`signoff sim signoff/dryspan.toml dc --corner tt,slow,fast --samples 0`, and `--corner fast --at vdd=1.08` for the crossing) now reads the bend below in ADC LSB, against 0.04.

| range | tt | slow | fast | ff, 1.08 V, 125 C |
|---|---|---|---|---|
| upper, before | 0.003 | 0.002 | 0.14 | 0.18 |
| upper, after | 0.0010 | 0.0006 | 0.0057 | 0.0086 |
| lower, before | 0.003 or less | 0.003 or less | 0.11 | 0.12 |
| lower, after | 0.0014 | 0.0009 | 0.0066 | 0.0092 |

The output common-mode error grew from under 1 mV to between 2.9 and 5.6 mV over tt, slow and fast, and to 8.6 mV at ff, 1.08 V, 125 C, still within the 25 mV row. It came with the shorter cascode gate diode: in the separating run at fast the output common mode was +0.8 mV from VCM with the 0.5/4 um diode and -4.8 mV with 0.5/2 um. We have not traced it further.
