Design review
=============

The plan was reviewed once before design work by reviewers who had no part in it and who worked from the
specification and the plan alone, and a second time later from the same documents. Each row below is a case
that breaks the plan, what it costs, what was changed, and the run that covers it. Runs named "later" belong
to work that is not built yet; the pending list in ``signoff/pending`` holds them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A beta-multiplier bias spreads from 0.76 to 1.36 of nominal over corners and temperature, beyond the
       trim range of 0.80 to 1.33, so the search saturates and the master stays 5.4% low.
     - blocker
     - The bias sums a PTAT/R and a Vgs/R current in one res_high_po type, weighted for zero slope at 27 C;
       its untrimmed spread must stay within 0.87 to 1.15. The half-LSB offset of the comparator comes from
       the raw line, so it scales with the LSB.
     - Bench ``bias_op`` (raw and master current at code 16) at every corner; ``transfer`` prints the code
       found. The crossings of the ranges outside CI are later.
   * - pfet_01v8 has a threshold near 1.15 V at ss and -20 C, so a PMOS diode on the squarer's M4 drain
       leaves M4 in triode and the comparator stack needs 1.70 V.
     - blocker
     - Every PMOS diode and copy in the signal path is pfet_01v8_lvt. The steering switches are
       pfet_01v8_lvt too.
     - Bench ``headroom``: Vds - Vdsat of M4 in each squarer, of each comparator's threshold source and
       of the conducting device of each steering pair, at x = -2.5, -1.2, 0, +1.2 and +2.5 at the
       calibrated code, and the raw bias, at every corner.
   * - An error in a piece copy reaches the output 2.69 times at x = 0, so 0.3% of copy mismatch gives about
       4% in the worst of ten samples.
     - blocker
     - Mismatch targets referred to x: 0.1% on static lines, 0.2% on signal-line copies. Not met yet: the
       first cut uses small unit devices.
     - ``transfer`` with ten mismatch samples at each corner (rows transfer_error_mismatch); a run with
       mismatch on the piece copies alone is later.
   * - Large matched gates on the input and summing nodes make settling 2 to 3 us, and the criterion at the
       falling end is 1% of 1.03 uA.
     - blocker
     - The input gate line is driven by a follower; settling is judged to 1% of the final value.
     - Bench ``settle`` at ss, -20 C and 85 C, both directions.
   * - A gate decoder switches two selects at different levels of one comparator, so both pieces are off
       for about 0.25 us at x = +-1.2 (84% of 2 uA).
     - major
     - No decoder: a two-level tree of NMOS current-steering pairs whose common source is the piece node,
       so the two shares of a pair add up to one at every moment. Each comparator drives its pair through
       ratioed outputs with slow edges, and an output falls only after the other has reached the gate
       level, so no piece is ever cut off.
     - ``transfer``: the error is taken at every sample, including the ones inside each switching window,
       and ``step_max_pct`` at each crossing.
   * - The search samples 1 us after each code change, but the master lines settle in 1.4 to 5 us.
     - major
     - While en is high, trim_cmp steers the trim mirror's own output into its small summing node against
       iref / 4, and a replica of the trim mirror holds the master lines. The output returns to the master
       lines after done.
     - Bench ``calibration`` at every corner: the search against an exhaustive sweep of 32 codes on the
       same comparator. Bench ``trim_step``: the compared current settles within 1 nA after each code
       change.
   * - A nominal master falls between codes 15 and 16, and a 1 uA reference at 0.5 to 0.9 V loses 5 to 9 nA
       in its 100 MOhm source.
     - major
     - The typical master is set so that code 16 gives 1.000 uA; the reference is 4 uA into an NMOS diode.
     - ``transfer`` prints the code, ``iref_pin_v`` and the error at tt.
   * - With a 100 us supply ramp the bias is judged while the supply still moves.
     - major
     - Start-up is timed from the supply reaching its final value; trim units and master are cascoded;
       reset is released 50 us after the supply is final.
     - Bench ``startup`` with 1 us and 100 us ramps at every corner.
   * - Every piece sees the whole sweep, so its squarer input reaches 8.7 Ib outside its segment and the
       supply estimate grows to 48 uA.
     - major
     - Not built: the first cut has no input clamp. Its mean supply power is 112.5 uW at tt (schematic),
       under the 120 uW limit.
     - ``transfer`` prints ``power_uw`` and the supply current of each block after the ramp; ``headroom``
       prints the current of each block at x = 0. The clamp is later.
   * - A 200 us ramp lags the output by its group delay, 0.5% of 2 uA at x = 0.
     - minor
     - The ramp takes 2 ms each way, with at most 5 us between points.
     - ``transfer`` at tt with a 200 us ramp once, outside CI: later.
   * - An exhaustive sweep that never sees cmp change fails its measurement and voids both calibration rows.
     - minor
     - The sweep reports the saturated code 0 or 31, as the search does.
     - ``measure.calibration`` and its tests; the bench with iref outside the trim range, outside CI, is
       later.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The transfer bench finds its code by operating points, while the chip runs at the code the clocked
       search delivers; one code of difference adds up to 3.9% at x = 2.5.
     - major
     - The transfer, settle and supply benches run the search logic in the same transient, at the same
       corner and sample, and use the code it delivers.
     - ``transfer`` prints ``code``; rows transfer_error_typical, _corners, _mismatch.
   * - A steering pair carries one current direction, but piece currents change sign and reach zero at
       x = 0.
     - major
     - The 3 uA standing current is part of every piece's constant term, so each piece sinks 1 to 5 uA over
       its segment and the output mirror only copies the sum. The standing current is no longer added in
       the output mirror.
     - ``transfer``; stretch row bandwidth (bench ``ac``) at x = 0.
   * - The input gate line cannot meet matching, headroom, settling and stability together.
     - major
     - Partly fixed: 3 pF of MIM on the input node makes it the dominant pole of the follower loop, which
       gives 67 degrees at x = +2.5 at tt (schematic). The device areas are not yet derived from the
       matching target, and settling is 2.35 us at tt; both are open.
     - ``stability``, ``settle`` and ``transfer`` with mismatch; pending.
   * - The corner error budget exceeds 5% near x = 0.17 once the master error scales the standing current.
     - major
     - Still open: belongs to the corner and mismatch work.
     - ``transfer`` at every corner and with mismatch; pending.
   * - The breakpoint step had no definition, and the natural one passes any step.
     - major
     - The step is the gap, at the point where a comparator output crosses the middle of its swing, between
       two lines fitted to the transfer error over 0.03 to 0.18 of x on each side, for every crossing in
       both sweep directions.
     - ``measure.transfer`` and its tests; row breakpoint_step.

Review after the first cut
--------------------------

The first cut was measured by a whole sign-off run on the schematic, and the revised plan was read by a
reviewer who had no part in it. Cases 1 to 6 and 12 come from the measured first cut, cases 7 to 11 from the
reviewer.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1. The inner negative piece read +11.0% of 2 uA at ff and -5.9% at ss while the inner positive piece
       read -3.7% and +2.0%, so the step at x = 0 was 10.9%. The negative pieces folded the square through
       another path, with a cascode whose gate was the quad's node g.
     - blocker
     - Every piece copies i3 and i4 itself, with one fold each, and every copy and fold is cascoded from
       vcn or vcp. A reference squarer at ix = 0 in each piece takes the constant 2 a ib of the square term
       away, with the part of it that moves with corner and supply.
     - Bench ``piece`` (a, b, c and the error against the fit at every corner); rows transfer_error_corners
       and breakpoint_step.
   * - 2. Every one of the 30 mismatch samples missed, by 10.1 to 35.1%; the static units, the output mirror
       and the quads were small lvt devices.
     - blocker
     - Not met after three recorded attempts. ``design/mismatch.py`` carries each current's Pelgrom sigma,
       with the kit's width and length factor of nfet_01v8, through the pieces to the output and gives each
       breakpoint's sigma in x. The output mirror moved to standard-vt devices of 200 um2, the input gate
       line to nfet_01v8 units of 1/1; the input mirror's copies of the whole input current still lead
       (6.7 to 7.2% of 2 uA near x = 0 and +1.2), and their area is bounded by the follower's current and
       the power limit.
     - ``python3 -m design.mismatch``; row transfer_error_mismatch (pending).
   * - 3. A full-scale step at ss, -20 C settled in 2.63 us, because the handover of the comparators was
       timed and took about 1 us.
     - blocker
     - segment_cmp is a differential-pair current comparator with a second gain stage and continuous
       complementary levels; its handover follows a full-scale step within 0.22 to 0.47 us with the leaf
       extracted (bench ``comparator`` at tt, ss and ff on the third revision).
     - Bench ``settle`` at ss, -20 C and 85 C (row settling_time); bench ``comparator``.
   * - 4. At ss the upper steering pairs sat 0.09 V out of saturation, the lower ones 0.05 V, m4 of the outer
       negative squarer 0.08 V, and the comparator levels were clipped 60 mV under vdd.
     - major
     - The output mirror's gate lines are driven by followers, so the summing node and the dump sit a
       follower vgs above them (0.96 to 1.13 V at ss); the steering tree is all lvt with a lifted upper
       gate level. m4 of a squarer outside its segment is out of saturation, and the piece recovers within
       the settling time.
     - Bench ``headroom`` at every corner and at ff on 1.62 V; the crossings runs.
   * - 5. The loop margin was inferred from the closed-loop damping by a second-order formula.
     - minor
     - Each follower loop is broken by a double injection, two ac runs, at x = -2.5 and +2.5: the input
       mirror's gate line and the output mirror's two gate lines.
     - Row loop_stability (bench ``stability``).
   * - 6. The start-up kick acted only on a supply rising from 0 V.
     - major
     - The start-up senses a stopped core instead of a rising supply.
     - Bench ``brownout`` (dip to 0.6 V for 10 us), printed at every corner in CI.
   * - 7. A 1:1 output mirror matched to 0.2 to 0.4% carries 19 to 27 pF on its gate line, which settles
       too slowly from a diode.
     - blocker
     - The gate line is driven by an NMOS follower with a 2.5 uA sink; the devices are 200 um2 each, set by
       settling and stability, not yet by the matching target.
     - Bench ``settle``; rows loop_stability and supply_power.
   * - 8. While a steering pair is half-way the output blends two pieces; a diode-loaded pair made the
       window 1.1 to 1.45 of x wide.
     - major
     - The comparator's second gain stage makes the 10 to 90% width 0.011 to 0.016 of x with the leaf
       extracted (bench ``comparator`` at tt, ss and ff on the third revision).
     - Bench ``comparator`` at every corner; rows transfer_error_typical and _corners.
   * - 9. A budget taken at fixed x cannot see a comparator offset, which moves the breakpoint.
     - major
     - ``design/mismatch.py`` gives each breakpoint's sigma in x from its copy and threshold and the error at
       the breakpoint moved by 3 sigma, counting the comparator's diodes, pair and mirror load read from
       its cell (0.10 of x at tt, after the third revision enlarged them). Not met: the breakpoints' sigma
       is 0.13 to 0.21 of x with the controller copies and thresholds.
     - ``python3 -m design.mismatch``; row transfer_error_mismatch (pending).
   * - 10. A flat extraction of unit devices would multiply the simulated device count by about 3.6.
     - major
     - The drawn leaves are extracted by Magic and merged back bank by bank into the schematic's instances,
       keeping Magic's capacitors, so each piece simulates with its schematic's devices.
     - The whole run's time, stated beside the results table in the README.
   * - 11. With the core drawn flat and listed in place of its children, no piece would exist extracted on
       its own.
     - major
     - Each piece is a drawn leaf, listed in both configurations; the top stays a schematic level.
     - Configuration copixeltanh_core (drc, lvs, pex, the layout fault); bench ``piece`` on the extracted
       pieces; bench ``model``, which runs the piece, comparator and trim benches on the extracted leaves at
       every corner (row model_agreement).
   * - 12. The square term was a tenth of 2 ib, so 1% of mismatch on i3, i4 or 2 ib became 11% of the
       square.
     - blocker
     - The squarer works over |ix| up to 2.7 ib within its segment, the copies of i3 and i4 are banks of
       the quad's own fingers, and the reference squarer supplies 2 ib from a matched quad in the same
       common-centroid arrangement.
     - Bench ``piece`` at every corner; ``python3 -m design.mismatch``; row transfer_error_mismatch.

Third review
------------

The third revision was measured by a whole sign-off run, its netlists and the plot of its thirty mismatch
samples were read, and the plan was revised so that the signal path runs in two halves. The revised plan
was read by a reviewer who had no part in it. Cases 1 to 4 come from the reviewer, case 5 from the samples,
case 6 from a run of the slow corner at 85 C and case 7 from benches run against the datasheet.
The fourth revision exists as a first cut of schematic cells (splitter, piece_inner, piece_outer,
half_cmp, steer_halves, output_halves and the top halves); the signed-off circuit is still the third
revision.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1. The off half is never off: its inner piece at u = 0 is a near-zero sum of currents near 1 uA, and
       its two quad loops put about 1.0% of 2 uA (sigma) on the output. At x = 0 both inner zeros are on the
       output.
     - blocker
     - The inner piece is centred on its squarer input, so its zero is a sum of smaller currents, and its
       quads are four times the third revision's area. Both inner pieces stay on the output below the
       handovers, because one half alone would carry the splitter's quiescent current; a half goes to the
       dump while the other half is past its handover. The budget counts the other half's zero below the
       handover (0.49% sigma at tt).
     - ``python3 -m design.mismatch`` (row "other half's inner piece at u = 0", ``inner_zero_sigma_pct``);
       bench ``piece_halves`` (``inner_zero_pct``); bench ``transfer_halves``.
   * - 2. A half that turns on starts from cut-off, its summing node at vdd and its mirror gate at the rail,
       and the fold that takes the negative sum away idles at zero.
     - blocker
     - output_halves keeps 0.36 uA in each summing node and in the dump from equal static units; the one in
       the negative summing node keeps the fold on as well, and the two in the summing nodes cancel at iout.
     - Bench ``transfer_halves`` at tt, ss and ff; bench ``settle_halves`` at ss, -20 and 85 C, in ``.ci/run``
       (13.8 / 15.6 us worst on 09b526b, over the 2 us of the specification, pending row
       halves_settling_stability); bench ``stability_halves`` by hand.
   * - 3. The trim's step is 1/64 of the untrimmed master, so the residual depends on the corner's code:
       +-0.88% at ff (code 9), +-0.96% at ss with the passives low (code 4).
     - major
     - The budget is evaluated at each corner at its own code.
     - ``python3 -m design.mismatch --corner C --code N``. The crossings are not run on the halves yet.
   * - 4. Three sigma of a breakpoint at 0.07 of x is more than the +-0.20 overlap about u = 1.3.
     - major
     - The fit overlaps the pieces, inner over [0, 1.5] and outer over [1.1, 2.5]; half_cmp has an input pair
       of 36 um2 and a half-line copy of 16 units. The budget gives the handover a sigma of 0.038 to 0.051 of x
       with the third revision's comparator input stage, and evaluates the error at 1.3 +- 3 sigma.
     - ``python3 -m design.fit --ranges halves`` and its tests; ``python3 -m design.mismatch``
       (``handover_sigma_x``); bench ``comparator_halves`` at tt, ss and ff in ``.ci/run`` (switching
       points +1.302 to +1.308 and -1.292 to -1.299 of x at code 16 on 53b1dce, schematic, 10 to 90% within
       0.012 of x).
   * - 5. The calibrated master spread by sigma 1.1 to 1.2% over the samples, because the trim comparator
       compared iref with a x4 replica of the trim mirror.
     - blocker
     - While en is high the trim mirror's own output is compared with iref / 4, and a replica holds the master
       lines; the iref diode and its quarter are long stacks in strong inversion (sigma 0.08%). Every replica
       path that is not steered into the master lines is dumped to vss, so that none leaks into them when hot.
       In the halves the calibration reads the master copy that makes the static lines, since every static
       current follows it: line_cmp compares those eighteen master units, steered to it while en is high, with
       9/50 of iref. The budget of the halves holds the plan's comparator as its own term.
     - Bench ``trim_step``; ``threshold_pct`` of bench ``trim_threshold`` and ``master_ua`` of bench
       ``transfer`` over the samples of row transfer_error_mismatch; ``python3 -m design.mismatch``
       (calibrated master); ``python3 -m design.dcmatch`` (the halves' linear mismatch after calibration, in
       ``.ci/run`` at tt); bench ``transfer_halves`` with ten samples at tt, ss and ff on 8f2c1fe
       (doc/failures.md, Still failing); pending row trim_reads_master.
   * - 6. At ss and 85 C the inner pieces missed each other at x = 0 by 1.77% of 2 uA.
     - major
     - Their c terms and centres now centre the gap at x = 0 over every supply and temperature end.
     - Row breakpoint_step_slow_hot.
   * - 7. The datasheet gave iref's level of an older circuit and the calibration wait of a partial bench;
       ramps stepped over a handover's dip.
     - minor
     - Levels from bench pins; wait from master_startup; ramp steps of 0.5 us.
     - Benches pins and master_startup in ``.ci/run``.
