StrongArm sizing
================

The comparator is sized in code from its design inputs in ``spec/strongarm.toml`` and a table of
device figures measured in ngspice. ``runmatch block strongarm --spec spec/strongarm.toml`` picks one
candidate of every device, writes the schematic ``build/spice/strongarm.spice`` and the prediction
``build/sizing/strongarm.json``, and the schematic is committed as ``cells/strongarm.spice``.

Device table
------------

``make devtable`` (``python -m runmatch.sizing.devtable``) measures every finger geometry that the
spec's candidate lists allow, each as one kit device instance without ``nf``, on the combined
``sky130.lib.spice`` library at tt, ss and ff and at -40, 27 and 175 °C. Each geometry is held at
fixed biases in an operating-point run:

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - figure
     - bias (nfet; a pfet is its image about vdd)
     - used for
   * - ``vth``, ``gm_mid``, ``cgg_mid``, ``cov``
     - gate and drain at vdd/2
     - V_THN, \|V_THP\|, the latch's G_m, gate load on a node, gate-drain overlap
   * - ``id_on``
     - gate at vdd, drain at vdd/2
     - the output inverter's pull-up
   * - ``q_swing``, ``q_channel``
     - gate at vdd and at 0, drain and source at 0
     - gate charge drawn by the clock, channel charge of a latch nfet left on
   * - ``id_pair``, ``gm_pair``, ``qd_pair``, ``qs_pair`` at 11 tail voltages from 0 to 0.5 V
     - gate at vcm, drain at vdd, source at the tail voltage
     - the pair in series with the tail, and its channel charge from either side
   * - ``qd_pair_on``, ``qs_pair_on``
     - gate at vcm, drain and source at 0
     - the pair's channel at the end of an evaluation
   * - ``id_tail`` at the same 11 voltages
     - gate at vdd, drain at the tail voltage
     - the tail's current
   * - ``cj_w``, ``cj_area``, ``cj_perim``
     - a w = 1 finger held off, drain at vdd/2
     - drain junction of any drawn finger
   * - ``sigma_vos_mid``, ``sigma_vos_pair``
     - the kit's mismatch section of the point's corner (tt_mm, ss_mm, ff_mm), 256 samples at tt
       and 27 °C and 64 at each other point, at the mid and the pair bias
     - offset of one finger, standard deviation of the current over the mean gm, pooled into one
       law a device (Model, below)

The drain junction of a finger is ``cj_w·W + cj_area·AD + cj_perim·max(PD - W, 0)``, which is how the
kit's models read a PD that excludes the gate edge. Every run also measures the drawn inner and end
columns and stops the table when the form misses either by more than 2%. A run that prints an error,
leaves a figure out or finds a finger that does not conduct stops the generator, and the table is
written only when all runs have succeeded. Each run has its own folder under ``build/devtable``, one
ngspice thread and a fixed seed (``.option seed`` in the deck), and a deck holds at most 600
instances, since ngspice's set-up time grows as their square. The figures go to
``runmatch/sizing/devtable.csv`` in SI units, one row a finger geometry and point, and the curves to
``devtable_curves.csv`` beside it in uA, uS and fC, one row a curve. ``make devtable`` made 500 runs
in 13 min 42 s with five jobs, while a mismatch run of the offset bench held the 8 cores, for commit
37d0e12.

Model
-----

The current is found where the tail carries what both pair devices draw: the tail's curve times its
fingers meets twice the pair's curve times the pair's fingers at the tail voltage ``vx``. I_bias is
the current of one branch there, and gm the pair device's. The tail therefore sets the current, and a
quarter of the tail is predicted by the same step with a quarter of the fingers.

The delay at each point is the sum of four times:

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - time
     - form
     - source
   * - t_tail
     - (charge leaving the tail node from its reset level vcm - V_TH down to ``vx``) / tail current
       halfway
     - added
   * - t_o
     - (C_X·V_THN + Q_kick + (C_X + C_out)·\|V_THP\|) / I_bias
     - the reference study's t_o1 + t_o2 (A Temperature-Aware Analysis of SAR ADCs for Smart Vehicle
       Applications, section III.C.1), with ``dp`` falling together with ``outp`` in t_o2
   * - t_latch
     - (C_out / G_m)·ln((V_DD/2) / ΔV_o), ΔV_o = gm·ΔVin·(V_THN + \|V_THP\|) / I_bias
     - the same section, with ΔV_o what the pair builds on each node during t_o
   * - t_inverter
     - sqrt(t_step² + (t_in/2)²), t_step = C_q·(V_DD/2) / I_on of the inverter's pfet,
       t_in = 0.8·V_DD·(C_X + C_out) / I_bias
     - added, because the bench times ``qp`` and ``qn`` and the inverter's input falls slowly

Q_kick is the charge that the pair's channel draws from ``dp`` as it turns on, which lifts ``dp``
above vdd before it falls. Once ``dp`` has fallen by V_THN the latch nfet conducts, and from then on
the branch current discharges ``dp`` and ``outp`` together, so C_X counts in both terms of t_o. The
losing output keeps falling at I_bias over C_X + C_out after the latch has flipped, because the pair
and the tail are the only path to ground, and t_in is the 10-90% time of that fall. The inverter's
step delay and half of t_in are joined in quadrature, the usual approximation for a slow input. Both
changes come from the comparison with the transient bench (Model against simulation, below). C_X, C_out and C_q are summed over the drawn fingers on ``dp``, ``outp`` and
``qp``: junctions from their AD and PD, the overlap of every drain or source on the node, and the gate
of every device driven from it. C_q also holds the bench's 5 fF load (``load_ff``). They are read from the netlists of the ``Mirror``, ``Pair`` and
``Latch`` cells drawn for each candidate and of the single-finger reset pfets and inverters. G_m is
the sum of the latch pfet's and nfet's gm at vdd/2.

The energy of one comparison is vdd times the charge recharged from vdd in one period plus the
clock's gate charge. It is worked out at every point, and the sizer minimizes it at tt and 27 °C, where
the specification states it:

- ``dp`` and ``dn`` from 0 to vdd, the falling output from 0, the other from one \|V_THP\| below,
  and the rising ``q`` with its 5 fF load,
- the tail node from 0 to vcm - V_TH,
- the pair's channel, both devices, from the end of an evaluation to the reset state, and the channel
  of the latch nfet that is left on (the kit's terminal charges hold no overlap, which is counted once
  with the node),
- the gates on ``clk`` and the clock route estimate (``clock_route_ff``), counted as the clock driver
  draws them from its supply.

The structure (``structure`` in the spec) changes three terms. Without reset pfets on ``dp`` and
``dn`` (``output_reset`` and ``output_reset_equalized``), ``dp`` and ``dn`` are recharged through the
latch nfets to vdd less V_THN, so their swing in the energy is vdd - V_THN (the pair's own V_TH stands
in for the latch nfet's in the tail and pair's share, so that the two shares stay apart for the
search), and the integration loses its first phase: t_o = (Q_kick + (C_X + C_out)·\|V_THP\|) / I_bias
and ΔV_o = gm·ΔVin·\|V_THP\| / I_bias. The reset pfets, and the equalizing pfet where there is one,
are counted on the nodes that they touch and on the clock.

The offset row binds at all nine points, so the offset sigma is worked out at each of them and the
highest is the one that the target holds. At each point it is the pair's, sqrt(2 / fingers) times
one finger's, and the latch's through the pair's gain ΔV_o/ΔVin at that point (same reference,
section III.C.3) times ``latch_gain_factor``. When hot the pair's gm/I and both thresholds fall, so
the gain falls and the latch's share grows, and the pair's own current-factor term grows with it.
One finger's sigma comes from a law of its device at that point, σ·sqrt(W·L) = a0 + a1/L + a2/W +
a3/(W·L), fitted by least squares over every geometry that the table sampled there. The table's own
figure of one geometry is the spread of 256 samples at tt and 27 °C (64 at the other points), so it is
off by about 4.4% (one σ) of itself, and a sizer that reads each geometry's own figure picks the
geometries whose draw came out low. The law pools every geometry of the device instead, and
Pelgrom's area law with terms for the short and narrow edges is the form. Over the 120 pair geometries the table's figures scatter about the law by 4.3%, as the
sampling predicts. At W = 1 um and L = 0.5 um the law gives 7.20 mV, and the kit's own expression
worked out in ``tests/test_sizing.py`` gives 7.15 mV (``sw_mm_vth0`` of 3.356 mV·um over sqrt(W·L), times its three size
factors). The first sizing read that geometry's own figure, 6.54 mV, 8.5% low, and the Monte Carlo
of that sizing found the pair's share 12% over the model (Offset, below).

The latch's share counts its cross-coupled nfets alone, sqrt(2 / fingers) times one finger's σ: with
the mismatch on the pfets alone the offset bench read 0.02 mV at two sizings, most likely because the
pfets turn on only once the nfets have pulled one output down (not probed). The factor
``latch_gain_factor`` (0.67) refers the nfets' mismatch through less gain than the study's ΔV_o,
the difference that the pair builds by the end of t_o. The nfets conduct from the moment ``dp`` has
fallen by V_THN, so part of their mismatch acts when less difference has been built, which would
explain a factor under one. The factor is the geometric mean of the 0.611 and
0.740 that the offset bench gave at two sizings with the mismatch on the latch nfets alone (Offset,
below).

Search
------

The candidates are every combination of the spec's lists. The sizer minimizes the energy subject to
three design targets: the worst predicted delay over the nine points times ``extraction_ratio`` at
most ``delay_ns``, the offset sigma at its highest point at most ``offset_mv``, and the bounding boxes of the drawn tail,
pair and latch cells at most ``primitives_area_um2``; and the worst predicted delay with a quarter of
the tail at least ``quarter_tail_ns`` times ``quarter_tail_margin``, so that the planted quarter-tail
fault breaks the delay row on the schematic (the model read that delay 1.15 and 1.17 times longer than
the schematic at two structures, document Energy study, Candidates). The tail is four fingers of
0.42 um in every candidate, and its L is the lever. The last is an estimate that leaves 150 um² of
the 400 um² limit to the reset pfets, the inverters, the routing channels and the outer ring until the
block is drawn. The energy target (``energy_fj``) refuses nothing and is reported beside the
prediction, because the transient bench step holds the schematic to it. The energy splits exactly into
a share of the tail and pair and a share of the rest, so the search takes the tail-and-pair candidates
in order of their share, joins each with the rest in order of theirs, and stops once no candidate can
beat the best found. A sizing that misses a target is refused with its reasons, and a spec with no
candidate meeting them stops the command with exit status 1.

The json holds the chosen sizes, every point's times, currents, node capacitances and energy (with the
clock route estimate and without it, as the schematic has none), the worst point, the energy at tt and
27 °C and whether it meets its target, the offset, the cells' area, and every point again
with a quarter of the tail, with whether its worst delay exceeds ``quarter_tail_ns`` on the schematic
and with the extraction ratio.

Run time
--------

The sizer is single-threaded Python. It measures every tail, pair and latch candidate once as an
outline: the cell's own drawing code runs on a cell (``runmatch.layout.Outline``) that keeps the
netlist, the pins and one bounding box a layer instead of inserting shapes. Every other use of the
cells, including the written schematic, draws them in full. A candidate's figures at a point are
worked out when they are first read, so the energy ranking reads tt and 27 °C alone, and the other
eight points are worked out only for the candidates that reach the delay check. The pair's gain is
the front's gm over its current times the two thresholds of the back, so a back whose latch offset
over its thresholds lies above the bound that the front and ``offset_mv`` set is passed over before
the full offset expression is worked out. The bound is loosened by 1e-9 of the target squared, far
past any rounding, so that expression still decides every back that the bound lets through. The
delay check tries first the point at which the last candidate missed. The chosen candidate is
unchanged: the schematic and the json written after these changes are identical byte for byte
(``cmp``) to those written at commit 407e10d.

``size()`` takes an optional ``progress`` function, which is called with one line, without a
newline, at each stage. The figures below are those of the committed spec.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - line
     - stage
   * - ``measured 24 tail, 480 pair and 864 latch cells``
     - every candidate cell is measured
   * - ``ranked 11520 fronts and 6912 backs by their energy at tt 27 C``
     - both shares are sorted
   * - ``searched 12526457 of 79626240 candidates``
     - the search ends, also when no candidate meets the targets

A candidate counts as searched when its energy was under the best found when its front was taken, up
to the back chosen for that front. The energy bound alone sets the others aside.

The command ``runmatch block strongarm --spec spec/strongarm.toml`` was timed on one core
(``taskset -c 0``) of an 8-core AMD EPYC machine, with Python 3.11.7 and klayout 0.30.14, while the
load average stood near 1 from other work.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - commit
     - wall time (s)
   * - 407e10d
     - 29.3 and 31.6 (two runs)
   * - ab6d547
     - 3.3 to 3.9 (six runs)

The profiles were taken with ``python -m cProfile -o FILE -m runmatch.cli block strongarm --spec
spec/strongarm.toml --out DIR`` on the same core and sorted by cumulative time with pstats. The rows
below are the top entries under the command's own frames, and they nest (``Model._part`` runs inside
the energy ranking). The profiler's cost on many small calls makes every time longer than the wall
time, 48.3 s and 8.6 s for the whole run.

.. list-table:: Profile at commit 407e10d
   :header-rows: 1
   :widths: 60 20 20

   * - function
     - calls
     - cumulative (s)
   * - ``sizing.strongarm.size``
     - 1
     - 47.8
   * - ``Model._part``, drawing the candidate cells
     - 43776
     - 19.7
   * - ``Model.front_energy``, with ``Model.front`` at all nine points
     - 11560
     - 17.2
   * - ``Model.back_energy``, with ``Model.back`` at all nine points
     - 6952
     - 12.9
   * - ``Cell.box`` (``Shapes.insert`` 7.0 s)
     - 1118250
     - 10.7
   * - ``Model.join``
     - 1037315
     - 10.3
   * - ``Model.gain``
     - 878865
     - 10.0

.. list-table:: Profile at commit ab6d547
   :header-rows: 1
   :widths: 60 20 20

   * - function
     - calls
     - cumulative (s)
   * - ``sizing.strongarm.size``
     - 1
     - 8.2
   * - ``Model._part``, measuring the candidate outlines
     - 143636
     - 4.6
   * - ``Model.back_energy``, at tt and 27 °C
     - 6952
     - 2.9
   * - ``Latch``, as outlines
     - 865
     - 2.4
   * - ``Model.front_energy``, at tt and 27 °C
     - 11560
     - 2.4
   * - ``Pair``, as outlines
     - 481
     - 1.8
   * - ``Model.delay``, the delay check
     - 151868
     - 1.1

Chosen sizes
------------

Run: ``runmatch block strongarm --spec spec/strongarm.toml`` at commit 37d0e12, on the device table
that ``make devtable`` wrote there (the tail's widths from 0.42 to 1.0 um, its lengths from 0.15 to
0.5 um and its fingers at 4). The structure is ``four_switch``, the one that holds the memory row and
the offset with margin among the candidates of the document Energy study. The offset target is 3.72 mV
at the highest of the nine points (Offset, below), and the quarter tail's margin is 1.2. The
extraction ratio is 2.04, measured on the first drawing of the whole comparator, and the clock route
12.5 fF, its drawn clock wiring (document Comparator layout, Ratio of extracted to schematic delay).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - device
     - W (um)
     - L (um)
     - fingers
     - nets
   * - tail
     - 0.84
     - 0.15
     - 4
     - ``clk``, ``tail``, ``vss``
   * - input pair, each device
     - 1.68
     - 0.35
     - 8
     - ``inp``/``inn``, ``dp``/``dn``, ``tail``
   * - latch nfets, each
     - 1.3
     - 0.35
     - 1
     - ``outn``/``outp``, ``outp``/``outn``, ``dp``/``dn``
   * - latch pfets, each
     - 0.42
     - 0.35
     - 1
     - ``outn``/``outp``, ``outp``/``outn``, ``vdd``
   * - reset pfets, four
     - 0.42
     - 0.15
     - 1
     - ``clk``, ``dp``, ``dn``, ``outp``, ``outn``
   * - inverter nfets
     - 0.42
     - 0.15
     - 1
     - ``outp``/``outn``, ``qp``/``qn``, ``vss``
   * - inverter pfets
     - 0.42
     - 0.15
     - 1
     - ``outp``/``outn``, ``qp``/``qn``, ``vdd``

The worst predicted delay is 0.387 ns at ss and -40 °C, 0.790 ns with the measured extraction ratio of
2.04, under the 0.8 ns design target. The offset sigma is highest at ff and 175 °C, 3.71 mV: 3.20 mV
from the pair and 1.88 mV from the latch nfets. At tt and 27 °C it is 3.25 mV (3.08 and 1.05 mV). The
tail, pair and latch cells hold 189 um². With three of the four tail fingers removed the worst
predicted delay is 0.731 ns at ss and -40 °C, 1.491 ns after extraction, over the 1.2 ns that the
margin asks. The drawn comparator with that fault reads 1.287 ns at ss and -40 °C after
extraction, over the 1.0 ns row, and the comparator itself reads 0.804 ns there (``make signoff
CELL=strongarm`` at commit 37d0e12; document Comparator layout).

Energy
------

The predicted energy at tt and 27 °C is 207.0 fJ, 166.5 fJ without the clock's 40.5 fJ, and the
schematic reads 185.4 fJ on the transient bench. After extraction the comparator reads 320.0 fJ, over
the specification's 150 fJ (document Comparator layout, Extraction). Before layout, at the sizes of
commit fc7cf4f, the prediction was 142.2 fJ, 132.5 fJ without the clock route estimate of 3 fF, and the
schematic read 144.5 fJ (``make study`` at commit f5fea57), over the 120 fJ that the schematic must
reach before layout; the document Energy study, Candidates, shows why no structure that holds the
other rows reaches it. At commit 58a16b8, before the end dummies' outer
diffusion went to the body, the prediction was 148.2 fJ (138.5 fJ without the route) and the schematic
read 152.9 fJ. The offset sets it (Offset, below). The prediction of commit 58a16b8 split as follows:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - charge
     - energy (fJ)
   * - ``dp`` and ``dn``: junctions and overlaps
     - 43.4
   * - the pair's channel
     - 37.0
   * - ``outp`` and ``outn``
     - 19.5
   * - ``q`` with its 5 fF load
     - 17.8
   * - clock route estimate, 3 fF
     - 9.7
   * - gates on ``clk``
     - 9.2
   * - the tail node
     - 7.7
   * - the latch nfet's channel
     - 3.9

The pair's channel and the junctions on ``dp`` and ``dn`` grow with the pair's area, which the
offset sets as 1/σ², and together they take 80.4 fJ, more than half of the total. The ``q`` loads,
the gates on the clock and the outputs take 46.5 fJ whatever the pair.

The sizings simulated before the offset bench existed follow, each with ``signoff sim CONFIG tran
--schematic --samples 0`` at commit c5cabc6 on a configuration under ``build/`` that points at its
schematic. Their offsets are the model's of that commit, which the first mismatch run found 16% short
(Offset, below).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - sizing
     - offset (mV, model)
     - energy (fJ, simulated)
     - worst delay (ns, simulated)
     - schematic
   * - commit 587c37d: 2.5 mV target, the study's delay model
     - 2.48
     - 187.5
     - 0.862
     - ``cells/strongarm.spice`` of 587c37d
   * - 587c37d's candidate lists and device table, 3.5 mV target, mended model
     - 3.37
     - 157.5
     - 0.595
     - written by ``runmatch block strongarm`` from that spec
   * - wider candidate lists (latch of one to four fingers, pair L from 0.25 um and W to 3 um, tail
       to 12 fingers), 3.68 mV target
     - 3.63
     - 141.9
     - 0.712
     - ``cells/strongarm.spice`` of c5cabc6
   * - for comparison only: 587c37d's lists at a 4 mV target, the limit itself
     - 3.96
     - 135.3
     - 0.586
     - written by ``runmatch block strongarm`` from that spec
   * - for comparison only: the wider lists at a 4 mV target
     - 3.99
     - 126.0
     - 0.654
     - written by ``runmatch block strongarm`` from that spec

Even at the specification's 4 mV, which is never a candidate, the least-energy sizing of the wider
lists read 126.0 fJ on the schematic (0.654 ns worst delay, the same command on
``build/attempt/w4.0.toml``), so the 120 fJ target is out of reach for this circuit and its
candidates. The miss is listed as ``runmatch:miss:schematic_energy_120``, whose test simulates the
committed schematic.

Offset
------

``benches/strongarm_offset.sp`` finds the input difference at which the decision flips, by bisection
over twelve one-period trials (README, section Benches). Its proofs, each a test in
``tests/test_offset_bench.py`` that CI runs:

- the threshold of input device ``xm20`` is printed in every trial over three samples, and it is the
  same in all twelve trials of a sample and differs between samples (0.6291, 0.6332 and 0.6377 V,
  ``bash .ci/run`` on a clean clone at commit 58a16b8), so the mismatch is drawn once a sample and
  held across ``alterparam`` and ``reset``;
- with a 3 mV source between ``inp`` and the gates of the input devices, each of five samples reads
  3.0 ± 0.1 mV below its own reading without the source;
- without mismatch the committed schematic reads +0.02 mV, half a bracket from zero;
- an ideal comparator that flips at 7.3 mV reads 7.285 mV, inside half a 39 µV bracket.

The variants of the comparator used below keep the kit's mismatch on one group of devices and set
``mult = 1e6`` on the others, which in the kit's subcircuits divides only the mismatch term
(``python -m runmatch.study.variants only``). Without mismatch they read the schematic's own
offset and delay, to the last digit (``tests/test_offset_bench.py``).

The first mismatch runs
~~~~~~~~~~~~~~~~~~~~~~~

The runs below were made with the benches of commit 99373c9 on the working tree before that commit,
with ``signoff sim signoff/strongarm.toml offset --schematic --samples N -D
strongarm_schematic=FILE`` and, where energy and delay are given, ``make mc N=300
SCHEMATIC=FILE``. Their sizings came from the model as it stood at each run, so only the figures
are kept here.

The sizing of commit c5cabc6 (model 3.63 mV) read σ = 4.34 mV over 300 samples (95% interval 4.02
to 4.72 mV), and 4.20 mV over seeds 1 to 40, so it failed the row. Split by group over the same seeds:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - mismatch on
     - samples
     - s (mV)
     - model of commit c5cabc6 (mV)
   * - the pair alone
     - 300
     - 3.65
     - 3.27
   * - the latch alone
     - 300
     - 2.22
     - 1.58
   * - the latch nfets alone
     - 200
     - 2.18
     - not split
   * - the latch pfets alone
     - 200
     - 0.02
     - not split
   * - every other device
     - 100
     - 0.17
     - 0

Two faults of the model follow, and both are mended (Model, above; document Design review, rows U9
and U10). The pair's figure came from the table's own draw for that geometry, 8.5% low. The law
pooled over every geometry gives 3.60 mV, inside the interval of the pair alone (3.38 to 3.97 mV).
The latch's share comes from its nfets alone, and reaches the input through less gain than the
study's ΔV_o. A second sizing of this step (pair 1.3/0.5 um × 8, latch nfets 0.84/0.35 um) read
1.31 mV with the mismatch on the latch nfets alone (200 samples) and again 0.02 mV on the pfets
alone. Against the study's gain the two sizings give factors of 0.611 and 0.740, and the model takes
their geometric mean, 0.67.

The frontier
~~~~~~~~~~~~

The frontier was last run at commit 58a16b8, where the sizer held the offset at tt and 27 °C alone,
so its tables and the design point below are that commit's, all at tt and 27 °C (The nine points,
below, gives the committed sizing). ``make frontier`` sizes the comparator at every offset target with
the mended model, runs ``make mc N=300`` at 3.0, 3.5 and 3.68 mV, and runs the sizing of that commit
with the mismatch on the pair alone
and on the latch alone. ``python -m runmatch.study.frontier`` writes both tables below from its
runs. The first table sets the model's σ beside s over 300 samples at that commit's sizing.

The second table gives the energy and delay on the schematic from the same ``make mc`` runs. The
energy is also given with the 3 fF clock route estimate, and the worst delay times the assumed
extraction ratio of 1.3. "Holds with margin" names the rows held after those: the offset when the
upper 95% bound of σ over 300 samples is at most 4 mV, the delay when the worst delay times 1.3 is
at most 1.0 ns, and the energy when the energy with the route is at most 150 fJ.

.. include:: offset_study.rst

Signoff draws the samples from seeds 1 to N, so the 300 samples of each point include the 40 that
judge the row in CI. The column of seeds 1 to 40 gives the figure that CI reads, and CI's own run of
the design point reads the same 3.590 mV (``bash .ci/run`` at commit 58a16b8).

Since every offset trial has been preceded by one clock period at its own input, CI reads 3.596 mV
over the same seeds (``bash .ci/run`` at commit fbfe9e0). Five of the 40 seeds moved by one bracket
of 39 µV against the run at commit ab6d547, and the other 35 read the same to the last printed digit.
The 300-sample figures above were taken with every trial started from the operating point.

At the design point the pair alone reads 3.28 mV against the model's 3.22 mV, inside its interval,
and the latch alone 1.46 mV against 1.73 mV, outside it: the model reads the latch of 1.0/0.25 um
nfets 18% high, as it read the 0.5/0.5 um nfets low, so a factor of 0.79 would fit this latch. The
total is inside its interval at every simulated point, so the factor was not fitted again on this
sizing.

The model reads within the 300-sample interval of σ at every simulated point: 3.00 mV against 3.03
mV at 3.0, 3.49 against 3.69 at 3.5, and 3.66 against 3.64 at 3.68. The 3.5 mV sizing reads 4.007 mV
for its upper bound, 0.2% over, and the 3.68 mV sizing 3.954 mV, under. The two sizings share
neither the tail nor the latch. The 3.5 mV sizing has the latch nfets of commit c5cabc6 (0.5/0.5 um),
whose factor was 0.611, under the mean that the model takes, so its latch's share reads high. The
3.68 mV sizing has nfets of 1.0/0.25 um. A factor that follows the latch's geometry would need
more sizings than the two measured. The design point is the 3.68 mV sizing: of the points whose
offset holds with margin, it reads the least energy. Five points were compared, so its bound of
3.954 mV is a choice among readings, and it lies 1.2% under 4 mV.

No point holds all three rows. The energy gives way. The design point reads 152.9 fJ on the
schematic, 2.9 fJ over the 150 fJ row before any wiring and 12.6 fJ over it with the clock route
estimate. The pair's channel and the junctions on ``dp`` and ``dn`` take 80.4 fJ of the 148.2 fJ
predicted, and they grow as 1/σ² of the pair. The sizing of commit c5cabc6 read 141.9 fJ and σ =
4.34 mV, and every point whose offset held read more than 150 fJ. The model reads the energy 9%
to 13% short at the design point (Model against simulation, below), so a sizing meant to read 150 fJ
on the schematic would need a prediction of about 137 fJ, and the predictions of the sizings that
hold the offset start at 138.5 fJ. ``strongarm:spec:energy/schematic`` was listed in
``signoff/pending`` as out of reach with the design point's figure. It has left the list since: with
the end dummies' outer diffusion on the body, the resized comparator reads 144.5 fJ on the schematic
(document Energy study, Candidates), with the offset's upper bound at 3.961 mV over 300 samples.

The delay holds at every point: 0.574 ns at the design point, 0.746 ns after the ratio.

The delay samples give the metastability figure of the specification. Over 300 samples at the design
point of commit 58a16b8 the mean is 0.455 ns and σ 0.024 ns, so z = 188 and P = 0.5·erfc(z/√2) is 0
in double precision, far under 1e-9; the resized comparator reads a mean of 0.480 ns and σ 0.028 ns
over 297 samples that decide, z = 160 (``make candidates`` at commit fc7cf4f). One sample of the 300 (seed 168) decides the wrong way on the transient
bench: its own offset, 11.35 mV on the offset bench, lies beyond the bench's 10 mV input, and
``make mc`` prints it beside that offset. The specification's figure counts only the samples that
decide, and about 0.6% of comparators at σ = 3.64 mV have an offset over 10 mV. On the resized
comparator three samples of 300 decide the wrong way (seeds 73, 159 and 263). The first two read
10.02 and 11.54 mV on the offset bench. Seed 263 reads 4.98 mV there, and it is the transient bench's
copy for the negative input, which draws mismatch of its own, that decides the wrong way; ``make mc``
compares a voided sample with the offset bench's one copy alone, so it reports seed 263 as unexplained
and exits with status 1 (``make candidates`` at commit fc7cf4f).

``make mc N=300`` took 10 min 22 s to 10 min 51 s a point on 8 cores for the 300 samples of both
benches, from its first run folder to its statistics, in ``make frontier`` at commit 58a16b8 (43 min
31 s in all), while a CI run shared the cores at a lower priority.

The nine points
~~~~~~~~~~~~~~~

The offset row binds at every corner and temperature, and the frontier above was sized and simulated at
tt and 27 °C alone. When hot the pair's gm/I and both thresholds fall, so the same mismatch reaches the
input through less gain. The sizer therefore works the offset out at all nine points and holds its
highest, at ff and 175 °C, to the target, and the device table measures the mismatch at every point.
The table below sets the model beside ``make offset-corners N=300``, the offset bench over 300 samples on
the extracted comparator at tt and 27 °C and at ff and 175 °C. Seeds 1 to 40 are the ones that judge the
``offset`` and ``offset_hot`` rows in CI.

.. include:: offset_corners.rst

At ff and 175 °C the bench reads s = 3.62 mV over 300 samples, against 3.71 mV in the model, and the
upper 95% bound of 3.94 mV holds the plan's margin at the highest point. At tt and 27 °C it reads
s = 3.36 mV over 300 samples (upper bound 3.66 mV) against the model's 3.25 mV. The model was checked at ff and 175 °C on the sizing of commit
5c7fecb as well, sized at tt and 27 °C alone, which it read at 4.34 mV and the bench at 4.17 mV over 300
samples (95% interval 3.86 to 4.54 mV, ``make mc BENCHES=offset N=300 CORNER=ff AT=temp=175`` on that
comparator). The other seven points were not simulated over 300 samples. The model puts them between
2.97 and 3.52 mV. Over seeds 1 to 40 the bench, too, reads ff and 175 °C above tt and 27 °C (3.24
against 3.03 mV, ``make signoff CELL=strongarm`` at commit c80c3c7).

Of the targets drawn, 3.72 mV is the lowest whose sizing keeps the energy after extraction within
321 fJ, a tenth over the 291.9 fJ of commit 5c7fecb, while the energy row stays unmet. At 3.68 mV the sizer takes latch pfets and
inverter pfets of 0.65 um, which read 325.3 fJ at tt and 27 °C after extraction, and at 3.6 mV a pair
of 8 × 2.0/0.35 um, which reads 338.4 fJ (``signoff sim signoff/strongarm.toml tran --samples 0`` on
each drawn sizing). At 3.5 mV the block measures 410.3 um², over the area row.

Model against simulation
------------------------

``make study`` runs the transient bench on the committed schematic and on the extracted comparator at
every corner and temperature and sets the prediction beside them. The error is the prediction less
the schematic's simulation, over that simulation, and the ratio is the extracted figure over the
schematic's. The predicted energy is the one without the clock route, as the schematic has no route.

.. include:: sizing_study.rst

At the present sizing the model reads 13% to 24% short on the delay and 9% to 16% short on the
energy, more at the fast corner and when hot. After extraction the delay is 1.70 to 1.84 times the
schematic's and the energy 1.65 to 1.77 times (``make study`` at commit d4f010f). At the sizes of commit 38575e0
the model read 6% to 19% short on the delay and 11% to 21% short on the energy. At the sizes of commit fc7cf4f the
model read from 4% long to 13% short on the delay and 8% to 13% short
on the energy (``make study`` at commit f5fea57); at commit 58a16b8 it read 0% to 16% short on the
delay and 9% to 13% short on the energy. Both errors grow with temperature. At tt and 27 °C the
energy is 18.9 fJ short now and was 14.4 fJ short at commit f5fea57. At the sizing of
commit c5cabc6 it was 14.6 fJ short, of which about 4.6 fJ was the clock pin, which drew 8.1 fC on the
bench against 5.5 fC of gate charge in the table, and about 3.6 fJ the 2.0 fC that ``vdd`` delivered
in the last 3.5 ns of the reset phase, when nothing switches (a probe of the same deck with ``meas``
lines added, schematic of commit c5cabc6). The rest is most likely crowbar current in the inverters
and the latch while the losing output falls slowly, which the model does not count. The probe was
not repeated on the present sizing.

At the sizes of commit fc7cf4f the worst simulated delay, 0.598 ns at ss and 175 °C, projected to
0.777 ns with the assumed extraction ratio of 1.3; at commit 58a16b8 the worst was 0.574 ns at ss and
-40 °C, where the model read the same. The first drawing of the whole comparator read 1.179 ns after
extraction, and the ratio measured there, 2.04, is the one that the sizer now holds (document
Comparator layout). The table gives the present sizing's figures, the extracted ones beside them.

The study's own delay model, before the two changes above, read 32% to 34% short at all nine points
on the schematic of commit 587c37d (0.458 ns predicted against 0.690 ns simulated at tt and 27 °C,
0.572 ns against 0.862 ns at ss and 175 °C; the same bench at commit c5cabc6 on that schematic). Its
energy was within 3% (182.0 fJ predicted without the route, 187.5 fJ simulated). A probe of the node
voltages at tt and 27 °C (ngspice on signoff's run deck with ``meas`` lines added, the same schematic)
gave the reasons:

- ``dp`` is lifted to 2.19 V and then discharged, and once the latch nfet conducts ``dp`` keeps
  falling with ``outp``. From 250 ps to 400 ps after the clock edge starts ``dp`` fell 0.78 V and ``outp`` 0.63 V
  on about 52 µA, which needs C_X as well as C_out. The model gave t_o2 only C_out.
- ``outp`` crossed vdd/2 448 ps after the clock and ``qp`` 242 ps later, against an 81 ps inverter
  with a step input. ``outp`` falls at the branch current all the way down, because the pair and the
  tail in triode are its only path to ground, so the inverter sees a slow input.

The model of commit c5cabc6, evaluated on that schematic's sizes with the device table of 587c37d,
predicts it within 8% at all nine points (0.665 ns at tt and 27 °C, 0.816 ns at ss and 175 °C).

What the model leaves out
-------------------------

The model does not see crowbar current in the latch and the inverters, the clock's coupling into
``dp`` and ``dn`` through the reset pfets, current in the reset phase, or the branch current falling
as the tail enters triode late in the decision. The delay with a quarter of the tail is predicted by
the same steps, and the schematic run of the planted fault ``tail_quarter_width`` reads 1.048 ns at
ss and 175 °C against 1.238 ns predicted at ss and -40 °C, 18% long, on the resized comparator (1.056
against 1.212 ns, 15% long, at commit 58a16b8), where the model of commit
c5cabc6 erred 2% long on its own sizing (1.072 ns predicted, 1.049 ns simulated). The offset model
does not follow the latch's geometry in its factor (Offset, above).
