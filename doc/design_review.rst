Design review
=============

The plan was reviewed before design work in three passes (ordinary operation, limits and error
cases, budgets), and a second review of the plan and the specification added four more cases. A third
review read the change that brought the latch, the mirror and the own layout checks, and a fourth the
change that sizes the comparator. Faults found while the commands were tried follow the reviews. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. A row whose part is not built yet names the step that builds it and the row of
``signoff/pending`` that keeps it open. Figures in the failing cases are the reviews' own. Where a row
names ``signoff run`` or a test, the run is ``bash .ci/run`` (``make venv gds``, then ``make test``) on
a clean clone at commit 3ec6c15, for rows 9, U1 and U2 at commit 89819d5, for rows 2, U3 and the
third review at commit 7a4217d, and for rows 3, 11, 12, U4, U5 and the fourth review at commit
d79979d.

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
     - Not built yet: transient bench step, with a 10 fF load on ``clk`` alone reading 32.4 fJ.
       Pending: ``strongarm:spec:energy``.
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
     - Sizing step: ``runmatch block strongarm`` predicts 0.937 ns at ss and -40 °C with a quarter of
       the tail, under 1.0 ns on the schematic (1.218 ns with the assumed extraction ratio), so the
       miss is listed as ``runmatch:miss:quarter_tail_prediction``. ``tests/test_sizing.py``: the
       series current with a quarter of the tail against a calculation written in the test. The
       transient bench and whole-comparator steps are not built yet. Pending:
       ``strongarm:faults:tail_quarter_width``.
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
     - Not built yet: transient bench step. Pending: ``strongarm:spec:delay``.
   * - 6
     - The vertical mirror of the ``dp`` route inside an ``ABBA/BAAB`` array maps A units onto A
       units, so the twin lands on ``dp``'s drains and shorts ``dp`` to ``dn``.
     - serious
     - Inside an array the twin is the image that swaps A and B. ``Pair`` wires every source-drain
       column to the track of its own net, so its wiring does not depend on the pattern's symmetry.
     - ``signoff run``: LVS of ``pair_abba`` and ``pair_ab`` keeps ``da`` and ``db`` apart. The
       router's own test comes with the router step. Pending: ``runmatch:api:route``.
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
       charges and the clock charge from the table's figures. The sizing predicts 192 fJ at the
       2.5 mV offset target, and no candidate reaches 120 fJ (row V1). The transient bench step is
       not built yet. Pending: ``strongarm:spec:energy``.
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
     - Not built yet: transient bench step. The rule stands in the pending row
       ``strongarm:spec:delay``.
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
       not refused.
   * - V2
     - The quarter tail is predicted at 0.937 ns on the schematic, under 1.0 ns, and the 1.218 ns
       after extraction holds only for a ratio of 1.07 or more. ``quarter_tail_ns`` stood in the spec
       file and was read by nothing.
     - serious
     - The miss is listed. The json says whether the quarter-tail worst delay exceeds
       ``quarter_tail_ns`` on the schematic and with the ratio. The ratio measured on the first layout
       is fed back in the whole-comparator step.
     - ``runmatch:miss:quarter_tail_prediction``. ``tests/test_sizing.py``: the two flags against
       the json's delays.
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
     - None needed: the offset row is stated at tt and 27 °C only.
     - The offset row's ``corners`` and reason in the limit file.
   * - V7
     - If the kit's drain charge held the gate-drain overlap, the energy would count the overlap
       twice.
     - minor
     - None needed: ngspice's terminal charges for the kit's models leave the overlap out. The
       sizing document now says so.
     - ``tests/test_sizing.py``: an off finger with its drain at 0.9 V reads a drain charge under 1%
       of its overlap charge.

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
       The comparison with the bench at all nine points is not built yet. Pending:
       ``runmatch:study:sizing_model``.
   * - U5
     - The mismatch figures of the table changed between two runs of ``make devtable``, because
       ngspice took ``rndseed`` from ``.spiceinit`` too late for the models' agauss draws.
     - minor
     - Every deck sets ``.option seed``, one fixed seed a deck.
     - ``tests/test_sizing.py``: a small table generated twice is the same, byte for byte.

