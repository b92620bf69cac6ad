# Method

BETSI characterises ASAP7 cells in ngspice with the kit's BSIM-CMG models and the kit's own cell netlists, and writes Liberty from what it measures. What is built so far covers INVx1, NAND2xp33, NAND3xp33 and BUFx8 in the R, L and SL flavours at the kit's shipped corner tt (0.7 V, 25 C), device tables of every flavour's NMOS and PMOS from VGS = -0.9 V, table devices that play those devices back inside ngspice at 25 C and 125 C, the input pin capacitance from the tables, three delay predictors and the supply search that uses them. The cell table holds all eight cells of the study, and the other four (AOI22xp5, XNOR2xp5, MAJIxp5 and FAx1) have their netlists, device biases, table devices, pin capacitance and supply search run, but are not in the libraries yet. Each step reads the previous step's files under `build/` and writes its own there, so we can rerun any step alone:

```
bin/betsi netlists
bin/betsi devices --set sample --flavours R,L,SL --table-temps 25,125
bin/betsi liberty --set sample --flavours R,L,SL --corners tt
bin/betsi pincap --set sample --flavours R,L,SL --corners tt
bin/betsi predict --set sample --flavours R,L,SL --supplies 0.7,0.45 --temps 25,125
bin/betsi tid --cells NAND3xp33,XNOR2xp5
bin/betsi biases
```

The cells, their pins and functions, the cell sets and the corners are our own table in `cells/asap7.tcl`. The arcs are derived from the functions. For every output and input we take the side states (assignments of the other inputs) in which the input controls the output and group them by sense. An input that has both senses gets one arc per sense, each with a `when` naming its side states.

## Netlists

`bin/betsi netlists` reads `asap7sc7p5t_28_<flavour>.sp` under `$PDK_ROOT/asap7/netlist` and writes one file per cell to `build/netlists/<flavour>/<cell>_ASAP7_75t_<flavour>.sp`. Each file holds the cell's `.subckt` and its `PM_<cell>%*` subcircuits, which carry the layout RC. Continuation lines are joined and comments dropped. ngspice wants OSDI instances to start with N and BSIM-CMG has no W, so every `M` device becomes `NM`, and `W=` and the `$`-annotations are dropped. Every resistor below 1 mOhm is raised to 1 mOhm. The kit's extraction joins nodes with 10 uOhm resistors (251 in each flavour's netlist, two of them in FAx1 and one in NAND3xp33), and a conductance of 1e5 S beside the devices' microsiemens leaves the matrix badly conditioned. A resistor line that does not read as a name, two nodes and a positive value stops the step. The first line of each file names its source and these changes, with the count of resistors raised. A missing kit file, a cell the kit does not have, an unknown flavour or a kit other than asap7 is an error.

The instance in our decks follows the port order of the netlist's `.subckt` line, and its ports must be VSS, VDD and exactly the pins of the cell table, else the step stops.

signoff simulates these same files (the `netlist` key in `signoff/sets/*.toml`), so that it runs the netlist we characterise. The price is that signoff no longer checks the netlist step against the kit: a model card swapped in that step would reach signoff's runs too. `tests/netlists.test` therefore holds every written element of every cell and flavour (subcircuit heads, devices with their nodes, model, L and nfin, resistors, capacitors and instances) to the kit's own text, allowing only the changes above, and the card-swap fault must fail it.

## Simulation layer

Every ngspice run goes through `lib/betsi/spice.tcl`. A deck is rendered from a template in `decks/` (`op.sp` for operating points, `arc.sp` for transients) by replacing its `@name@` tokens. A token left without a value, or a value for a token the template lacks, is an error.

A job is a rendered deck together with what its run must show: the temperatures of its analyses, the measures it prints, the waves it writes and the files it keeps. Its cache key is the SHA-256 of the rendered deck, the job's description, the `sha256sum` digests of the model card, the netlist and the OSDI library, the digests of the code that builds, runs, measures or judges a run, and the ngspice version. The code is every module in `lib/betsi/` and every template in `decks/`, except `kit.tcl`, `liberty.tcl`, `pending.tcl`, `table.tcl`, `stack.tcl`, `pincap.tcl`, `stages.tcl`, `tid.tcl`, `report.tcl` and `steps.tcl`. Those reach a run only through files the key already holds by content (the netlists, and the header's thresholds in the job's description) or through the deck text alone, or never touch one, and leaving them out lets the card-swap fault rebuild only the cell whose netlist it changes. The signoff benches live in `lib/betsi/bench/`, one file per bench, and `bin/betsi` only parses options and calls one procedure per command, so neither is in the key: an edit to a bench or a report reruns nothing, while an edit to a measuring module such as `measure.tcl` misses the cache (`tests/spice.test` holds both lists). The job worker is `betsi::spice::run_job`, inside the key. A new module is in the key unless it is added to that list. The deck's include paths are hashed by file name and content, so a copy of the project in another folder (signoff builds its faults in one) still finds the runs it shares with the original. The parent process takes each file's digest with `sha256sum` once per step, because a pure-Tcl SHA-256 of the OSDI library alone takes seconds. The cache keeps measured figures and not waves, which is why the key holds the job's description and the code.

| Folder | Contents |
|---|---|
| `build/jobs/<key>/` | `deck.sp` and `meta.tcl` of a job not yet cached |
| `build/jobs/<step>.list`, `.joblog` | the command list given to GNU parallel and its job log |
| `build/runs/<key>/` | the run folder: `deck.sp`, `.spiceinit`, `ngspice.log`, the waves; kept with a `FAILED` note when the run fails |
| `build/cache/<key>/` | `deck.sp`, `ngspice.log`, `results.tcl` (the measured figures) and kept files such as `op_<n>.ic` |

On a miss, `bin/betsi job <folder>` runs `ngspice -b` in a fresh run folder whose `.spiceinit` loads the OSDI library and sets `num_threads=1`. The run is a failed run if ngspice exits non-zero, the log holds an error line, or a measure is missing or not a number. It is also a failed run if the log shows no analysis temperature or another one than the deck asked for, if a wave or a file to keep is missing or garbled, or if a measurement on a wave fails. A kept node file (`op_<n>.ic`) must hold only comments and `.ic v(node) = value` lines with finite values, and must set at least the cell's supplies and pins. A failed run gets no default and is never cached. Its run folder is kept, and the step stops with a message naming the deck and the log.

Error lines include `No such file or directory`, which is how `wrnodev` reports a file it could not write. The asap7 cards set `version`, `coremod`, `capmod` and `nseg`, which ngspice ignores with an "unrecognized parameter" warning on every run. Those four are accepted by name, and any other unrecognized parameter voids the run.

Every deck sets its temperature with `option temp` in its `.control` block and uses no `reset`, because `reset` restores the netlist's options and silently puts every later analysis back at the first temperature. The log's "Doing analysis at TEMP" lines must then match the temperatures of the deck in order. A temperature outside -40 C to 125 C runs, and a note that it lies outside that range and extrapolates the models goes into the step's output, the library's report (`build/lib/<set>/<flavour>_<corner>.md`) and a comment at the top of the library. Far above that range the cards give NaN (at 398.15 C, for example) and ngspice finds no operating point, which is a failed run like any other.

The jobs of a stage run through GNU parallel with `--halt soon,fail=1`. The number of jobs at once is `-j` on the command line, else `BETSI_JOBS`, else `nproc`. Only a whole number of 1 or more is taken, and any other value stops the command before a deck is written. Each library step prints the transients it simulated, those it took from the cache, the CPU seconds from the job logs (each job's run time as GNU parallel logs it, so they grow when the machine is loaded), the elapsed time and the count of time points that its new transients wrote, and writes the same into its report.

signoff hands a bench its netlist as a file of `.include` lines. A bench that reads a cell's text follows those includes (`betsi::spice::included`), and its jobs' keys hold the digest of every file behind them, so an edit to an included netlist misses the cache.

## Device tables

`bin/betsi devices` tabulates the NMOS and PMOS of each flavour (`nmos_rvt` and `pmos_rvt` for R, and so on) at L = 20 nm, for nfin 1 to 3 with `--set sample` and 1 to 4 with `--set full`, at 0, 25, 75 and 125 C. It first writes the device netlist `build/devices/devices.sp`. This holds one subcircuit per device, such as `betsi_R_n_f1` (ports d, g, s and b), and `betsi_devices`, which holds every device of the set with its own drain and gate ports and a shared source and bulk. Each table is one ngspice session (`decks/devices.sp`) that loads the card once and includes the device's subcircuit from `build/devices/netlist/`. For each VDS of the grid it runs two DC sweeps of VGS, one from -0.9 V to -0.15 V in 50 mV steps and one from -0.1 V to 0.9 V in 10 mV steps, and then one `.noise` run per point of the coarser noise grid, with source and bulk at 0 V. The PMOS is biased at negative VGS and VDS, and its table holds magnitudes. Sessions are jobs like any other, so they are cached by their key and run through GNU parallel.

| Axis | Values |
|---|---|
| VGS | -0.9 to -0.1 V in 50 mV steps, then to 0.9 V in 10 mV steps |
| VDS | 0, 0.5, 1, 2.5, 5 and 10 mV, then 25 mV to 0.9 V in 25 mV steps |
| noise VGS | 0 to 0.9 V in 25 mV steps |
| noise VDS | 0.05, 0.1, 0.2, 0.35, 0.5, 0.7 and 0.9 V |

| Column | Unit | Source | Played back as |
|---|---|---|---|
| `id` | A | `ids` of the operating point | ln(ID / (1 - exp(-VDS/VT))), and ln(gds * VT) at VDS = 0 |
| `gm_id` | 1/V | `gm / ids`, from VDS = 10 mV | linear |
| `gds` | S | `gds` | ln |
| `cgs`, `cgd`, `cgg` | F | `cgs`, `cgd`, `cgg` | linear |
| `noise` | A/sqrt(Hz) | `.noise` at 10 Hz, read through a 1 ohm CCVS on the drain current | ln |
| `igs`, `igd`, `igidl`, `igisl` | A | the gate and GIDL currents, kept for the fit's window | not played back |

A table file, `build/devices/<flavour>_<pol>_f<nfin>_<temp>C.tsv`, starts with comment lines that give the flavour, polarity, nfin, temperature, noise frequency, deck hash (the job's cache key) and ngspice version. Then come `table dc` and `table noise`, each a tab-separated header and its rows. The worker writes the file only from a run in which every sweep row lies on the grid and holds finite numbers, the current has the sign of the device's polarity, the current is above zero wherever VDS is, gds is positive, and the log gives the noise at every grid point exactly once. The card sets no noise parameters, so the noise is its default flicker and thermal noise. After the sweeps the deck runs `delete all`, because the sweeps' `save` list would otherwise leave the noise runs without output.

Playback (`lib/betsi/table.tcl`) is a four-point cubic in VGS and then in VDS over the points around the query, shifted inward at the ends of an axis so that the first and last intervals are cubics too. Between temperatures it is the same cubic over 1/T through the table temperatures. The four Lagrange weights of an axis depend only on the axis and the query point, so a query works them out once for VGS, VDS and 1/T (the four temperature tables of a device share their axes, and the denominators of every stencil are worked out when a device is loaded) and applies them to the stencil's 16 values in each table. The last weights of each axis and the weights of each temperature asked for are kept, since callers ask for several quantities at one bias in turn and work at a few temperatures. Once a run has asked for one quantity of a device 200 times at one temperature (`combine_after`), each row it touches is combined over 1/T once and kept, and later queries read 16 values instead of 64. Combining a row costs about as much as a dozen queries, so a run that asks less often never does it. The answers are those of the earlier tcllib Lagrange form to rounding (`tests/playback.test`, 1e-9). A query at a grid point gets weights of exactly 1 and 0 and reads the table's own value. Current is played back in its reduced form and multiplied by 1 - exp(-VDS/VT) at the query's temperature, so it is exactly 0 at VDS = 0, and `id_reduced` gives the reduced value itself, gds0 * VT at VDS = 0. Current, gds and the capacitances answer from VDS = 0, gm/ID from 10 mV and noise from 50 mV, where its grid starts. A query below 10 mV of gm/ID or noise, or outside the tables in VGS, VDS or temperature, is an error.

Off devices in the cells sit well below VGS = 0 (B2's PMOS in AOI22xp5_R reaches -0.657 V), so the DC table starts at -0.9 V, and the capacitances answer over the whole axis. Current, gm/ID and gds answer only from -0.1 V up (`current_vgs` in `lib/betsi/devices.tcl`). The channel current of every device has a floor below that, where `ids` stops depending on VGS, and in the sample's tables the corner into it (where the weak-inversion line through -0.1 and -0.09 V meets the current at -0.9 V) lies between -0.18 V (R NMOS, 0 C, VDS 0.5 mV) and -0.66 V (SL PMOS, 125 C, VDS 0.9 V). A cubic through four table points can't follow such a corner, so a query of current, gm/ID or gds below -0.1 V is an error that says so. A query at exactly -0.1 V reads the grid values, and one just above it uses the points from -0.15 V up. The loader makes sure that -0.15 V still lies on the weak-inversion line. In every VDS row the slope of ln ID (and of ln gds) from -0.15 to -0.1 V must be at least 0.95 of the slope from -0.1 to -0.09 V. The sample's tables give 0.99999 to 1.013, while a corner at VC between the two points gives (-0.1 - VC) / 0.05, so a card whose corner moves above -0.1475 V fails at load. Should the playback miss in some interval, that grid gains points. A temperature point added that way can never be 10, 50 or 100 C, the temperatures of the corners in `signoff/devices.limits.toml`, so a miss at 100 C would add 90 C, for example. No point has been added so far.

A table file is parsed once per process and kept by its normalized path. It is parsed again when its size, modification or change time or inode differs from the kept one, so a table rebuilt in place is read afresh (the times have a resolution of one second, so a rewrite within the same second that keeps the size and the inode would be missed). A file laid out as the worker writes it is checked by one regular expression, which takes only plain decimal numbers of at most 20 integer digits and two-digit positive exponents, and only `-` in the gm/ID column. Any file that fails it is read line by line, which refuses the same files with the same messages and also reads other row orders and spellings. Values that Tcl reads as infinite (`1e999`) are refused as well.

Parsing a table's text still takes 60 to 100 ms on the build machine, most of it in making about 40,000 Tcl values and taking about 10,000 logarithms, and no Tcl reader of the text that we tried avoids either. `bin/betsi devices` therefore writes a playback file beside each table (`R_n_f1_25C.play`): a title line, a line holding a Tcl dict of the table's meta, the inode, size and time of the table file it was made from, the limits its checks read and the axes of each surface, and then every surface's values, already transformed, as little-endian doubles. A load reads the playback file when its record matches the table file, and the table's text otherwise. A playback file cut short or with a garbled header stops the load with its name. Tables that a later run of the devices step finds unchanged are not copied again, so their playback files stay valid.

`bin/betsi bench playback [--tables DIR]` (also `bin/betsi benchmark playback`) times the loads of every table file in the folder, the parse of each one's text, the loads of every device with its four temperatures, and three fixed lists of queries. The first asks as the `lut` bench does, the heaviest user of playback: the middle of every interval of the tables' grid, VDS by VDS, every quantity that plays back at each point, at 50 C, on every sixth device (78,204 queries on the sample's tables). The second asks at 40 biases a device at each of 10, 25, 50, 100 and 125 C in turn, every quantity at each (18,484 queries), as a run that asks less often at each temperature would. The third asks for one quantity at each of 2,000 biases, each at a temperature of its own, which is the worst case for what a query keeps. It is a benchmark and not a test, since its figures depend on the machine and its load (the same command varied by up to a third between runs minutes apart). Run back to back on the sample's 72 tables of CI's build of e9f684c, on the 8-core 2.0 GHz build machine with nothing else of ours running, the landed playback (a clone of 1a34c9f) and this one gave:

| Figure | Landed playback | Now |
|---|---|---|
| a table file's load | 182 ms (its text) | 5 ms (its playback file); 53 ms to parse the text |
| a device's load, four temperatures | 706 ms | 16 ms |
| a query, as the `lut` bench asks | 346 us | 17 us |
| a query, 40 biases a device and temperature | 408 us | 30 us |
| a query, a temperature of its own each | 396 us | 55 us |

The landed playback's figures come from `tests/cases/old_playback.tcl`, which runs the same lists, made by this tree's `betsi::table::query_lists`, on another tree's package. A query at a table's own temperature reads one table, and one between them reads four until its rows are combined, which is why the lists differ. The pin capacitance method spends most of its time in queries. On the sample's 36 pins and edges at tt it took 607 ms per pin and edge with the landed playback and 53 ms now, and a device load 759 ms and 26 ms (`tests/cases/pin_method_time.tcl`, run back to back on each tree's own build, the same day).

A device or one quantity of it that misses its bound is withheld. It stands in `signoff/pending` as `betsi:devices/R_n_f3` or `betsi:devices/R_n_f3/noise` with its measured error, every query of it is refused, and the benches leave it out and judge the rest. No device is withheld now.

### Playback benches

`bin/betsi check lut` and `bin/betsi check noise` are the benches of `signoff/devices.toml`, written in `lib/betsi/bench/lut.tcl` and `noise.tcl` with what they share in `common.tcl`. signoff runs them once per corner (10, 50 and 100 C, none of them a table temperature) with `SIGNOFF_HEADER` (the card and the corner's `.temp`) and `SIGNOFF_NETLIST` (which includes `build/devices/devices.sp`). For every device of the set, one ngspice session (`decks/device_check.sp`) includes both and instantiates `betsi_devices` with only that device biased. The log must show the header's temperature, and it must be the corner's. Each bench checks a point at the middle of every interval of its grid in VGS and in VDS:

| Bench | VGS (V) | VDS (mV) | Points per device |
|---|---|---|---|
| `lut` | -0.875, -0.825, ... -0.125 (every 50 mV interval), then -0.095, -0.085, ... 0.895 (every 10 mV interval) | 0.25, 0.75, 1.75, 3.75, 7.5, 17.5, then 37.5, 62.5, ... 887.5 | 4,756 (116 by 41) |
| `noise` | 0.0125, 0.0375, ... 0.8875 | 75, 150, 275, 425, 600, 800 | 216 (36 by 6) |

The `lut` reference runs as the tables do, two DC sweeps of VGS for every VDS (`alter` and `dc`, written with `wrdata`), and each point of a sweep is an operating point solved afresh at that bias. The `noise` reference runs one `.noise` analysis per point. Below -0.1 V the `lut` bench checks Cgs, Cgd and Cgg only (656 of its 4,756 points), and it prints how many points were checked that way and why. Current, gds and the capacitances are checked at all 41 VDS points and gm/ID from 17.5 mV. Each figure is the worst of |table - ngspice| / |ngspice| over every device and point, and the bench prints the point where it lies and writes every point to `lut.tsv` or `noise.tsv` in its run folder.

Until this repair the `lut` bench took a fresh `op` at 555 points per device (every 50 mV interval below -0.1 V, every fifth 10 mV interval above and 15 of the 41 VDS intervals) and the `noise` bench 114. In runs of `signoff run signoff/devices.toml -D set=sample` on the same machine this session (2026-12-20), one on the landed code (1a34c9f) and one on this repair's, with a two-core job of ours running beside both:

| | Landed code | Every interval |
|---|---|---|
| table values compared, three corners | 135,270 (lut), 6,156 (noise) | 1,407,672 (lut), 11,664 (noise) |
| ngspice CPU by the job logs, per corner | 203 s (lut), 7.1 s (noise) | 38 s (lut), 10.7 s (noise) |
| the `spec` check's time | 264 s | 85 s |
| the whole run, elapsed and user CPU | 265 s, 820 s | 86 s, 256 s |

The worst errors over the three corners, against a bound of 5%:

| Figure | Every interval | Where | Landed code (555 and 114 points) |
|---|---|---|---|
| `lut.id_error_pct` | 0.245% | L PMOS nfin 2, 100 C, VGS 0.115 V, VDS 17.5 mV | 0.245% |
| `lut.gm_id_error_pct` | 0.341% | R PMOS nfin 3, 100 C, VGS 0.215 V, VDS 17.5 mV | 0.338% |
| `lut.gds_error_pct` | 1.225% | SL NMOS nfin 2, 10 C, VGS -0.095 V, VDS 37.5 mV | the same point |
| `lut.cgs_error_pct` | 0.319% | R PMOS nfin 2, 100 C, VGS 0.215 V, VDS 37.5 mV | 0.313% |
| `lut.cgd_error_pct` | 0.280% | SL NMOS nfin 2, 10 C, VGS 0.205 V, VDS 37.5 mV | the same point |
| `lut.cgg_error_pct` | 2.131% | SL NMOS nfin 1, 50 C, VGS -0.875 V, VDS 0.25 mV | the same point |
| `noise.density_error_pct` | 4.017% | R NMOS nfin 1, 10 C, VGS 0.4125 V, VDS 150 mV | the same point |

The points the earlier benches skipped hold no larger error than those they checked, to within 0.006 percentage points. The worst Cgg lies in the first 50 mV interval, where accumulation begins.

Noise has the least margin, and its worst points all lie in the noise grid's 0.1 to 0.2 V interval of VDS. A missing or garbled table, a failed run, a header at another temperature than the corner, or a device that `betsi_devices` lacks stops the bench with a non-zero exit.

## Table devices

The LUT predictor runs the predictors' bench with every BSIM-CMG device replaced by a table device, a subcircuit of ngspice's XSPICE `table2d` elements that plays back the device's drain current and charges. `bin/betsi devices` writes them after the device tables (`lib/betsi/tabledev.tcl`), for every flavour, polarity and fin count that the eight cells use (NMOS with 2 and 3 fins, PMOS with 1, 2 and 3) at the temperatures of `--table-temps`. It takes only 25 C and 125 C, the supply search's temperatures, so the LUT predictor never interpolates in temperature and refuses a bench at any other.

Each device gets three files at each temperature, in `build/devices/table2d/`:

| File | Quantity | From the OSDI device | Unit in the file |
|---|---|---|---|
| `<flavour>_<pol>_f<nfin>_<temp>C_id.tbl` | drain current, from drain to source | `ideff` | uA |
| `<flavour>_<pol>_f<nfin>_<temp>C_qg.tbl` | total gate charge | `qg` | aC |
| `<flavour>_<pol>_f<nfin>_<temp>C_qd.tbl` | total drain charge | `qd` | aC |

Both axes are signed and run from -1.05 V to 1.05 V, with source and bulk at 0 V. Unlike the device tables they hold no magnitudes, so a PMOS is tabulated at its own negative biases, and a device in a cell takes whichever terminal the netlist names its source. The current is `ideff`, the terminal drain current, because `ids` keeps its forward sign when VDS < 0. The range reaches past the scan's highest supply (0.85 V) because outputs overshoot their rail (finding 34 of the design review). A file starts with comment lines that name the flavour, polarity, nfin, temperature, quantity, unit, the deck hash (the key of the grid run that made it) and the ngspice version. Then comes the `table2d` format: the number of VDS values, the number of VGS values, the VDS axis, the VGS axis, and one line per VGS value across VDS. Beside the tables the step writes one subcircuit library per flavour and temperature (`tabledev_<flavour>_<temp>C.sp`).

**Axes.** `table2d` plays values back bilinearly, so an axis must be fine where the current is exponential and may be coarse elsewhere. For each flavour, polarity and temperature, one probe run (`decks/tabledev_probe.sp`) of the device with the most fins sweeps VGS in 1 mV steps along 15 lines of VDS (-1.05 V to 1.05 V, 150 mV apart), VDS in 1 mV steps along 15 lines of VGS, and VDS again in 0.1 mV steps within 20 mV of zero. Current scales with the fin count, and the charges, held to an absolute bound, are hardest at the most fins, so these axes serve every fin count. Along each axis we take the widest cells whose straight line meets half the final bound on every probe line, which is 0.25% of the current wherever it exceeds a floor of 1e-11 A per fin, or 0.5e-19 C of charge. The other half is left for the other axis at a cell's centre. A cell is at most 50 mV wide for current and 100 mV for charges, and zero is a point of both axes. The widths are then graded so that neighbouring cells differ by a factor of 1.5 at most, and the points are placed smoothly along them.

The grading is for Newton's sake. `table2d` hands Newton derivatives from an ENO fit over the table's indices, scaled by the mean width of the two cells beside the point, so on an uneven axis the Jacobian is off by up to the ratio of neighbouring cells. The current's element takes a third-order fit and the charges' a second-order one. Benches aborted with "timestep too small" with a third-order fit on the charges, and with a second-order fit throughout on axes whose neighbouring cells differed by 2 (the template `decks/tabledev.sp` names the cells).

**Refinement.** One grid run per device, quantity and temperature (`decks/tabledev_grid.sp`) sweeps every table point and every cell's centre. Gate and drain follow `pwl` B sources of a swept index, so whole indices land on the table's points and half indices on the centres. Every step of that sweep crosses a `pwl` breakpoint, where Newton at the default `reltol` stops up to 0.5 mV short, so the deck runs at `reltol=1e-6` and `vntol=1e-9`. At every centre the bilinear value (the mean of the cell's four corners) must lie within 0.5% of the run's current wherever that exceeds the floor, and within 1e-19 C of the run's charge. A cell that misses allows half its width in both axes, the axes are graded again, and the grid runs again. After 4 rounds a table that still misses stops the step. The step prints the worst centre of each quantity.

**Subcircuit.** A table device has the ports d, g, s and b.

| Element | Inputs | Output |
|---|---|---|
| `aid` | VDS, VGS | current from d to s (third-order fit) |
| `aqg`, `aqd` | VDS, VGS | Qg or Qd as the voltage of an internal node, 1 V per fC (second-order fit) |
| `cqg`, `cqd` | that node | 1 fF into a 0 V source (`vqg`, `vqd`) that senses dQ/dt |
| `fqg`, `fqd` | the sensed current | the same current from g, or from d, to s |

The source therefore carries -(dQg/dt + dQd/dt), and charge is conserved. The bulk port connects to nothing inside, so whatever charge the card gives the bulk is carried by the source. The tables hold each device with its body on its source, as the device tables do, and the card's current does not depend on the body (see the stack currents below).

**In the bench.** `betsi::predict::table_netlist` rewrites the bench's netlist with every device line an instance of its table device (flavour and polarity from the model, fins from `nfin`, and L must be 20 nm), keeps the `PM_*` subcircuits, and writes it once per content under `build/predict/tables/`. The run's key holds every table file it reads by content, so a rebuilt table misses the cache. Before a run each table file is checked once per process (the counts, rising axes, full rows and numbers), because `table2d` names no file when a row is short and leaves its output unset when it can't open one. Its own error lines (`exceeds table limits`, `cannot open file`, `too many numbers in`, `not enough numbers in`, `not enough data in file`) void a run.

ngspice parses every `table2d` file again at each analysis, once per instance, so every analysis of a table bench pays for loading all its tables. A stored operating point would cost one more analysis, so the table bench stores none. It runs both edges in one deck, each transient solving its own operating point, and its probe runs both edges in one transient (the ramp rises, holds for the window and falls). The levels that the measurement needs are read from the waves, at the start of each transient and, in the probe, just before the ramp falls.

**Range.** An input outside its table leaves the `table2d` output unset, and ngspice says nothing at the default verbosity (at a higher one it also reports Newton's trial points). Every transient of a measured table run therefore works out from the solution the largest abs(VGS) or abs(VDS) that any table device of the driver, the cell or the loads saw at an accepted time point, and prints it (`bias_peak_rise`, `bias_peak_fall`). A run that prints no peak, or one beyond 1.05 V, fails, and the peak is kept with the delays.

**Size and cost.** The current tables are the large ones, because a device reversed in the cell (VDS < 0) is exponential in both VGS and VDS along a diagonal band, and a grid of rows and columns must be fine across both axes to follow it. In the build at abf4110 (`bin/betsi devices --set sample --table-temps 25`, 2026-12-20) the current tables at 25 C held 433 to 440 VDS by 437 to 479 VGS values (about 190,000 to 211,000 values, 2.2 to 2.5 MB each), and the charge tables about 80 to 110 values a side. R's at 125 C, from `tests/tabledev.test` at 07d2d29, held 300 to 403 a side. The 45 files of the three flavours at 25 C took 516.6 CPU s in CI at 07d2d29, and all 90 at both temperatures 1,093 CPU s at 46034ca on 4 cores beside a CI run. Every table's worst centre met its bound (current 0.499%, SL_p_f3 at 125 C, against 0.5%; charges 9.54e-20 C against 1e-19 C).

## Stack currents

`lib/betsi/stack.tcl` solves a series stack on the device tables, so that every device in it carries the same current. It gives the effective-current form (`ieff`) its Ieff. A stack is a list of devices from the top node down to the rail, each a table set and a gate voltage. Every voltage is a magnitude measured from the stack's rail, so for a PMOS pull-up the rail is VDD and a gate at 0 V has VG = VDD. The tables hold each device with its body on its source, while a stack's bodies sit on the rail. The card's devices carry the same current either way (41.486 uA and 41.486 uA for the three-high stack below, in `tests/stack.test` 3.1), so the solver needs no body term.

| Procedure | Gives |
|---|---|
| `betsi::stack::solve devices vtop celsius` | the current with the top node at vtop, each device's VDS and VGS (top first) and the steps its searches took |
| `betsi::stack::current devices vtop celsius` | the current alone |
| `betsi::stack::voltage devices current vmax celsius` | each device's VDS and the top node's voltage at a given current, or an error if a device can't carry it below vmax |
| `betsi::stack::ieff devices vdd celsius switching` | Na's Ieff of the stack and its two currents (`high`, `low`) |

A place in the stack may also hold devices in parallel with its device (`parallel`, each a table set and a gate), which share its drain and source and add their currents at their own gates. In `ieff` a parallel device moves with the switching device when it switches too (the seven other fingers of a BUFx8 output device) and otherwise stays at V (the second PMOS of an AOI22xp5 pair whose side inputs are both 0). `tests/stack.test` 4.2 to 4.5 check a place against the sum of its devices' table currents and two devices in parallel under a third against a hand bisection.

For a trial current we walk up from the rail. Each device below the top gets the VDS at which it carries that current, with its VGS being its gate less the node below it. The top device then carries what the table gives across the rest of vtop, and the search moves the trial current until the two agree. A one-device stack is the table's own current, read once. The internal VDS values fall to fractions of a millivolt (0.86 mV in the XNOR2xp5 case below), where the tables answer down to VDS = 0.

Both searches work in the logarithm of their unknown, with logs of currents as values, because currents span decades and an inner VDS can be microvolts. Each first steps its unknown down by a factor of 1000 until it lies below the root, then takes ITP steps (Oliveira and Takahashi, "An Enhancement of the Bisection Method Average Performance Preserving Minmax Optimality", ACM TOMS, 2020), a regula falsi kept within reach of bisection. We use ITP because the current is nearly a step function when a device sits in saturation under strong ones, as the switching bottom device of a pull-down does at Na's second point, and plain regula falsi crawls there even with the Illinois change. ITP ends at most one step after bisection would. Each search is limited to 60 steps and ends once its current matches, or its bracket closes, to 1e-9 of its value. A search that runs out of steps, a stack whose solution needs a device below VGS = -0.1 V, and a current that a device can't carry within the given voltage are errors, never a result.

For Na's Ieff the switching device's gate is at V and the top at V/2 at the first point, and the gate is at V/2 and the top at V at the second. The other gates stay at V. `tests/stack.test` checks the solver against direct ngspice operating points of the same devices at 25 C:

| Stack | Tables | ngspice |
|---|---|---|
| three nmos_rvt, nfin 3, gates and top at 0.7 V | 41.49 uA | 41.49 uA |
| the same, Na's Ieff at 0.7 V with the bottom device switching | 21.97 uA | 21.97 uA |
| that Ieff over one device's (50.93 uA) | 0.4314 | 0.4314 |
| the same ratio with every gate at V/2 at the second point | 0.3952 | 0.3952 |
| XNOR2xp5_R pull-down (A to Y falling, B = 1), second point at 0.5 V | 0.2925 uA, B device at 0.855 mV | 0.2925 uA, 0.855 mV |

The ratio of 0.395 in the design review (finding 18) is the one with every gate moving. With only the switching device moving, as `ieff` places it, the stack gives 0.431 of one device's Ieff, which is even further from 1/3. One `ieff` of this three-high stack took 12 to 21 ms in `tests/cases/stack_ieff_time.tcl` (on this tree's sample tables, 0.25 to 0.85 V, 25 to 125 C, at a load average of about 2 on 8 cores). Most of its cost lies in the second point, where the current search took 16 to 36 steps against 9 to 16 at the first.

## Pin capacitance from the C-V tables

`lib/betsi/pincap.tcl` gives each input pin's capacitance from the device tables and the cell's layout capacitance, for a rising and a falling input, in every side state that an arc of the pin names. It is the C of the effective-current form, and `bin/betsi pincap` writes it to `build/pincap/<set>/<flavour>_<corner>.tsv`.

**Netlist.** The reader takes the cell from the same netlist as the characteriser (`build/netlists/<flavour>/<cell>.sp`; the bench reads the same files behind the include lines that signoff hands it). Every node of a `PM_<cell>%<net>` instance lies on that net, and a port on its own net. A diffusion node that devices share and the extraction left out (`noxref_6` in XNOR2xp5, between stacked devices) is a net of its own. A node on two nets, one that a single device terminal alone touches, a capacitor end on no net, an instance that is no `PM_` subcircuit, or any line it does not know stops it. A net's capacitance to ground is the sum of the capacitors in its `PM_` subcircuit that end on its ground port. A capacitor in the cell body (`cc_*`) couples the nets of its two ends.

**Trajectory.** One ngspice session per cell (`decks/pincap_dc.sp`) holds one instance per pin and side state, all driven from one source with the side pins on their rails, and sweeps the source from 0 to VDD and back in 5 mV steps. The node voltages of each sweep, in order, are the quasi-static trajectory of that edge. The reader checks that the sweep has one row per step on the expected voltage and holds only finite numbers.

**Devices.** For every device whose gate lies on the pin's net, the gate charge is integrated along the trajectory with the C-V tables: dQg = Cgg dVG - Cgd dVD - Cgs dVS, the bulk on its rail. At each step the source is the terminal nearer the device's rail (the lower for NMOS, the higher for PMOS), since the kit's netlists do not keep drain and source in that order, and the tables are read at that VGS and VDS, down to VDS = 0. Each step between sweep points is cut so that no terminal moves by more than 5 mV, and read at its middle. A bias up to 1 mV outside the tables' range (a stack node microvolts past its rail) is read at the end of the range; anything further fails. A pin that reaches a drain or source would carry channel charge, which the tables do not hold, and the method refuses it.

**Layout.** The pin net's capacitance to ground counts in full. Each coupling capacitor with one end on the pin's net counts with the share by which the pin moves against the node across it, 1 - dV(other)/dV(pin), from the two ends of the trajectory: once to a static side input, twice to an output that switches the other way. The result is reported as devices, layout to ground and coupling.

**Reference.** The `pincap` bench (`bin/betsi check pincap`) runs in signoff at each corner of `R.toml`, `L.toml` and `SL.toml`. One transient per cell (`decks/pincap_ref.sp`) includes `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`, puts every pin and side state on its own instance behind its own ammeter, and ramps them together from 0 to VDD in 1 ns, holds 1 ns, ramps back in 1 ns and holds 1 ns. Each ramp is 20 equal PWL segments, as in the characteriser. The reference reads charge and not edge times, so its largest step stays at a fixed 10 ps, a hundredth of the ramp. It runs at ngspice's default `reltol`: under `reltol=1e-4` AOI22xp5_R's transient failed to solve its operating point in a probe, and NAND3xp33_R's charges agreed between the two to 1e-5. The charge into the pin over each ramp and its hold, divided by VDD, is the reference; a charge against the input's sense stops the bench. The bench prints each pin's method, its split, the reference, the error and the written Liberty's `rise_capacitance` or `fall_capacitance` beside it (not judged), writes them all to `pincap.tsv`, and prints `error_pct`, the worst error of the pins not held back.

A pin that misses the specification's 5% is held back from the predictors: it stands in `signoff/pending` as `betsi:pincap/<flavour>/<cell>/<pin>` with its measured error, and the bench leaves it out and judges the rest. FAx1's pin A is held back in every flavour (below); no pin of the sample is.

**Rise and fall.** Gate charge is a function of the node voltages, so the method gives the same capacitance for both edges up to the integration. The reference's edges differ by up to 1.8% (NAND3xp33_R pin C: 0.4761 fF rising, 0.4682 fF falling). After a falling input, the stack node between the bottom device and the one above it is left weakly driven and creeps toward its DC level: in NAND3xp33_R with pin C falling it stood at 0.499 V 0.1 ns after the ramp and at 0.543 V after 1 ns, against 0.652 V at the end of the DC sweep. A probe of the NAND3xp33_R reference deck (as f3fc3b1 wrote it, at reltol=1e-4) with holds of 0.3, 1 and 5 ns gave 0.4671, 0.4682 and 0.4715 fF for pin C falling, against 0.4761 fF rising with the 1 ns hold, while the DC sweep holds that node at its DC level. The method therefore reads the falling edge of a stack's lower inputs high by up to 1.8% against a 1 ns hold.

The falling edge is read from the sweep down, which ngspice solves on its own and not as the sweep up backwards. `tests/cases/pincap_sweeps.tcl` runs the DC deck of every cell in every flavour at 0.25, 0.7 and 0.85 V and at 25 and 125 C, and writes to `tests/cases/pincap_sweeps.tsv` the largest gap between the two sweeps at the same pin voltage, in any saved node and in the method's capacitance. In its run on 2026-12-20 the nodes differed by up to 0.87 mV, except at one point of FAx1_R at 0.85 V and 25 C, where the internal node n_17_1 of the instance with B = CI = 1 stood 11.3 mV apart at 0.41 V on the pin. There the sweep up itself jumps by 11 mV for one point and back. The capacitances differed by at most 1.1e-4 of their value (NAND2xp33_R pin A with B = 1 at 0.25 V and 25 C, 0.272188 fF rising and 0.272219 fF falling) and by more than 1e-5 only in R at 25 C. The gaps follow ngspice's DC tolerance on weakly driven nodes. In a probe of the same decks at a tighter `reltol`, NAND2xp33_R's capacitance gap fell to 2.2e-5 at 1e-4 and 8.3e-6 at 1e-5, and INVx1_R's largest node gap at 0.7 V fell from 414 uV to 46 uV and 4.7 uV. FAx1_R at 0.85 V did not finish its sweep at `reltol` = 1e-4.

**The other study cells.** `tests/cases/pincap_extra.tcl` runs the method and the reference on XNOR2xp5, MAJIxp5, AOI22xp5, BUFx8 and FAx1 in every flavour at tt, with a header and a file of include lines made as signoff makes them, and writes every pin, side state and edge to `tests/cases/pincap_extra.tsv`. These cells are not in the sets yet, so this is a run and not a bench. In its run on 2026-12-20 the worst error per cell was:

| Cell | R | L | SL | Worst pin in R |
|---|---|---|---|---|
| XNOR2xp5 | 2.22% | 2.42% | 1.97% | B (A = 0), falling |
| MAJIxp5 | 2.69% | 1.29% | 0.44% | C (A = 1, B = 0), falling |
| AOI22xp5 | 1.55% | 0.62% | 0.27% | A1 (A2 = B1 = 1, B2 = 0), falling |
| BUFx8 | 0.04% | 0.16% | 0.14% | A, falling |
| FAx1 | 7.75% | 7.05% | 6.16% | A (B = CI = 0), falling |

FAx1's pin A misses 5% in every flavour, and only in the two side states where B = CI, so that CON holds and only SN switches. There the method gives 1.840 fF in R (devices 1.100 fF, layout to ground 0.319 fF, coupling 0.421 fF) against 1.707 fF falling and 1.731 fF rising in ngspice, while in the other two states of the pin it lies within 1.6%. A longer hold in the reference does not close it: with holds of 0.3, 1 and 3 ns the falling reference for B = CI = 0 read 1.703, 1.707 and 1.713 fF (a probe of the same deck). The method is high on both edges, unlike the stack creep above, and we have not found the cause. The three pins stand in `signoff/pending` with their errors. Pins B and CI of FAx1 come within 3.43%. Devices in XNOR2xp5 and MAJIxp5 swing down to -28 mV along the sweep, which the tables now hold.

The figures of the sample at tt, from the `pincap` benches of `.ci/run` on a clean clone of 1a03a9b (2026-12-20), against a bound of 5%:

| Flavour | Worst pin, side state, edge | Method (fF) | ngspice (fF) | Error | Written Liberty (fF) |
|---|---|---|---|---|---|
| R | NAND3xp33 C, A * B, falling | 0.4768 | 0.4694 | 1.56% | 0.4605 |
| L | NAND3xp33 B, A * C, falling | 0.4832 | 0.4799 | 0.68% | 0.4725 |
| SL | NAND2xp33 A, B, falling | 0.3560 | 0.3554 | 0.17% | 0.3517 |

In the CI runs of 14a67da, before the reference's ramps were written in segments and the tables reached -0.9 V, the worst errors were 1.84%, 0.89% and 0.21%, with the same method values: the reference of NAND3xp33_R pin C falling read 0.4682 fF then.

NAND3xp33_R pin A (B = C = 1) splits into devices 0.2705 fF, layout to ground 0.0560 fF and coupling 0.1819 fF, 0.5084 fF in all, against 0.5071 fF rising and 0.5095 fF falling in ngspice; the layout part is 0.238 fF of it. Layout to ground is the same in every flavour, since the cells share their layout; coupling differs between flavours only through the swing of inner nets, and the device part grows from R to SL.

## Stages of an arc

The effective-current form sums k * C * V / Ieff over every stage of a cell's critical arc, so it needs to know which nets an arc moves, in what order, and which devices pull each one. `lib/betsi/stages.tcl` reads that from the same netlist as the pin method, by switch-level logic and without a simulation. `betsi::stages::arc` takes the cell, the pin, its edge, the output and the side inputs, and returns one record per stage from the pin to the output.

| Field | Meaning |
|---|---|
| `input` | the net whose edge drives the stage (the pin for the first stage) |
| `net`, `edge` | the net the stage drives and its edge (the output for the last stage) |
| `rail` | `vdd` or `vss`, the rail the net is pulled to |
| `path` | the conducting devices from the net to the rail, net side first, each with its fins, model, gate net, whether that gate is the stage's input (`switching`), `drain_net` (toward the net), `source_net` (toward the rail) and `parallel` |
| `loads` | the devices whose gate lies on the net, with fins and polarity |
| `others` | the devices of the path's polarity with a drain or source on the net that are not on the path |
| `opposing` | the devices of the other polarity with a drain or source on the net |

**Levels.** For one input vector every net gets a level: an NMOS conducts when its gate is at 1 and a PMOS when its gate is at 0, and nets joined by conducting devices take the level of the rail or pin among them. The rounds repeat until no net changes. A net that reaches both levels, or neither, stops it, except a stack node that gates nothing, which may float (net 7 of NAND3xp33 with A = B = 0) and reads `z`. A port that reaches no drain or source is an input and every other port an output, which matches the cell table in every cell and flavour. Every output matches the cell table's function in every input vector of every flavour (`tests/stages.test`).

**Stages.** The levels before and after the pin's edge give the nets that move. Starting from the output, each moving net is pulled by the conducting path to its new rail that holds a device whose gate moved, through NMOS to VSS or PMOS to VDD only. Where several such paths exist, the one with the fewest devices is taken, and of equal ones the first in netlist order. The moved net that gates the path is the stage's input, and if two moved nets gate it, the one more stages from the pin is taken, because it settles last. The walk then repeats from that input until it reaches the pin. Nets that move but lead elsewhere are not stages. The netlist's drain and source are not kept in order, so a path entry names its nets by side: `drain_net` is the one toward the driven net for a PMOS as well as an NMOS. A conducting device that joins the same two nets as a path device is listed under that device's `parallel`, because it carries part of the current. These are the seven other fingers of each BUFx8 output device, and in AOI22xp5 the second PMOS of a pair when both side inputs of that pair are 0. An arc whose output does not move, a pin the cell lacks and a net that reaches its rail only through the other polarity all stop it.

Every arc of the eight cells has one stage except the ones below, and L and SL give the same stages and devices as R.

| Cell | Arc | Side states | Stages |
|---|---|---|---|
| BUFx8 | A to Y | | net 4, then Y |
| XNOR2xp5 | A to Y | B = 1 | net 5, then Y |
| XNOR2xp5 | B to Y | A = 1 | net 5, then Y |
| FAx1 | A to SN | B and CI differ | CON, then SN |
| FAx1 | B to SN | A and CI differ | CON, then SN |
| FAx1 | CI to SN | A and B differ | CON, then SN |

For example, NAND3xp33_R with C rising and A = B = 1 gives one stage: Y falls to VSS through NM0 (A), net 7, NM1 (B), net 8 and NM2 (C), with only NM2 switching. With A1 falling and A2 = B2 = 1, B1 = 0, AOI22xp5_R's Y rises through NM7 (B1) to noxref_7 and NM4 (A1) to VDD.

The finder assumes complementary static CMOS. The shortest path counts devices, not current. A parallel device is listed but not merged into the path, and the `ieff` form hands it to the stack solver beside its path device. CON is an output of FAx1 and also drives NM8 and NM20 inside the cell, so its `loads` are not empty.

## Delay predictors

For every cell we predict the delay of its critical arc at any supply and temperature, in three ways (`lib/betsi/predict.tcl`):

| Predictor | Devices | Delay |
|---|---|---|
| `ngspice` | BSIM-CMG | a transient of the predictors' bench |
| `lut` | table devices | the same bench and measurement, with every device of the driver, the cell and the loads a table device |
| `ieff` | device tables | k * C * V / Ieff summed over the stages of the critical arc |

The two kinds of table playback let us tell the error of the tables from the error of the delay form. The model predictor, which would take the weak-inversion fit's current in the `ieff` form, is not built, because the fit is not (see "What is checked"). Until the table devices landed, the `ieff` form was called the LUT predictor, and the figures below from runs of that time say so.

**Bench.** An INVx1 of the same flavour, fed by a straight ramp of 20 ps (10 to 90%) at every supply, drives the arc's input, and four INVx1 inputs load the output (`decks/predict.sp`). The side inputs sit at their levels, and every other output of the cell carries four INVx1 inputs of its own as well, in the transient and in the operating point. On FAx1_R B to SN with A = 1 and CI = 0 at 0.7 V and 25 C, the bench reads 70.65 ps with CON loaded, against 71.24 ps in the kit's table at the bench's input slews and four times the kit's INVx1 A capacitance (-0.8%), and 41.33 ps with CON open (`tests/cases/fax1_con_loaded.tcl`, run on 2026-12-20). In the `ngspice` predictor each edge of the ramp is its own transient under the characteriser's options (`klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1`), started from an operating point of the whole bench with the ramp low or high, solved at ngspice's default `reltol` and stored for `.ic` (`decks/predict_op.sp`). FAx1_R's bench (A to SN with B = CI = 1) failed to solve its own point at `reltol=1e-4`, at the driver's output. A probe run at a step of a 200th of its window doubles the window, from 200 ps, until both output edges settle within 0.5% of the supply. The measured run then ends twice the probe's settling time after the ramp, and its largest step is 0.8 of the fastest edge of the run (the cell's input, which is the driver's output, or the cell's output, between the slew thresholds) over 40. A run whose step exceeds that bound on the edges it measured stops the step. Delays are taken from 50% of the cell's input to 50% of its output, and the cell's delay is the mean of its rising and falling output delays. The critical arc is the arc and side state of largest mean `ngspice` delay at 0.7 V and 25 C, of equals the first.

**Table bench.** The `lut` predictor runs the same bench at the same supplies, with the same probe, window, largest step and measurement, on the netlist of table devices described under "Table devices". Because every analysis loads the tables again, it stores no operating point. Each of its transients solves its own under the characteriser's options, both edges share one deck, and its probe times both edges in one transient. It runs at 25 C and 125 C only, and a run whose devices leave the tables' range fails. `tests/tabledev.test` holds it to the `ngspice` predictor on INVx1_R at 0.7 V and 0.25 V and 25 C (0.5% on both edges) and on NAND3xp33_R's d(125 C) / d(25 C) at 0.45 V (0.002).

**Effective-current form.** The `ieff` form follows Na et al. For each stage of the critical arc and each output edge, the stage finder gives the path and the stack solver gives Na's Ieff, with the stage's path as the stack and its parallel devices beside their path devices.

The last stage's C is the pin capacitance of the four INVx1 inputs by the pin method, for the edge that the output makes, plus the gate capacitance toward the output of every device with a drain or source on it, read with the output at half the supply and every gate at its level after the edge. An inner stage's C is the gate charge that its net moves in the devices it drives, integrated with the C-V tables from the cell's levels before the edge to those after it, over the net's swing, plus the net's layout capacitance to ground and its couplings, each weighted by how far the net moves against the node across it. A stack node that no device drives in a state keeps its level from the state on the other side of the edge, or else sits at half the supply. An inner stage whose net is another output of the cell (CON on FAx1's SN arcs) also takes the pin capacitance of the four INVx1 inputs that the bench puts on it, for the edge that net makes.

k is measured once per flavour and output edge on INVx1 and NAND2xp33 at 0.7 V and 25 C, as the mean over the two cells of the `ngspice` delay over C * V / Ieff, and applied unchanged to every cell at every supply and temperature. A stage takes the k of its own net's edge.

| Flavour | k rise | k fall | NAND3xp33 `ieff` | `ngspice` | kit | `ieff` against the kit |
|---|---|---|---|---|---|---|
| R | 0.2602 | 0.2961 | 20.82 ps | 22.40 ps | 26.09 ps | -20.2% |
| L | 0.2924 | 0.3279 | 17.27 ps | 19.10 ps | 21.63 ps | -20.2% |
| SL | 0.3327 | 0.3560 | 15.34 ps | 17.17 ps | 19.01 ps | -19.3% |

These figures come from `bin/betsi check predict --flavour F --set sample` at 63c6177, run on 2026-12-20 at 0.7 V and 25 C on that tree's sample build, when the form was the LUT predictor and `predict_kit` judged it. NAND3xp33's critical arc is C to Y with A = B = 1. Once BUFx8 joined the sample (6ffffda), the judged median was that of NAND3xp33 and BUFx8 (BUFx8 27.7%, 21.1% and 16.2% below the kit in R, L and SL), 23.95% in R, 20.60% in L and 17.74% in SL, from `signoff run` of each flavour with `-D set=sample` on the same day.

**Where the effective-current form loses delay.** `tests/cases/stage_split.tcl` runs the bench once more at a 0.1 ps step with a cell's inner net written, and sets the time from the cell's input to the inner net and from there to the output beside each stage's k * C * V / Ieff. Its output from 2026-12-20 is `tests/cases/stage_split.txt`, which still calls the form LUT.

| Stage | `ngspice` | `ieff` |
|---|---|---|
| BUFx8_R first stage (net 4) | 14.1 to 15.2 ps | 14.6 to 16.0 ps |
| BUFx8_R output stage | 8.3 to 8.9 ps | 1.6 to 1.7 ps |
| XNOR2xp5_R first stage (net 5) | 9.6 to 10.2 ps | 5.8 to 5.9 ps |
| XNOR2xp5_R output stage | 14.9 to 20.0 ps | 11.5 to 17.7 ps |

The form has no term for a stage's input slew. BUFx8's eight output fingers switch as fast as their slow input allows, not as fast as their Ieff and load would. This is where most of the form's shortfall on the two-stage cells lies. The form also leaves out the charge of a stack's inner nodes and the loads' own switching, which a probe made for the design review (finding 32) found to set much of the temperature ratio. The `lut` predictor carries both by construction, which is why it is the one that is gated.

**Shipped corner.** The `predict` bench of `R.toml`, `L.toml` and `SL.toml` prints `lut_kit_median_pct`, the median over the set's study cells of the `lut` predictor's error against the kit's table, which the locked `predict_kit` row holds to 25% at tt. The kit's figure is its table (`cell_rise` and `cell_fall`, bilinear, and linear beyond the ends as OpenSTA reads it) at the input slew that the `ngspice` bench measured for each edge and at four times the kit's own INVx1 A capacitance. The `ngspice` and `lut` predictors simulate signoff's header and netlist, the `lut` one with the build's own table files. Beside the gated figure the bench prints the `ngspice` and `ieff` medians, the `ieff` form's k and each cell's implied k, and the runs and CPU seconds of each transient predictor's benches, table loading included. The support cells set k and are never judged (`tests/predict.test` 4.3).

In CI at 46034ca (`signoff run` of each flavour with `-D set=sample`, 2026-12-20) the gated `lut_kit_median_pct` over NAND3xp33 and BUFx8 was 7.41% in R, 6.50% in L and 5.63% in SL, the `ngspice` medians the same to 0.001%, and the `ieff` medians 23.95%, 20.60% and 17.74%. The critical arc's bench of NAND3xp33 cost 2.6 to 2.8 CPU s in 5 `ngspice` runs against 1.8 to 2.3 CPU s in 2 `lut` runs, table loading included, and BUFx8's 2.8 to 3.1 against 2.0 to 2.7 CPU s.

Over the sample's four cells at 0.7 V and 0.45 V, 25 C and 125 C, `bin/betsi predict --set sample --supplies 0.7,0.45 --temps 25,125` at 46034ca (2026-12-20) put the `lut` delays within 0.21% of the `ngspice` ones on either edge in every flavour (R NAND3xp33's falling output at 0.7 V and 25 C is the worst) and their d(125 C) / d(25 C) within 0.001, while the `ieff` ratios missed by up to 0.12 (SL NAND2xp33 at 0.45 V, 0.970 against 1.093). At 0.45 V the `lut` benches cost about three times the `ngspice` ones (202 against 67 CPU s in R, of which `ngspice` includes the critical-arc search at 0.7 V), because every analysis loads the tables again. `tests/cases/lut_corners.txt` (at abf4110) sets the two on the six study cells of R at 0.25 V, 0.55 V, 0.7 V and 0.85 V: within 0.34% on 35 of 36 cell corners. On AOI22xp5_R A1 to Y at 0.55 V and 25 C the table bench aborted with "timestep too small" at the drain-charge sense source of the PMOS between the pull-up pairs, while that node sat still at VDS of about 0.03 mV. Probes outside the committed cases, with either fit order on the charges and with a half, a quarter and an eighth of the largest step, aborted at the same time point. Since one abort stops a search, the supply search by `lut` stands in `signoff/pending` (`betsi:tid/lut-search`).

`bin/betsi predict --supplies ... --temps ...` writes the three predictors' rise, fall and mean delays of the set's cells to `build/predict/<flavour>_<set>.tsv`, with k from 0.7 V and 25 C and each cell's implied k, and the ratio d(125 C) / d(25 C) of each predictor at each supply, with the `lut` and `ieff` ratios less the `ngspice` one, to `build/predict/<flavour>_<set>_ratio.tsv`. It prints the runs and CPU seconds of both transient predictors' benches.

## Supply search

For each study cell, flavour and predictor, `bin/betsi tid` looks for the supply at which the critical arc's delay is the same at 25 C and 125 C, after section 4 of "A Design Methodology for Temperature Variation Insensitive Low Power Circuits" (`lib/betsi/tid.tcl`). It runs `ngspice`, `lut` and `ieff` unless `--predictors` names fewer, and always needs `ngspice`, against which the others are judged. With f(V) = d(V, 125 C) / d(V, 25 C) - 1, it scans V from 0.25 V to 0.85 V in 50 mV steps and bisects the first sign change until the bracket is 1 mV wide, which takes 6 steps and may take at most 12. The supply is where the straight line through the bracket's ends crosses zero, and the predictor is run once more there for the delays. A search without a sign change records no supply, with f at both ends, and more than one sign change is reported with each bracket. Every search's evaluations of all cells and flavours run together, so the runs of a scan or a bisection step go out as one batch per predictor. k and each cell's critical arc come from 0.7 V and 25 C and stay fixed. For the `ieff` form, the load's pin capacitance at a supply that is no multiple of the pin method's 5 mV step is taken on a sweep with the step cut to fit, to whole picovolts below so that ngspice keeps the sweep's last point.

A predictor finds the supply when its crossing lies within 10 mV of the `ngspice` one. The flavour supply is the median of the six study cells' `ngspice` supplies, rounded to 5 mV. A cell without a crossing is named and not counted.

| File | Contents |
|---|---|
| `build/tid/supply.tsv` | per flavour, cell and predictor: the supply, the delays there, the sign changes, f at 0.25 V and 0.85 V, the difference from the `ngspice` supply, and whether the predictor finds it; a `median` row per flavour when all six cells were searched, with the flavour supply and, in its `crossings` column, the count of cells whose supply it counts |
| `build/tid/scan.tsv` | every supply each search evaluated, with both delays and f, for the error histograms |
| `results/tid_supply.tsv`, `reports/tid.md` | the same table and a report, written by `bin/betsi tid --commit 1` from a search of all six study cells |

The full study's search (`results/tid_supply.tsv`, `reports/tid.md`, run at commit 911d3e3 on 2026-12-20: 36 searches, 4,477 ngspice runs, 3,279 CPU s, 11 minutes on 8 cores) ran before the table devices and before finding 31. Its `lut` rows are the effective-current form, now `ieff`, and FAx1's bench left CON open. It found exactly one crossing for every cell in every flavour, between 0.367 V (NAND3xp33_SL) and 0.577 V (BUFx8_R), and BUFx8's lies highest in every flavour. The flavour supplies are 0.530 V for R, 0.465 V for L and 0.400 V for SL. The effective-current form's crossing lies 13 mV to 150 mV from the `ngspice` one and finds no cell's supply within 10 mV. Its temperature ratio is too flat at high supply: for NAND3xp33_R at 0.7 V, d(125 C)/d(25 C) is 1.026 by the form and 1.111 in ngspice.

CI searches NAND3xp33 and XNOR2xp5 in every flavour by every predictor and fails if any supply differs by more than 1 mV from `results/tid_supply.tsv`, has a crossing where the committed file has none or the reverse, or has no row there (`--check`). Only the full study writes `results/`, so the committed file must be written again by a full search before this check can match the `lut` and `ieff` rows.

## Device biases in the cells

`bin/betsi biases` solves the operating point of every cell of the cell table in every input vector, at 0.25, 0.7 and 0.85 V and at 25 and 125 C, in every flavour (one `op.sp` job per cell and condition), and reads every device's VGS and VDS in the tables' magnitude form from the node files (`pincap::sweep` in `lib/betsi/pincap.tcl`, which takes source and drain by voltage as the pin method does). A device terminal without a voltage in the node file stops it. It writes the lowest VGS and the highest VDS per cell and flavour to `build/biases/lowest_vgs.tsv`. `tests/biases.test` runs the whole sweep and fails if any device lies off the tables' axes, and holds the AOI22xp5_R case: with A1 = A2 = B2 = 1 and B1 = 0 at 0.7 V and 25 C the node between the PMOS pairs sits at 42.5 mV, so B2's PMOS has VGS = -0.6575 V.

The lowest VGS per cell from `bin/betsi biases` on 2026-12-20 (144 jobs, 38 CPU s), in V:

| Cell | R | L | SL | Where |
|---|---|---|---|---|
| INVx1, BUFx8 | 0 | 0 | 0 | at 0.25 V |
| NAND2xp33 | -0.0350 | -0.0346 | -0.0342 | all inputs low, 0.85 V, 125 C |
| NAND3xp33 | -0.0521 | -0.0517 | -0.0512 | all inputs low, 0.85 V, 125 C |
| AOI22xp5 | -0.8036 | -0.8031 | -0.8027 | an off PMOS between the pairs, Y low, 0.85 V, 25 C |
| XNOR2xp5 | -0.0350 | -0.0346 | -0.0342 | both inputs low, 0.85 V, 125 C |
| MAJIxp5 | -0.0378 | -0.0383 | -0.0387 | all inputs high, 0.85 V, 125 C |
| FAx1 | -0.0549 | -0.0556 | -0.0563 | all inputs high, 0.85 V, 125 C |

The highest VDS is the supply, 0.85 V, inside the tables' 0.9 V.

## Characterisation

`bin/betsi liberty` characterises each flavour and corner in stages, and each stage runs the jobs of all the cells together.

### Operating points and leakage

One `op.sp` deck per cell steps the input sources through every input vector. For each vector it solves the operating point, writes it with `wrnodev` as `.ic` lines (`op_<n>.ic`), and prints the leakage power, which is the power that the supply and the input sources deliver. A state whose leakage is not positive stops the step.

### Probes

For every arc and side state, one transient at the slowest start point (largest slew, largest load) finds how long the output takes to settle. The probe starts with a settling allowance of 1 ns and doubles it after every run in which the output has not come within 0.005 × VDD of its final level. The step fails if the output has not settled after six probe runs. `tests/charz.test` finds how many runs INVx1 needs from a 10 ps allowance, and checks that exactly that limit passes and one fewer fails.

A second probe, the estimate, then runs every start point of the arc and side state in that window. It gives each point its own settling time (to 0.005 × VDD) and the length of its output edges between the slew thresholds. A probe's largest step is 1/200 of its run, which is coarse, so its settling time can be early by up to one step and the step is added to it. No probe figure reaches a table.

Each measured transient is timed from its own settling time: the input waits 0.2 times it, rises, holds for 1.5 times it, falls and holds again.

### Start grid

Every table starts on 7 by 7 points, each axis a factor of 2 apart.

| Axis | First point | At tt |
|---|---|---|
| input slew | 5 ps × 0.7 V / VDD | 5 to 320 ps |
| load | 0.72 fF × drive | INVx1 (drive 1) 0.72 to 46.08 fF, NAND2xp33 and NAND3xp33 (drive 0.5) 0.36 to 23.04 fF |

The load is a capacitor on the output, and a cell with more than one output carries the same capacitor on every output at every point of the table (`cload_con` and `cload_sn` in FAx1's decks), which is what the kit's tables assume. FAx1's CON also drives the gates of its SN stage, so an SN arc depends on CON's load and runs fast with CON open (see the predictors' bench below).

One transient gives both edges of a point (the input rises, the output settles, the input falls). The input is a straight ramp from rail to rail whose time between the header's slew thresholds, divided by `slew_derate_from_library`, equals the index. Each ramp is written as 20 equal segments of a PWL source, 21 vertices from rail to rail (see the time step below). Each transient starts from the stored operating point of its starting vector, given as `.ic` without `uic`. With `uic`, ngspice leaves the BSIM-CMG devices' internal nodes at 0 V, since they take no `.ic`, and a NAND2 stack node fell from 0.67 V to 0.22 V at the first step. Without `uic` ngspice holds the stored nodes while it solves the rest. The transients use KLU, gear integration, `reltol=1e-4`, `chgtol=1e-16` and `trtol=1`, with a print step of 1/20 of the shorter ramp.

### Time step

The largest step of a measured transient is its fastest output edge (between the slew thresholds) divided by 40. The input ramp does not enter it. ngspice puts a time point on every vertex of a PWL source, and every ramp is written as 20 equal segments, so within the ramp the step is at most a twentieth of it while the rest of the run keeps the output edge's step. Before the run the output edge is not known, so the step is set to 0.8 of the bound on the edge expected there. The run's length does not enter either. After the run the step is held to the bound on the output edges it measured. A point whose step was longer runs once more with its measured edge, and a second miss stops the step.

At a start point the expected edge is the estimate's. At a point added by refinement it is the shortest edge, and the settling time is the longest (with the step it was read on), among the measured points around it. Both grow with slew and load, so these bound the new point.

Two earlier rules were dearer or less exact. A step of 1/200 of the run let INVx1_R at 320 ps run with steps of about 19 ps, and `fall_transition` at 11.52 fF came out 1.35% long (137.51 ps against 135.68 ps at a 0.1 ps step). The rule that followed also capped the whole run at 1/40 of the input ramp, which at a 5 ps slew and a heavy load meant steps of 0.16 ps through nanoseconds of run. The present rule holds the same points within 0.09%:

| Point | Fine-step run | Largest difference of the four tables |
|---|---|---|
| INVx1_R, 320 ps, 5.76, 11.52 and 23.04 fF | 0.1 ps step (`tests/cases/invx1_fine_step.sp`) | 0.087% (`fall_transition` at 5.76 fF, 99.080 ps against 98.994 ps) |
| INVx1_R, 5 ps, 5.76 and 46.08 fF | 0.05 ps step (`tests/cases/fast_ramp.sp`) | 0.022% (`fall_transition` at 46.08 fF, 320.317 ps against 320.248 ps) |
| NAND3xp33_R pin C (A = B = 1), 5 ps, 5.76 and 46.08 fF | the same run | 0.012% (`rise_transition` at 46.08 fF, 620.702 ps against 620.629 ps) |

These are `tests/step.test`, which runs each point through the probe, the estimate and the measured transient and holds all four tables to 0.3%, in a run on 2026-12-20. The fine-step figures come from the decks in `tests/cases/`, whose generators `invx1_fine_step.tcl` and `fast_ramp.tcl` write the `.tsv` files beside them.

The cost of the sample libraries, each time measured back to back on one 8-core machine on 2026-12-20 with `bin/betsi liberty --set sample`:

| Code | R | L | SL | In all | Time points of the new transients |
|---|---|---|---|---|---|
| before this step rule (254c7b3), first run | 234 | 231 | 249 | 714 | not counted by that code |
| before this step rule, run again just before the next row | 244 | 209 | 237 | 690 | not counted by that code |
| this step rule, right after the row above | 129 | 129 | 135 | 393 (57% of 690) | 533,193, 555,195 and 645,686 |
| this step rule, in `.ci/run` on a clean clone of 1a03a9b | 114 | 134 | 142 | 390 | the same |

The figures are CPU seconds as the job logs give them (each job's run time under GNU parallel), so they grow when other work loads the machine. All four builds simulated 2,407 or 2,418 transients; SL ran 11 more, one refined point more per side state in one arc. The whole `.ci/run` of 1a03a9b took 601 s on 8 cores and 1,473 CPU s of user time. The sample libraries' share fell, while the device tables (96 CPU s) and their `lut` bench in signoff (232 s) grew with the tables' new VGS range and check points.

### Measurement

ngspice writes the input, the output and the input current with `wrdata`, and `lib/betsi/measure.tcl` measures them in Tcl. Delay runs from the input's crossing of the header's input threshold to the output's crossing of its output threshold. Slew is the time between the header's slew thresholds, divided by `slew_derate_from_library`. Within each edge's window the input and the output must cross each threshold exactly once. At the end of the window the output must lie within 0.02 × VDD of its DC level in the new input vector, which is read from the stored operating point and must itself lie within 0.1 × VDD of the rail.

### Refinement

For every interval of an axis we predict the midpoint error of linear interpolation from the parabola through the interval and each neighbour, relative to the larger end value. The prediction is the largest over the other axis and over the four tables (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`). Every interval predicted above 2% gets its midpoint, worst first, until the axis holds its 7 start points plus 6, and the new points are simulated in the next round. An arc is refined once every point of its grid has been measured. Rounds go on until no interval is flagged or the axis is full. The cap is a count of points, not a time. A round that adds points can need one more to run some of them again, so more than 2 × (2 × 6 + 1) = 26 rounds stop the step. The library's report gives the rounds run and the points run again. Refinement works on the merged tables, in which an arc holds its slowest side state at each point. Each library's report gives the grid sizes chosen and the largest remaining predicted error per axis.

### Stored operating point check

Once per cell, one transient started from the stored point is compared with one that solves its own operating point, both under the characteriser's options. The plan once made FAx1 an exception, solving its own point at the default `reltol`, because on the kit's netlist FAx1_R failed to. On the raised netlists every one of FAx1's 18 side states in R, L and SL solves its own point under the characteriser's options, and agrees with the run from the stored point within 0.0094%, while on the raw R netlist 5 of the 18 fail to solve it and one more aborts in mid-transient (`tests/cases/fax1_own_point.tsv`, one point of 20 ps and 2.88 fF per side state, run on 2026-12-20). So no cell is an exception. This uses the cell's first arc in name order, its first side state, and the third slew and third load of its final grid, with that point's settling time and step. If any of the four tables differs by more than 0.5%, the step fails. The report lists both values for every cell.

### Partial rebuilds

`bin/betsi liberty --cells A,B` characterises the cells named and reads the other cells of the set back from `build/charz/<set>/<flavour>_<corner>/<cell>.tcl`. Each stored cell holds the keys of the jobs it came from and a stamp: the key of its operating-point job (which holds its netlist, the models, the corner and the code), with the thresholds, the header and the cell table's entry. A stored cell whose stamp no longer matches, or that is missing or unreadable, is characterised again in the same run, and the command says which and why. With `--stale keep`, a stored cell whose stamp no longer matches is read back as it is, and the command, the library's header and its report name each such cell. The kelvin fault builds this way (`--cells INVx1 --stale keep`): its patch changes the simulation layer and so every stamp, yet only INVx1_R is characterised again, at 298.15 C. In runs of this session on the same machine, the fault's build took 738 transients and 115 CPU s by the job logs (118 s user and system time) when it remade the whole R library on the landed code (1a34c9f), and 129 transients and 11 CPU s (13 s) with INVx1_R alone.

### Pin capacitance and leakage

An input's charge over its swing is the integral of the input source's current over the edge's window, less the standing current at the end of the window. It is taken at the third slew and the lightest load of the start grid, for the rising and for the falling input, and it is the largest over the pin's arcs and side states. The charge divided by VDD gives `rise_capacitance` and `fall_capacitance`, and `capacitance` is their mean. `leakage_power` is written per input vector and `cell_leakage_power` is their mean.

## Liberty

Each flavour and corner gives one library, `build/lib/<set>/<flavour>_<corner>.lib`, named `betsi_asap7_<flavour>_<corner>`. Its first line names the command that generated it and the ngspice version, and any temperature note follows it. The committed copies of the sample libraries are in `liberty/sample/`.

| Part | Source |
|---|---|
| `time_unit`, `voltage_unit`, `current_unit`, `pulling_resistance_unit`, `leakage_power_unit`, `capacitive_load_unit` | the shipped INVBUF TT Liberty of the flavour, read at run time; every voltage is written in volts, so a `voltage_unit` other than `1V` stops the step |
| input, output and slew thresholds, `slew_derate_from_library` | the same header |
| `nom_voltage`, `nom_temperature`, `voltage_map`, `operating_conditions` (for example `PVT_0P7V_25C`) | the corner in `cells/asap7.tcl` |
| `area` | the cell's `SIZE` in the kit LEF of the flavour |
| pin `direction` and output `function` | `cells/asap7.tcl` |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | the pin charge above |
| `cell_leakage_power`, `leakage_power` with `when` | the operating points |
| `timing` groups | the characterised arcs |

Every timing group has `related_pin`, `timing_sense`, `timing_type : combinational` and the tables `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition`. An arc whose input has both senses also gets `when` and an `sdf_cond` that gives the same condition in SDF's terms (`B == 1'b0`). There is one `lu_table_template` per table size, and each table gives its own `index_1` (input slew) and `index_2` (load). Values are written in the header's units. No arc starts at an output pin, and no `internal_power` is written yet. A cell with more than one output (FAx1) gets one comment line inside its cell group saying that every output carried the arc's load when it was characterised. The sample's cells have one output each, so the sample libraries hold no such line.

## What is checked

`signoff` is the project's sign-off tool and runs on `signoff/R.toml`, `L.toml`, `SL.toml` and `devices.toml` with `-D set=sample` in `make check`. We do not reproduce, wrap or test its checks. The limits are in the locked `signoff/NAME.limits.toml` files.

| Check | By | What it compares |
|---|---|---|
| `liberty` | signoff | our libraries as OpenSTA and Yosys read them, with pins, area and senses against the kit's other views |
| `logic` | signoff | the functions of `cells/asap7.tcl` against the transistors |
| `arcs` | signoff | delays and slews on and between our grid points against fresh ngspice runs (5% or 2 ps), and pin capacitance and leakage |
| `reference` | signoff | our tables against the kit's tables at tt (median 25%) |
| `rebuilt` | signoff | the sample libraries rebuilt in CI against `liberty/sample/` |
| `lock` | signoff | that the locked files are unchanged |
| `faults` | signoff | each `[[fault]]` patch in `tests/faults/` is applied and its build run, and the check it names must fail: `arcs` for the kelvin fault (its build remakes INVx1_R alone), and `tests/netlists.test` for the card swap |
| `tests/kit.test` | tcltest | the netlist text for ngspice, cell extraction, a wrong kit (`nokit`), flavour or `PDK_ROOT`, LEF area, the Liberty header reader and unit scales, SPICE numbers with a scale, and the resistor rule (0.99 mOhm raised, 1 and 1.01 mOhm kept, a garbled or short line refused, the count in the header) |
| `tests/kitlib.test` | tcltest | the reader of the kit's own delay tables: a made-up 3 x 4 table whose corners all differ read on every grid point, off the grid in both axes, in the last interval of each axis and beyond each end, and garbled tables refused; the TT file of each of the eight cells; NAND3xp33_R C to Y `cell_fall` on a grid point against the number in the kit's text and between points against a hand bilinear value; the `when` groups of XNOR2xp5 and MAJIxp5; a cell, pin or arc the kit lacks; and on a made-up kit, a cell in two files, a template with swapped axes, a missing table or template, garbled values and a changed file |
| `tests/netlists.test` | tcltest | every written netlist, element by element, against the kit's text, and that a swapped card or a wrong resistor in a copy is named |
| `tests/fax1.test` | tcltest | FAx1_R's DC sweep of pin A with B = CI = 0 finishes on the raised netlist (141 points each way), and one FAx1_R delay point against the raw netlist within 0.01 ps, a listed miss (`cell_rise` 0.0136 ps apart with CON loaded like SN) |
| `tests/biases.test` | tcltest | every device of the eight cells on the tables' axes at 0.25, 0.7 and 0.85 V and 25 and 125 C in every flavour, the AOI22xp5_R case, and the sweep's refusals and picks in both orders |
| `tests/spice.test` | tcltest | templates, the files behind include lines (quoted or bare, four levels deep and not five, a missing one, a changed one in the key), temperatures in one session, forged logs and log patterns, the cache key (a line added to any module in the key or any template changes it, while one added to a bench, `bin/betsi` or a module outside the key does not), kept node files, failed runs (including 398.15 C and a non-zero exit code), the jobs option, the temperature note, the stored operating point against the transient's own |
| `tests/measure.test` | tcltest | delay, slew, charge and settling on waveforms with known crossings, swapped edges, garbled wave files, and the step bound exactly at and just above its limit |
| `tests/grid.test` | tcltest | interpolation off the grid, the worst side state in both orders, ragged tables, the 2% trigger and the cap of 6 points |
| `tests/step.test` | tcltest | the INVx1_R points at 320 ps against a run at a 0.1 ps step, and INVx1_R and NAND3xp33_R pin C at 5 ps against a run at a 0.05 ps step (0.3%) |
| `tests/handcheck.test` | tcltest | one NAND3xp33_R point of `liberty/sample/R_tt.lib` (delays, slews, pin A's capacitance and one leakage state) against two decks of our own in `tests/cases/` |
| `tests/charz.test` | tcltest | ramp and edge timing, 21 vertices per edge of the input (19 and 21 segments told apart), the print step with either ramp the shorter, the largest step from the output edge, the start grid, the instance's port order, the merged tables, the stored output levels, the load capacitors in the rendered arc deck (FAx1's CON and SN both loaded and altered at every point, exactly one on INVx1), what a refined point expects from its neighbours, the grid rounds with the simulator replaced (round count, its limit, a rerun and a second miss), stale stored cells in a partial rebuild, and a pin's input charge as the largest over its arcs with unequal charges in both orders |
| `tests/cells.test` | tcltest | Liberty functions, side states, senses and `when` against a truth table worked out in the test, every cell's pins, directions and truth tables against the kit's own Liberty, and the sets and corner against `signoff/` |
| `tests/liberty.test` | tcltest | the writer's header, units, tables, `when` and `sdf_cond`, read back and read by OpenSTA, and the comment of a two-output cell (in FAx1's cell group, not in INVx1's) |
| `lut`, `noise` | our benches, judged by signoff's `spec` | device tables against fresh operating points and `.noise` runs at 10, 50 and 100 C (5%); below VGS = -0.1 V the capacitances only |
| `tests/table.test` | tcltest | playback of a synthetic table whose corners all differ (off the grid in both axes, first and last intervals, between temperatures, below 10 mV, VDS = 0 against gds0 * VT, at -0.875 and -0.105 V), the cubic stencil in the second-to-last interval of VGS, of VDS and of both and in the last of both, on a Cgg that is no polynomial, against the cubic through the points the stencil must use (also through a set of one temperature), the refusal of current, gm/ID and gds just below -0.1 V and the floor check both ways, every refusal just past its limit, refused temperature points, the worst record in both orders, broken table files, sweep files and noise logs, and that the benches check one point in every interval of their grids and none on a grid line |
| `tests/playback.test` | tcltest | playback on synthetic tables on the real bias grids and four temperatures, written by the test from smooth functions whose corners all differ, against the former tcllib Lagrange form at 261 fixed-seed points (every quantity, VGS below and above -0.1 V, VDS near each quantity's first row, the last interval of every axis, temperatures off the grid) to 1e-9, grid points against the file's values, slack at the axis ends and refusals just past them, one parse per file and a new parse after a change of size or time, garbled, cut and reordered files, the quick reader's pattern against `string is double` on 3,000 drawn fields, the draw at one temperature off the grid and at a table's own through the rows kept over 1/T, and playback files (the text's values exactly, a file made from an earlier text passed over, a cut or garbled one refused) |
| `tests/stack.test` | tcltest | one device against the table exactly, devices in parallel against the sum of their currents and a hand bisection, two devices against a bisection of the middle node written in the test (unequal gates in both orders, both polarities, temperatures off the grid), a solved stack walked back to its top, the three-high nmos_rvt stack and the XNOR2xp5_R pull-down against direct operating points (2%), and the refusals: a current past what the stack carries, a solution below VGS = -0.1 V, a missing set, garbled devices, voltages and switching index, and a search one step short of its need |
| `tests/devices.test` | tcltest | Cgg, Cgs and Cgd of the tables against AC gate currents of the same device, gm against the slope of the current table, noise at 1 MHz against sqrt(2 q ID) in weak inversion, the benches on good tables (each printed figure above 0 and within 5%) and on broken inputs, and withheld devices |
| `pincap` | our bench, judged by signoff's `spec` | pin capacitance from the C-V tables and the layout capacitance against ngspice charge over swing, every pin, side state and edge of the set at each corner (5%) |
| `tests/pincap.test` | tcltest | the layout part of INVx1_R and NAND3xp33_R pins summed in the test from the capacitor lines of the kit's netlist, the gate-charge integral on a synthetic table with a closed form (NMOS, PMOS, a swapped drain, a moving source, VDS = 0, the table's edges just inside and just past), the device part of an inverter against a transient of the same devices, INVx1_R pin A through the whole method against the bench's charge over swing (5%), NAND2xp33_R pin A's falling value taken from the sweep down, the netlist reader's and sweep reader's refusals (a sweep in the wrong order among them), the worst pin and held-back pins in both orders, the Liberty reader and the bench's refusals |
| `predict` | our bench, judged by signoff's `spec` | the `lut` predictor's critical-arc delay of the set's study cells against the kit's table at the bench's input slew and the kit's own load capacitance, median at tt (25%), with the `ngspice` and `ieff` medians and both transient predictors' costs printed beside it |
| `tests/predict.test` | tcltest | INVx1_R's falling delay in the bench against ngspice's own `meas` of the same circuit (1%), delays that differ at 25 C and 125 C, the loads in the rendered transient and operating-point decks (four INVx1 on each of FAx1's outputs, four on NAND2xp33's one, an output given no node refused), the critical arc in both orders, k per edge from the support cells, each stage taking its own edge's k, the `ieff` form's two stages of BUFx8_R from table values read in the test, FAx1_R's CON stage on B to SN taking the loads of CON's own edge, a given k applied unchanged, the `ieff` form without its device tables, the step bound at and just above its limit, the fastest edge taken from both edges in both orders, missing or garbled, and taken by both the probe and the final run, each edge's load from that edge's pin records, with a missing edge or a garbled total refused, the kit's timing group by `when`, NAND3xp33_R's kit delay at 8 ps and 2.46 fF (23.1 and 28.6 ps), and the median with support cells refused |
| `tests/tabledev.test` | tcltest | the `table2d` writer read back by ngspice off both grids and in the last intervals, bilinear playback and its refusals, the axes (zero kept, ends at -1.05 and 1.05 V, neighbouring cells within 1.5, graded widths, a failing cell split both ways), the centre check just inside and just past both bounds, R table devices against BSIM-CMG at biases off both grids (nfin 3 of each polarity at 25 C, NMOS nfin 2 at 125 C, in weak and strong inversion, reversed and in the last intervals; current within 0.5% above the floor, charges within 1e-19 C), every table's worst centre from the device step, missing and garbled table files, INVx1_R's `lut` delays within 0.5% of `ngspice` at 0.7 and 0.25 V, NAND3xp33_R's `lut` ratio within 0.002 of `ngspice` at 0.45 V, every study cell's table bench at 0.85 V inside the tables, a bench at 1.1 V failing and the peak check at 1.0499 and 1.0501 V, a run without its peaks, and a temperature without table devices |
| `tests/tid.test` | tcltest | the scan grid, a known root (6 steps), a curved f, no root, two roots, a root in the last interval and one exactly on a scan point, a bisection one step past its limit, the median of six with an even count and with a missing crossing, and the committed file: supplies 1 mV apart and just past it, a crossing against none, a missing row, a missing file and garbled ones |
| supply check | `bin/betsi tid --check` in `make check` | NAND3xp33 and XNOR2xp5 in every flavour, by every predictor, against `results/tid_supply.tsv` within 1 mV |
| table device centres | every run of the devices step | each table's cells at their centres, 0.5% of the current above the floor or 1e-19 C of charge, refined for at most 4 rounds |
| table device range | every measured run of the `lut` predictor | the largest abs(VGS) or abs(VDS) of any table device within 1.05 V |
| `tests/stages.test` | tcltest | switch-level levels against every cell's function in every vector, the stages of INVx1, NAND3xp33 (switching device at the rail end or the net end), BUFx8, XNOR2xp5, FAx1 to SN and AOI22xp5, the shorter of two paths in both orders, and the refusals |
| `tests/pending.test` | tcltest | the rules of `bin/betsi pending-check` below, on rows that keep and rows that break each rule |
| pending rules | `bin/betsi pending-check` in `make check` | a row naming an accuracy check (`arcs`, `reference` or a `spec` row of the locked limits) may only say `not built:` or `tool:`, a `not built:` row may not name a bench that exists, and every row gives a reason of three words or more; a `*` in the key's name or item, or a key with no item, is expanded over the configurations and their spec rows first |
| stored operating point | every library build | the check above, at one point per cell, within 0.5% |

`tests/all.tcl` runs every `tests/*.test` in its own `tclsh` and ends with `N passed, N failed`. A test listed in `tests/known_misses.txt` is reported as a listed miss and does not fail the run, and one that passes again fails the run until it leaves the list.
