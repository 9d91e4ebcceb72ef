Comparator core
===============

The comparator's core, ``sa_core``, holds the input pair, the latch and the reset pfets of the sized
StrongArm, placed in rows about the vertical axis x = 0 and wired by the channel router ``route()``.
``runmatch block strongarm`` draws it from the chosen sizes and structure into ``build/gds/sa_core.gds``
and writes its schematic ``build/spice/sa_core.spice`` from the parts' own subcircuits, never from the
geometry. The schematic is committed as ``cells/sa_core.spice``, and the cell is signed off in
``signoff/strongarm.toml`` for DRC, LVS and extraction. The tail, the output inverters and the outer
ring join the pair, the latch and the reset pfets in the whole comparator (document Comparator layout).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - port
     - net
   * - ``clk``
     - gates of the reset pfets
   * - ``inp``, ``inn``
     - gates of the pair's A and B devices
   * - ``tail``
     - the pair's common source
   * - ``dp``, ``dn``
     - the pair's drains, the latch nfets' sources and, in ``four_switch``, the drains of their reset pfets
   * - ``outp``, ``outn``
     - the latch outputs and the drains of their reset pfets
   * - ``vdd``, ``vss``
     - supplies, the latch's and the reset row's N+ rings and the pair's and the latch's P+ rings

Floorplan
---------

The rows are placed from the bottom up:

1. The pair (``ABBA/BAAB``) in its own P+ ring. Its ``da`` and ``db`` pins lie on the array's
   horizontal centre line, at the left and right ends of the rows.
2. The reset pfets in an N+ ring on ``vdd``, one n-well, placed the P+ tap's distance to an n-well
   (difftap.11) above the pair's ring. The left half holds ``outp``, ``vdd`` and ``dp`` from the outside
   in (``vdd`` and ``outp`` in ``output_reset``), the right half is its image with ``outn`` and ``dn``,
   and ``output_reset_equalized`` adds the ``dp``-to-``dn`` pfet on the axis. Every gate is on ``clk``,
   and the gate bars are joined by one met1 track below the rows. The innermost column lies under the
   latch's terminal of its net where the halves' spacing allows, so that net runs straight up, and the
   ring's sides are drawn at the latch's rings' sides.
3. The channel, whose height is set by the number of tracks that the router needs.
4. The latch, with its nfet ring at the bottom and its pfet ring on top.

``dp`` leaves the pair's array on met3 along the centre line from its pin to the pair's ring, and
runs up on met2 over the ring's left side into the channel. ``dn`` is its image. The latch's sources
``sp`` and ``sn``, the lower ends of its drain runs (``outp``, ``outn``) and the reset pfets' columns
are reached by met2 runs from the channel. The pair's ring joins the latch's nfet ring on ``vss``
beside the reset row, and the reset row's ring joins the latch's pfet ring on ``vdd`` by a straight
met2 run over the latch's sides.

Routing
-------

A net is a list of terminals, points on its drawn metal on met1 or met2, each with the channel that it
joins. Every terminal gets a met2 run into the channel, and the runs of a net are joined by one met1
track there, with a via1 at each run. Runs of one net closer than a run pitch (0.4 um) share one via
and are joined on met2. A net whose runs all lie at one x needs no track. The tracks are assigned by
the left-edge algorithm, top first: a net takes the highest track on which it leaves the via pads'
length and the met1 spacing (0.46 um) to the nets already there, and a net whose run comes down from
above within a run pitch of another net's run from below must lie above that net. A cycle of such
constraints is refused.

A differential pair is routed once, on the left half, and treated as one net in the assignment, so
that both nets lie on one track. Outside a matched array the twin is the mirror image about the axis.
Inside an array the mirror maps A units onto A units in ``ABBA/BAAB`` and would land the twin of
``dp`` on ``dp``'s own drains, so the twin there is the image that maps A units onto B units: the half
turn about the centre of the units for ``ABBA/BAAB`` and ``AB/AB``, the mirror for ``AB/BA``. A pattern
with neither, such as one ``ABBA`` row, is refused. A route that leaves an array must do so along the
array's horizontal centre line, where both images agree, and the router refuses one that does not. The
twin's terminals must be the images of the routed net's.

Before anything is inserted, every route on met1, met2 and met3 is held clear of the cell's other
metal and of the other routes by the layer's spacing. The metal under a net's own terminals counts as
its own. A route that comes too close, a channel too low for its tracks, a pair that reaches the axis
and a net that joins two channels are refused with ``RouteError``, which names the net. A crossing of
the axis by a pair, with both nets through the same via stack shape, and feed-throughs from one
channel to another are not drawn yet, and ``signoff/pending`` lists them under ``runmatch:api:route``.

The router reports the length that it added to every net on met1, met2 and met3, as the added area
over the layer's track width. The own check ``make check-layout`` measures every net of the cell's
differential pairs on the GDS alone, and ``tests/test_core.py`` compares the two: what a net gains from
the placed to the routed core equals the router's report on every layer.

Figures
-------

At the committed sizes (the pair at 8 × 1.68/0.35 um, the latch nfets at 1.3/0.35 um and pfets at
0.42/0.35 um, the reset pfets at 0.42/0.15 um) the core measures 10.610 × 21.830 um, 231.6 um², and
carries 39.34 fF of extracted wiring, with LVS matching 54 devices and 10 ports (``make signoff
CELL=strongarm`` at commit 37d0e12). The drawn lengths in um of its differential nets, measured on the
GDS of ``make gds`` at that commit with ``python -m runmatch.check --lengths sa_core``, are 8.100 (li),
14.645 (met1), 23.752 (met2) and 1.790 (met3) on each of ``dp`` and ``dn``, and 2.370, 7.895 and
10.708 on each of ``outp`` and ``outn``. The
whole comparator (document Comparator layout) draws its reset pfets above the latch instead, so that
every pfet shares one n-well. The rest of this section gives the figures of the router's step.

The core of that step (``four_switch``, the pair at 4 × 2.0/0.5 um, the latch nfets at 0.65/0.35 um and
pfets at 0.42/0.35 um, the reset pfets at 0.42/0.15 um) measures 8.990 × 22.470 um, 202.0 um², and
carries 34.55 fF of extracted wiring (``signoff run signoff/strongarm.toml`` at commit 76d3140, which
passes DRC, LVS with 38 devices and 10 ports, and extraction on it). Its channel holds two tracks:
``dp`` and ``dn`` on the upper, ``outp``, ``outn`` and the two ``vss`` links on the lower. The
``vdd`` links run straight and need none.

The drawn lengths in um of the differential nets, every shape of the net included (the pair's and the
latch's own metal too), were measured on the GDS that ``make gds`` drew at commit 76d3140 with
``python -m runmatch.check --lengths sa_core``, an option that comes with the commit after it:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - net
     - li
     - met1
     - met2
     - met3
     - met4
   * - ``dp``
     - 7.090
     - 14.105
     - 21.172
     - 1.790
     - 0
   * - ``dn``
     - 7.090
     - 14.105
     - 21.172
     - 1.790
     - 0
   * - ``outp``
     - 2.030
     - 7.390
     - 10.068
     - 0
     - 0
   * - ``outn``
     - 2.030
     - 7.390
     - 10.068
     - 0
     - 0

Of these, the router drew 4.205 um of met1, 12.822 um of met2 and the 1.790 um of met3 on each of
``dp`` and ``dn`` (three via1 and two via2 each), and 0.320 um of met1 and 3.033 um of met2 on each of
``outp`` and ``outn`` (one via1 each). The extracted wiring puts 7.28 fF on ``dp`` and 7.31 fF on
``dn``, couplings included, against the 3.99 fF that each drain net of the pair alone carries at the
comparator's sizes (runmatch-cells architecture, Budgets); the rest is the route to the latch and the
reset pfets. Those per-net figures were summed from the
capacitors of signoff's extracted netlist of the same run by a short script that is not part of the
project; the project's own table of wiring by net comes with the step that draws the pair and the
latch for energy.
