# BETSI

BETSI is a Tcl study kit for the ASAP7 standard cells. It measures the R, L and SL flavours in ngspice with the kit's BSIM-CMG models and cell netlists, and writes Liberty from those runs alone. The study goes on to device tables, a fit of the weak-inversion model of "A 2.6 nW, 0.45 V Temperature-Compensated Subthreshold CMOS Voltage Reference" (section II), and the supply at which each cell's delay is the same at 25 C and 125 C, following section 4 of "A Design Methodology for Temperature Variation Insensitive Low Power Circuits". So far it builds the simulation layer and the characteriser, proved on INVx1, NAND2xp33, NAND3xp33 and BUFx8 in all three flavours at the kit's shipped corner (0.7 V, 25 C), the device tables of every flavour's NMOS and PMOS from VGS = -0.9 V, which signoff plays back at 10, 50 and 100 C, and each input pin's capacitance from those tables and the layout capacitance of its net, which signoff compares with ngspice charge over swing, and two of the three delay predictors (ngspice on a bench, and k * C * V / Ieff summed over the stages of each cell's critical arc with currents and charges from the device tables), whose LUT delay signoff holds to the kit's own tables at the shipped corner, and the supply at which each study cell's delay is the same at 25 C and 125 C by both predictors. The weak-inversion fit and the model predictor are not built. The cell table already holds all eight cells of the study (the four others are AOI22xp5, XNOR2xp5, MAJIxp5 and FAx1), whose netlists, device biases, pin capacitance and supply search are run, and which join the libraries in a later part. The CI sample and its committed libraries in `liberty/sample/` hold INVx1, NAND2xp33, NAND3xp33 and BUFx8 in every flavour at tt.

The flow is a chain of steps, each reading the previous step's files under `build/`:

| Step | Command | Writes |
|---|---|---|
| netlists | `bin/betsi netlists` | `build/netlists/<flavour>/<cell>.sp`: the cell and its `PM_*` parasitics from the kit `.sp`, devices renamed for OSDI, resistors below 1 mOhm raised to 1 mOhm |
| devices | `bin/betsi devices --set sample\|full` | `build/devices/<flavour>_<pol>_f<nfin>_<temp>C.tsv` for nfin 1 to 3 (sample) or 1 to 4 (full) at 0, 25, 75 and 125 C, a playback file (`.play`) beside each, and the device netlist `build/devices/devices.sp` |
| liberty | `bin/betsi liberty --set sample\|full` | `build/lib/<set>/<flavour>_<corner>.lib` and a short report beside it |
| pincap | `bin/betsi pincap --set sample\|full` | `build/pincap/<set>/<flavour>_<corner>.tsv`: each input pin's capacitance by side state and edge, split into devices, layout to ground and coupling |
| predict | `bin/betsi predict --set sample\|full --supplies 0.7,0.45 --temps 25,125` | `build/predict/<flavour>_<set>.tsv`: the ngspice and LUT predictors' delays of each cell's critical arc, with k from INVx1 and NAND2xp33 at 0.7 V and 25 C, and `<flavour>_<set>_ratio.tsv`: each predictor's d(125 C) / d(25 C) |
| tid | `bin/betsi tid [--cells A,B] [--check FILE \| --commit 1]` | `build/tid/supply.tsv` and `scan.tsv`: the supply at which each study cell's critical-arc delay is the same at 25 C and 125 C, by the ngspice and LUT predictors, and each flavour's median; with `--commit 1`, `results/tid_supply.tsv` and `reports/tid.md` |
| biases | `bin/betsi biases` | `build/biases/lowest_vgs.tsv`: per cell and flavour, the lowest VGS and highest VDS of any device over every input vector, at 0.25, 0.7 and 0.85 V and 25 and 125 C |

Every ngspice run goes through `lib/betsi/spice.tcl`. A deck is rendered from a template in `decks/`, and its results are cached under a SHA-256 key of the deck, the digests of the model card, netlist and OSDI library, the ngspice version and the code that builds, runs, measures or judges a run. Jobs run through GNU parallel, one run folder and one ngspice thread each. A run that fails (an error line, a missing measure, a temperature in the log other than the one asked for) is never cached and stops the step with its deck and log named. The characteriser solves one operating point per cell, input vector and corner, starts every transient from it, and runs both edges of an arc in one transient on a 7 by 7 grid of slew and load that is refined where the tables bend. Each transient's largest time step is 1/40 of the fastest output edge it must resolve, and is checked against the edges it measured; every input ramp is written as 20 equal PWL segments, on whose vertices ngspice steps. `bin/betsi liberty --cells A,B` characterises those cells and reads the rest of the set back from `build/charz/`, characterising again any stored cell whose netlist, models, corner or code has changed since, unless `--stale keep` asks for it to be read back as it is (the library then names it). `bin/betsi bench playback` times the device-table playback. `doc/method.md` gives the method and `doc/design_review.rst` the review findings and what was done about each.

## Set-up

On a fresh machine of the project's kind (ngspice, the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`, tcllib), two commands do everything:

    make study     # the device tables and Liberty for the full sets
    make check     # the tests, the CI sample and signoff, as CI runs them

`make check` installs GNU parallel with apt when it is missing, runs the tcltest suites, builds the sample device tables, searches the supply of NAND3xp33 and XNOR2xp5 in every flavour and compares it with the committed `results/tid_supply.tsv` (within 1 mV), builds the sample libraries, runs `signoff run` on `signoff/R.toml`, `L.toml`, `SL.toml` and `devices.toml` with `-D set=sample`, and prints `signoff/pending`. `.ci/run` calls it and ends with the unit tests' `N passed, N failed` line. Jobs use `nproc` cores; `BETSI_JOBS=N` or `bin/betsi liberty -j N` sets another count, which must be a whole number of 1 or more.

## Sign-off

The project needs the `signoff` tool, which judges what we build: it reads the libraries with OpenSTA and Yosys, simulates each cell again in ngspice, compares our tables with the kit's, compares the committed sample libraries in `liberty/sample/` with the rebuilt ones, and plants the faults of `tests/faults/`. For the device tables it runs our benches `bin/betsi check lut` and `bin/betsi check noise` at each corner of `signoff/devices.toml`, and for the pin capacitance and the LUT predictor our benches `bin/betsi check pincap` and `bin/betsi check predict` at each corner of `signoff/R.toml`, `L.toml` and `SL.toml`, and judges the worst errors they print. signoff simulates the netlists that `bin/betsi netlists` writes (the `netlist` key of `signoff/sets/*.toml`), so that it runs what we characterise, and `tests/netlists.test` holds those netlists to the kit's own text, which is what catches the card-swap fault now. Only a run that ends in SIGNOFF PASS is signed off. Until every part of the study is built, the runs end in SIGNOFF OPEN, and `signoff/pending` lists each open item with its reason.

## Layout

| Path | Contents |
|---|---|
| `bin/betsi` | command line: parses options and calls one procedure per command |
| `lib/betsi/` | Tcl package: `kit`, `spice`, `measure`, `cells`, `grid`, `charz`, `liberty`, `pending`, `devices`, `table`, `stack`, `pincap`, `stages`, `predict`, `report`, `steps`; the signoff benches in `lib/betsi/bench/` (`lut`, `noise`, `pincap`, `predict`) |
| `decks/` | SPICE deck templates |
| `cells/asap7.tcl` | the cell table: pins, directions and functions in Liberty syntax, cell sets and corners |
| `signoff/` | configurations, locked limits, cell sets, `pending` |
| `liberty/sample/` | the committed sample libraries, written by `bin/betsi liberty --set sample` |
| `tests/` | tcltest suites, `cases/` for inputs we write and the runs that made the figures in `doc/method.md`, `fixtures/` for files from elsewhere, `faults/` for the planted bugs |
| `doc/` | `method.md`, `design_review.rst` |
