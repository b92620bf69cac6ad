# Second review of the plan, short runs

These decks test five cases from the second review of the plan (issue 9) with the shortest run that shows each one. Each case below gives what was run, the figure it gave and a verdict. "Holds" means the plan as written fails in the way the case says. Nothing here is product code, and no figure here enters a table or a library.

The decks run at 0.7 V and 25 C with the TT card and BSIM-CMG through OSDI. To rerun one, copy it into a run folder that holds a `.spiceinit` with `set num_threads=1` and `osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi`, together with the cell netlists it includes. `INVx1_ASAP7_75t_R.sp` comes from `bin/betsi netlists` (under `build/netlists/R/`). `BUFx8_ASAP7_75t_R.sp` is the output of `betsi::kit::netlist asap7 R BUFx8` in `tclsh`. Then run `ngspice -b <deck>`.

## Case 1: TID libraries built at the previous run's supply

This needs the supply search, which is not built, so it was reasoned from the step table and not simulated. The liberty step reads `results/tid_supply.tsv`, and only `bin/betsi report --commit` writes it, as the last step of `make study`. A study therefore builds tid25 and tid125 at the supply that the previous study committed, while its own search result sits under `build/tid/`. Signoff `arcs` re-simulates each library at the library's own corner, so it passes at the old supply. The 1 mV comparison in CI sets the sample search against the committed file and never looks at a library's voltage. No row compares a library's supply with the supply this run found. On the first study the file does not exist, so liberty cannot build the TID corners at all. The present `Makefile` builds only the tt corner.

Verdict: not simulable yet. By the step table the case holds.

## Case 2: the model predictor's pending row can never clear

The fit is not built, so this deck estimates the error of a weak-inversion exponential at 0.7 V. It does not run the fit. `case2_weakinv_extrapolation.sp` sweeps VGS of one `nmos_rvt` device (nfin = 1) at VDS = 0.7 V and extends the exponential through the points at VGS = 0.10 V and 0.15 V.

| Figure | Value |
|---|---|
| ID at VGS = 0.10 V | 0.438 nA |
| ID at VGS = 0.15 V | 2.81 nA |
| slope between them | 61.9 mV per decade |
| ID at VGS = 0.7 V, ngspice | 35.9 uA |
| ID at VGS = 0.7 V, exponential | 2.16 A |
| ratio at VGS = 0.7 V | 6.0e4 |
| ratio at VGS = 0.35 V | 2.3 |

Ieff averages the VGS = 0.7 V point (at VDS = 0.35 V, which was not run) with the VGS = 0.35 V point, so the exponential's Ieff is expected to stay of the order of 10^4 too high. The model delay at tt is then about 1/10,000 of the reference, an error near 100% against the 25% bound. A better fit inside the window does not move this, because the error comes from extrapolating into strong inversion.

Verdict: holds (estimate of the model predictor's error, not the fit).

## Case 3: the first stage of two-stage cells is left out

`case3_bufx8_stage_split.sp` drives `BUFx8_ASAP7_75t_R` with a ramp of 20 ps (10% to 90%) and loads its output with four `INVx1_ASAP7_75t_R` inputs, whose outputs are left open. The internal node is `xdut.N_M0_d`, the drain of the first stage (NM0, NM1, NM10, NM11, 2 fins each), which drives the gates of the eight output devices of each polarity (3 fins each). The deck also measures at the far gate `xdut.N_M9_g`, which lags the drain by under 0.4 ps. So the first stage drives 24 fins from 4 (fanout 6), and the output stage drives 12 fins from 24 (fanout 0.5).

| Input edge | A to inner node | A to Y | output stage alone | first-stage share |
|---|---|---|---|---|
| rising | 16.2 ps | 24.6 ps | 8.4 ps | 66% |
| falling | 18.3 ps | 27.2 ps | 8.8 ps | 68% |
| mean | 17.3 ps | 25.9 ps | 8.6 ps | 67% |

A predictor built from the output-stage devices and the external load models about a third of the cell delay, and k = 1/2 is fixed, so nothing recovers the rest. Whether the LUT predictor is then marked out of its domain depends on the median over cells and flavours, and XNOR2xp5 and FAx1 were not run.

Verdict: holds for BUFx8.

## Case 4: the path check never times FAx1 or BUFx8

A 4-bit adder (`assign {cout, s} = a + b + cin;`) was mapped with Yosys 0.69 (`synth -top adder4`, `abc -liberty`, `opt_clean`, `stat -liberty`). We have no eight-cell library of our own yet, so the mapping library was cut from the shipped RVT TT Liberty files for this probe only. It held the header and the eight study cells. It stays in the run folder, is not committed and gives no number to the project.

| Cell | Count |
|---|---|
| INVx1_ASAP7_75t_R | 4 |
| MAJIxp5_ASAP7_75t_R | 4 |
| XNOR2xp5_ASAP7_75t_R | 8 |

FAx1 and BUFx8 do not appear, and neither do NAND2xp33, NAND3xp33 or AOI22xp5. ABC reports that it detected a multi-output cell (FAx1), which its mapper does not use. Of the six study cells the adder therefore times only MAJIxp5 and XNOR2xp5. The multiplexer tree is not written yet and was not run. Note also that this ABC warning appears in the Yosys log for every library that holds FAx1, which matters for the "no error or warning" test of the mapped netlist.

Verdict: holds.

## Case 5: pin capacitance needs VDS below the tables' first row

`case5_inv_vds_trajectory.sp` sweeps the input of `INVx1_ASAP7_75t_R` from 0 to 0.7 V in 10 mV steps and prints |VGS| and |VDS| of NM0 (drain `xdut.N_M0_d`, source VSS) and NM1 (drain `xdut.N_M1_d`, source VDD) at every step.

| Figure | Value |
|---|---|
| PMOS below 10 mV with abs(VGS) above 0.35 V | input 0 to 0.29 V (crossing at 0.291 V) |
| NMOS below 10 mV with VGS above 0.35 V | input 0.41 to 0.70 V (crossing at 0.405 V) |
| sweep points below the limit | 60 of 71 |
| least abs(VDS) at the sweep ends | 0.13 uV (PMOS), 0.11 uV (NMOS) |
| share of the sweep's integrated Cgg below the limit | 62% (NMOS), 61% (PMOS) |

Either device is below the tables' first row over 0.58 V of the 0.7 V input swing, and that part carries about three fifths of each device's gate capacitance integrated along the sweep (Cgg from the OSDI operating point, a rough share). Every such query is an error in the tables as planned.

Verdict: holds.
