Design review
=============

The first table holds the findings of the review of the plan, one row per
finding, with what we did about each and the test or run that covers it. The
second holds the cases of a second review of the plan. A finding or case whose
part is not built yet names the part that will carry it, and that part stands
in ``signoff/pending`` until it is built.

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
       Current is interpolated as ln(ID / (1 - exp(-VDS/VT))).
     - The device tables (not built yet), with a table test in the first VDS
       interval and a test that a query at VDS = 0 fails. Listed as the
       ``devices:spec:lut_*`` rows.
   * - 3\. Kelvin fault at 125 C
     - Passed in kelvin, 125 C becomes 398.15 C. The cards return NaN above
       about 328 C, ngspice finds no operating point, and the fault's build
       fails, which signoff does not count as a catch.
     - high
     - The kelvin fault rebuilds the R library at tt only, which runs at
       298.15 C where the cards still simulate, and must fail ``arcs`` of
       ``R.toml``.
     - The kelvin ``[[fault]]`` in ``signoff/R.toml`` with the patch
       ``tests/faults/kelvin.patch``. Its build's report states that
       298.15 C lies outside -40 C to 125 C and extrapolates the models.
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
     - The ``pincap`` bench (not built yet) on every sample cell, and a
       separate calculation of one pin's layout part. Listed as
       ``R:spec:pincap``, ``L:spec:pincap`` and ``SL:spec:pincap``.
   * - 6\. Calibrated model predictor
     - The exponential model gives 6.1e4 times ngspice's Ieff at 0.7 V and
       25 C. Calibrated there, its delay at 0.25 V comes out 6.1e4 times too
       large although its current is within 1%.
     - high
     - Neither predictor is calibrated. Both use k = 1/2 and the same C, so
       each one's delay error is the error of its Ieff and C. Points outside
       the fit window are marked.
     - The predictors (not built yet), with a test at one point against
       C*V/(2*Ieff) worked out separately. Listed as
       ``betsi:tid/predictors``.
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
       NAND3xp33_R at tt, the kelvin fault the R library at tt). ``.ci/run``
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
     - The supply search (not built yet), through the sample's supply
       comparison in CI. Listed as ``betsi:tid/supply``.
   * - 10\. New grid point on a check temperature
     - A miss at the 100 C check corner, mended with a 100 C table, turns the
       check point into a grid point and leaves 100 to 125 C untested.
     - medium
     - A new temperature point never falls on a check temperature (10, 50 or
       100 C).
     - The device tables (not built yet), with a table test that refuses
       such a point. Listed as the ``devices:spec:lut_*`` rows.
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
     - The LUT and model predictors sum k*C*V/Ieff over every stage of the
       critical arc. Each stage uses its own devices and edge, and an inner
       stage's C is the gate and layout capacitance of the internal net it
       drives.
     - ``signoff/pending``, ``betsi:review2/3``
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
       The 10 mV floor stays for ID, gm/ID, gds and noise.
     - ``signoff/pending``, ``betsi:review2/5``
