# BETSI

BETSI is a Tcl study kit that characterises the ASAP7 standard cells of the R, L and SL flavours in ngspice, with the kit's BSIM-CMG models and cell netlists, and writes Liberty from those runs alone. From the same models it builds device tables and table devices, predicts each cell's critical-arc delay three ways (ngspice, a bench of table devices, and an effective-current form), and searches the supply at which that delay is the same at 25 C and 125 C, after section 4 of "A Design Methodology for Temperature Variation Insensitive Low Power Circuits". A fit of the weak-inversion model of "A 2.6 nW, 0.45 V Temperature-Compensated Subthreshold CMOS Voltage Reference" (section II) is to add a fourth, model predictor, and libraries at the supply found are to close the study.

## Parts

| Part | State | Where it lives, or what stands in `signoff/pending` |
|---|---|---|
| netlists for ngspice | built | `kit`, `bin/betsi netlists` |
| simulation layer: deck templates, run cache, jobs through GNU parallel | built | `spice`, `decks/` |
| characteriser and Liberty of INVx1, NAND2xp33, NAND3xp33 and BUFx8 in every flavour at tt (0.7 V, 25 C) | built | `charz`, `grid`, `measure`, `liberty`; committed copies in `liberty/sample/` |
| AOI22xp5, XNOR2xp5, MAJIxp5 and FAx1 in the libraries | not built | `betsi:cell/<flavour>/tt/<cell>`; FAx1's operating-point cost `betsi:charz/op-cost` |
| device tables of every flavour's NMOS and PMOS from VGS = -0.9 V, their playback and the `lut` and `noise` benches | built | `devices`, `table`, `lib/betsi/bench/`; `betsi:playback/new-temperature-query` (a query at a temperature of its own misses 50 us) |
| table devices at 25 C and 125 C | built | `tabledev`, `decks/tabledev*.sp` |
| stack solver and stage finder | built | `stack`, `stages` |
| pin capacitance from the C-V tables and the layout capacitance, with the `pincap` bench | built | `pincap`; FAx1's pin A held back in every flavour as `betsi:pincap/<flavour>/FAx1_ASAP7_75t_<flavour>/A` |
| predictors `ngspice`, `lut` (table devices) and `ieff` (effective-current form), with the `predict` bench | built | `predict` |
| supply search by those three predictors | built | `tid`; the committed `results/tid_supply.tsv` and `reports/tid.md` hold `ngspice` and `ieff`, and the `lut` search stands as `betsi:tid/lut-search` (below) |
| weak-inversion fit, its `fit` bench and the kt1 fault | not built | `devices:spec:fit_id`, `betsi:fault/kt1` |
| model predictor and the check of equation (6) | not built | `betsi:tid/predictors`, `betsi:tid/equation6`, `betsi:review2/2` |
| tid25 and tid125 libraries at the flavour supply | not built | `betsi:corner/<flavour>/tid25` and `tid125`, `betsi:cell/<flavour>/tid25/<cell>` and `tid125/<cell>`, `betsi:review2/1` |
| timed paths: Yosys mapping, OpenSTA, SDF and the `paths` bench | not built; the sample libraries already fail the specification's 10% on timed paths of real cells | `R:spec:paths`, `L:spec:paths`, `SL:spec:paths`, `betsi:sta/mapping`, `betsi:sta/sdf`, `betsi:review2/4` |
| error histograms | not built | `betsi:report/histograms` |

The cell table already holds all eight cells of the study. The netlists, device biases, table devices, pin capacitance and supply search run on all of them, while the libraries and the CI sample (`liberty/sample/`) hold INVx1, NAND2xp33, NAND3xp33 and BUFx8 in every flavour at tt.

The committed `results/tid_supply.tsv` and `reports/tid.md` come from the search by `ngspice` and `ieff` at commit abf4110, with every output of FAx1 loaded. The `lut` predictor runs the same bench with table devices and agrees with `ngspice` within 0.34% on 35 of 36 cell corners (`tests/cases/lut_corners.txt`), but its bench aborts on AOI22xp5_R at 0.55 V and 25 C, and one abort stops a search, so no search by it is committed yet.

## Steps

The flow is a chain of steps, each reading the previous step's files under `build/`:

| Step | Command | Writes |
|---|---|---|
| netlists | `bin/betsi netlists` | `build/netlists/<flavour>/<cell>.sp`: the cell and its `PM_*` parasitics from the kit `.sp`, devices renamed for OSDI, resistors below 1 mOhm raised to 1 mOhm |
| devices | `bin/betsi devices --set sample\|full [--table-temps 25,125]` | `build/devices/<flavour>_<pol>_f<nfin>_<temp>C.tsv` for nfin 1 to 3 (sample) or 1 to 4 (full) at 0, 25, 75 and 125 C, a playback file (`.play`) beside each, and the device netlist `build/devices/devices.sp`; then the table devices of every device the eight cells use, at the temperatures of `--table-temps` (25 and 125 C, the only ones taken), in `build/devices/table2d/`: `<flavour>_<pol>_f<nfin>_<temp>C_{id,qg,qd}.tbl` and one subcircuit library `tabledev_<flavour>_<temp>C.sp` per flavour and temperature |
| liberty | `bin/betsi liberty --set sample\|full` | `build/lib/<set>/<flavour>_<corner>.lib` and a short report beside it |
| pincap | `bin/betsi pincap --set sample\|full` | `build/pincap/<set>/<flavour>_<corner>.tsv`: each input pin's capacitance by side state and edge, split into devices, layout to ground and coupling |
| predict | `bin/betsi predict --set sample\|full --supplies 0.7,0.45 --temps 25,125` | `build/predict/<flavour>_<set>.tsv`: the critical-arc delays of the `ngspice`, `lut` and `ieff` predictors, with the `ieff` form's k from INVx1 and NAND2xp33 at 0.7 V and 25 C, and `<flavour>_<set>_ratio.tsv`: each predictor's d(125 C) / d(25 C) |
| tid | `bin/betsi tid [--cells A,B] [--predictors ngspice,lut,ieff] [--check FILE \| --commit 1]` | `build/tid/supply.tsv` and `scan.tsv`: the supply at which each study cell's critical-arc delay is the same at 25 C and 125 C, by each predictor, and each flavour's median; with `--commit 1`, `results/tid_supply.tsv` and `reports/tid.md` |
| biases | `bin/betsi biases` | `build/biases/lowest_vgs.tsv`: per cell and flavour, the lowest VGS and highest VDS of any device over every input vector, at 0.25, 0.7 and 0.85 V and 25 and 125 C |

Every ngspice run goes through `lib/betsi/spice.tcl`. A deck is rendered from a template in `decks/`, and its results are cached under a SHA-256 key of the deck, the digests of the model card, netlist, OSDI library and any table files it reads, the ngspice version and the code that builds, runs, measures or judges a run. Jobs run through GNU parallel, one run folder and one ngspice thread each. A run that fails (an error line, a missing measure, a temperature in the log other than the one asked for, a table device outside its table) is never cached and stops the step with its deck and log named. The characteriser solves one operating point per cell, input vector and corner, starts every transient from it, and runs both edges of an arc in one transient on a 7 by 7 grid of slew and load that is refined where the tables bend. Each transient's largest time step is 1/40 of the fastest output edge it must resolve, and is checked against the edges it measured. Every input ramp is written as 20 equal PWL segments, on whose vertices ngspice steps. Every output of a cell carries the arc's load, and a multi-output cell's Liberty says so in a comment. `bin/betsi liberty --cells A,B` characterises those cells and reads the rest of the set back from `build/charz/`, characterising again any stored cell whose netlist, models, corner or code has changed since, unless `--stale keep` asks for it to be read back as it is (the library then names it). `bin/betsi bench playback` times the device-table playback. `doc/method.md` gives the method and `doc/design_review.rst` the review findings and what covers each.

## Set-up

On a fresh machine of the project's kind (ngspice, the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`, tcllib), two commands do everything:

    make study     # the device tables, table devices, Liberty, pin capacitance, predictors and supply search for the full sets
    make check     # the tests, the CI sample and signoff, as CI runs them

`make check` installs GNU parallel with apt when it is missing and then runs, in this order:

1. the netlists,
2. the sample's device tables, with the table devices of every flavour at 25 C (the tcltest suites add R's at 125 C in the same build folder, sharing these runs),
3. the tcltest suites,
4. the supply search of NAND3xp33 and XNOR2xp5 in every flavour by `ngspice` and `ieff`, compared with the committed `results/tid_supply.tsv` (within 1 mV),
5. the sample libraries,
6. `signoff run` on `signoff/R.toml`, `L.toml`, `SL.toml` and `devices.toml` with `-D set=sample`,
7. `signoff/pending`, printed and checked by `bin/betsi pending-check`.

`.ci/run` calls it and ends with the unit tests' `N passed, N failed` line. Jobs use `nproc` cores, and `BETSI_JOBS=N` or `-j N` on a step sets another count, which must be a whole number of 1 or more.

## Sign-off

The project needs the `signoff` tool, which judges what we build. It reads the libraries with OpenSTA and Yosys, simulates each cell again in ngspice, compares our tables with the kit's, compares the committed sample libraries in `liberty/sample/` with the rebuilt ones, and plants the faults of `tests/faults/`. For the device tables it runs our benches `bin/betsi check lut` and `bin/betsi check noise` at each corner of `signoff/devices.toml`. For the pin capacitance and the predictors it runs `bin/betsi check pincap` and `bin/betsi check predict` at each corner of `signoff/R.toml`, `L.toml` and `SL.toml`, and judges the worst errors they print. The `predict` bench judges the `lut` predictor against the kit's tables at tt (the locked `predict_kit` row), and prints the `ngspice` and `ieff` medians and the cost of both transient predictors beside it. signoff simulates the netlists that `bin/betsi netlists` writes (the `netlist` key of `signoff/sets/*.toml`), so that it runs what we characterise, and `tests/netlists.test` holds those netlists to the kit's own text, which is what catches the card-swap fault. Only a run that ends in SIGNOFF PASS is signed off. Until every part of the study is built, the runs end in SIGNOFF OPEN, and `signoff/pending` lists each open item with its reason.

## Layout

| Path | Contents |
|---|---|
| `bin/betsi` | command line: parses options and calls one procedure per command |
| `bin/check` | the sequence of `make check` |
| `lib/betsi/` | Tcl package: `kit`, `spice`, `measure`, `cells`, `grid`, `charz`, `liberty`, `pending`, `devices`, `tabledev`, `table`, `stack`, `pincap`, `stages`, `predict`, `tid`, `report`, `steps`; the signoff benches in `lib/betsi/bench/` (`lut`, `noise`, `pincap`, `predict`) |
| `decks/` | SPICE deck templates |
| `cells/asap7.tcl` | the cell table: pins, directions and functions in Liberty syntax, cell sets and corners |
| `signoff/` | configurations, locked limits, cell sets, `pending` |
| `liberty/sample/` | the committed sample libraries, written by `bin/betsi liberty --set sample` |
| `results/`, `reports/` | the committed supply search and its report, each naming the run that made it |
| `tests/` | tcltest suites, `cases/` for inputs we write and the runs that made the figures in `doc/method.md`, `fixtures/` for files from elsewhere, `faults/` for the planted bugs |
| `doc/` | `method.md`, `design_review.rst` |
