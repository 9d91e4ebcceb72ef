Comparator layout
=================

The whole StrongArm comparator, ``strongarm``, is drawn by ``runmatch block strongarm`` from the chosen
sizes and structure into ``build/gds/strongarm.gds``. Its schematic is the block's own
``build/spice/strongarm.spice``, committed as ``cells/strongarm.spice``. The cell is signed off in
``signoff/strongarm.toml`` with ``parasitics = "rc"``, and every bench of the comparator runs on its
extracted netlist. The block is drawn in ``runmatch/blocks/comparator.py`` from the primitives
``Mirror``, ``Pair`` and ``Latch``, single fingers for the reset pfets and the inverters, and the channel
router ``route()``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - labelled on
   * - ``clk``
     - in
     - the reset pfets' gate track (met1) and the tail's gate track
   * - ``inp``, ``inn``
     - in
     - the pair's gate tracks (met1)
   * - ``qp``, ``qn``
     - out
     - each inverter's output strap (met1); ``qp`` is driven from ``outp``
   * - ``vdd``
     - supply
     - the latch's pfet ring
   * - ``vss``
     - supply
     - the outer ring, the pair's, the latch's and the tail's rings

Floorplan
---------

Every row is centred on the vertical axis x = 0. From the bottom up:

1. The tail ``Mirror`` (``ABBA``, one dummy finger at each end and a dummy row above and below) in its
   own P+ ring. A via joins the centre column of ``dout`` to the track of ``dref``, both on ``tail``,
   and a met2 strap takes its source track down to its ring.
2. Channel 0, with ``tail``, ``clk`` and two straight ``vss`` runs from the tail's ring to the pair's.
3. The input ``Pair`` (``ABBA/BAAB``) in its own P+ ring.
4. Channel 1, with ``dp``/``dn``, ``outp``/``outn`` and two straight ``vss`` runs from the pair's ring
   to the latch's nfet ring.
5. The ``Latch``, its nfet row in a P+ ring and its pfet row in an N+ ring. An output inverter stands on
   either side of it, its nfet beside the latch's nfet row and its pfet beside the pfet row, with one
   poly gate between them. The inverter's source goes to the latch's ring beside it, and its output
   strap joins the two drains.
6. The reset pfets, one finger each, in a row above the latch's pfet ring with gates up, joined by one
   met1 gate track. They have no ring of their own. The top side of the latch's N+ ring runs on, a tap
   spacing apart, as an N+ tap strip on ``vdd`` under them, and their ``vdd`` columns drop onto it.

One n-well covers the latch's pfet ring, the inverter pfets, the tap strip and the reset pfets, so every
pfet of the block shares it. A P+ ring on ``vss`` surrounds the block and is joined to the tail's ring
below it. Between the two rings a P+ implant fills the gap that would otherwise be closer than psdm.1.

The runs that pass beside the rows lie on met2 at fixed x on the left half, and their images on the
right:

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - run
     - x (um)
     - from, to
   * - ``outp``
     - -2.635
     - reset pfet of ``outp`` down past the latch into channel 1, clear of the latch's met2 by met2.2
   * - ``outp``
     - -3.035
     - the inverter's gate via down into channel 1
   * - ``dp``
     - -4.200
     - reset pfet of ``dp`` down into channel 1, on the line of the pair's ring where ``dp`` leaves the
       pair on met3 along its centre line
   * - ``clk``
     - -4.655
     - the reset pfets' gate track down past everything into channel 0, clear of ``dp``'s via2 pad

``tail`` is taken from the pair's left source vertical only. Under the right one the bottom row's
``db`` track ends within met2.2 of the run, so the right half has no such run, and the pair's own
source tracks join both verticals.

The block draws every structure that the specification can name. ``output_reset`` leaves out the reset
pfets of ``dp`` and ``dn`` and their runs. ``output_reset_equalized`` adds the pfet from ``dp`` to ``dn``
on the axis of the reset row, and bridges its columns over the gate track on met2 to the runs of ``dp``
and ``dn`` at ±4.2 um, where the reset pfets of the four-switch structure would stand.

At the committed sizes (tail 4 × 0.84/0.15 um, pair 8 × 1.68/0.35 um, latch nfets 1.3/0.35 um and pfets
0.42/0.35 um, reset pfets 0.42/0.15 um, inverters 0.42 and 0.42/0.15 um) the block measures
12.780 × 28.975 um, 370.3 um², under the 400 um² limit and over the 300 um² first target and the
250 um² stretch row. Channel 0 holds two tracks (``clk`` above ``tail``), and channel 1 two (``dp``/``dn``
above ``outp``/``outn``).

Extraction
----------

Every figure in this section comes from ``make signoff CELL=strongarm`` at commit 37d0e12, unless it names
another run. Signoff extracts the block with its resistors and capacitors, passes DRC, LVS (76 devices
and 7 ports) and extraction, and reports 56.18 fF of wiring. The capacitors of that netlist, summed by the
net of their two ends with a short script that is not part of the project, put this much on the
switching nets (couplings are counted on both nets). They add up to signoff's 56.18 fF.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - net
     - wiring (fF)
     - largest couplings (fF)
   * - ``clk``
     - 12.93
     - ``vss`` 7.68, ``dp`` 1.46, ``dn`` 1.47, ``tail`` 1.16
   * - ``tail``
     - 13.23
     - ``vss`` 3.43, ``dp`` 3.49, ``dn`` 3.51
   * - ``dp``, ``dn``
     - 9.72, 9.75
     - ``tail`` 3.49 and 3.51, ``vss`` 1.86 and 1.87, ``clk`` 1.46 and 1.47, the input on the pair's side 1.03 and 1.06
   * - ``outp``, ``outn``
     - 6.99, 6.99
     - ``vss`` 2.68 and 2.25, ``vdd`` 1.49 and 1.92, each other 1.73
   * - ``inp``, ``inn``
     - 5.57, 5.42
     - ``vss`` 1.96 and 1.98, each other 1.42
   * - ``qp``, ``qn``
     - 0.75, 0.75
     -

Each twin carries the same total within 0.4% (``inp`` and ``inn`` within 2.8%, the tail's
couplings to the two inputs differ). ``outp`` and ``outn`` split theirs differently between
the supplies, because the latch's cross tracks sit at two heights. The clock's spines run beside the
runs of ``dp`` and ``dn`` over most of the block's height and couple 1.46 fF onto each.

These capacitances cost energy on every net that swings each cycle. The energy row (150 fJ at tt and
27 °C) stays unmet and is listed in ``signoff/pending`` with its figure. The delay row holds after
extraction:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - schematic
     - extracted
     - row
   * - worst delay (ss, -40 °C, 5 fF on each output)
     - 0.444 ns
     - 0.804 ns
     - at most 1 ns
   * - energy (tt, 27 °C, 5 fF on each output)
     - 185.4 fJ
     - 320.0 fJ
     - at most 150 fJ
   * - offset at tt and 27 °C, σ over 40 samples
     -
     - 3.03 mV
     - at most 4 mV
   * - offset at tt and 27 °C, σ over 300 samples
     -
     - 3.36 mV, upper 95% bound 3.66 mV
     - bound at most 4 mV for the design point
   * - offset at ff and 175 °C, σ over 40 samples
     -
     - 3.24 mV
     - at most 4 mV
   * - offset at ff and 175 °C, σ over 300 samples
     -
     - 3.62 mV, upper 95% bound 3.94 mV
     - bound at most 4 mV for the design point
   * - memory plus bracket, worst of nine points
     -
     - 0.039 mV
     - at most 0.25 mV

The sizer's model puts the offset highest at ff and 175 °C of the nine points, where the pair's gm/I
and thresholds are lowest. The 300 samples there and at tt and 27 °C ran on the extracted comparator
(``make offset-corners N=300`` at commit d4f010f), and their upper bounds hold the plan's margin
(document StrongArm sizing, The nine points). The planted quarter tail reads
1.287 ns at ss and -40 °C after extraction and fails the delay row, as it must. On the schematic it
reads 0.706 ns at ss and 175 °C, under the row, which the plan asks it to fail there as well. That miss
is listed in ``signoff/pending`` (``runmatch:miss:quarter_tail_schematic``).

Every one of the 40 delay samples decides. Their mean is 0.670 ns and their σ 0.0286 ns, so the
metastability goal reads z = 151.6 at t_avl = 5 ns and P = 0.5·erfc(z/√2) is far under 1e-9.

Ratio of extracted to schematic delay
-------------------------------------

The sizer held its worst delay at 0.8 ns divided by an assumed ratio of 1.3 until the block was drawn.
The first drawing, at the sizes chosen then, read 1.179 ns at ss and -40 °C after extraction against
0.577 ns on the schematic there, a ratio of 2.04, and missed the delay row. The tail was then at its
least width and its least L, so no sizing within the spec's lists could meet 0.8 ns at that ratio.
The spec now offers tail fingers of 0.42 to 1.0 um, four of them, and the sizer checks the quarter
tail on the predicted extracted delay, since signoff judges that fault after extraction. The ratio was
measured at three sizings, each drawn by the block command and run with
``signoff sim CONFIG tran --samples 0``, once with ``--schematic`` and once without:

.. list-table::
   :header-rows: 1
   :widths: 34 10 13 13 10 12 8

   * - sizing
     - ratio used
     - schematic at the worst point (ns)
     - extracted worst (ns)
     - ratio
     - energy, schematic and extracted (fJ)
     - area (um²)
   * - before layout: tail 4 × 0.42/0.15, pair 4 × 2.0/0.5, latch nfets 0.65/0.35
     - 1.3
     - 0.577
     - 1.179 (ss, -40 °C)
     - 2.04
     - 144.5, 273.1
     - 316.4
   * - commit 5c7fecb, the offset held at tt and 27 °C alone: tail 4 × 0.65/0.15, pair 8 × 1.5/0.35, latch nfets 0.84/0.35
     - 2.04
     - 0.415
     - 0.805 (ss, -40 °C)
     - 1.94
     - 162.6, 291.9
     - 347.9
   * - tail 4 × 0.84/0.15, pair 8 × 1.15/0.5, latch nfets 0.84/0.35
     - 1.94
     - 0.426
     - 0.857 (ss, -40 °C)
     - 2.01
     - 159.0, 287.4
     - 378.5
   * - committed, the offset held at all nine points: tail 4 × 0.84/0.15, pair 8 × 1.68/0.35, latch nfets 1.3/0.35
     - 2.04
     - 0.444
     - 0.804 (ss, -40 °C)
     - 1.81
     - 185.4, 320.0
     - 370.3

A ratio of 1.94 gives a sizing whose own ratio is 2.01 and whose extracted worst delay misses the
0.8 ns target, so the spec keeps the largest measured ratio, 2.04, and the committed sizing is the one
it gives with the offset held at all nine points. The clock's wiring, 12.5 fF, replaces the spec's 3 fF estimate of the clock route. The sizing
study (``make study``) puts the extracted figures beside the predicted and schematic ones.

Simulation time
---------------

Magic extracts the supply nets as dense resistor meshes: 3217 of the 3728 resistors of the first drawing
(the generator of commit 38575e0 on the sizes of commit 31d71e7) lay on ``vss``, many of them between 1 MΩ and 10 TΩ. With ngspice's default sparse solver, one transient run
of the first drawing at tt and 27 °C took 180 s on one core, against 6 to 8 s for the schematic and the
plan's 30 s. Dropping every resistor over 1 MΩ gave the same delay and energy to five digits in 92 s,
so the large ones carry no current that matters, and the sign-off configuration sets ngspice's KLU
solver (``[spice] options = "klu"``) for every simulation instead of changing the netlist. The same run
then reads the same figures in 31 s. In the signoff run named above the spec rows took 1278 s on 8
cores and the whole run 1615 s (document Simulation budget).
