Design review
=============

The plan was reviewed before design work in three passes (ordinary operation, limits and error
cases, budgets), and a second review of the plan and the specification added four more cases. A third
review read the change that brought the latch, the mirror and the own layout checks, a fourth the
change that sizes the comparator, a fifth the repair of the own checks and the limits of the
commands, and a sixth the transient bench with the mended sizing model. Faults found while the commands were tried follow the reviews, and then the plan's own review
of the offset change, the plan's own review of the structure chosen for energy, the faults of a
mutant draw of the own checks and the review of the drawn comparator. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose
part is not built yet names the step that builds it and the row of ``signoff/pending`` that keeps it
open. Figures in the failing cases are the reviews' own. Where a row names ``signoff run`` or a test,
the run is ``bash .ci/run`` (``make venv gds``, then ``make test``) on a clean clone at commit 3ec6c15,
for rows 9, U1 and U2 at commit 89819d5, for rows 2, U3 and the third review at commit 7a4217d, for
rows 12, U5 and the fourth review at commit d79979d, for rows 14, U6 to U8, M1 to M6 and the fifth
review at commit 28c3b27, for rows 1, 3, 5, 11, S1, U4, V1 and V2, which the transient bench step
covers, at commit c5cabc6, for the sixth review at commit dc89368, and for rows 15, X3 to X5 and U9
to U13, which the offset step covers, at commit 58a16b8, for rows U14 to U20, which the repair of
output folders and numbers covers, at commit 688cb86, and for rows 20, 21 and 23, which the energy
step covers, at commit fbfe9e0, for rows 19, 20 and 22, which the structure step covers, at
commit cd7e87a, for rows 6 and W5, which the router step covers, at commit 31c9a5c, and for rows C1 to
C7, which the whole-comparator step covers, at commit 38575e0 (the listed miss of row C1 came with the
commit after it), and for row U21, which the datasheet step covers, on the commit after 90cb5df, which adds
only this clause.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The energy bench integrated v·i at the supply only. The clock pin draws about 18 fC a rising
       edge (32 fJ), but v·i at the pin reads about 2 fJ, so a sizing that reads 137 fJ is 171 fJ with
       the clock counted.
     - serious
     - Energy is vdd times the supply charge over a steady period plus the charge that ``clk`` draws
       while rising.
     - ``tests/test_tran_bench.py``: 10 fF on ``clk`` alone reads 32.4 fJ through
       ``benches/strongarm_tran.sp``. ``signoff run``: the schematic reads 141.9 fJ at tt and 27 °C,
       met against 150 fJ. The row after extraction waits for the layout. Pending:
       ``strongarm:spec:energy``.
   * - 2
     - With the pair's own guard ring deleted, the block's outer ring still surrounds the pair, so a
       check for any closed ring passes.
     - serious
     - The innermost closed, contacted ring around the group must enclose only the group and its
       dummies. The patch removes only the ring's tap and contacts.
     - ``tests/test_check_layout.py``: a pair inside a larger ring that also holds another device,
       with its own ring deleted, fails, and with it passes. ``signoff run``: the fault
       ``guard_ring_deleted`` is caught by ``make check-layout`` (``GUARD RING MISSING``).
   * - 3
     - A quarter tail raised the worst delay only 1.1 to 1.75 times where the tail did not set the
       current, and a tail under 1.68 um quartered falls under 0.42 um, where the model is missing and
       the run crashes.
     - serious
     - The tail is in series and sets the bias current, with at least four fingers of at least
       0.42 um. The patch removes three of every four fingers, and the sizer predicts the result.
     - ``runmatch block strongarm`` predicts 1.072 ns at ss and 175 °C with a quarter of the tail.
       ``signoff run``: the fault ``tail_quarter_width`` is caught by ``spec:delay/schematic`` at
       1.049 ns at ss and 175 °C, so ``runmatch:miss:quarter_tail_prediction`` left the pending list.
       ``tests/test_faults.py``: the patched block command writes the patched committed schematic,
       with a quarter of the clocked tail fingers. ``tests/test_sizing.py``: the series current with a
       quarter of the tail against a calculation written in the test. The extracted run waits for
       the whole-comparator step.
   * - 4
     - A patch that lowers the poly.4 rule value may move no shape, so the DRC fault would pass
       without DRC ever seeing a violation.
     - serious
     - The patch lowers the drawn gate bar (the gate contact pad) to 50 nm from the diffusion and
       leaves its contacts in place.
     - ``tests/test_faults.py``: the patched poly differs from the clean poly and comes within
       75 nm of diffusion, the contacts do not move. ``signoff run``: fault ``poly_diff_spacing_cut``
       caught by Magic's poly.4.
   * - 5
     - With ``qp`` driven from the ``outn`` side, +10 mV on ``inp`` raised ``qn``.
     - serious
     - The inverter on ``outp`` drives ``qp``, and the bench checks the sense of every decision.
     - ``signoff run``: ``decision_pos`` reads 1 and ``decision_neg`` -1 on the schematic at all nine
       points. ``tests/test_tran_bench.py``: a netlist that raises ``qn`` for +10 mV prints no delay
       and no energy. The row after extraction waits for the layout. Pending:
       ``strongarm:spec:delay``.
   * - 6
     - The vertical mirror of the ``dp`` route inside an ``ABBA/BAAB`` array maps A units onto A
       units, so the twin lands on ``dp``'s drains and shorts ``dp`` to ``dn``.
     - serious
     - Inside an array the twin is the image that swaps A and B: the half turn about the units'
       centre where it does (``ABBA/BAAB``), the mirror where it does not (``AB/BA``), and a pattern
       with neither is refused. ``Pair`` wires every source-drain column to the track of its own net,
       and its ``da`` and ``db`` pins lie on the centre line, where both images agree.
     - ``signoff run``: LVS of ``pair_abba``, ``pair_ab`` and the routed core ``sa_core`` keeps
       ``da`` and ``db``, and ``dp`` and ``dn``, apart (10 ports match). ``tests/test_core.py``: a
       tap on ``da``'s drain track in the top row of the core's pair, imaged by the vertical
       mirror, lands on ``da`` again and joins the twin's label to ``da``'s net, while the half turn
       that the router takes lands on ``db``; the extracted core has no net that holds both ``dp``
       and ``dn``. ``tests/test_route.py`` checks the image for three patterns and the refusal.
   * - 7
     - The DAC budget held only ``mid`` to ground, but coupling from ``mid`` to ``top`` adds to the
       attenuation capacitor at about 3 LSB per LSB-side unit.
     - serious
     - Budget of 0.3 unit to ground and 0.03 unit of coupling, with a ``vss`` strap between the
       ``mid`` and ``top`` columns.
     - Not built yet: capacitor DAC step. Pending: ``capdac6:spec:weight``.
   * - 8
     - The DAC's ``mid`` node has no DC path, so the operating point is singular.
     - minor
     - ``top`` and ``mid`` each held by 1 TΩ to 0.9 V, and ``.option rshunt``.
     - Not built yet: capacitor DAC step. Pending: ``capdac6:spec:weight``.
   * - 9
     - ``ABAB`` with one finger a unit puts a drain on the boundary between an A and a B unit and
       shorts the drains.
     - minor
     - A unit of an odd number of fingers is drawn only where every boundary between an A and a B
       unit can be the source (``ABBA`` is ``D A S B D B S A D``), and refused otherwise, naming
       ``--fingers``. Fractional units are refused too.
     - ``tests/test_pattern.py``: ``ABAB/BABA`` at 4 and 12 fingers and ``ABABBABA`` refused, seven
       patterns accepted with the source on every boundary. ``tests/test_pair.py``: the source read
       back from the drawn ``pair_unit1`` and ``pair_pfet_unit1``. ``signoff run``: drc, lvs and pex
       on four cells with odd units.
   * - 10
     - The CI budget left out the 40-sample delay Monte Carlo for the metastability figure and the
       separate energy point.
     - minor
     - Every run is counted: about 50 core-minutes on the schematic and 64 extracted.
     - Not built yet: whole-comparator step, which measures one extracted run.
   * - 11
     - The pair that the offset target needs read 150 fJ on a schematic without junction areas,
       30 fJ over the 120 fJ schematic target.
     - serious
     - The sizer counts drawn drain areas and the clock route, and reaches the pair's area with a
       longer L where the delay allows.
     - ``tests/test_sizing.py``: the energy against a hand sum of the drawn junctions, the channel
       charges and the clock charge from the table's figures, at two points. Not met: three sizings
       read 187.5, 157.5 and 141.9 fJ on the schematic, and the 4 mV limit itself 135.3 fJ (document
       StrongArm sizing, section Energy), so 120 fJ is out of reach for this circuit. Pending:
       ``strongarm:spec:energy``.
   * - 12
     - The kit's models stop at ss for ``w=4 nf=4 l=0.15`` (Pclm negative), and an ``nf=8`` device
       made no decision hot and fast.
     - serious
     - Every finger is its own instance with its drawn areas, never with ``nf``. The device table runs
       the exact finger geometries at all nine points.
     - ``tests/test_pair.py`` and ``tests/test_sizing.py``: one instance a finger, no ``nf``, ``m``
       or ``mult``, in the cells and in ``cells/strongarm.spice``. ``tests/test_sizing.py``: a model
       error printed by the simulator stops the generator and writes no table, as do a missing
       figure, a missing simulator and a finger that does not conduct, and the committed table holds
       every figure at all nine points for every candidate. ``make devtable``: 146 runs, all clean.
   * - 13
     - The budget table said "under 0.5 unit" for ``mid``, which by its own formula gives 1.8 LSB.
     - minor
     - The table holds the split budget, 0.13 and -0.09 LSB at bit 5.
     - Not built yet: capacitor DAC step.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The delay bench times the first of ``qp`` and ``qn`` to rise, so a comparator with a fixed
       14 mV offset, which decides wrongly at +10 mV, still reads a delay under 1 ns, and the offset
       row reads only sigma.
     - serious
     - ``qp`` is timed for positive ``dvin`` and ``qn`` for negative, and a run whose other output
       crosses vdd/2 during evaluation or whose final state is wrong is void.
     - ``benches/strongarm_tran.sp`` times ``qp`` for positive ``dvin`` and ``qn`` for negative, and
       prints no figure when the other output crosses vdd/2 in the period or an output is high as
       the clock rises. ``tests/test_tran_bench.py``: the wrong-sense and held-high netlists print
       no delay. The row after extraction waits for the layout. Pending: ``strongarm:spec:delay``.
   * - S2
     - If each bisection trial drew new mismatch after ``reset``, a true offset sigma of 5 mV would
       read about 3.3 mV.
     - serious
     - The sign-off tool states that a run keeps its mismatch across ``alterparam`` and ``reset``.
       The bench must show it: one device's threshold equal in all ten trials, and a known inserted
       offset recovered with mismatch on.
     - Not built yet: transient bench step. The rule stands in the pending row
       ``strongarm:spec:offset``.
   * - S3
     - Layouts from the pair, latch and capgrid commands never had DRC or LVS, and an ``AB/BA`` pair
       routed by a 180° turn would short ``da`` to ``db``.
     - serious
     - The pair that the README's command draws (``pair_abba``), an ``AB/BA`` pair and five more sizes
       and options are cells of ``signoff/strongarm.toml``. ``Pair`` wires by net, not by symmetry.
     - ``signoff run``: drc, lvs and pex on all seven pairs. ``tests/test_cli.py``: the command's GDS
       equals ``pair_abba`` shape for shape. Latch and capgrid: pending ``runmatch:cli:latch`` and
       ``runmatch:cli:capgrid``, the router rule in ``runmatch:api:route``.
   * - S4
     - Nothing checks the capacitor array's common-centroid placement, because the centroid check
       finds its groups by gate nets and a MiM array has none.
     - serious
     - ``make check-layout`` groups the extracted MiM units by bottom-plate net, holds every bit's
       centroid on the grid centre and the dummy ring whole, and fails when it finds no group.
     - Not built yet: capacitor DAC step. The rule stands in the pending row ``runmatch:api:CapGrid``.

Third review
------------

The latch, the mirror, the own layout checks and their planted faults changed the plan, and one more
review read only the requirements and the changed plan. Its rows are given with the answer that the
drawn cells and the checks give.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The plan did not say where the nfet end dummies' gates go. On ``vdd`` they would join ``p`` to
       ``sp`` with an odd number of fingers, and on any net but ``b`` they are no dummies of the nfet
       group.
     - serious
     - Every nfet dummy gate is on ``b`` and every pfet dummy gate on ``vdd``, and an end dummy's outer
       diffusion is its half's source. The README says so.
     - ``tests/test_latch.py``: the dummies' nets in the netlist. ``signoff run``: lvs on the three
       latches.
   * - T2
     - A device keyed by gate and drain net alone takes in the pfet with the same nets as the latch
       nfet, so a correct block fails the ring check.
     - serious
     - None needed: a group names its ``kind``, and only transistors of that kind are its devices.
     - ``tests/test_check_layout.py``: an N+ ring around pmos passes, a ring of the wrong type fails.
       ``make check-layout`` on the three latches.
   * - T3
     - An extracted transistor's source and drain are set by geometry, so matching on the drain
       terminal drops fingers and a correct latch reads 0.43 um off.
     - serious
     - None needed: a transistor belongs to a device when the device's drain is on either of its
       diffusions.
     - ``make check-layout`` on every latch, pair and mirror, and ``tests/test_mirror.py``: both
       mirror devices found whole, with their centroids on the written coordinates.
   * - T4
     - The mirror axis was the cell's bounding box, so a strap reaching 1 um past one side of a block
       moves the axis by 0.5 um and fails a correct latch.
     - minor
     - The axis is the centre line of the diffusions that hold the group.
     - ``tests/test_check_layout.py``: an li strip past the rows leaves a mirror group passing.
   * - T5
     - The comparator's tail, a ``Mirror`` row with ``dref`` and ``dout`` both on ``tail``, cannot be
       split into two devices by its nets.
     - minor
     - The tail is not a matched group, or is drawn as a plain row.
     - Not built yet: whole-comparator step. Pending: ``strongarm:spec:area``.
   * - T6
     - The block's reset pfets on ``outp`` and ``outn`` have their gates on ``clk``, so inside the
       latch's N+ ring they fail the ring check.
     - minor
     - The reset and inverter pfets sit outside the latch's ring in a well on ``vdd``.
     - Not built yet: whole-comparator step. Pending: ``strongarm:spec:area``.
   * - T7
     - The latch pairs are drawn mirrored, not common-centroid. The pfets share ``vdd`` and could be
       drawn ``ABBA``, the nfets with separate sources cannot.
     - minor
     - Kept mirrored, so the ``p`` and ``n`` wiring are images of each other. The centroids sit
       1.29 um apart at two fingers (three gate pitches of 0.43 um), and the review puts the gradient
       term referred through the pair's gain at tens of uV against the 4 mV offset row.
     - The offset row, once the transient bench exists. Pending: ``strongarm:spec:offset``.
   * - T8
     - ``finger_out_of_pattern`` swaps two whole units, four fingers where a unit holds two, where the
       requirement asks for one finger.
     - minor
     - None made: two fingers of a unit share their drain, so a unit is the least that moves with its
       drain. In ``pair_unit1`` the swap moves one finger of each device.
     - ``tests/test_faults.py``: the patch caught on ``pair_abba`` and ``pair_unit1``.
       ``tests/test_check_layout.py``: one gate moved by 6 nm fails.
   * - T9
     - A fault counts as caught on any failing exit, so a clean build that already fails would make
       every layout fault pass.
     - minor
     - The clean build passes ``make check-layout``, and every fault must print its own message.
     - ``tests/test_faults.py``: the clean cell has no finding, the patched one the fault's message.
       ``signoff run``: each fault's entry names its message.
   * - T10
     - With ``dummies 2`` a check for one row a side passes when the outer row is deleted, and only a
       deletion above the array is planted.
     - minor
     - A cell's spec file asks for as many dummy rows as its ``dummies`` option.
     - ``tests/test_check_layout.py``: two rows a side pass, one above or one below fails.
       ``make check-layout``: ``pair_row`` held to two rows a side.

Fourth review
-------------

The sizing of the comparator changed the plan: the device table, the model with three terms added to
the reference study's, the search, and two more design targets. One reviewer read only the
requirements, the plan, the sizing document and the comparator's spec file. Its rows are given with
the answer that the sizer and its tests give. The figures are those of the chosen sizes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The chosen sizing predicts 192 fJ, about 230 fJ with 20% for extraction against the 150 fJ row,
       and even at the 4 mV offset limit the least energy is 127 fJ. The sizer still exits 0, because
       the energy target refuses nothing.
     - serious
     - None in this step. The sizer minimizes the energy, so no other candidate does better, and a
       refusal would leave no schematic for the transient bench to measure. The energy row stays
       pending with the prediction, and the transient bench step holds the schematic to 120 fJ.
     - ``build/sizing/strongarm.json`` (``energy_target_met`` false) and the pending row
       ``strongarm:spec:energy``. ``tests/test_sizing.py``: an energy over its target is reported,
       not refused. The transient bench step simulated three sizings, and the least read 141.9 fJ
       on the schematic (row 11).
   * - V2
     - The quarter tail is predicted at 0.937 ns on the schematic, under 1.0 ns, and the 1.218 ns
       after extraction holds only for a ratio of 1.07 or more. ``quarter_tail_ns`` stood in the spec
       file and was read by nothing.
     - serious
     - The miss is listed. The json says whether the quarter-tail worst delay exceeds
       ``quarter_tail_ns`` on the schematic and with the ratio. The ratio measured on the first layout
       is fed back in the whole-comparator step.
     - ``tests/test_sizing.py``: the two flags against the json's delays. The mended model predicts
       1.072 ns for the present sizing and the schematic run reads 1.049 ns (row 3), so the miss row
       ``runmatch:miss:quarter_tail_prediction`` was removed.
   * - V3
     - If C_q held only the drawn fingers, the inverter time would be about 11 times too small,
       because the 5 fF load is most of ``qp``.
     - serious
     - None needed: the model adds ``load_ff`` to C_q. The sizing document now says so.
     - ``tests/test_sizing.py``: the delay at ss and -40 °C against a hand calculation with the
       5 fF load in C_q.
   * - V4
     - 250 um² of cells plus the 150 um² left for the rest is exactly the 400 um² limit, and the
       chosen 209 um² with 150 um² is 359 um², over the 300 um² first drawing.
     - minor
     - None made: a pair of 2.2 mV, which leaves the latch its share of the 2.5 mV target, needs
       163 um² of tail and pair cells at the least (the pair's dummy rows and ring), so 150 um² for the
       cells has no candidate. The block's area is measured in the whole-comparator step.
     - Not built yet: whole-comparator step. Pending: ``strongarm:spec:area``.
   * - V5
     - The pair term of 2.13 mV gives an A_VT under the plan's 4.5 mV·um, and the sizing sits on its
       2.5 mV target with no room for the spread of a 40-sample sigma.
     - minor
     - None made: the table measures the current's sigma over gm with 256 samples of the kit's
       mismatch models at the pair's bias, which is the figure the design sees, and the 2.5 mV
       target stands 1.6 times under the 4 mV row, which covers the spread of 40 samples.
     - The offset row, once the offset bench exists. Pending: ``strongarm:spec:offset``.
   * - V6
     - The latch term is referred through the gain at tt and 27 °C only, while the gain falls when
       hot.
     - minor
     - Fixed. The offset row binds at all nine points, so the sizer refers the latch through each
       point's gain, on mismatch measured at every point, and holds the highest, ff and 175 °C, to
       its target.
     - ``make offset-corners N=300``; the ``offset_hot`` row in CI.
   * - V7
     - If the kit's drain charge held the gate-drain overlap, the energy would count the overlap
       twice.
     - minor
     - None needed: ngspice's terminal charges for the kit's models leave the overlap out. The
       sizing document now says so.
     - ``tests/test_sizing.py``: an off finger with its drain at 0.9 V reads a drain charge under 1%
       of its overlap charge.

Fifth review
------------

The repair of the own checks and the limits of the commands changed the plan, and one reviewer read
only the requirements, the plan and the README's sections on the commands and the own checks. It drew
catalog cells, changed copies of them with klayout.db and ran the check and the commands on them, and
worked the other cases by arithmetic. Its rows are given with the answer that the check and its tests
now give. The reviewer's changed layouts of rows W2, W3, W4 and W6 were checked again with
``python -m runmatch.check`` at commit 28c3b27, outside the repository: the three faults read
``GUARD RING MISSING``, ``CONTACT MISMATCH`` and ``SIZE MISMATCH`` (4 against 8 um² of gate), and the
0.5 um ring passes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The comparator's layout could never pass: the check wants ``[[group]]`` tables in
       ``spec/strongarm.toml``, and the sizer refused the file with ``unknown key group``.
     - serious
     - The sizer's spec reader leaves ``[[group]]`` tables to the layout checks.
     - ``tests/test_sizing.py``: ``test_spec_may_hold_the_layout_checks_groups``. The block's groups are
       written in the whole-comparator step. Pending: ``runmatch:cli:block``.
   * - W2
     - ``pair_abba`` with the li, mcon and met1 of its ring removed on three sides, tap and contacts
       kept, passed, although those sides tie nothing.
     - serious
     - Only a contact that li covers wholly is counted.
     - ``tests/test_check_mutants.py``: ``test_ring_sides_stripped_of_their_li_and_metal``.
       ``tests/test_check_layout.py``: ``test_contacts_without_li_do_not_count`` (a left and a bottom
       side).
   * - W3
     - The li over the lower half of two A drain columns of ``pair_abba`` removed, so half their
       contacts tie nothing, passed.
     - minor
     - As W2, for source and drain columns.
     - ``tests/test_check_mutants.py``: ``test_drain_columns_half_without_li``.
   * - W4
     - Four A fingers of ``pair_abba`` cut from their pad and tied to the body, symmetric, passed: the
       centroids, sizes and contacts agree, and the cut fingers count as dummies.
     - serious
     - ``SIZE MISMATCH`` also when the devices' gate areas do not stand in the group's ``ratio`` (equal
       unless the spec gives it, 1:4 and 1:2 in the two mirrors).
     - ``tests/test_check_layout.py``: ``test_gate_areas_stand_in_the_group_ratio`` (two A fingers
       against one B with coinciding centroids, without a ratio, at 2:1, 1:2 and 3:1), and four garbled
       ratios refused.
   * - W5
     - The plan's matched-length check (``LENGTH MISMATCH``) is not in the README.
     - serious
     - The check came with the router: ``differential`` in ``spec/CELL.toml`` names the pairs, and
       the README's Own layout checks describe the measure and the finding.
     - ``make check-layout`` on ``sa_core``, the two-row pairs and the latches in ``signoff run``;
       ``tests/test_lengths.py`` (0.99% and 1.01% apart, either net longer, a missing net, a garbled
       GDS). The single-row pairs miss it and are listed: ``runmatch:miss:single_row_pair_lengths``.
   * - W6
     - Rings that ``GuardRing`` draws 0.5, 0.75 and 1.0 um wide read as open, 355 to 435 nm without a
       contact, because the stretch was taken from the ring's outer corner.
     - minor
     - The stretch runs along the ring's centre line from corner to corner.
     - ``tests/test_check_layout.py``: ``test_wider_drawn_rings_are_closed`` (0.34 to 1.0 um).
   * - W7
     - ``--w 150`` drew a cell that ngspice could not simulate (no model found), and W = 100 um is the
       widest bin of the model card.
     - serious
     - None needed: the reviewer simulated with the kit's ``libs.tech/ngspice`` library, whose bins end
       at 100 um. The project simulates with the combined library, which ngspice runs at W = 150 and
       1010 um and refuses at 1015 um. The README now names the other library's range.
     - ngspice at tt on the combined and the ``libs.tech/ngspice`` library, a one-device deck run
       outside the repository at W = 101, 150, 1010 and 1015 um.
   * - W8
     - ``--l 25`` was refused as past the kit's models, yet ngspice simulates L = 25 and 100 um.
     - minor
     - None needed, as W7: the combined library refuses L = 25 um and runs L = 20.2 um.
     - As W7, at L = 20.2, 20.25 and 25 um.
   * - W9
     - A dummy row 5 or 50 nm further than drawn is reported, although so small a move does not matter
       for matching.
     - minor
     - None made: row 14 asks for the exact gap, so that any change to where the generator places a
       dummy row is seen and the check's named values are changed with it.
     - ``tests/test_check_layout.py``: ``test_dummy_row_sits_exactly_at_its_gap``.
   * - W10
     - The plan's table still asks for centroids within 5 nm.
     - minor
     - None in the repository: the plan is kept outside it and read-only. The README and row M5 state
       the exact rule.
     - Row M5.
   * - W11
     - ``pair_unit1`` (one row ``ABBA``, one finger a unit) passes with 0.56 um² of drain on ``da``
       against 0.28 um² on ``db``, end dummies included.
     - minor
     - None made: the README states the imbalance, its twin ``pair_unit2`` and the two-row
       ``pair_rows_unit1`` balance it, and the comparator uses ``ABBA/BAAB``. A junction check would
       report a catalog cell that is drawn so on purpose, and is left to the step that needs it.
     - No test measures it. The README's section on the library states the imbalance.

Sixth review
------------

The transient bench and the sizing model mended against it changed the plan, and one reviewer read
only the requirements, the plan, the document StrongArm sizing with its study table and the README's
section on the benches. It worked the cases by arithmetic. Rows X7 to X11 were answered in the same
step. The others are risks that the later steps inherit.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The schematic reads 141.9 fJ, so 8.1 fJ is left to the 150 fJ row after extraction, 2.5 fF of
       full-swing capacitance, and the sizer's own 3 fF clock route estimate takes it to 151.6 fJ.
     - serious
     - None that keeps the offset with margin. The least-energy sizing at 4 mV, which is never a
       candidate, reads 126.0 fJ. The document states the risk, and the router must keep the
       wiring on ``dp``, ``dn``, ``outp``, ``outn`` and ``clk`` to what is left.
     - Pending: ``strongarm:spec:energy``, whose reason gives the 151.6 fJ. The extracted run comes
       with the whole-comparator step.
   * - X2
     - The delay meets the 0.8 ns design target only in the model: 0.613 ns predicted, 0.712 ns
       simulated at ss and 175 °C, which projects to 0.93 ns with the assumed ratio of 1.3 and leaves
       7% to the 1.0 ns row.
     - serious
     - Not re-sized, because every step toward speed costs energy that X1 does not have. The
       document states the projection, and the ratio measured on the first layout is fed back.
     - ``signoff run``: the schematic item of the delay row, 0.712 ns. Pending:
       ``strongarm:spec:delay``.
   * - X3
     - The offset target sits 1.4% under the 3.68 mV bound before any Monte Carlo. Over 300 samples
       the spread of s is about 4%, so a model that is exactly right still fails the bound about one
       time in three.
     - serious
     - The offset step runs 300 samples on the 3.37 mV and 3.63 mV schematics that exist and moves
       the point back where the bound fails. A retreat of 0.2 mV costs about 7.5 fJ.
     - The 3.63 mV schematic of commit c5cabc6 read 4.34 mV over 300 samples, and the model was
       mended (rows U9 and U10). ``make frontier`` at commit 58a16b8: with the mended model the
       3.5 mV sizing reads an upper bound of 4.007 mV and the 3.68 mV sizing 3.954 mV, which is the
       design point (document StrongArm sizing, section Offset). Pending: ``strongarm:spec:offset``
       after extraction.
   * - X4
     - The row judges 40 fixed seeds. At a true σ of 3.63 mV, s over 40 samples exceeds 4 mV about
       17% of the time, and the σ that passes with 95% is 3.38 mV.
     - serious
     - The offset step reports s over the 40 seeds beside the 300-sample s and accepts a point only
       when both hold.
     - ``make mc`` prints s over seeds 1 to 40 beside s over all samples, and the frontier table
       gives both: 3.59 and 3.64 mV at the design point (``make frontier`` at commit 58a16b8).
       ``signoff run``: ``offset/schematic`` over the 40 seeds.
   * - X5
     - The latch's share of the offset uses a gain of 14.5 from the study's ΔV_o form, never set
       against simulation. A gain of 10 gives 4.00 mV.
     - minor
     - The offset step measures the latch's share with the pair's mismatch off.
     - The latch alone and its nfets alone at two sizings, which set ``latch_gain_factor``, and the
       latch alone at the design point in ``make frontier`` at commit 58a16b8 (document StrongArm
       sizing, section Offset).
   * - X6
     - The quarter-tail fault reads 1.049 ns against the 1.0 ns row, 4.9% over, and the model errs
       long on it (1.072 ns) while it errs short on the design.
     - minor
     - ``signoff run`` plants the fault on every run, so a sizing that loses the catch fails CI at
       once. After extraction the margin grows with the ratio.
     - ``signoff run``: fault ``tail_quarter_width`` caught by ``spec:delay/schematic``.
   * - X7
     - "Most of the energy gap is the clock's charge" is wrong: the clock accounts for 4.6 of the
       14.6 fJ at tt and 27 °C.
     - minor
     - The document splits the gap into the clock pin, the reset phase's current and the rest,
       most likely crowbar current, which the model does not count.
     - Document StrongArm sizing, section Model against simulation.
   * - X8
     - The 120 fJ gate before layout was filed under the binding row, and the out-of-reach claim
       rested on the narrow lists at 4 mV and counted the clock route, which the schematic lacks.
     - minor
     - The miss has its own row and a test that simulates the committed schematic. The wider lists
       were run at 4 mV (126.0 fJ), and the split was counted without the route.
     - ``tests/test_tran_bench.py``: ``test_committed_schematic_meets_the_energy_target_before_layout``,
       listed as ``runmatch:miss:schematic_energy_120``.
   * - X9
     - The bench counts the clock charge from the start of the rising edge to the start of the
       falling one, and the plan says while the clock rises. The plan names the first of ``qp``,
       ``qn`` to rise, the bench the output of the right sense.
     - minor
     - Kept: the driver's supply delivers every charge that the pin draws while it is high, and with
       any other decision voided the first output to rise is the right one. The README gives both.
       The plan is not the project's to edit.
     - README, section Benches. ``tests/test_tran_bench.py``: the wrong-sense and held-high cases.
   * - X10
     - No case tested the charge from ``vdd``, and 5% of 150 fJ is the whole margin of X1.
     - minor
     - A capacitor switched from ``vdd`` reads 32.4 fJ, and every case must read within 1%.
     - ``tests/test_tran_bench.py``: ``tran_energy_supply``.
   * - X11
     - The plan's budget gives 186.5 fJ for the 2.5 mV sizing and the document 187.5 fJ, neither
       labelled with its bench.
     - minor
     - The document names the bench and the commit of every simulated figure. The plan's figure is
       the plan's own.
     - Document StrongArm sizing, section Energy.
   * - X12
     - ``dp`` is lifted to 2.19 V at the clock edge, 0.39 V above vdd, which forward-biases the reset
       pfet's drain junction and is over the 1.95 V rating that the reviewer gives for the 1.8 V
       devices (not looked up here).
     - minor
     - None in this step. A maximum of ``dp`` at all nine points needs a label on ``dp`` in the drawn
       comparator, so the bench can read it after extraction.
     - Not built yet: whole-comparator step. Noticed here and left open.

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - ``--name 'a b'`` wrote ``.subckt a b ga gb ...``, a subcircuit ``a`` with every pin shifted by
       one, ``--name ../../x`` wrote two folders above ``build/pair``, and an empty name fell back to
       the default.
     - serious
     - Every cell checks its name where it is made: a letter, then letters, digits and underscores.
       Anything else is refused with one line naming ``--name``, before anything is written.
     - ``tests/test_cli.py``: six bad names exit 2 and leave the folder as it was, ``a`` and ``A_1``
       are written. ``tests/test_pair.py``: the same through ``Pair`` and ``GuardRing``.
   * - U2
     - Every odd unit was refused, so the smallest common-centroid pair held four fingers a device,
       twice the gate of a two-finger pair at the same width.
     - minor
     - Odd units as in row 9. A one-gate bar at a short length gets a narrow pad, and neighbouring
       pads too close for poly.2 or li.3 are placed at two heights.
     - ``signoff run``: ``pair_unit1`` (nfet ``ABBA``) and ``pair_pfet_unit1`` (pfet ``AB/BA``) beside
       their two-finger twins ``pair_unit2`` and ``pair_pfet_ab``, and ``pair_rows_unit1``.
   * - U3
     - ``dummies 2`` drew two dummy fingers at each row end but only one dummy row above and below the
       array (``pair_row``, ``pair_pfet_ab``, ``pair_pfet_unit1``). Found by reading the generator while
       the dummy-row check was written, and the check reported all three cells.
     - minor
     - N dummy rows are stacked on each side, each as wide as the array's rows.
     - ``tests/test_pair.py``: two dummies give four dummy rows of twelve gates. ``make check-layout``
       holds the three cells to two dummy rows a side.
   * - U4
     - The energy model with the reference study's terms, the drawn junctions and the clock predicted
       113 fJ for a sizing whose schematic read 204 fJ in a transient run (a deck written outside the
       repository, tt and 27 °C). About 45 fC of the difference was the input pair's channel,
       9.2 um² a device, refilled from vdd in every reset. The same charge lifted ``dp`` 0.44 V above
       vdd at the clock edge.
     - serious
     - The table measures the pair's channel charge from either side over the tail voltage, the
       energy counts the pair's channel and that of the latch nfet left on, and the delay adds the
       lift of ``dp`` (Q_kick) and the tail settling to its operating point (t_tail). With them the
       model read 203 fJ for that sizing.
     - ``tests/test_sizing.py``: the energy and the delay at one point against hand calculations.
       ``make study``: the model against the bench at all nine points (document StrongArm sizing,
       section Model against simulation), within 19%.
   * - U5
     - The mismatch figures of the table changed between two runs of ``make devtable``, because
       ngspice took ``rndseed`` from ``.spiceinit`` too late for the models' agauss draws.
     - minor
     - Every deck sets ``.option seed``, one fixed seed a deck.
     - ``tests/test_sizing.py``: a small table generated twice is the same, byte for byte.

   * - U6
     - ``runmatch pair --w inf`` and ``runmatch latch --l inf`` ended in an ``OverflowError`` traceback,
       ``runmatch latch --w 1e9,2`` in a ``TypeError`` traceback, ``runmatch pair --l 1e7`` was killed
       for memory, and ``--fingers 100000`` or ``--dummies 100000`` still ran after 120 s.
     - serious
     - W and L are held to the ranges of the kit's continuous models (L 0.15 to 20.2 um, W 0.42 to
       1010 um), non-finite values are refused, and a device holds at most 64 fingers and a row end at
       most 8 dummies. Each is refused with one line and exit status 2.
     - ``tests/test_cli.py``: every limit just inside and just past, and ``inf``, ``-inf`` and ``nan``.
   * - U7
     - ``runmatch/blocks/strongarm.py`` and ``runmatch/sizing/strongarm.py`` imported each other.
     - minor
     - The command's steps moved into the command module, above the sizer and the block's parts.
     - ``tests/test_sizing.py``: the block module loads without the sizer.
   * - U8
     - ``Pair(ring_width_um=1e6)`` was still drawing contacts along a ring several metres long after
       120 s. Found while the limits of row U6 were tried.
     - minor
     - A guard ring is at most 10 um wide.
     - ``tests/test_pair.py``: 10 um draws, 10.01 um and 1e6 um are refused naming ``ring-width``.
   * - U9
     - The first Monte Carlo of the committed sizing (commit c5cabc6, model 3.63 mV) read σ = 4.34 mV
       over 300 samples, and 4.20 mV over the 40 seeds that judge the row. With the mismatch on the
       pair alone it read 3.65 mV, 12% over the model's 3.27 mV. The table's figure of that geometry
       (6.54 mV a finger) is the spread of 256 draws, 8.5% under the kit's own 7.15 mV, and the sizer,
       which read each geometry's own figure, had picked the geometries whose draws came out low.
     - serious
     - The model reads one law a device, fitted over every sampled geometry (document StrongArm
       sizing, section Model). At that sizing the law gives 3.60 mV for the pair.
     - ``tests/test_sizing.py``: the law against the kit's figure worked out from its expression, its own
       coefficients, and one draw 10% off either way. ``make frontier``: the pair alone at the chosen
       sizing, beside the model.
   * - U10
     - The latch's share was the study's form through the full ΔV_o gain, with the nfets and pfets
       together: 1.68 mV against 2.22 mV measured at the c5cabc6 sizing. With the mismatch on the latch
       pfets alone the offset bench read 0.02 mV at two sizings (200 samples each), under its 39 µV
       bracket, and on the latch nfets alone 2.18 mV and 1.31 mV.
     - serious
     - The latch's share counts its nfets alone, through the study's gain times
       ``latch_gain_factor`` = 0.67, the geometric mean of the 0.611 and 0.740 that the two sizings
       gave. A single factor fitted with the pfets counted gave 0.76 at one sizing and 1.07 at the
       other.
     - ``make frontier``: the latch alone at the chosen sizing, beside the model. The runs of the
       two sizings are named in document StrongArm sizing, section Offset.
   * - U11
     - The ``tail_quarter_width`` patch cut the fingers in ``tail()``, which the sizer's model reads
       too, so the patched command sized a different comparator. At the 3.5 mV sizing it wrote a tail of
       two 0.42 um fingers for the committed four of 0.5 um, and the fault read 0.862 ns, not caught.
       At commit c5cabc6 both sizings happened to agree.
     - serious
     - The patch cuts the fingers in ``parts()``, which only the written schematic reads, so every
       other size stays that of the committed design. The fault then reads 1.058 ns at ss and 175 °C.
     - ``tests/test_faults.py``: the patched command writes the patched committed schematic, with one
       clocked tail finger of four. ``signoff run``: fault ``tail_quarter_width``.
   * - U12
     - ``make study`` and ``make mc`` stopped when ``signoff sim`` exited 1 for a missed row (the energy
       over 150 fJ), before their own tables.
     - minor
     - Both go on to their own step, which reads every run and fails on a missing or voided one.
     - ``tests/test_mc.py``: fewer sample runs than asked, a voided sample, a garbled figure.
   * - U13
     - A sample whose offset lies beyond the transient bench's 10 mV input decides the wrong way in one
       copy, so its delay is void. Seed 168 reads 10.33 mV on the offset bench at the first 3.5 mV
       sizing of this step and decides -1 for +10 mV on the transient bench. At σ = 3.5 mV about 0.4%
       of comparators do so. The metastability figure of the specification counts only the delays
       of the others.
     - minor
     - ``make mc`` prints each voided delay sample beside its own offset and fails only on one that
       no offset beyond the input explains. The specification's figure is left as it is.
     - ``tests/test_mc.py``: an offset of 10.3 mV and of -10.001 mV explains a voided delay sample,
       9.99 mV and a missing offset do not.
   * - U14
     - ``runmatch pair ... --out ''`` wrote ``./pair/`` into the working folder and exited 0. With
       ``--out`` naming a file, the pair and latch commands stopped with a ``NotADirectoryError``
       traceback, and the block command only after the whole sizing.
     - minor
     - Every command checks its build folder before anything is drawn or sized. An empty name, a file
       in the place of the folder or of the command's subfolder, or a folder where a file is written is
       refused with one line naming ``--out``.
     - ``tests/test_cli.py``: the empty name, a file and a path through a file for the pair, latch and
       block commands, a file in the place of each subfolder and a folder in the place of a file exit 2
       and leave the working folder as it was.
   * - U15
     - Python's ``float()`` and ``int()`` read ``--w 1_0`` as 10 um and ``--fingers ' 8'`` as 8, so a
       mistyped width drew another pair without a word.
     - serious
     - Every numeric option of every command is read in one form: decimal digits with at most one
       point and an optional exponent, and digits alone for a whole number. The help text gives the
       form, and anything else exits 2.
     - ``tests/test_numbers.py``: ``1e3``, ``.5`` and ``5.`` read as numbers, and ``1_0``, ``0x10``,
       ``nan``, ``inf``, ``-0``, an empty word and ``' 1'`` are refused. ``tests/test_cli.py``: the
       refused forms on each numeric option of the pair and latch commands exit 2 and write nothing.
   * - U16
     - ``make mc N=0`` started a full run, ``N=-3`` failed deep inside ``signoff sim`` with a message
       about ``--at``, and ``make mc`` exited 0 after ``signoff sim`` had failed, because the fix of U12
       went on to the statistics and kept only their status.
     - minor
     - N must be a whole number of at least 2 and is checked as the Makefile is read, so any other N
       stops ``make mc`` with one line before ``signoff sim`` starts. The statistics still read what the
       runs left, and ``make mc`` then exits with ``signoff sim``'s status. ``make frontier`` reads each
       point's statistics whatever ``make mc`` returned.
     - ``tests/test_make_mc.py``, on a stand-in ``signoff`` on the PATH: N of 0, 1, -3, ``abc``, an
       empty value, ``1_0`` and ``2.0`` is refused before the stand-in is called, 2 calls it, and a
       failing stand-in fails ``make mc`` after the statistics were printed.
   * - U17
     - ``runmatch block strongarm`` printed nothing for 70 to 100 s. The wider candidate lists of the
       transient bench step had made the search about five times slower than the 6.5 s of commit
       526ecf8.
     - minor
     - The command prints a line on stderr at each stage. The search was made faster without changing
       its choice (StrongArm sizing, Run time).
     - ``tests/test_cli.py``: the stages in order. ``tests/test_block_time.py`` prints the command's
       time beside the hash of the chosen sizes, and the written schematic equals the committed one.
   * - U18
     - With the pfet axis dummy of ``latch_odd`` removed, ``CONTACT MISMATCH`` listed the same counts
       for both devices, because it tallied whole fingers, and the two merged source columns gave each
       device one finger of 8 source contacts beside one of 4.
     - minor
     - The finding names each side whose counts differ and every device's counts there.
     - ``tests/test_check_mutants.py``: the axis dummy's gate removed reads ``contacts on the source
       differ: n/p has 4 on 1 finger and 8 on 1 finger, ...`` and exits 1.
       ``tests/test_check_layout.py``: an extra contact on either side of either device.
   * - U19
     - ``--cross nfet_01v8`` answered that ``nfet_01v8,nfet_01v8`` was not an nfet and a pfet, ``--w ,``
       and an unknown option such as ``--width`` named no allowed values, and ``--fing`` passed for
       ``--fingers``.
     - minor
     - Each is one line naming the option and what it takes. One device name for the latch is refused
       as one where two are needed, an unknown option is answered with the command's options, and
       options are spelled out in full.
     - ``tests/test_cli.py``: each case's whole line.
   * - U20
     - Once the sizer measured its candidates as outlines, the patched copy of ``guard_ring_deleted``
       no longer built, because the patch cleared the ring's shapes from the cell after drawing, and an
       outline holds none. ``signoff run`` counted the failed build as no catch.
     - serious
     - The patch drops the ring's tap and contact boxes while the ring is drawn, which a drawn cell and
       an outline both take, and the built layout is the same as before.
     - ``tests/test_faults.py``: every layout fault's patched copy runs the block command, and the
       ring patch still removes only the tap and its contacts. ``signoff run``: fault
       ``guard_ring_deleted``.
   * - U21
     - The datasheet gave the delay row without its 5 fF load on outputs from minimum-size inverters,
       and offset figures without their temperature.
     - serious
     - The datasheet names the load, a buffer for more, and every point's temperature.
     - ``tests/test_datasheet.py``.

Review of the offset change
---------------------------

The plan's own review of the offset change and the three steps after it found five serious faults,
each fixed in the plan before the steps were taken.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - A dummy-row check at the array's row pitch rejects every correct cell, because ``pair_abba``
       has its array rows 470 nm apart and its dummy rows 945 nm away, and a single row has no pitch.
     - serious
     - Each dummy row is held to its gap from its neighbour, diffusion to diffusion, exact on the grid.
       One named value a side could not serve, because the gate-pad side's gap depends on the device
       (950 nm for nmos, 995 nm for pmos) and grows where pads are staggered (1320 and 1365 nm), and a
       single value would have moved most dummy rows 370 nm or more away. The gap is therefore the poly
       that both rows reach into it plus poly.2, and never less than the named track gap beside an
       array's gate pads, as the README states. The generator's gap no longer follows the finger width,
       so every dummy row of a device sits at one of these values (``pair_abba`` moved from 945 to
       950 nm).
     - ``tests/test_check_layout.py``: ``test_dummy_row_sits_exactly_at_its_gap`` (the gap, 5 nm
       further, 5 nm nearer and 150 nm further, above and below, first and second row),
       ``test_gate_side_gap_is_the_larger_of_tracks_and_pads``. ``tests/test_check_mutants.py``:
       ``test_dummy_row_moved_away`` on four drawn cells. ``make check-layout``: 16 cells, no finding.
   * - 15
     - Choosing the design point by sigma over the 40 fixed samples that judge the row favours a lucky
       draw.
     - serious
     - The point is chosen on 300 samples, and the offset holds with margin when the upper 95% bound
       over 300 samples is at most 4 mV.
     - ``make frontier`` at commit 58a16b8: three sizings over 300 samples each, and the design
       point chosen on them (document StrongArm sizing, section Offset). ``signoff run``:
       ``offset/schematic`` over the 40 seeds. Pending: ``strongarm:spec:offset`` after extraction.
   * - 16
     - The slow cold crossing at 1.8 V repeats a CI point, and slow, cold and low supply was never run.
     - serious
     - The crossing runs ss at -40 °C with vdd 1.62 V, with CI's 1.8 V figure beside it.
     - Not built yet: noise and crossing step.
   * - 17
     - The kickback known-answer case has no answer until the edge is stated.
     - serious
     - A 50 ps ramp and a 1 ps maximum step, 178.8 mV within 2%, and 18.0 mV for 1 fF.
     - Not built yet: noise and kickback step. Pending: ``runmatch:stretch:kickback_20mv``.
   * - 18
     - A probit on two fixed input levels reads sigma 0 when every decision is right, or when an offset
       after extraction puts both levels on one side.
     - serious
     - The levels are centred on the netlist's own threshold about one predicted sigma either side, and
       a count of 0 or all voids the figure.
     - Not built yet: noise step. Pending: ``runmatch:study:noise_from_noise``.

Review of the structure chosen for energy
-----------------------------------------

The plan's own review of the change that lets the energy study choose the comparator's structure
found five serious faults, each fixed in the plan before the step was taken. The energy step builds
the instruments (rows 20, 21 and 23), and the structure step that follows chooses the structure
with them (rows 19 and 22) and records σ from the operating point for the chosen one (row 20).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - Without the ``dp``/``dn`` reset the quarter tail reads 0.826 ns on the schematic, so the
       quarter-tail fault no longer fails the 1.0 ns row.
     - serious
     - A candidate whose quarter tail does not fail the delay row in the view that signoff judges is
       not taken, and the tail's L is the lever whose energy is written beside the candidate.
     - ``make candidates`` at commit fc7cf4f: every candidate's quarter-tail worst delay on the
       schematic and times the assumed ratio, with the energy that its tail's L costs (document Energy
       study, Candidates); the committed four-switch comparator's quarter tail reads 1.048 ns at ss and
       175 °C. The sizer refuses a predicted quarter-tail worst delay under 1.2 times 1.0 ns:
       ``tests/test_sizing.py``: ``test_a_sizing_just_past_a_target_is_refused``,
       ``tests/test_search.py``: ``test_search_just_past_and_inside_each_limit`` (``quarter_tail_margin``).
       ``signoff run``: fault ``tail_quarter_width`` fails the delay row on the committed schematic,
       its patch written by ``tests/write_tail_quarter_width.sh`` and checked against it by
       ``tests/test_faults.py``.
   * - 20
     - The offset bench started every trial from the DC operating point, so a structure that carries
       charge from one period to the next was measured only at its first decision after idle.
     - serious
     - Every trial is two clock periods at the trial's own input, and the decision of the second is
       read. The bench's parameter ``preceding`` (1 by default) counts the preceding periods, and
       ``--at preceding=0`` starts every trial from the operating point for the study.
     - ``tests/test_offset_bench.py``: ``test_every_trial_is_preceded_by_one_period`` (a case that
       decides only from its second period reads its 7.3 mV flip point, and is void after one trial
       from the operating point), ``test_preceded_and_cold_trials_agree_on_the_four_switch_schematic``
       (five seeds, the same offset to the last digit). ``signoff run``: ``offset/schematic`` over the
       40 seeds with preceded trials. ``make mc N=300 BENCHES=offset AT=preceding=0`` on the
       committed schematic at commit b7ee52b: σ 3.642 mV from the operating point beside 3.644 mV with
       preceded trials (``make candidates`` at commit fc7cf4f), every one of the 300 seeds within one
       bracket of its preceded figure (document Energy study, Candidates).
   * - 21
     - An energy split by nodes counts the charge that the clock couples onto a node at ``clk`` and
       again at the node, and its parts read 157.3 fJ against a total of 152.9 fJ.
     - serious
     - ``make energy`` splits the bench by branch, a zero-volt source at every terminal on ``vdd`` or
       ``clk`` (bodies included), over the bench's own windows and both input signs, and fails unless
       the branches add up to the bench's total within 2%. The node table is separate and is not held
       to the total. The load's hand figure is compared with the output inverter pfet's branch, and
       the document Energy study explains why ``dp`` peaks near 2.0 V.
     - ``tests/test_energy.py``: the reader's cases (a branch missing, a garbled figure, 2.1% and 1.9%
       off the total for either sign, the larger sign taken in both orders) and
       ``TestCommittedSchematic``. ``make energy`` at commit 91f500f: 152.88 fJ against 152.88 fJ for
       both signs. The load cross-check misses (18.59 fJ against 16.2 fJ, +14.8%), listed as
       ``runmatch:miss:energy_load_hand_figure``.
   * - 22
     - The fallback to the best candidate over 120 fJ could send into layout a design that the
       schematic already predicts to miss 150 fJ after extraction.
     - serious
     - The fallback holds only when (schematic energy + route estimate) × the extraction ratio is at
       most 150 fJ, and every candidate carries that predicted figure.
     - ``tests/test_candidates.py``: ``test_the_fallback_holds_only_under_150_fj_after_extraction``,
       ``test_the_target_is_met_with_the_route_estimate``,
       ``test_the_least_energy_that_holds_every_row_is_chosen_in_either_order``. ``make candidates``
       at commit fc7cf4f: the predicted energy after extraction of every candidate; none that holds the
       other rows predicts 150 fJ or less, so none is taken by the fallback, and the spec keeps the
       four-switch structure (document Energy study, Candidates). Pending:
       ``runmatch:miss:schematic_energy_120`` and ``strongarm:spec:energy`` with the prediction.
   * - 23
     - A memory bisection without mismatch can land a trial at exactly 0 V, where numerical noise
       decides, and two thresholds less than one bracket apart read as 0 or as one bracket.
     - serious
     - The memory bench's window is shifted by half a bracket, its trial inputs are steps on that
       grid, the bracket is printed, and the row judges ``memory_judged_mv``, the difference plus the
       bracket, against 0.25 mV. ``make memory BRACKET=0.02`` asks for a finer bracket.
     - ``tests/test_memory.py``: the reader's cases (a void run, a missing sign, a missing bracket,
       both orders of the thresholds, just over and just under 0.25 mV). ``tests/test_memory_bench.py``:
       thresholds that move by ±0.15 mV read 0.273 mV (bracket 0.039 mV) with either sign of the
       move, and a preceding period that cannot decide voids the run. ``signoff run``:
       ``memory/schematic`` at the nine points. Pending after extraction: ``strongarm:spec:memory``.

Review of the drawn comparator
------------------------------

Drawing the whole comparator changed the plan in three places: the tail may be wider than its least
width, the sizer checks the quarter tail on the predicted extracted delay, and the sign-off
configuration sets ngspice's KLU solver. One reviewer read only the requirements, the plan and a
description of the change with its measured figures, and worked the cases with a schematic of its own
and short ngspice runs. Row C7's area was read against the wrong sizing, and row C6 does not arise
because the own checks name each device by its gate and its drain.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The quarter tail of the committed sizing (one 0.65/0.15 um finger) reads 0.719 ns at ss and
       175 °C on the schematic, under the 1.0 ns row, and fails it only after extraction (1.359 ns).
       The review puts it at 0.995 ns with half of today's wiring, so cutting the wiring for energy
       can lose the proof.
     - serious
     - None in this step. The fault is judged where signoff judges it, after extraction, on every
       run, so a change that loses the catch cannot land. The plan's schematic condition is missed
       and listed. The step that draws the pair and the latch for energy must keep the catch after
       extraction.
     - The fault in CI (1.359 ns). ``test_quarter_tail_fails_the_delay_row_on_the_schematic``, a
       listed miss (``runmatch:miss:quarter_tail_schematic``).
   * - C2
     - The committed schematic reads 162.6 fJ and the extracted comparator 291.9 fJ. The switched
       wiring (52.7 fF on the clock, tail, drains and outputs) exceeds the plan's whole 46 fF, and
       no drawn structure can bring this sizing under 150 fJ.
     - serious
     - None in this step. The energy row stays pending with its figure, and the structure and the
       sizes are chosen on drawn and extracted candidates in the steps that follow, which may name
       the row out of reach only after three recorded attempts.
     - Pending: ``strongarm:spec:energy``.
   * - C3
     - One extracted transient run takes 30 to 45 s against the plan's 30 s, and the spec's runs on
       the extracted comparator cost about 165 core-minutes, not the plan's 64. The supply nets'
       resistor meshes are the cost.
     - serious
     - The measured times replace the plan's in the document Simulation budget. Extracting resistance
       on the signal nets alone would change signoff's extraction, which the project does not do; the
       KLU solver cut a run from 180 s to 31 s at the same figures.
     - The CI run's time in the document Simulation budget.
   * - C4
     - Resistors of 1 MΩ to 10 TΩ on ``vss`` cannot be drawn conductors.
     - minor
     - None. Dropping every resistor over 1 MΩ from the extracted netlist gave the same delay and
       energy to five digits, so they carry no current that matters.
     - The run in the document Comparator layout, Simulation time.
   * - C5
     - The committed sizing reads 0.805 ns after extraction, 0.6% over the 0.8 ns design target, and
       the ratio did not settle (2.04, 1.94, 2.01).
     - minor
     - Kept, with 19.5% left under the row. At the committed layout's own ratio of 1.94 the predicted
       quarter tail after extraction is 1.53 ns, still over the 1.2 ns that the margin asks.
     - The delay row in CI.
   * - C6
     - The inverters, gated by ``outp`` and ``outn``, could join the latch's matched groups and break
       their centroids.
     - minor
     - None needed. ``spec/strongarm.toml`` names every device of a group by gate and drain, and the
       inverters form groups of their own.
     - ``make check-layout`` on ``strongarm``: no finding.
   * - C7
     - The committed point's area, σ over 300 samples, wiring by net and nine-point table are not
       given.
     - minor
     - The area is 347.9 um² (the second sizing's 378.5 um² belongs to the sizing not taken). The
       wiring by net and the nine points are in the documents Comparator layout and StrongArm sizing.
       Over 300 samples on the schematic at tt and 27 °C σ is 3.875 mV with an upper 95% bound of
       4.213 mV, so the committed point does not hold the offset with margin, although CI's 40
       extracted samples read 3.59 mV there. The sizer's model reads 3.66 mV there. At an offset target of 3.45 mV the sizer takes a
       pair of 8 × 1.3/0.5 um and a tail of 4 × 0.84/0.15 um (3.41 mV in the model, 0.798 ns after
       extraction at the ratio of 2.04), which was not drawn. The design point chosen on the extracted
       block in the steps that follow must hold the bound.
     - The signoff run in CI; ``make study``; ``make mc N=300 BENCHES=offset`` on a copy of the
       committed schematic at commit 38575e0.

Mutant draw of the own checks
-----------------------------

A random draw of 80 placement and matching mutants of the 16 signed-off cells (fixed seed 20261225, one
mutation a cell) was caught 65 times by ``make check-layout``. Fourteen of the fifteen survivors are
faults that a check of matched devices must report, and each is now a case drawn into a copy of the
cell's GDS by ``tests/test_check_mutants.py``. The fifteenth removed the gate of the nfet axis dummy of
``latch_unit``, which merges ``sp`` and ``sn`` into one diffusion, and LVS reports it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - ``latch_odd``, ``latch_unit``: one finger of one device 10 or 20 nm longer, its twin as drawn.
       The gate sizes differ and the centroid does not move.
     - serious
     - ``SIZE MISMATCH``: every finger of a group's devices has one W and one L.
     - ``tests/test_check_mutants.py``: ``test_longer_finger_is_a_size_mismatch`` (four cases).
       ``tests/test_check_layout.py``: ``test_finger_sizes_must_match``, where equal
       sizes pass, 5 nm longer or wider on A or on B fail. ``test_finger_size_against_the_drawing``:
       a gate lengthened by 20 nm reads 1.000/0.170 um.
   * - M2
     - ``pair_pfet_ab``, ``pair_row``: every contact wholly on the top and the bottom side removed, the
       corner contacts kept. A corner contact reaches into the side and was counted as its own.
     - serious
     - Only a contact that lies wholly on a side, between the ring's inner corners, counts as the
       side's own.
     - ``tests/test_check_mutants.py``: ``test_ring_with_only_its_corner_contacts_on_top_and_bottom``.
   * - M3
     - ``pair_rows_unit1``, ``latch``, ``pair_abba``: one side thinned to a single contact (1 of 21, 1
       of 11, 1 of 34), which still counted as contacted.
     - serious
     - A stretch of a side longer than 340 nm (one contact pitch) without a contact opens the ring.
     - ``tests/test_check_mutants.py``: ``test_ring_side_thinned_to_one_contact`` (four rings).
       ``tests/test_check_layout.py``: ``test_ring_contact_spacing_limit``, where a
       space of 510 nm centre to centre (340 nm open) passes and 515 nm fails, on a left and a top
       side. ``test_longest_open_stretch``: the longest of unequal stretches in either order.
   * - M4
     - ``latch``, ``pair_pfet``: one of three contacts removed from one drain column of one device,
       which neither LVS nor DRC compares.
     - minor
     - ``CONTACT MISMATCH``: every finger of a group's devices has the same contacts on its drain and on
       its source.
     - ``tests/test_check_mutants.py``: ``test_drain_column_short_of_one_contact`` (three cases).
       ``tests/test_check_layout.py``: ``test_contact_counts_must_match``, where a
       second contact on A's or B's drain or source fails, on both passes.
   * - M5
     - ``pair_min``, ``mirror_pfet_x2``, ``mirror_x4``, ``pair_abba``: one finger moved 20 or 40 nm
       sideways moves the centroid by 2.5 or 5.0 nm, inside the 5 nm that the check allowed.
     - serious
     - Centroids must coincide exactly, in exact arithmetic on the drawn grid.
     - ``tests/test_check_mutants.py``: ``test_finger_moved_sideways`` (four cells).
       ``tests/test_check_layout.py``: ``test_centroids_must_coincide_exactly`` and
       ``test_mirror_placement``: 1 nm in x or y either way fails.
   * - M6
     - Any pair: a dummy row moved 150 nm further from the array was still found.
     - minor
     - The gap rule of row 14.
     - As row 14.

