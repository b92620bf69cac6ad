Design review
=============

The first table holds the findings of the review of the plan, one row per
finding, with what we did about each and the test or run that covers it. The
second holds the cases of a second review of the plan. Later reviews of the
revised plan, of the plan's latest changes, of the repair before the fit and
after the fit was blocked, and one reading of the plan that this last review
changed, carry on the numbering in the last five tables (15 to 21, 22 to 25,
26 to 29, 30 to 33 and 34 to 37). Where a later finding changed an earlier
fix, the earlier row says so. A finding or case whose part is not built yet
names the part that will carry it, and that part stands in
``signoff/pending`` until it is built.

Until finding 32, "LUT predictor" meant the delay form k*C*V/Ieff with
currents and charges from the device tables. That form is now the
effective-current form (``ieff`` in the code and the output files), and the
LUT predictor (``lut``) is the predictors' bench run with table devices. The
rows below use the new names. The ``lut`` bench of ``signoff/devices.toml``
is neither of them: it checks the device tables' playback.

.. list-table:: Findings of the review of the plan
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1\. Threshold and prefactor not separable
     - With a fitted prefactor I0(T0), the sets (Vth0, kt1) = (0.323 V,
       -0.05 V) and (0.423 V, +0.05 V) give the same ln ID for nmos_rvt at 0,
       25, 75 and 125 C, and the fit matrix has rank 5 of 6. Vth(T0), kt1 and
       the flavour differences are then arbitrary, and a refit absorbs a
       flipped kt1.
     - high
     - The prefactor is the lead paper's S*mu*VT^2, taken from the card's
       geometry, u0 and ute with no free scale. Vth(T0) - kt1 is reported
       beside it. The kt1 fault flips the sign where the fit stores kt1.
     - The weak-inversion fit (not built yet), with a test that recovers known
       Vth0 and kt1 of both signs from synthetic tables, and the kt1 fault.
       Listed as ``devices:spec:fit_id`` and ``betsi:fault/kt1``.
   * - 2\. No current at VDS = 0
     - At VDS = 0 the device reports ids and gm of exactly 0, so log ID is
       -Inf and gm/ID is 0/0. A cubic on log ID through a VDS = 0 row misses
       by 99.9% at 12.5 mV.
     - high
     - Tables start at VDS = 10 mV and a query below that is an error.
       Current is interpolated as ln(ID / (1 - exp(-VDS/VT))). Finding 22
       later took current and gds down to VDS = 0.
     - ``tests/table.test`` plays current back in the first VDS interval
       and at VDS = 0 (where ID/(1 - exp(-VDS/VT)) must equal gds0*VT) on a
       synthetic table, and refuses gm/ID and noise at 9.99 mV. The ``lut``
       bench checks current, gds and the capacitances at 0.25, 0.75, 1.75,
       3.75 and 7.5 mV against fresh operating points at 10, 50 and 100 C
       (``lut_*`` rows of ``signoff/devices.toml``).
   * - 3\. Kelvin fault at 125 C
     - Passed in kelvin, 125 C becomes 398.15 C. The cards return NaN above
       about 328 C, ngspice finds no operating point, and the fault's build
       fails, which signoff does not count as a catch.
     - high
     - The kelvin fault rebuilds INVx1_R at tt only (``bin/betsi liberty
       --cells INVx1 --stale keep``, which reads the other cells back from
       their stored tables although the patch changed their stamps), which
       runs at 298.15 C where the cards still simulate, and must fail
       ``arcs`` of ``R.toml``. A reviewer's probe found that the catch rests
       on the slew tables, which move by 23% to 73% at 298.15 C, while delays
       near the table's diagonal move by less than 1%. In our run of the
       fault on this repair (signoff R-sample, 2026-12-20) 9 of INVx1_R's 13
       ``arcs`` items failed: four slews (+22.9% to +33.1%), three delays away
       from the diagonal (+14.0% at 10 ps and 46 fF, -13.5% and -15.6%) and
       two leakage states (46,000 and 196,000 pW written against 35 and
       39 pW). One delay item passed. The catch therefore does not rest on the
       slews alone in signoff's own items, but a fault that moved only the
       delays near the diagonal would not be seen.
     - The kelvin ``[[fault]]`` in ``signoff/R.toml`` with the patch
       ``tests/faults/kelvin.patch``. Its build's report states that
       298.15 C lies outside -40 C to 125 C and extrapolates the models,
       and names the two cells read back. Its build took 129 transients and
       11 CPU s by the job logs, against 738 and 115 s when it remade the
       whole R library (same machine, 2026-12-20).
       ``tests/spice.test`` runs a deck at 398.15 C and shows that it is a
       failed run with no cache entry.
   * - 4\. One configuration name for two sets
     - Sample and full runs shared one configuration name. A pending row for
       a cell outside the sample (FAx1) had nothing under it in the sample
       run, and signoff fails a run with "nothing fails under the pending
       row".
     - high
     - Configurations are named ``NAME-$set`` (``R-sample``, ``R-full`` and
       so on). Each includes its locked ``NAME.limits.toml`` and
       ``signoff/sets/NAME_$set.toml``, and ``[[rebuilt]]`` is in the sample
       set file.
     - CI's sample run, with pending rows.
   * - 5\. Layout capacitance left out of pin capacitance
     - On NAND3xp33_R pin A with B = C = 1, the C-V device sum is 0.196 fF
       (0.27 fF with the whole netlist but no capacitors), and ngspice charge
       over swing is 0.508 fF. The rest is the layout capacitance on the pin's
       net, with the coupling to Y counted twice, so the 5% bound could never
       pass.
     - high
     - The device gate charge is integrated along the cell's quasi-static
       trajectory, and the pin net's ``PM_*`` capacitance is added with each
       coupling weighted by the other node's swing. The reference uses the
       same side state.
     - The ``pincap`` bench (``bin/betsi check pincap``, the ``pincap`` row
       of ``R.toml``, ``L.toml`` and ``SL.toml``) on every pin, side state
       and edge of every sample cell at tt, against ngspice charge over swing.
       ``tests/pincap.test`` (1.x) sums the layout part of INVx1_R pin A and
       NAND3xp33_R pin A from the kit's netlist in the test and compares the
       method's; (7.1) compares the device part of an inverter with a
       transient of the same devices.
   * - 6\. Calibrated model predictor
     - The exponential model gives 6.1e4 times ngspice's Ieff at 0.7 V and
       25 C. Calibrated there, its delay at 0.25 V comes out 6.1e4 times too
       large although its current is within 1%.
     - high
     - Neither predictor is calibrated. Both use k = 1/2 and the same C, so
       each one's delay error is the error of its Ieff and C. Points outside
       the fit window are marked. Finding 25 later replaced k = 1/2 with a k
       measured on the support cells.
     - ``tests/predict.test`` 5.1, which works out k*C*V/Ieff of both stages
       of BUFx8_R from table values read in the test (each Ieff from single
       devices with the parallel fingers counted, the inner C against the
       C-V tables at mid-swing with the net's layout capacitance, within
       20%), and 5.2, which applies a given k unchanged. The
       effective-current form is built. The model predictor is not, because
       the fit is not, and it is listed as ``betsi:tid/predictors``.
   * - 7\. Operating point solved for every transient
     - FAx1_R with A=0, B=1, CI=0 at 0.7 V took 53 s (about 188,000
       iterations) to find its operating point before a 0.5 s transient, and
       another vector took 110 s (420,000). Every table point in such a side
       state pays it again.
     - high
     - One operating point per cell, input vector and corner is solved and
       stored (``decks/op.sp``, written with ``wrnodev``), and every transient
       starts from it. We changed one thing from the plan: the stored point
       goes in as ``.ic`` without ``uic``. With ``uic``, ngspice left the
       BSIM-CMG devices' internal nodes, which take no ``.ic``, at 0 V. In
       NAND2xp33_R with A=0, B=1 the stack node then fell from 0.67 V to
       0.22 V at the first step and moved the A-to-Y fall delay by 0.8%.
       Without ``uic`` ngspice holds the stored nodes while it solves the
       rest.
     - ``tests/spice.test`` compares a transient from the stored point with
       one that solves its own (within 0.5%). Every library build repeats
       this at one point per cell, fails beyond 0.5% and lists the pair in
       its report. The cost on FAx1 waits for that cell
       (``betsi:charz/op-cost``).
   * - 8\. CI over budget
     - The sample Liberty alone came to 37 to 127 CPU minutes. With signoff,
       a kelvin fault that rebuilt every R library and a card swap at three
       corners, CI came to 61 to 145 minutes on 2 cores, against a limit of
       60.
     - high
     - The budget is counted in transients and includes signoff and each
       fault's build. Each fault rebuilds only what it must fail (the card swap
       NAND3xp33_R's netlist, the kelvin fault INVx1_R at tt). ``.ci/run``
       prints ``nproc``, the elapsed time of each part and the transients of
       the sample libraries. A run of ``.ci/run`` on a clean clone on
       2026-12-19, held to 2 cores with ``taskset``, simulated 1,515
       transients for the three sample libraries (43 CPU s by the job logs)
       and took 59 s and 89 CPU s in all, signoff and its two faults
       included.
     - The figures in CI's log of each landing are the record.
   * - 9\. Sample run rewrites the committed supply
     - The sample's supply search rewrote the committed flavour supply from two
       cells. A 2.5 mV shift changes the 5 mV step and moves delays by about
       2.2%, more than ``[[rebuilt]]`` allows (1% or 0.5 ps), so the check
       breaks.
     - medium
     - Only the full study writes ``results/`` and ``reports/``. CI writes
       ``build/tid/`` and compares each sample cell's supply with the
       committed one, within 1 mV.
     - The sample's supply comparison in CI (``bin/betsi tid --cells
       NAND3xp33,XNOR2xp5 --check results/tid_supply.tsv``), which fails on
       a supply more than 1 mV from the committed one, and
       ``tests/tid.test`` 3.2 (1 mV apart and just past it). Only
       ``--commit 1``, which refuses a search of fewer than the six study
       cells, writes ``results/`` and ``reports/``.
   * - 10\. New grid point on a check temperature
     - A miss at the 100 C check corner, mended with a 100 C table, turns the
       check point into a grid point and leaves 100 to 125 C untested.
     - medium
     - A new temperature point never falls on a check temperature (10, 50 or
       100 C).
     - ``add_temperature`` in ``lib/betsi/devices.tcl`` reads the check
       temperatures from the locked corners of ``devices.limits.toml`` and
       refuses them. ``tests/table.test`` (5.x) shows 10, 50 and 100 C
       refused and 90 C taken. No point has been added so far.
   * - 11\. Cost of hashing the OSDI library
     - tcllib's SHA-256 takes 2.83 s for the 746 KB OSDI library, against
       8 ms for ``sha256sum``. Hashing it for every deck would cost more than
       the simulations.
     - medium
     - Digests come from ``sha256sum``, once per step in the parent process
       (``digests`` in ``lib/betsi/spice.tcl``).
     - ``tests/spice.test``: a changed model file gives a new key.
   * - 12\. Energy check with no energy written
     - The plan said energy was checked against the factor 1.35, and no
       ``internal_power`` is written.
     - low
     - The plan now says energy is compared once it is written. Our libraries
       write no ``internal_power``, which is a later step.
     - None needed.
   * - 13\. Leakage floor of the fit window
     - Read as the table's ID at VGS = 0, the leakage floor would leave the SL
       window at 125 C empty (lower edge 0.18 V, upper edge 0.085 V).
     - low
     - The floor is the non-channel current (gate and GIDL) that the device
       reports. The fit report gives the number of points in each window.
     - The weak-inversion fit (not built yet), through the window counts in
       its report. Listed as ``devices:spec:fit_id``.
   * - 14\. Temperature lost at ``reset``
     - A probe deck looped ``alterparam``, ``option temp``, ``reset`` and
       ``tran`` over 25 C and 125 C, and the delays at both temperatures
       agreed to the last digit, because ``reset`` restores the netlist's
       options. With ``option temp`` after ``reset`` the ratio d(125)/d(25)
       ranged from 0.61 to 1.11. Every temperature corner would silently have
       been the first.
     - high
     - Every deck writes ``option temp`` in its ``.control`` block and uses
       no ``reset``. Every run's log line "Doing analysis at TEMP" is checked
       against the temperatures the deck asked for, and a mismatch is a
       failed run.
     - ``tests/spice.test``: 25 C and 125 C in one session give different
       currents, a forged log with the wrong temperature is refused, and a
       deck that drops its second temperature line fails.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 16 18 8 40 18

   * - Case
     - What was seen
     - Verdict
     - Rule for the part that will carry it
     - Where it stands
   * - 1\. TID libraries built at the previous run's supply
     - Reasoned from the step table, not simulated (no supply search
       yet): a study would build tid25 and tid125 at the supply the
       previous study committed, and on the first study the file does
       not exist.
     - holds (reasoned)
     - In the full study the liberty step reads this run's supply from
       ``build/tid/``, and only the sample reads the committed
       ``results/tid_supply.tsv``. Before anything is committed, a library or
       signoff corner whose voltage differs from the new supply fails.
     - ``signoff/pending``, ``betsi:review2/1``
   * - 2\. Model predictor compared at 0.7 V
     - An exponential through an nmos_rvt device's currents at VGS =
       0.10 V and 0.15 V (VDS = 0.7 V) gives 6.0e4 times ngspice's
       current at VGS = 0.7 V
       (``tests/cases/review2/case2_weakinv_extrapolation.sp``). This
       estimates the model predictor's error; the fit is not built.
     - holds
     - The comparison with the kit's tables at 0.7 V applies only to a
       predictor whose stated domain holds 0.7 V. The model predictor writes
       no delay there and the report says why. It is checked inside its
       window by ``fit_id``.
     - ``signoff/pending``, ``betsi:review2/2``
   * - 3\. First stage of two-stage cells left out
     - BUFx8_ASAP7_75t_R driving four INVx1 inputs from a 20 ps ramp:
       the first stage is 66% of the rising delay and 68% of the falling
       one (``tests/cases/review2/case3_bufx8_stage_split.sp``).
     - holds
     - The effective-current form and the model predictor sum k*C*V/Ieff
       over every stage of the critical arc. Each stage uses its own devices
       and edge, and an inner stage's C is the gate and layout capacitance
       of the internal net it drives. The LUT predictor simulates the whole
       cell, so it has every stage by construction.
     - The stage finder (``tests/stages.test``: two stages for BUFx8, and
       for XNOR2xp5 and FAx1 to SN in the side states that have them) and
       ``tests/predict.test`` 5.1, which sums both stages of BUFx8_R from
       table values read in the test. The effective-current form sums every
       stage. BUFx8_R's delay by this form was 16.9 ps against 23.3 ps in
       its ngspice bench at 0.7 V and 25 C (a run of
       ``betsi::predict::predictors`` on the sample build of 63c6177,
       2026-12-20). The model predictor is not built.
   * - 4\. Paths that never time FAx1 or BUFx8
     - Yosys with ``abc -liberty`` mapped a 4-bit adder onto a probe
       library of the eight cells (cut from the shipped Liberty for this
       run only) as 4 INVx1, 4 MAJIxp5 and 8 XNOR2xp5. ABC does not map
       the two-output FAx1, and BUFx8 is not used.
     - holds
     - A design instantiates every library cell, with both FAx1 outputs in
       use, and a path through each cell is exported. The ``paths`` bench
       fails if a cell of the set lies on no exported path.
     - ``signoff/pending``, ``betsi:review2/4``
   * - 5\. Pin capacitance needs VDS below 10 mV
     - A DC sweep of INVx1_ASAP7_75t_R's input: one device or the other
       has abs(VDS) below 10 mV with abs(VGS) above 0.35 V over 0.58 V
       of the 0.7 V swing, about three fifths of each device's
       integrated gate capacitance
       (``tests/cases/review2/case5_inv_vds_trajectory.sp``).
     - holds
     - The capacitance tables get a VDS = 0 row and accept queries down to it.
       The 10 mV floor stays for ID, gm/ID, gds and noise. Finding 22 later
       took ID and gds down to VDS = 0 as well.
     - The C-V tables have a VDS = 0 row (``lib/betsi/devices.tcl``). The
       ``lut`` bench checks Cgs, Cgd and Cgg at five VDS values below
       10 mV, and ``tests/table.test`` (3.x) plays capacitance back at
       0.3 mV and 7 mV. The ``pincap`` bench integrates the gate charge
       through these rows on every pin of the sample cells; at INVx1_R pin A
       it holds the method to ngspice charge over swing for a rising and a
       falling input. ``tests/pincap.test`` (3.1) integrates a synthetic
       table along a trajectory that ends at VDS = 0.

.. list-table:: Findings of the review of the revised plan
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 15\. No supply inside the model predictor's domain
     - For nmos_rvt with one fin (m about 1.02, Vth(T0) about 0.335 V, kt1
       about -0.046 V) the fit window's upper VGS edge at 125 C is about
       0.249 V. The model's bias point VGS = V then needs V of at most
       0.249 V, while its point VDS = V/2 needs at least 0.274 V to reach
       4VT. The L and SL edges (0.186 V and 0.130 V) lie below the scan's
       start at 0.25 V. If no model delay were written outside the window,
       the model would give no f(V) and the sample's supply search could not
       run.
     - high
     - The model predictor is evaluated over the whole scan, and a point
       outside its window is marked as an extrapolation. Its crossing is
       recorded with its distance above the window edge, and the report
       gives "no supply inside its domain" for it.
     - The model predictor (not built, because the weak-inversion fit is
       not), with a test that a crossing outside the window is marked. The
       supply search runs the ngspice, LUT and effective-current predictors.
       Listed as ``betsi:tid/predictors``.
   * - 16\. Undecided side inputs in exported paths
     - ``write_path_spice`` takes the first cube of the Boolean difference
       for the side inputs. In XNOR2xp5 and the SN output of FAx1 every side
       input is undecided and is tied to ground, so an arc of positive sense
       is replayed as Y = !A. Every later stage then switches the other way,
       and the end point's measure times the wrong edge or none. AOI22xp5
       pin A1 gets B1 = B2 = 0, which is not its slowest side state.
     - high
     - Before each export the side nets of every stage are held at its
       arc's ``when`` state with ``set_case_analysis``, and the design is
       timed again. The ``paths`` bench checks the edge direction of each
       stage in the replay against OpenSTA's path.
     - The ``paths`` bench (not built yet) on the adder, which maps to
       8 XNOR2xp5 on R, and on the every-cell design, with a test that a
       swapped stage edge fails. Listed as ``R:spec:paths``,
       ``L:spec:paths`` and ``SL:spec:paths``.
   * - 17\. Literal supply in the TID corners
     - The plan gave the tid25 and tid125 corners of ``R.toml`` a literal
       ``vdd``. After the first full study (a median of 0.525 V, say) the
       libraries would carry the new supply while signoff simulated the old
       one, ``liberty`` would fail on the voltage, and the report step's own
       check would stop ``make study``. Every 5 mV move of the supply would
       do the same.
     - medium
     - The liberty step writes the TID corners, with the supply it used,
       into ``build/signoff/<flavour>_<set>_corners.toml``, and the
       configuration includes that file.
     - The supply search and the TID corners (not built yet), with a test
       that a library whose generated corner disagrees with it stops the
       report step, and the first full study. Listed as
       ``betsi:tid/supply``, the ``betsi:corner/<flavour>/tid25`` and
       ``tid125`` rows, and ``betsi:review2/1``.
   * - 18\. Kit-median gate parked in the pending list
     - The plan let a predictor that missed the kit's 25% median stand in
       the pending list, although a kit-median gate must fail CI and may
       never stand there. A miss is plausible. A stack of three nmos_rvt
       devices (nfin 3, 0.7 V, 25 C) carries 0.395 of one device's Ieff
       rather than 1/3, so dividing by the depth makes NAND3xp33's fall about
       19% slow before k adds its own error.
     - medium
     - The gated predictor's kit median is a locked ``spec`` row
       (``predict_kit``, tt only) fed by the ``predict`` bench, and a miss
       fails CI. Stack currents are solved from the device tables instead of
       divided by the depth. Finding 25 sets the scale k, and finding 32
       later moved the gate from the effective-current form to the LUT
       predictor.
     - The ``predict_kit`` row of each flavour in CI, fed by the ``predict``
       bench. While the row judged the effective-current form, the median
       of the sample's study cells NAND3xp33 and BUFx8 was 23.95%, 20.60%
       and 17.74% in R, L and SL (the signoff runs committed with 6ffffda).
       The stack solver is tested against the same stack simulated in
       ngspice (``tests/stack.test`` 3.1, within 2%). The 0.395 holds with every gate of the stack at V/2
       at Na's second point. With only the switching device there, as
       ``betsi::stack::ieff`` places it, the ratio is 0.431 in the tables and
       in ngspice.
   * - 19\. Where the kelvin patch is placed
     - Planted inside the simulation layer, the kelvin patch would make the
       deck say 298.15 while the request said 25. The log check would void
       every run, no library would be written, and ``arcs`` would fail on a
       missing file, which is the simulator-error outcome that the fault
       must avoid.
     - medium
     - None needed. ``tests/faults/kelvin.patch`` changes
       ``deck_temperatures`` in ``lib/betsi/spice.tcl``, where the
       characteriser hands the corner's temperature to the simulation layer.
       The deck and the log check both take their temperature from it, so
       they agree and the library can be written at 298.15 C.
     - The kelvin ``[[fault]]`` in ``signoff/R.toml``, which must fail
       ``arcs``.
   * - 20\. FAx1 transient that solves its own operating point
     - FAx1_R with A rising, B = 0 and CI = 1 fails at its initial point
       with "timestep too small; initial timepoint" at ``xdut.n_m0_g`` under
       the characteriser's options (``klu method=gear reltol=1e-4
       chgtol=1e-16 trtol=1``). ``reltol=1e-4`` alone causes it. At the
       default ``reltol`` it runs, and so does the full set of options when
       the transient starts from an ``op`` stored at the default ``reltol``.
       The stored-point check runs one transient that solves its own point,
       so it would void the whole FAx1 build. Such transients are also slow.
       At the default ``reltol`` they took 7 to 107 s over the 18 side
       states, and one ran past 120 s.
     - high
     - The plan first let the comparison transient solve its own point at
       the default ``reltol``. Finding 26 found the cause in the netlists'
       10 uOhm resistors. On the raised netlists every one of FAx1's 18 side
       states, in R, L and SL, solves its own point under the characteriser's
       own options, and its delays and slews agree with the run from the
       stored point within 0.01%. On the raw R netlist 5 of the 18 failed
       to solve their own point, and one more aborted in mid-transient from
       the stored point.
       So the exception is dropped, and every cell runs the comparison under
       the characteriser's options. FAx1 is still budgeted in the CI sample
       by its count of transients.
     - ``tests/cases/fax1_own_point.tcl``, which writes
       ``fax1_own_point.tsv`` (one transient of each kind per side state, at
       20 ps and 2.88 fF). The FAx1 build waits for its part, listed as the
       ``betsi:cell/<flavour>/<corner>/FAx1_ASAP7_75t_<flavour>`` rows, and
       the cost of its side states as ``betsi:charz/op-cost``. In the
       predictors' bench, with the INVx1 driver and loads around it, FAx1_R
       (A to SN, B = CI = 1, 0.7 V, 25 C) still failed to solve its own point
       at ``reltol=1e-4`` ("timestep too small; initial timepoint" at
       ``xdriver.n_m0_d``), so that bench starts every edge from operating
       points stored at the default ``reltol``, and FAx1 then runs in it.
       The LUT predictor's bench stores no point, because ngspice loads the
       table files again at each analysis, so each of its transients solves
       its own point under ``reltol=1e-4``. ``tests/tabledev.test`` 5.3 runs
       FAx1_R's critical arc that way at 0.85 V.
   * - 21\. ABC fails on a library with no buffer
     - Yosys 0.69's default ``abc -liberty`` script (with ``&nf``) stops
       with "ABC failed with status B" when the library holds no buffer. The
       sample library (INVx1, NAND2xp33, NAND3xp33) fails this way on a
       4-bit adder, and so does a library of the kit's own tables for the
       same three cells. With BUFx8 added the adder maps (37 cells). The
       requirement that Yosys maps a small design onto every library written
       could then never pass on the sample.
     - medium
     - Mapping uses ``abc -liberty LIB -script +strash;dch,-f;map;topo``,
       which maps the adder onto the three cells. BUFx8 is still to join the
       sample of every flavour as a study cell. Finding 23 shows why adding
       BUFx8 alone would not be enough.
     - The mapping step (not built yet) on every sample library in CI.
       Listed as ``betsi:sta/mapping``.

.. list-table:: Findings of the review of the plan's latest changes
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 22\. Stacks need current below VDS = 10 mV
     - In XNOR2xp5_R, A to Y falling with B = 1, the fully-on device under
       the switching one sits at 9.8 mV at 0.7 V, 3.4 mV at 0.6 V, 0.86 mV
       at 0.5 V and 0.23 mV at 0.4 V (4.0 mV at 125 C and 0.5 V). Every scan
       point near its crossing at 0.535 V would ask the tables below their
       10 mV row, and the CI supply search would stop. MAJIxp5_R rising,
       AOI22xp5 L and SL falling and NAND3xp33 pin A do the same.
     - high
     - Current is tabulated as ln(ID / (1 - exp(-VDS/VT))), which tends to
       ln(gds0*VT) at VDS = 0. The tables gain rows at 0, 0.5, 1, 2.5 and
       5 mV, and current and gds answer down to VDS = 0. gm/ID and noise
       keep the 10 mV floor. For current this replaces the floor of
       finding 2.
     - The ``lut`` bench over the new interval (current and gds at five
       VDS values below 10 mV, at 10, 50 and 100 C), and
       ``tests/stack.test`` 4.1, which solves the XNOR2xp5_R pull-down at
       0.5 V and 25 C against an ngspice operating point of the same two
       devices (0.2925 uA, with the B device at 0.855 mV, within 2%). The
       effective-current form solves every stack this way. The LUT
       predictor's table devices answer at any VDS of their range.
   * - 23\. A library that lacks BUFx8
     - A BUFx8 that misses its bound is left out of its library, which then
       holds no buffer. The default ABC script fails on it ("status B"), the
       every-cell netlist no longer links and ``paths`` fails. None of that
       can stand in the pending list, so one listed miss would fail CI.
     - medium
     - Mapping uses a script that needs no buffer (finding 21). The
       every-cell design and the coverage rule of ``paths`` are built from
       the cells that the library holds.
     - The mapping step (not built yet), with a test that maps onto a
       library without BUFx8. Listed as ``betsi:sta/mapping``, with the
       coverage rule under ``R:spec:paths``, ``L:spec:paths`` and
       ``SL:spec:paths``.
   * - 24\. Transients abort at a long largest step
     - In the predictors' bench (20 ps ramp, INVx1 driver, four INVx1 loads,
       KLU, 0.7 V, 25 C, ``reltol=1e-4``) NAND3xp33_R aborts with "timestep
       too small" at 144 ps when the largest step is 20 ps, and runs at
       10 ps or less. BUFx8_R aborts at 1.145 ns with a 10 ps step and runs
       at 5 ps. The failing node is the driver's output, so aborts are not
       limited to FAx1 or to the initial point, and every bench is exposed.
     - medium
     - The characteriser sets the largest step of every transient it
       measures (template ``decks/arc.sp``) from the fastest output edge
       that the transient must resolve, divided by 40. The input ramp is
       written as 20 equal segments of a piecewise-linear source, so
       ngspice steps on its vertices and the ramp no longer caps the whole
       run (this replaced a bound that also took the ramp, after the repair
       before the fit). The step is set to 0.8 of the bound on the edge
       expected at the point and is held to the bound on the edges the run
       measured. A point that misses runs once more, and a second miss
       stops the build. A template added later must do the same, and BUFx8
       is budgeted beside FAx1.
     - ``tests/step.test`` (INVx1_R at 320 ps within 0.3% of a run at a
       0.1 ps step, and INVx1_R and NAND3xp33_R pin C at 5 ps with 5.76 and
       46.08 fF within 0.3% of a run at a 0.05 ps step),
       ``tests/measure.test`` (a step exactly at the bound and just above
       it), ``tests/charz.test`` (21 vertices per edge, a rerun and a second
       miss), and every library build, which runs each grid point at its own
       largest step. The predictors' bench (``decks/predict.sp``) takes 0.8
       of its fastest edge (the cell's input or output) over 40 from a
       probe, and a run whose step exceeds the bound on the edges it
       measured stops (``tests/predict.test`` 5.4, a step at the bound and
       just above it). It has run on INVx1, NAND2xp33, NAND3xp33, BUFx8,
       XNOR2xp5, AOI22xp5 and MAJIxp5 in R at 0.7 V and 25 C, and on
       NAND3xp33_R at 0.25 V, 25 C and 125 C, and on FAx1_R at 0.7 V and
       25 C, without an abort.
   * - 25\. k = 1/2 against the kit's tables
     - For NAND3xp33_R (C to Y, 0.7 V, 25 C, bench load 2.46 fF, input slew
       about 8 ps) the kit's table gives 23.1 ps rising and 28.6 ps falling.
       With k = 1/2 the load alone gives about 39 ps and 32 ps, 39% above the
       kit before the cell's own capacitance is added, so a kit-median gate
       with k = 1/2 could never pass.
     - high
     - k is measured once per flavour and output edge on the support cells
       INVx1 and NAND2xp33, as the ngspice bench delay over C*V/Ieff at
       0.7 V and 25 C. It is applied unchanged to the study cells at every
       supply and temperature, as Na et al. took their scale from inverters.
       ``predict_kit`` judges the study cells only. The model predictor stays
       out of the comparison at 0.7 V (case 2 of the second review) and
       writes no delay there. Since finding 32, k serves the
       effective-current form only, and ``predict_kit`` judges the LUT
       predictor, which needs no k.
     - ``tests/predict.test`` 5.2 (a given k applied unchanged) and 4.3 (a
       support cell in the judged median is refused), and the ``predict``
       bench, which prints k and the effective-current form's median beside
       the gated figure. Measured k at 0.7 V and 25 C: R 0.260 rising and
       0.296 falling, L 0.292 and 0.328, SL 0.333 and 0.356
       (``bin/betsi check predict`` at 63c6177, 2026-12-20).

.. list-table:: Findings of the review of the repair before the fit
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 26\. 10 uOhm resistors stall FAx1
     - Every flavour's kit netlist holds 251 resistors of 10 uOhm (``r16 1 7
       1e-05`` in ``PM_FAx1_ASAP7_75t_R%7``, and one in NAND3xp33's Y net).
       A conductance of 1e5 S beside the devices' microsiemens leaves the
       matrix badly conditioned. A DC sweep of FAx1_R pin A with B = 0 ran
       past 40 s, and the own-point transient failed at ``reltol=1e-4``. The
       plan had blamed a capacitor-only node and allowed a shunt.
     - high
     - The netlist step raises every resistor below 1 mOhm to 1 mOhm and
       counts them in the netlist's first line (2 in FAx1, 1 in NAND3xp33,
       none in the other six cells). The set files point signoff at those
       netlists with the ``netlist`` key, so signoff simulates what we
       characterise. There is no shunt rule. FAx1's own point was measured
       again (finding 20). Because signoff now reads the netlist step's own
       files, a model card swapped in that step reaches signoff's runs too
       and ``arcs`` can no longer see it. The card-swap fault is therefore
       caught by ``tests/netlists.test``, which holds every written element
       to the kit's text.
     - ``tests/kit.test`` (0.99 mOhm raised, 1 and 1.01 mOhm kept, ``10u``
       and ``1m`` read, a garbled or short line refused, the count in the
       header). ``tests/fax1.test``: FAx1_R's sweep of pin A with B = CI = 0
       finishes on the raised netlist with 141 points each way, and one
       FAx1_R delay point against the raw netlist within 0.01 ps, which
       misses (with CON loaded like SN, ``cell_rise`` 0.0136 ps apart,
       ``rise_transition`` 0.0040 ps and the other two tables within
       0.0001 ps) and is a listed miss in ``tests/known_misses.txt``.
       ``tests/netlists.test`` and the card-swap ``[[fault]]`` of
       ``signoff/R.toml``.
   * - 27\. Off devices far below VGS = 0
     - The floor of -0.1 V came from pin-driven devices only. In AOI22xp5_R
       with A1 falling and A2 = B2 = 1, B1 = 0, the node between the PMOS
       pairs sits at 42.5 mV while Y is low, so B2's PMOS has VGS = -0.657 V
       in the tables' magnitude form. The effective-current form reads Cgd
       of the stage's output devices there at every supply of the scan, and
       the query would fail.
     - high
     - The tables run from -0.9 V, in 50 mV steps up to -0.1 V and 10 mV
       above, with ``lut`` check points in every new interval. Building
       them showed that the card's channel current has a floor: below a
       corner between -0.18 V (nmos_rvt, 0 C) and -0.66 V (pmos_slvt,
       125 C) it no longer depends on VGS, and a cubic can't follow that
       corner. Current, gm/ID and gds are therefore played back from
       -0.1 V only, a table whose current is on its floor at -0.15 V fails
       to load, and the capacitances are played back over the whole axis.
       The noise grid keeps its own range from VGS = 0.
     - The ``lut`` bench (capacitances below -0.1 V, every quantity from
       -0.1 V; in the CI run of 1a03a9b its worst Cgg was 2.13%, at
       -0.875 V and 50 C). ``tests/table.test`` (playback at -0.875 V and -0.105 V off
       the grid in both axes, the refusal just past -0.1 V, the floor check
       both ways). ``tests/biases.test``: every device of the eight cells in
       every input vector at 0.25, 0.7 and 0.85 V, 25 and 125 C, in every
       flavour, lies on the axis (lowest -0.804 V, in AOI22xp5_R), with the
       AOI22xp5 case among its cases (-0.6575 V).
   * - 28\. The output edge's step in the predictors' bench
     - In the NAND3xp33_R predictors' bench the fastest output edge is the
       INVx1 driver's 9.07 ps fall, so the step is 0.227 ps, and a 2 ns
       window costs 8,832 time points and 4.9 CPU s against 0.25 s at 5 ps.
       At 5 ps the rise delay reads 2.6% long. The CI supply search would
       cost 700 to 1,500 CPU s that the budget did not count.
     - medium
     - Each edge of the bench runs as its own transient from the stored
       operating point and ends a fixed multiple of the probe's settling
       time after its input edge. The bench's cost per supply point is
       measured and budgeted before the TID corners land.
     - The ``predict`` bench, whose job count and CPU time CI prints on every
       landing, with the cost of each transient predictor's benches apart.
       Each edge of the ngspice predictor is its own transient from an
       operating point stored at the default ``reltol``, and ends twice the
       probe's settling time after the ramp. The LUT predictor keeps the
       step and the window but runs both edges in one deck, each transient
       solving its own point, and its probe runs both edges in one
       transient, because every analysis loads the table files again.
   * - 29\. Benches inside the run cache key
     - Moving each bench into its step's module would put it inside the run
       cache key, which hashes every module of ``lib/betsi/``, so an edit to
       a bench's report would rerun every device table and transient.
     - low
     - The benches live in ``lib/betsi/bench/`` (``common.tcl``, ``lut.tcl``,
       ``noise.tcl``, ``pincap.tcl``), outside the key, and ``bin/betsi`` only
       parses options and calls one procedure per command, so it is outside
       the key too. Reports and the commands' sequencing moved to
       ``report.tcl`` and ``steps.tcl``, which are outside the key as well.
     - ``tests/spice.test`` (4.5): one more line in any bench file,
       ``bin/betsi``, ``report.tcl`` or ``steps.tcl`` leaves a job's key
       unchanged, and one more line in ``measure.tcl`` or a new module
       changes it; 4.3 holds every module in the key.

.. list-table:: Findings of the review after the fit was blocked
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 30\. Fit window in moderate inversion
     - The window's upper edge, 2 m VT below the fitted threshold, lies in
       moderate inversion. With the card's S mu VT^2 as the prefactor, the
       fitted threshold sits where ID is about 2 uA per fin, and over the
       window's top 60 mV the local slope factor of nmos_rvt at 25 C rises
       from 1.03 to 1.2. The best fit of the lead paper's model then misses
       by 15% to 21% (NMOS) and 34% to 51% (PMOS) at 10, 50 and 100 C, worst
       at the window's top VGS and VDS 0.8875 V, so ``fit_id`` could never
       pass. Margins of 3 or 4 m VT still left 10% to 21%, because the card's
       NMOS slope factor also grows with VDS (1.025 at 0.14 V, 1.045 at
       0.89 V), which one m can't follow.
     - high
     - The window comes from the device's own slope factor n = 1/(VT gm/ID).
       Along VGS a row stays in the window while n lies within 2% of the
       row's least n, and across VDS the window keeps the rows whose least n
       lies within 1% of the 4VT row's. The fit is minimax (Lawson's
       reweighted least squares), because the bound is on the worst point.
       A probe for the review gave 3.45% to 3.64% worst at 10, 50 and 100 C,
       nfin 1 and 3, for all six devices, against 4.84% to 5.00% by least
       squares on the same windows. The report keeps the model's error over
       the old window beside the gated figure.
     - The weak-inversion fit and its ``fit`` bench (not built yet), with
       tests of each window edge on both sides, and the kt1 fault. Listed as
       ``devices:spec:fit_id`` and ``betsi:fault/kt1``.
   * - 31\. FAx1's CON left open
     - The characteriser and the predictors' bench left FAx1's CON open,
       although CON drives the gates of the SN stage. B to SN (A = 1,
       CI = 0, R, 0.7 V, 25 C) read 41.3 ps in the bench, against 71.5 ps in
       the kit's table and 70.2 ps with CON loaded like SN. Over the kit's
       load index the kit lies 17% to 59% above runs with CON open and
       within +1% to +4.5% of runs with both outputs loaded alike. FAx1's SN
       tables would miss the kit's by up to 59%, and its supply would move by
       about 16 mV.
     - high
     - Every output of a cell carries the arc's load. The characteriser puts
       one load capacitor on every output and alters all of them at every
       point, and the predictors' bench puts four INVx1 inputs on every
       output, in the transient and in the operating point. The
       effective-current form adds those loads to an inner stage whose net
       is another output (CON on FAx1's SN arcs). A Liberty cell with more
       than one output says so in a comment.
     - ``tests/charz.test`` 14.1 to 14.3 (FAx1's arc deck loads CON and SN
       alike and alters both at every point, a CON arc loads SN, a
       single-output cell's deck holds exactly one load),
       ``tests/predict.test`` 1.3 to 1.6 (four INVx1 on each of FAx1's
       outputs in the transient and the operating-point deck, four alone on
       a single-output cell, an output given no node refused) and 5.11 on
       FAx1's CON stage (the loads of CON's own edge), and
       ``tests/liberty.test`` 5.1 and
       5.2 (one comment line inside FAx1's cell group, ahead of its area,
       and none in INVx1's). FAx1 is not in the sample, so the ``predict``
       bench does not run it yet. ``tests/cases/fax1_con_loaded.tcl`` runs
       the same comparison and wrote ``fax1_con_loaded.txt`` (tree
       d5c36ab): 70.65 ps with CON loaded against 71.24 ps in the kit's
       table (-0.8%), and 41.33 ps with CON open.
   * - 32\. Effective-current form misses the temperature ratio
     - The closed form k*C*V/Ieff (Na's Ieff from the tables, k from INVx1
       and NAND2xp33) reads the temperature ratio wrong. For NAND3xp33_R it
       gives 1.026 against 1.111 in ngspice at 0.7 V, and 0.859 against
       0.908 at 0.45 V, so its supplies lay 13 mV to 150 mV from ngspice's.
       With all six study cells, R's ``predict_kit`` median would be 28.9%
       against 25%, and CI would fail once they joined the sample. A
       slew-limited stage is the form's blind spot (BUFx8_R's output stage:
       1.6 ps against 8.3 ps).
     - high
     - The LUT predictor runs the predictors' bench itself in ngspice with
       table devices. XSPICE ``table2d`` elements play back the drain current
       and the total charges Qg and Qd over signed VGS and VDS, and the
       netlist's ``PM_*`` wiring stays. A probe for the review on INVx1_R and
       NAND3xp33_R at 0.7 and 0.45 V, 25 and 125 C, gave delays within 0.12%
       of BSIM-CMG and ratios within 0.0006. The effective-current form stays
       as the study's baseline (``ieff``), reported beside the others and not
       gated, and ``predict_kit`` judges the LUT predictor (its text in the
       lock changed, its bound did not).
     - ``tests/tabledev.test`` 5.1 (INVx1_R at 0.7 V and 0.25 V, 25 C: the
       LUT predictor within 0.5% of ngspice on both edges) and 5.2
       (NAND3xp33_R at 0.45 V: its d(125 C)/d(25 C) within 0.002 of
       ngspice's), the table devices against BSIM-CMG off both grids (3.1
       per polarity and 3.2: current within 0.5% above the floor, charges
       within 1e-19 C), and the ``predict`` bench's ``predict_kit`` row in
       CI, which judges the LUT predictor and prints the ngspice and ieff
       medians and both transient predictors' costs beside it. The supply
       search's sample check will hold the LUT predictor's crossings once a
       full search has written them to ``results/tid_supply.tsv``, whose
       ``lut`` rows are still the effective-current form of 911d3e3.
   * - 33\. Mutants that survived
     - A mutation draw over the predictors, stack, stages, supply search,
       table and kit modules (seed 1797780988) left three real survivors.
       The check that the pin method gave both edges of INVx1's capacitance
       looked at the fall edge twice, the bench's fastest edge was taken
       from the rise edge only, and the start of the cubic stencil could
       move in an axis's second-to-last interval, which no test with
       non-cubic data saw. Four more were equivalent (the stack's switching
       device taken from the other end of a one-element list, a benchmark's
       temperature draw, a window shortened by 1/200, and an unreachable
       branch).
     - medium
     - Tests that fail on each. The loads' capacitance per edge and the
       bench's fastest edge each come from a procedure of their own
       (``load_per_edge``, ``fastest``).
     - ``tests/predict.test`` 5.5 to 5.10 of ``fastest`` and
       ``load_per_edge`` (the faster edge taken with rise faster and with
       fall faster, a missing or garbled edge refused, the probe and the
       final run both taking both edges, each edge's load from that edge's
       records, a missing edge and a garbled total refused), and
       ``tests/table.test`` 2.8 to 2.10 (a bent Cgg that is no polynomial and
       whose grid corners all differ, read in the second-to-last interval of
       VGS, of VDS and of both and in the last of both against the cubic
       through the points the stencil must use, told apart from the stencil
       one point lower, and the same through a set of one temperature).

.. list-table:: Findings of the reading of the changed plan
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 34\. Outputs overshoot the table devices' range
     - The table devices stopped at +-0.9 V, but outputs overshoot. At
       0.85 V a BUFx8_R bench (ramp, INVx1 driver, four INVx1 loads, 0.25 ps
       step) drives each load's output to 0.907 V at 25 C and 0.9001 V at
       125 C (L 0.892 V, SL 0.875 V, NAND3xp33_R 0.875 V). ``table2d``
       returns without setting its output when an input leaves the table,
       and says nothing, so the bench must refuse such a run, and one
       refusal would stop BUFx8_R's supply search at the scan's 0.85 V
       point.
     - high
     - The table devices' axes run from -1.05 V to 1.05 V. Each transient of
       a table bench's measured run prints the largest abs(VGS) or abs(VDS)
       that any table device saw at an accepted time point, and a run that
       prints none, or one beyond 1.05 V, fails. A test runs every study cell's bench at
       0.85 V with its fastest edge.
     - The tables' range (``tests/tabledev.test`` 2.1 reads -1.05 V and
       1.05 V at the ends of both axes of R_n_f3_25C's current), tabledev-5.3 (every study cell's
       critical arc in R at 0.85 V and 25 C, the final runs at the step of
       their fastest edge: every peak within 1.05 V, and the largest above
       0.85 V) and tabledev-5.4 (a bench at 1.1 V fails, and the check takes
       1.0499 V and refuses 1.0501 V), with 5.5 (a run without its peaks is
       no pass).
   * - 35\. CON open in the path replay
     - With every output loaded in the characteriser and the bench, the
       ``paths`` replay would still leave FAx1's CON open, because
       ``write_path_spice`` writes the loads and parasitics of the path's own
       output pin only. An SN stage (B to SN, A = 1, CI = 0) would replay at
       about 41.3 ps against the Liberty's 70.2 ps, 15% to 30% on a path of
       four to eight stages, against the locked 10%. signoff's own ``arcs``
       loads other outputs with the arc's load, as we now do.
     - high
     - The ``paths`` bench adds each multi-output stage's other output net,
       with its design loads and parasitics, to the exported deck, and the
       every-cell design drives CON and SN with equal loads.
     - The timed paths (not built yet), with a test that a replayed SN stage
       has CON loaded. Listed as ``R:spec:paths``, ``L:spec:paths`` and
       ``SL:spec:paths``.
   * - 36\. A transient of the model aborts
     - A transient with the fitted current as a B source and charges from
       the tables, on INVx1_R at 25 C, fails its operating point at 0.85 V
       ("timestep too small"), aborts at 2e-18 s when started from the
       rails, aborts at 0.8 V, and reads 0.38 to 0.53 ps at 0.7 to 0.75 V
       against 13 to 14 ps, because the exponential gives about 1.6 kA per
       device with VGS - Vth = 0.51 V. One abort would stop the supply
       search.
     - high
     - The model predictor keeps the effective-current form only, evaluated
       over the whole scan as a marked extrapolation. There is no model
       transient.
     - The model predictor (not built, because the fit is not), through the
       supply search's sample in CI. Listed as ``betsi:tid/predictors``.
   * - 37\. Fit check outside the fit window
     - On the tables' 25 mV VDS grid the fit window's VDS edge for
       nmos_slvt is 0.45 V (set at 0 C), while the same rule on the check
       points at 10, 50 and 100 C gives 0.4875 V. The worst check error,
       4.26%, lay at 0.4875 V, outside the fit window, so ``fit_id`` judged
       an extrapolation with 0.74% to spare. Other devices read 3.49% to
       3.80%.
     - medium
     - The check deck uses the tables' VDS rows, bounds VDS by the edge that
       the fit stored, and applies the VGS rule to its own points. The
       device's own wider window is reported apart and not gated.
     - The ``fit`` bench (not built yet). Listed as ``devices:spec:fit_id``
       and ``betsi:fault/kt1``.

The same reading found that ``table2d`` plays values back bilinearly (its ENO
fit serves only the derivatives), so on a 10 mV grid weak-inversion current
read up to 1.8% high between points and the conductance near VDS = 0 about
17% low, which a bound of 0.5% of the largest current can't see. The table
devices' axes are therefore chosen from probe lines and refined where a
cell's centre misses, and the current is bounded relatively (0.5% wherever it
exceeds 1e-11 A per fin). ``tests/tabledev.test`` 2.1 to 2.4 cover the axes
and the centre check, and 3.3 holds every table's worst centre from the
device step. Each ``table2d`` instance parses its own file, so the LUT
predictor's cost includes loading its tables, and ``bin/betsi predict`` and
the ``predict`` bench print it with the runs.
