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
     - V_THN, |V_THP|, the latch's G_m, gate load on a node, gate-drain overlap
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
     - offset of one finger, standard deviation of the current over the mean gm

The drain junction of a finger is ``cj_w·W + cj_area·AD + cj_perim·max(PD - W, 0)``, which is how the
kit's models read a PD that excludes the gate edge. Every run also measures the drawn inner and end
columns and stops the table when the form misses either by more than 2%. A run that prints an error,
leaves a figure out or finds a finger that does not conduct stops the generator, and the table is
written only when all runs have succeeded. Each run has its own folder under ``build/devtable``, one
ngspice thread and a fixed seed (``.option seed`` in the deck), and a deck holds at most 600
instances, since ngspice's set-up time grows as their square. The figures go to
``runmatch/sizing/devtable.csv`` in SI units, one row a finger geometry and point, and the curves to
``devtable_curves.csv`` beside it in uA, uS and fC, one row a curve. ``make devtable`` made 137 runs
in 1 min 34 s on 8 cores for commit d79979d.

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
     - (C_X·V_THN + Q_kick + C_out·|V_THP|) / I_bias
     - the reference study's t_o1 + t_o2 (A Temperature-Aware Analysis of SAR ADCs for Smart Vehicle
       Applications, section III.C.1), which is 2·C_L·V_TH / I_bias with equal nodes and thresholds
   * - t_latch
     - (C_out / G_m)·ln((V_DD/2) / ΔV_o), ΔV_o = gm·ΔVin·(V_THN + |V_THP|) / I_bias
     - the same section, with ΔV_o what the pair builds on each node during t_o
   * - t_inverter
     - C_q·(V_DD/2) / I_on of the inverter's pfet
     - added, because the bench times ``qp`` and ``qn``

Q_kick is the charge that the pair's channel draws from ``dp`` as it turns on, which lifts ``dp``
above vdd before it falls. C_X, C_out and C_q are summed over the drawn fingers on ``dp``, ``outp`` and
``qp``: junctions from their AD and PD, the overlap of every drain or source on the node, and the gate
of every device driven from it. C_q also holds the bench's 5 fF load (``load_ff``). They are read from the netlists of the ``Mirror``, ``Pair`` and
``Latch`` cells drawn for each candidate and of the single-finger reset pfets and inverters. G_m is
the sum of the latch pfet's and nfet's gm at vdd/2.

The energy of one comparison at tt and 27 °C is vdd times the charge recharged from vdd in one period
plus the clock's gate charge:

- ``dp`` and ``dn`` from 0 to vdd, the falling output from 0, the other from one |V_THP| below,
  and the rising ``q`` with its 5 fF load,
- the tail node from 0 to vcm - V_TH,
- the pair's channel, both devices, from the end of an evaluation to the reset state, and the channel
  of the latch nfet that is left on (the kit's terminal charges hold no overlap, which is counted once
  with the node),
- the gates on ``clk`` and the clock route estimate (``clock_route_ff``), counted as the clock driver
  draws them from its supply.

The offset sigma is the pair's, sqrt(2 / fingers) times the finger figure, and the latch's through
the pair's gain ΔV_o/ΔVin at tt and 27 °C (same reference, section III.C.3).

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

The json holds the chosen sizes, every point's times, currents and node capacitances, the worst
point, the energy and whether it meets its target, the offset, the cells' area, and every point again
with a quarter of the tail, with whether its worst delay exceeds ``quarter_tail_ns`` on the schematic
and with the extraction ratio.

Chosen sizes
------------

Run: ``runmatch block strongarm --spec spec/strongarm.toml`` at commit d79979d, on the device table
that ``make devtable`` wrote for that commit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - device
     - W (um)
     - L (um)
     - fingers
     - nets
   * - tail
     - 0.42
     - 0.15
     - 4
     - ``clk``, ``tail``, ``vss``
   * - input pair, each device
     - 1.0
     - 0.85
     - 8
     - ``inp``/``inn``, ``dp``/``dn``, ``tail``
   * - latch nfets, each
     - 0.65
     - 0.5
     - 2
     - ``outn``/``outp``, ``outp``/``outn``, ``dp``/``dn``
   * - latch pfets, each
     - 0.5
     - 0.5
     - 2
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

The worst predicted delay is 0.572 ns at ss and 175 °C, 0.743 ns with the assumed extraction ratio
of 1.3, under the 0.8 ns design target. The offset sigma is 2.48 mV (2.13 mV from the pair, 15.8 mV
from the latch through a gain of 12.6), and the tail, pair and latch cells hold 209 um². With three of
the four tail fingers removed the worst predicted delay is 0.937 ns at ss and -40 °C, under the
1.0 ns row on the schematic, and 1.218 ns with the extraction ratio. The schematic miss is listed as
``runmatch:miss:quarter_tail_prediction``, and the design is not slowed down for it.

The predicted energy is 192 fJ, over the 120 fJ target:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - charge
     - energy (fJ)
   * - the pair's channel
     - 59.3
   * - ``dp`` and ``dn``: junctions and overlaps
     - 39.9
   * - ``outp`` and ``outn``
     - 37.5
   * - ``q`` with its 5 fF load
     - 17.8
   * - the latch nfet's channel
     - 11.0
   * - the tail node
     - 7.3
   * - gates on ``clk``
     - 9.2
   * - clock route estimate, 3 fF
     - 9.7

The pair's channel charge grows with W·L, which the offset fixes, so the least energy over every
candidate is 166 fJ at an offset target of 3 mV, 142 fJ at 3.5 mV and 127 fJ at 4 mV, the limit of
the specification (the same command with ``offset_mv`` changed in a copy of the spec). No candidate
meets both the 2.5 mV offset target and the 120 fJ energy target.

What the model leaves out
-------------------------

The model does not see the output inverters switching late on a slowly falling output, the shared
current of ``dp`` and ``outp`` after the latch flips, crowbar current in the latch and the inverters, or
the clock's coupling through the reset pfets. The comparison with the transient bench at all nine
points belongs to the sizing study, which is not built yet (``runmatch:study:sizing_model`` in
``signoff/pending``).
