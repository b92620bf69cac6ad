# Supply for temperature-insensitive delay

Run: `bin/betsi tid --flavours R,L,SL --cells NAND3xp33,AOI22xp5,XNOR2xp5,MAJIxp5,FAx1,BUFx8 --predictors ngspice,ieff` at commit abf4110, 2026-12-20 18:37 UTC, ngspice-45.

For each study cell and flavour, f(V) = d(V, 125 C) / d(V, 25 C) - 1 of the critical arc's delay is scanned from 0.25 V to 0.85 V in 50 mV steps, and its first sign change bisected to 1 mV. The ngspice predictor runs the predictors' bench with the kit's BSIM-CMG devices, the lut predictor runs the same bench with every device a table device played back from the device step's table2d files, and the ieff predictor sums k * C * V / Ieff over the arc's stages. A predictor finds the supply when its crossing lies within 10 mV of the ngspice one. The flavour supply is the median of the six cells' ngspice supplies, rounded to 5 mV. The model predictor and the hand check of equation (6) of "A 2.6 nW, 0.45 V Temperature-Compensated Subthreshold CMOS Voltage Reference" are not built, because the weak-inversion fit is not.

k of the ieff form, from INVx1 and NAND2xp33 at 0.7 V and 25 C in R: rise 0.2602, fall 0.2961.
k of the ieff form, from INVx1 and NAND2xp33 at 0.7 V and 25 C in L: rise 0.2924, fall 0.3279.
k of the ieff form, from INVx1 and NAND2xp33 at 0.7 V and 25 C in SL: rise 0.3327, fall 0.3560.

| flavour | cell | critical arc | predictor | supply (V) | delay at 25 C / 125 C (ps) | sign changes | from ngspice (mV) | finds it |
|---|---|---|---|---|---|---|---|---|
| R | NAND3xp33 | C to Y (A * B) | ngspice | 0.5078 | 40.146 / 40.148 | 1 | - | - |
| R | NAND3xp33 | C to Y (A * B) | ieff | 0.6056 | 27.276 / 27.275 | 1 | 97.9 | no |
| R | AOI22xp5 | A1 to Y (A2 * !B1 * B2) | ngspice | 0.5175 | 37.92 / 37.918 | 1 | - | - |
| R | AOI22xp5 | A1 to Y (A2 * !B1 * B2) | ieff | 0.6293 | 24.157 / 24.157 | 1 | 111.7 | no |
| R | XNOR2xp5 | A to Y (B) | ngspice | 0.5366 | 45.325 / 45.325 | 1 | - | - |
| R | XNOR2xp5 | A to Y (B) | ieff | 0.5728 | 29.421 / 29.422 | 1 | 36.2 | no |
| R | MAJIxp5 | B to Y (!A * C) | ngspice | 0.5207 | 43.357 / 43.356 | 1 | - | - |
| R | MAJIxp5 | B to Y (!A * C) | ieff | 0.6228 | 24.442 / 24.443 | 1 | 102.1 | no |
| R | FAx1 | B to SN (A * !CI) | ngspice | 0.5501 | 113.459 / 113.459 | 1 | - | - |
| R | FAx1 | B to SN (A * !CI) | ieff | 0.6182 | 56.807 / 56.808 | 1 | 68.1 | no |
| R | BUFx8 | A to Y | ngspice | 0.5772 | 33.159 / 33.16 | 1 | - | - |
| R | BUFx8 | A to Y | ieff | 0.5518 | 25.228 / 25.228 | 1 | -25.4 | no |
| L | NAND3xp33 | C to Y (A * B) | ngspice | 0.4382 | 36.215 / 36.215 | 1 | - | - |
| L | NAND3xp33 | C to Y (A * B) | ieff | 0.582 | 22.747 / 22.747 | 1 | 143.8 | no |
| L | AOI22xp5 | A2 to Y (A1 * !B1 * B2) | ngspice | 0.4465 | 34.849 / 34.851 | 1 | - | - |
| L | AOI22xp5 | A2 to Y (A1 * !B1 * B2) | ieff | 0.5863 | 21.854 / 21.854 | 1 | 139.8 | no |
| L | XNOR2xp5 | A to Y (B) | ngspice | 0.4766 | 38.816 / 38.815 | 1 | - | - |
| L | XNOR2xp5 | A to Y (B) | ieff | 0.5392 | 25.509 / 25.509 | 1 | 62.5 | no |
| L | MAJIxp5 | B to Y (!A * C) | ngspice | 0.4522 | 39.036 / 39.038 | 1 | - | - |
| L | MAJIxp5 | B to Y (!A * C) | ieff | 0.5861 | 21.713 / 21.713 | 1 | 133.9 | no |
| L | FAx1 | B to SN (A * !CI) | ngspice | 0.4888 | 97.572 / 97.574 | 1 | - | - |
| L | FAx1 | B to SN (A * !CI) | ieff | 0.5761 | 51.213 / 51.212 | 1 | 87.3 | no |
| L | BUFx8 | A to Y | ngspice | 0.5085 | 29.202 / 29.202 | 1 | - | - |
| L | BUFx8 | A to Y | ieff | 0.5216 | 22.17 / 22.17 | 1 | 13.1 | no |
| SL | NAND3xp33 | C to Y (A * B) | ngspice | 0.367 | 34.092 / 34.091 | 1 | - | - |
| SL | NAND3xp33 | C to Y (A * B) | ieff | 0.5174 | 21.779 / 21.779 | 1 | 150.4 | no |
| SL | AOI22xp5 | A2 to Y (A1 * !B1 * B2) | ngspice | 0.3779 | 32.61 / 32.611 | 1 | - | - |
| SL | AOI22xp5 | A2 to Y (A1 * !B1 * B2) | ieff | 0.5232 | 21.217 / 21.216 | 1 | 145.4 | no |
| SL | XNOR2xp5 | A to Y (B) | ngspice | 0.4118 | 34.846 / 34.847 | 1 | - | - |
| SL | XNOR2xp5 | A to Y (B) | ieff | 0.4851 | 24.084 / 24.083 | 1 | 73.4 | no |
| SL | MAJIxp5 | B to Y (!A * C) | ngspice | 0.3858 | 35.831 / 35.832 | 1 | - | - |
| SL | MAJIxp5 | B to Y (!A * C) | ieff | 0.5222 | 21.092 / 21.092 | 1 | 136.5 | no |
| SL | FAx1 | B to SN (A * !CI) | ngspice | 0.4229 | 87.623 / 87.624 | 1 | - | - |
| SL | FAx1 | B to SN (A * !CI) | ieff | 0.5118 | 49.917 / 49.916 | 1 | 88.9 | no |
| SL | BUFx8 | A to Y | ngspice | 0.4297 | 27.271 / 27.271 | 1 | - | - |
| SL | BUFx8 | A to Y | ieff | 0.4761 | 20.839 / 20.839 | 1 | 46.4 | no |

| flavour | supply (V) | median (V) | cells counted | no crossing |
|---|---|---|---|---|
| R | 0.530 | 0.5287 | 6 | - |
| L | 0.465 | 0.4644 | 6 | - |
| SL | 0.400 | 0.3988 | 6 | - |
