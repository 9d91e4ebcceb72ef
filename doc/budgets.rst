Simulation budget
=================

The specification gives CI 60 minutes in all. ``signoff run`` spreads the benches' runs over the
cores it may use, one ngspice thread a run, so the figure that matters for a bench is the core time
of all its runs.

Since the comparator is drawn, every bench runs on its extracted netlist. The table gives the runs of
``signoff run signoff/strongarm.toml`` in ``bash .ci/run`` on a clean clone at commit 38575e0 and the
median wall time of one run while eight ran at once on the 8-core machine, taken from the times of each
run's deck and log.

.. list-table::
   :header-rows: 1
   :widths: 14 40 18 14

   * - bench
     - runs
     - one run (s)
     - core-minutes
   * - ``tran``
     - 50: the nine delay points, the energy at tt and 40 delay samples
     - 94
     - 80
   * - ``offset``
     - 40 samples, each of twelve trials of two clock periods
     - 80
     - 54
   * - ``memory``
     - 9 points, each of two bisections
     - 151
     - 23
   * - all
     -
     -
     - 156

This is about two and a half times the plan's 64 core-minutes after extraction. The spec check took
1278 s of that run and the faults, which rebuild and extract the block and run the delay row on the
quarter tail, 337 s; the whole run took 1615 s. One transient run of the first drawing at tt and
27 °C on one core took 180 s with ngspice's default solver and 31 s with KLU (ngspice on signoff's
deck), and ``signoff sim signoff/strongarm.toml tran --samples 0 --corner tt --at temp=27 -j 1`` took
44 s with KLU, the extraction included, against the plan's 30 s (document Comparator layout, Simulation
time). The whole of ``bash .ci/run`` took 2163 s on 8 cores, 36 of the 60 minutes.

The limit file's ``offset_hot`` row, added after that run, judges 40 more offset samples on the extracted
comparator at ff and 175 °C, as many runs as the ``offset`` row above and so about 54 more
core-minutes. The table above was not timed again with it.

Schematic
---------

The table gives the runs of one ``signoff run signoff/strongarm.toml`` on the comparator's schematic,
before the comparator was drawn, and the wall time of one run on one core of the 8-core CI machine.

.. list-table::
   :header-rows: 1
   :widths: 14 40 18 14

   * - bench
     - runs
     - one run (s)
     - core-minutes
   * - ``tran``
     - 50: the nine delay points, the energy at tt and 40 delay samples for the metastability figure
     - 9.8
     - 8.2
   * - ``offset``
     - 40 samples, each of twelve trials of two clock periods
     - 14.2
     - 9.5
   * - ``memory``
     - 9 points, each of two bisections of twelve trials of two clock periods
     - 28 to 35
     - 4.2 to 5.3
   * - ``tran`` for the fault ``tail_quarter_width``
     - 9 delay points
     - 9.8
     - 1.5
   * - all
     -
     -
     - about 24

This is half of the plan's 50 core-minutes on the schematic. An offset sample took 8.8 s while
every trial was one clock period from the operating point, and the preceding period of every trial
raised it to 14.2 s, so the offset bench is now the largest share.

The whole of ``bash .ci/run`` on a clean clone took 661 s on 8 cores at commit fbfe9e0 (447 s at
commit ae37935, before the preceding periods and the memory bench). The spec check took 212 s of it
(104 s at commit ab6d547) and the faults 91 s. ``make test`` also runs the benches' cross-check cases,
which took 206 s, and the energy split on the committed schematic, which takes about 16 s.

The figures were measured as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 56 20

   * - bench
     - command
     - commit
   * - ``tran``
     - ``signoff sim signoff/strongarm.toml tran --schematic --samples 0 --corner tt --at temp=27 -j 1``,
       signoff's own start included
     - fbfe9e0
   * - ``offset``
     - ``signoff sim signoff/strongarm.toml offset --schematic --samples 5 -j 1``, 70.8 s for five
       samples, and with ``--samples 2``, 17.6 s for two before the change
     - ec6a0d1, 0e91fd0
   * - ``memory``
     - ``signoff sim signoff/strongarm.toml memory --schematic -j 3`` and ``-j 1``, slowest at ff and
       27 °C while other runs shared the machine
     - 9ccd350
