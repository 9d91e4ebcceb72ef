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
     - 256 samples of the kit's tt_mm section at 27 °C, at the mid and the pair bias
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
``devtable_curves.csv`` beside it in uA, uS and fC, one row a curve. ``make devtable`` made 190 runs
in 2 min 38 s on 8 cores for commit c5cabc6.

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

The offset sigma is the pair's, sqrt(2 / fingers) times one finger's, and the latch's through the
pair's gain ΔV_o/ΔVin at tt and 27 °C (same reference, section III.C.3) times ``latch_gain_factor``.
One finger's sigma comes from a law of its device, σ·sqrt(W·L) = a0 + a1/L + a2/W + a3/(W·L), fitted
by least squares over every geometry that the table sampled. The table's own figure of one geometry
is the spread of 256 samples, so it is off by about 4.4% (one σ) of itself, and a sizer that reads
each geometry's own figure picks the geometries whose draw came out low. The law pools every
geometry of the device instead, and Pelgrom's area law with terms for the short and narrow edges is
the form. Over the 120 pair geometries the table's figures scatter about the law by 4.3%, as the
sampling predicts. At W = 1 um and L = 0.5 um the law gives 7.20 mV, and the kit's own expression
worked by hand gives 7.15 mV (``sw_mm_vth0`` of 3.356 mV·um over sqrt(W·L), times its three size
factors). The first sizing read that geometry's own figure, 6.54 mV, 8.5% low, and the Monte Carlo
of that sizing found the pair's share 12% over the model (Offset, below).

The factor ``latch_gain_factor`` (0.76) refers the latch's mismatch through less gain than the study's
ΔV_o. It is the latch's input-referred share that the model gave at the first sizing (1.68 mV) over
the one that the offset bench measured there with the mismatch on the latch alone (2.22 mV over 300
samples). The study's ΔV_o is the difference that the pair builds by the end of t_o, while the latch
nfets conduct from the moment ``dp`` has fallen by V_THN, so part of their mismatch acts when less
difference has been built. The factor is fitted at one sizing, and the second sizing in the Offset
section tests it.

Search
------

The candidates are every combination of the spec's lists. The sizer minimizes the energy subject to
three design targets: the worst predicted delay over the nine points times ``extraction_ratio`` at
most ``delay_ns``, the offset sigma at most ``offset_mv``, and the bounding boxes of the drawn tail,
pair and latch cells at most ``primitives_area_um2``. The last is an estimate that leaves 150 um² of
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

Chosen sizes
------------

Run: ``runmatch block strongarm --spec spec/strongarm.toml`` at commit 99373c9, on the device table
that ``make devtable`` wrote for commit c5cabc6. The offset target is 3.5 mV. It was chosen on the
frontier's 300-sample runs (Offset, below): the 3.68 mV sizing, the highest target that could hold
with margin, read an upper 95% bound over 4 mV there.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - device
     - W (um)
     - L (um)
     - fingers
     - nets
   * - tail
     - 0.5
     - 0.15
     - 4
     - ``clk``, ``tail``, ``vss``
   * - input pair, each device
     - 1.3
     - 0.5
     - 8
     - ``inp``/``inn``, ``dp``/``dn``, ``tail``
   * - latch nfets, each
     - 0.5
     - 0.5
     - 1
     - ``outn``/``outp``, ``outp``/``outn``, ``dp``/``dn``
   * - latch pfets, each
     - 0.42
     - 0.5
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

The worst predicted delay is 0.582 ns at ss and 175 °C, 0.757 ns with the assumed extraction ratio of
1.3, under the 0.8 ns design target. The offset sigma is 3.49 mV: 2.94 mV from the pair, and 1.89 mV
from the latch nfets (19.3 mV at the latch through a gain of 10.2, the study's 15.3 times
``latch_gain_factor``). The tail, pair and latch cells hold 185 um². With three of the four tail
fingers removed the worst predicted delay is 1.071 ns at ss and 175 °C. The schematic with that
fault reads 1.058 ns there, over the 1.0 ns row (``signoff sim signoff/strongarm.toml tran
--schematic --samples 0`` on the patched schematic at commit 99373c9).

Energy
------

The predicted energy at tt and 27 °C is 153.9 fJ, 144.2 fJ without the clock route estimate, and the
schematic reads 161.4 fJ on the transient bench (``make study`` at commit 99373c9). This is over the
specification's 150 fJ before any wiring, and over the 120 fJ that the schematic must reach before
layout. The offset sets it (Offset, below). The prediction splits as follows:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - charge
     - energy (fJ)
   * - ``dp`` and ``dn``: junctions and overlaps
     - 41.9
   * - the pair's channel
     - 42.0
   * - ``outp`` and ``outn``
     - 19.4
   * - ``q`` with its 5 fF load
     - 17.8
   * - gates on ``clk``
     - 10.0
   * - clock route estimate, 3 fF
     - 9.7
   * - the tail node
     - 8.8
   * - the latch nfet's channel
     - 4.3

The pair's channel and the junctions on ``dp`` and ``dn`` grow with the pair's area, which the
offset sets as 1/σ², and together they take 83.9 fJ, more than half of the total. The ``q`` loads,
the gates on the clock and the outputs take 47.2 fJ whatever the pair.

The sizings simulated before this step follow, each with ``signoff sim CONFIG tran --schematic
--samples 0`` at commit c5cabc6 on a configuration under ``build/`` that points at its schematic. Their
offsets are the model's of that commit. The first mismatch run found it 16% short (Offset, below).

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

Model against simulation
------------------------

``make study`` runs the transient bench on the committed schematic at every corner and temperature
and sets the prediction beside it. The error is the prediction less the simulation, over the
simulation. The predicted energy is the one without the clock route estimate, as the schematic has
no route.

.. include:: sizing_study.rst

The model reads 3% to 15% short on the delay and 10% to 19% short on the energy, and both errors grow
with temperature. At tt and 27 °C the energy is 14.6 fJ short. About 4.6 fJ of it is the clock pin,
which draws 8.1 fC on the bench against 5.5 fC of gate charge in the table, and about 3.6 fJ is the
2.0 fC that ``vdd`` delivers in the last 3.5 ns of the reset phase, when nothing switches (a probe
of the same deck with ``meas`` lines added, schematic of commit c5cabc6). The rest is most likely
crowbar current in the inverters and the latch while the losing output falls slowly, which the
model does not count. The error on the earlier sizing was 3%, and the present one has a latch of
one finger and a pair at L = 0.5 um, so the unmodelled share changes with the sizing.

The worst simulated delay, 0.712 ns, projects to 0.93 ns with the assumed extraction ratio of 1.3,
over the 0.8 ns design target and 7% under the 1.0 ns row, while the model's 0.613 ns projects to
0.797 ns. The ratio measured on the first layout is fed back into the sizer in the whole-comparator
step.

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
the same steps, and the schematic run of the planted fault ``tail_quarter_width`` reads 1.049 ns at
ss and 175 °C (``signoff run signoff/strongarm.toml`` at commit c5cabc6) against 1.072 ns predicted.
