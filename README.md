# runmatch-cells

runmatch-cells is a Python library on klayout.db that draws matched analog primitives on sky130A,
each cell together with the SPICE subcircuit that LVS holds it to. Devices are drawn by the library's
own primitives, because the kit's KLayout PCells do not load. The first release targets the StrongArm
latched comparator and the 6-bit split MiM capacitor DAC of a SAR converter.

## Setting up and running

On a fresh machine, from the checkout:

    make venv gds
    make test

The first command makes `.venv` with klayout and pytest and draws every signed-off cell into
`build/gds` and `build/spice`. The second runs the unit tests and the transient bench's cross-check cases, draws the cells again, runs the own
layout checks, runs `signoff run` whole on every configuration under `signoff/`, and prints
`signoff/pending`.
`.ci/run` installs what these need and calls `make test`.

## Tools the project needs

These are used where they are installed and are not part of the repository:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck and Magic's full rules, LVS with netgen on a Magic extraction, extraction and re-simulation |
| Magic, Netgen, KLayout, ngspice | called by `signoff`; ngspice also by `make devtable` |
| sky130A in `$PDK_ROOT` | layers, rules and device models |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, the list of what is not met or not built yet, and no release
is cut while that list holds a row.

## Commands

    runmatch pair --type nfet_01v8 --w 2 --l 0.5 --fingers 8 --pattern ABBA/BAAB --dummies 1 --ring p

draws a matched pair, with `.venv/bin` on the PATH (for example after `. .venv/bin/activate`), and
writes `build/pair/NAME.gds` and `build/pair/NAME.spice`. NAME is formed from the options (here
`pair_nfet_01v8_w2_l0p5_f8_abba_baab_d1_rp`) unless `--name` gives it, and `runmatch pair --help`
lists every option.

    runmatch latch --cross nfet_01v8,pfet_01v8 --w 1,2 --l 0.15

draws the latch of a StrongArm comparator into `build/latch/NAME.gds` and `build/latch/NAME.spice`
(here `latch_nfet_01v8_pfet_01v8_w1_2_l0p15_f2`). A value given once serves both devices, and two
values separated by a comma give the nfet's and then the pfet's. `--fingers` defaults to 2.

In both commands W is held between 0.42 and 1010 um and L between 0.15 and 20.2 um, on the 5 nm grid.
These are the ranges of the kit's continuous nfet_01v8 and pfet_01v8 models in the combined library
(`libs.tech/combined/sky130.lib.spice`), which sign-off and the device table simulate with, and ngspice
finds no model for a device outside them. Note that the kit's other library, `libs.tech/ngspice`, bins
W only up to 100 um. A device holds at most 64 fingers, and `--dummies` is at most 8.

Every number on a command line is written as decimal digits with at most one point and an optional
exponent (`2`, `0.5`, `.5`, `5.` or `1e3`), and a whole number, such as `--fingers`, as decimal digits
alone. A sign, underscores, spaces, hexadecimal, `inf` and `nan` are refused, because Python would
otherwise read `1_0` as 10. Options are spelled out in full. `--out` names the build folder, which
must be a folder or a path where one can be made. An empty name, a file in its place or in the place
of the command's subfolder, or a folder where the command writes a file is refused before anything is
drawn or sized.

Bad input stops any command with one line that names the option and the values allowed there, and
exit status 2, and nothing is written. An unknown option is answered with the command's options.

    runmatch block strongarm --spec spec/strongarm.toml

sizes the StrongArm comparator from its design inputs and the committed device table, and writes its
schematic `build/spice/strongarm.spice` and the prediction `build/sizing/strongarm.json` (sizes, the
delay at every corner and temperature, energy, offset, and the delay with a quarter of the tail).
The schematic is committed as `cells/strongarm.spice`. The spec's `structure` names the comparator's
structure, which the sizer and the generator both read: `four_switch` resets `outp`, `outn`, `dp` and
`dn` with four clocked pfets, `output_reset` resets the outputs alone, and `output_reset_equalized`
adds a clocked pfet from `dp` to `dn` (the document Energy study compares them). The sizer refuses a
candidate whose predicted worst delay with a quarter of the tail, times the spec's measured
`extraction_ratio`, is under the delay row's limit times the spec's `quarter_tail_margin`, so that the
planted quarter-tail fault breaks the row on the extracted comparator. A spec file that is missing, is not TOML, names
an unknown key or device, or breaks a rule (such as fewer than four tail fingers) stops the command
with one line and exit status 2, and a spec that no candidate meets stops it with the reasons and
exit status 1. While it runs, the command prints a line on stderr at each stage: the spec and the
device table read, the candidate cells measured, the candidates searched with their count, the chosen
cells drawn, the core drawn, the whole comparator drawn with its area, and the files written. The model, the device table, the chosen sizes and
the command's run time are described in the document StrongArm sizing.

The same command draws the whole comparator, `build/gds/strongarm.gds`, whose schematic is
`build/spice/strongarm.spice`: the tail mirror, the input pair, the latch with an output inverter on
either side, and the reset pfets over the latch, all pfets in one n-well, placed about the axis, joined
by `route()` and surrounded by a P+ ring on `vss` (document Comparator layout). It draws every
structure that the spec can name. It also draws the comparator's core, `build/gds/sa_core.gds` with its
schematic `build/spice/sa_core.spice` (committed as `cells/sa_core.spice`): the input pair, the latch and
the reset pfets in the router's first floorplan (document Comparator core).

| make target | does |
|---|---|
| `make venv` | the virtual environment with the package installed in place |
| `make gds` | every signed-off cell into `build/gds` and `build/spice`, the comparator's schematic and sizing, the drawn comparator `strongarm` and its routed core `sa_core` |
| `make devtable` | measures every candidate finger in ngspice and writes `runmatch/sizing/devtable.csv` and `devtable_curves.csv`, with the mismatch at every point (500 runs, 13 min 42 s with 5 jobs while a mismatch run took 8 cores, at commit 37d0e12) |
| `make cells` | `make gds`, then copies the netlists into `cells/`, the committed schematics |
| `make check-layout` | the own layout checks on every GDS under `build/gds` |
| `make study` | `make gds`, the transient bench at every corner and temperature on `cells/strongarm.spice` and on the extracted comparator, and the model's prediction beside them in `doc/sizing_study.rst` (about 2 minutes on 8 cores) |
| `make mc N=300` | N mismatch samples of the offset and transient benches and their statistics (Benches, below); about 11 minutes on 8 cores for 300; `BENCHES=offset AT=preceding=0` runs the offset bench alone with every trial started from the operating point, and `CORNER=ff AT=temp=175` runs every sample at that point |
| `make offset-corners N=300` | N samples of the offset bench on the extracted comparator at each of `OFFSET_POINTS` (tt and 27 C, and ff and 175 C, the highest of the nine points), beside the sizer's model, into `doc/offset_corners.rst` (outside CI) |
| `make memory` | the memory bench on `cells/strongarm.spice` at the nine points of its row and the table of its thresholds (Benches, below); `BRACKET=0.02` asks for a bracket of at most 0.02 mV |
| `make frontier` | the offset study's energy and offset frontier and the offset of the committed sizing with the mismatch on the pair alone and on the latch alone, into `doc/offset_study.rst` (about 45 minutes on 8 cores, outside CI) |
| `make energy` | the transient bench's energy at tt and 27 C split by branch and by node, into `doc/energy_study.rst`; `NETLIST=build/spice/FILE` splits a candidate into `build/energy/` and leaves the document alone (about 16 s on 3 cores) |
| `make candidates` | the comparator's candidate structures of `spec/candidates/strongarm.toml`, each sized, its netlists under `build/spice/candidates/`, the transient bench on it, on its quarter tail and on its tail at the least L, the memory bench and `make mc N=300`, then the candidate table in `doc/energy_study.rst` (about 90 minutes on 8 cores for five, outside CI); `CANDIDATE_NAMES="a b"` runs some of them, and `make candidate-table` reads the runs again |
| `make powerup` | the power-up deck `benches/strongarm_powerup.sp` at the nine points on `NETLIST` (the committed schematic unless named): the first decision after the supply comes up for both input signs, and `dp` and `dn` at the end of the reset phase |
| `make signoff CELL=strongarm` | `signoff run signoff/strongarm.toml` |
| `make test` | unit tests, the benches' cross-check cases with their figures, `make gds`, `make check-layout`, `signoff run` on every configuration, the statistics of the offset and delay samples that signoff ran, then `signoff/pending` |

After the run, `make signoff CELL=strongarm` writes the datasheet `doc/datasheets/strongarm.md` from
signoff's `build/signoff/strongarm/report.json` (`python -m runmatch.datasheet`), also when the run
failed, and fails if either step fails. The datasheet holds the ports, every binding and stretch row of
the specification with its limit, worst figure, the point where that figure was found, margin and
result, the goals, the verdict, and the command and commit of the run. Every figure is read from the
report. Each point names its corner and temperature: where signoff names no temperature, the corner's
own is read from the configuration (`signoff/CELL.toml` and the files that it includes, or
`--config FILE`). The rows of the transient bench also name its load of 5 fF on `qp` and on `qn`,
and the port rows and a note under the table say that a larger load needs a buffer. A row that the run
did not measure is printed as not measured with signoff's reason. A report that lacks its spec check
or holds a figure that is not a number, and a configuration that gives no temperature for a point's
corner, are refused with one line, leaving no datasheet.

## Library

    from runmatch import GuardRing, Latch, Mirror, Pair
    pair = Pair(type="nfet_01v8", w=2, l=0.5, fingers=8, pattern="ABBA/BAAB", dummies=1, ring="p")
    pair.write_gds("pair.gds")
    pair.subckt.write("pair.spice")

`Pair` returns a `Cell` with the pins `ga gb da db s b` labelled on metal: gates on met1, drains and
source on met2 and the body on the guard ring's met1. A pattern lists its rows top first, one letter a
unit, and at most two rows are drawn. It is refused when A and B have different numbers of units, when
their centroids do not coincide, or when the fingers do not divide into whole units. A unit of an even
number of fingers has the source at both ends. A unit of an odd number has the source at one end and
its drain at the other, so it is drawn only where every boundary between an A and a B unit can be the
source (`ABBA` with one finger a unit is `D A S B D B S A D`). Otherwise it is refused, because a drain
on such a boundary would short `da` to `db`. `ABAB/BABA` with one finger a unit is refused for that
reason. Note that a single `ABBA` row of one-finger units has twice the drain junction on `da` that it
has on `db`, and the two-row `ABBA/BAAB` balances them. A one-gate bar at a short length gets a narrow
contact pad, and neighbouring narrow pads are placed at two heights to keep the poly and li spacing.

`dummies N` puts N dummy fingers at both ends of every row and N full-width dummy rows above and below
the array, with every dummy gate on the body. The diffusion columns beyond the first active finger of a
row, which no active finger shares, are on the body too, tied by local interconnect to the end dummies'
gate tie, so that an end dummy loads `s` with one junction and not two. `Pair`, `Mirror` and `Latch` hold W, L, fingers and dummies
to the limits of the commands and raise `OptionError` past them. Their guard rings are 0.34 um wide
unless `ring_width_um` gives a width from 0.25 to 10 um.

`Mirror(type, w, l, fingers, ratio, pattern, dummies, ring)` returns a 1:N current mirror with the
pins `g dref dout s b`. It is drawn like the pair from equal units, with A the reference (`dref`) and
B the output (`dout`) on the one gate `g`. `fingers` counts the reference's fingers, the pattern must
hold `ratio` B units for every A unit with coinciding centroids, and the same rules for odd units
apply. `Mirror(fingers=2, ratio=4, pattern="BBABB")` gives 2 reference and 8 output fingers. The output's
`ratio` times `fingers` counts against the limit of 64 fingers in one device.

`Latch(cross, w, l, fingers)` returns the cross-coupled pairs of the StrongArm latch with the pins
`p n sp sn vdd b`:

| device | gate | drain | source | body |
|---|---|---|---|---|
| nfet, left | `n` | `p` | `sp` | `b` |
| nfet, right | `p` | `n` | `sn` | `b` |
| pfet, left | `n` | `p` | `vdd` | `vdd` |
| pfet, right | `p` | `n` | `vdd` | `vdd` |

The nfets form one row in a P+ ring on `b`, and the pfets one row above it in an N+ ring on `vdd` in
an n-well. Each row holds the left device, a dummy on the axis and the right device, with a dummy at
both ends, and the source of each device faces the axis. Every nfet dummy has its gate on `b` and
every pfet dummy on `vdd`. An end dummy's outer diffusion, which no active finger shares, is on the
dummy's own net: `b` for the nfets, tied by local interconnect to the end bars' tie to the ring, so that
`sp` and `sn` carry no junction of it, and `vdd` for the pfets. With an odd number of fingers an end
dummy stands between that diffusion and the outer drain. The nfet dummy on the axis stands between `sp`
and `sn`. The cell is mirror-symmetric about its vertical axis on every layer
but via1. The cross-coupling runs on met2 between the rows and on two met1 tracks between the rings,
one for `p` and one for `n`, which have equal lengths but lie at two heights, so their four landing vias
are not mirror images.

Every finger is its own device instance with its drawn drain and source areas and perimeters, and
dummies are written with the nets they are drawn on. `GuardRing(around, type, width)` returns a closed,
contacted P+ (`p`) or N+ in n-well (`n`) tap ring with the pin `ring`.

`route(cell, nets, pairs, floorplan)` (`runmatch.route`) is the channel router of the row floorplans
that the blocks use. A net is a list of `Terminal(x, y, layer, channel)` points on its drawn metal, met1
or met2, and `floorplan` gives the block's vertical axis, its channels as y intervals between the rows,
and its matched arrays as `Array(box, rows)`. Every terminal gets a vertical met2 run into its channel,
and the runs of a net are joined by a horizontal met1 track there. Tracks are assigned by the left-edge
algorithm, and a net whose run comes down from above within a run pitch (0.4 um) of another net's run
from below takes the higher track. A pair `(dp, dn)` is routed once, on the left half. Outside the
arrays its twin is the mirror image about the axis. Inside an array it is the image that maps A units
onto B units, the half turn about the units' centre for `ABBA/BAAB` and the mirror for `AB/BA`, and a
pin inside an array leaves it along the centre line on met3 (`Terminal(..., exit_x=X)`), where both
images agree. The twin's terminals must be the images of the routed net's. The router returns the
length that it added to every net on met1, met2 and met3 (added area over the track width), the
tracks of every channel and the vias. It raises `RouteError` naming the net for a run or a track that
would come within the spacing of other metal, a channel too low for its tracks, runs that block each
other from above and below, a pair that reaches the axis, and a net that joins more than one channel;
the last two are not drawn yet (listed in `signoff/pending`).

A cell name, given to any cell or to `--name`, must be a letter followed by letters, digits and
underscores, because it names both the GDS cell and the SPICE subcircuit. Any other name is refused
with `OptionError` (exit 2 from a command) before anything is written.

## Own layout checks

`make check-layout` (`python -m runmatch.check`) reads every GDS under `build/gds` with klayout.db,
extracts its transistors and nets from the layout alone, and holds the matched groups that
`spec/CELL.toml` names for that cell. It prints one line for each finding and exits with status 1 if
there was any.

    [[group]]
    kind = "nmos"           # or "pmos"
    placement = "centroid"  # or "mirror"
    dummy = "b"             # gate net of the group's dummies
    ring = "p"              # tap type of the group's own ring, "p", "n" or "" for none
    dummy_fingers = 1       # dummy fingers at each end of every row
    dummy_rows = 1          # full-width dummy rows above and below the array
    # ratio = [1, 4]        # gate areas of the devices in order, for a 1:4 mirror; equal when left out

    [[group.device]]
    gate = "ga"
    drain = "da"

A device of the group is every transistor of that kind with the given gate net and the given drain on
one of its diffusions, so the two devices of a mirror are told apart by their drains.

    differential = [["dp", "dn"], ["outp", "outn"]]

names the cell's differential pairs of nets. The two nets of a pair must have the same drawn length on
every wiring layer (li, met1, met2, met3 and met4) within 1% of the longer. The length of a net on a
layer is the area of all its shapes there, summed over every piece that carries its label, divided by
the layer's track width (0.17 um on li, 0.26 um on met1 and met2, 0.33 um on met3), so it is measured
on the GDS, never taken from the router. The single-row pairs (`pair_row`, `pair_pfet`, `pair_unit1`
and `pair_unit2`) do not name `da` and `db`: in one row the A units lie outside the B units, so `da`'s
track spans the row, and the miss is listed in `signoff/pending`. `python -m runmatch.check --lengths
CELL` prints the drawn lengths of CELL's differential nets on every layer and checks nothing.

| finding | raised when |
|---|---|
| `CENTROID MISMATCH` | the gate-area centroids of a `centroid` group's devices do not coincide exactly, or those of a `mirror` group's two devices are not exact images of each other about the vertical centre line of the diffusions that hold the group |
| `SIZE MISMATCH` | the fingers of a group's devices do not all have one W and one L, or the devices' gate areas do not stand in the group's `ratio` |
| `CONTACT MISMATCH` | the fingers of a group's devices do not all have the same number of contacts on their drain column and the same on their source column; the finding names each side that differs, with every device's counts there |
| `GUARD RING MISSING` | no closed tap ring of the required type holds the group, or the innermost one is open, or it also holds a transistor that is neither the group's nor one of its dummies |
| `DUMMY ROW MISSING` | a row of the group lacks its dummy fingers at either end, or the nearest diffusions above and below the array are not full-width rows of dummies, gate for gate, each at its gap |
| `LENGTH MISMATCH` | the two nets of a differential pair differ in drawn length on a layer by more than 1% of the longer; the finding names the layer and both lengths |
| `LAYOUT UNREADABLE`, `EXTRACTION ERROR`, `SPEC MISSING`, `SPEC UNREADABLE`, `NET MISSING`, `NO DEVICES`, `NO LAYOUTS`, `CHECK CRASHED` | the check could not run, which is never a pass |

Centroids, sizes and gaps are compared in exact arithmetic on the drawn grid, because a correct drawing
meets them exactly. Only a contact that li covers wholly is counted, in a ring and in a source or
drain column, because any other ties nothing. A ring is open when a side, taken between the ring's
inner corners, holds no contact that lies wholly on it, or when a stretch of a side longer than 340 nm
(one contact pitch, licon.1 + licon.2) has no contact. That stretch runs along the ring's centre line
from corner to corner, and every contact that reaches into the side covers its part of it, so a drawn
ring of any width leaves under 340 nm open next to a corner and 170 nm between two contacts.

A dummy row must sit exactly at its gap from its neighbour, diffusion to diffusion. The gap is the poly
that both rows reach into it plus the 210 nm of poly.2, so 470 nm where two 130 nm poly.8 endcaps face
each other and 780 nm (nmos) or 825 nm (pmos) where an endcap faces a dummy row's gate pad. Beside the
gate pads of an array row the gap is never less than the room its far gate track needs: the track's li,
li.3 and 20 nm of li past the dummy row's first contact (li.5 less licon.5c), which gives 950 nm for
nmos and 995 nm for pmos. Where the array's pads are staggered onto a second level, their poly sets a
larger gap (1320 nm for nmos and 1365 nm for pmos as drawn).

The latch's pairs are `mirror` groups, because its devices are drawn either side of the axis. The
planted faults `finger_out_of_pattern`, `guard_ring_deleted` and `dummy_row_deleted` in
`tests/faults/` are caught by these checks inside `signoff run`.

## Benches

`benches/strongarm_tran.sp` is the comparator's transient testbench. `signoff` runs it on the
committed schematic until the comparator is drawn, and on the extracted netlist after that. It holds
two copies of the comparator, one with `inp` above `inn` by `dvin` and one below, each with its own
supply and clock source so that their charges stay apart. The clock runs at `fclk` with 50 ps edges,
the inputs sit at `vcm ± dvin/2` behind `rsrc`, and each output carries 5 fF. The third clock period
is measured.

| figure | meaning |
|---|---|
| `delay_ns` | `clk` rising through vdd/2 to the output of the right sense rising through vdd/2, the larger of both copies |
| `energy_fj` | vdd times the charge from `vdd` over the period and the charge that the `clk` pin draws while its driver pulls it up (from the start of the rising edge to the start of the falling one), the larger of both copies |
| `decision_pos`, `decision_neg` | 1 where `qp` rose over vdd/2 in the period, -1 where `qn` did, 0 where both or neither did |
| `reset_low` | 1 when all four outputs are under vdd/2 as the clock starts to rise |

With `inp` above `inn`, `qp` must rise and `qn` stay low. Any other decision (the wrong output, both
or neither), or an output still high when the clock rises, prints no delay and no energy, so the rows
that read them fail. The clock charge is counted over the whole time the driver pulls `clk` up,
rather than over the edge alone, because the driver's supply delivers every charge that the pin draws
while it is high, such as the coupling from the falling nodes. The
measurements are checked by `tests/test_tran_bench.py` on behavioural netlists in `tests/cases/`
whose answers are known:

| case | answer |
|---|---|
| `tran_delay` | the output follows the clock through a 0.5 ns line; reads 0.5 ns |
| `tran_delay_falling` | the output rises 0.5 ns after the falling edge; reads 5.5 ns, not 0.5 ns |
| `tran_energy_cap` | 10 fF on `clk` alone; reads 32.4 fJ (10 fF × 1.8 V × 1.8 V) |
| `tran_energy_supply` | 10 fF switched to `vdd` while the clock is high and to `vss` while it is low; reads 32.4 fJ, all from `vdd` |
| `tran_wrong_sense` | `qn` rises for `inp` above `inn`; no figure |
| `tran_held_high` | the output of the right sense never resets; no figure |

The cases run through `signoff sim --schematic` at tt on one configuration, `tests/cases/tran.toml`,
which takes the netlist's name as `-D case=NAME`, and each figure must lie within 1% of its answer. The planted fault `tail_quarter_width` in
`tests/faults/` keeps one of every four clocked tail fingers, in the block command and in the committed
schematic, and must break the delay row.

`benches/strongarm_offset.sp` is the offset bench. It holds one comparator behind `rsrc` on each
input, with 5 fF on each output. A trial is two clock periods at the input difference `vid`
(`inp` minus `inn`, about `vcm`), each half a period of reset and then the clock's high phase. The
first period only precedes the second, so a structure that carries charge from one period to the next
is measured as it runs at 100 MHz, not only as the first decision after idle. The parameter
`preceding` (1 by default) counts the preceding periods, and `--at preceding=0` starts every trial from
the operating point. The decision is
read at the end of the last high phase, and only where one output is above 90% of vdd and the other under
10%. Where both rise, or either sits between, the trial has no decision and the run is void, because
near the flip point both outputs can start to rise and one fall back. `alterparam` and `reset` set
`vid` for each trial, and the sample's mismatch holds across them. The first two trials are the ends of a
window from -20 to +20 mV, which must read -1 and +1. Ten halvings follow, to a 39 µV bracket, and
`offset_mv` is its middle: positive when `inp` must sit above `inn` for `qp` to rise. A sample whose
decision does not change inside the window prints no offset, so the row fails. The trials run with
a 5 ps largest step. Eight samples read the same offsets with 5 ps as with 2 ps, in half the time.

| figure | meaning |
|---|---|
| `offset_mv` | the middle of the last bracket, mV |
| `bracket_uv` | the last bracket, 39.06 µV |
| `trials` | the trials that ran: 12, or fewer where the run was voided |

`tests/test_offset_bench.py` runs the bench on `tests/cases/offset.toml` (the netlist as
`-D schematic=FILE`):

| case | answer |
|---|---|
| `offset_ideal` | an ideal comparator flipping at 7.3 mV; reads within half a bracket of it |
| `offset_second_period` | flips at 7.3 mV but keeps both outputs low through the first period of a run; reads 7.3 mV within half a bracket, and with `--at preceding=0` is void after one trial |
| `offset_beyond` | flips at 25 mV, outside the window; void after two trials |
| `offset_both_high` | both outputs follow the clock; void after one trial |
| `tran_wrong_sense` | decides in the wrong sense; void after one trial |
| `offset_lifted` | the committed schematic with a 3 mV source between `inp` and the gates of its input devices, written by `python -m runmatch.study.variants lifted`; over five samples each reads 3.0 ± 0.1 mV below the committed schematic of the same seed |
| committed schematic, `--samples 0` | within ±0.2 mV of zero |
| committed schematic, five samples, with and without the preceding period | the same offset within one bracket for every seed, because the four switches reset every node to vdd |
| committed schematic, three samples, `tests/cases/offset_probe.toml` | the threshold of input device `xm20` is printed in every trial; it is the same in all twelve trials of a sample and differs between samples |

`make mc N=300` runs N samples of the offset and transient benches with `signoff sim --samples N` over
every core, one ngspice thread a run, and `python -m runmatch.study.mc` prints the offset's mean, its
σ with the 95% interval from the chi-square distribution, σ over seeds 1 to 40 (the samples that CI
judges), the delay's mean and σ, the metastability figure z with P = 0.5·erfc(z/√2), and every voided
sample. A voided delay sample is printed beside the same seed's offset: where that offset lies beyond
the transient bench's 10 mV input, one copy decides the wrong way and the two benches agree. It fails
where an offset sample is voided, where a delay sample is voided without such an offset, where a
sample run is missing, and where its σ of the offset differs from signoff's. It names the corner and
temperature of the samples, and `--point CORNER:TEMP` reads one point of a run that holds several, as
`make test` reads the `offset` row at tt and 27 C and `offset_hot` at ff and 175 C. `make mc` with no N runs
40. N must be a whole number of at least 2, because σ needs two samples, and any other N stops the
Makefile with one line before `signoff sim` starts. Where `signoff sim` fails (a missed row or a run
without a figure), the statistics still read what the runs left and `make mc` then exits with
`signoff sim`'s status. Signoff's seeds are 1 to N, so 300 samples include CI's 40. `SCHEMATIC=FILE`
runs another sizing's netlist as a schematic, and `MC_OUT` names the folder (default `build/mc`).

`benches/strongarm_memory.sp` is the memory bench. It holds the offset bench's comparator, sources and
loads and runs its bisection without mismatch, but a trial is two clock periods. The first is at a
fixed input `vpre` and must decide it (`qp` high for +20 mV, `qn` high for -20 mV), and the second is
at the trial's input `vid`, whose decision is read as the offset bench reads it. The input steps from
`vpre` to `vid` a quarter period after the clock falls, while the comparator is in reset. One bisection
runs after +20 mV and a second after -20 mV in the same run. The window is the offset bench's ±20 mV
moved up by half a bracket, so every trial lies half a bracket off a multiple of the bracket and none
lands at exactly 0 V, where the decision of a comparator without mismatch is set by numerical noise. The bracket is 40 mV / 1024 unless the parameter `memory_bracket_mv` asks
for a smaller one, which takes more halvings (at most 19). A preceding period that does not decide as
driven, a trial without a decision or a window whose decision does not change voids the run, and
then only `trials` is printed.

| figure | meaning |
|---|---|
| `threshold_after_high_mv`, `threshold_after_low_mv` | the middle of the last bracket after a period that decided +20 mV and after one that decided -20 mV, positive when `inp` must sit above `inn` for `qp` to rise |
| `memory_mv` | the absolute difference of the two thresholds |
| `memory_bracket_mv` | the last bracket, 0.0390625 mV unless a smaller one is asked for |
| `memory_judged_mv` | `memory_mv` plus `memory_bracket_mv`, which the row `memory` of `signoff/strongarm.toml` holds to 0.25 mV at the nine points |
| `trials` | the trials that ran: 24 at the default bracket, fewer where the run was voided |

`tests/test_memory_bench.py` runs the bench at tt on `tests/cases/memory.toml` (the netlist as
`-D schematic=FILE`). In the two shift cases the previous decision is held across the reset by two
stages: one node tracks the decision while the clock is high, and a second follows it while the clock
is low.

| case | answer |
|---|---|
| `memory_shift` | flips at 1 mV, +0.15 mV after a high decision and -0.15 mV after a low one; each threshold within half a bracket of its own, and a memory within one bracket of 0.30 mV |
| `memory_shift_reversed` | the same move with its sign reversed; reads the same memory |
| `memory_shift` with `--at memory_bracket_mv=0.02` | a bracket of 40 mV / 2048 after 26 trials, and the memory within it of 0.30 mV |
| `memory_beyond` | flips at 25 mV, so the period at +20 mV decides low; void after one trial |

`make memory` runs the bench with `signoff sim --schematic` at the nine points of the row, one ngspice
thread a run on `JOBS` cores (all of them by default), and `python -m runmatch.study.memory` then
prints a table of both thresholds, the memory, the bracket, their sum and the verdict against the
row's limit, which it reads from `signoff/strongarm.toml`. `BRACKET=0.02` asks for a bracket of at
most 0.02 mV. BRACKET is a number of mV from 0.001 to 40, and any other value stops the Makefile with
one line before `signoff sim` starts. The table fails with one line where a run was voided, lacks a
threshold or the bracket, has a larger bracket than was asked for, has no log or a garbled figure, and
where a point of the row has no run. A point whose sum is over the limit is marked `OVER`, and
`make memory` fails after the table. The runs are left in `build/memory` (`MEMORY_OUT`).

## Layout of the repository

| path | contents |
|---|---|
| `runmatch/` | the library: `tech.py`, `devices.py`, `place.py`, `layout.py`, `netlist.py`, `cells/`, `cli.py`, and `numbers.py`, the one reader of numbers on a command line |
| `runmatch/catalog.py` | the cells that are signed off |
| `runmatch/check/` | the own layout checks |
| `runmatch/sizing/` | the device table, its generator (`devtable.py`) and the StrongArm sizing model |
| `runmatch/study/` | the studies, which import the sizing and never the reverse: the sizing model against simulation (`model.py`), the mismatch statistics (`mc.py`), the frontier tables (`frontier.py`), the schematic variants of the offset study (`variants.py`), the energy split by branch (`energy.py`), the memory bench's table (`memory.py`) and the readers of signoff's logs and values (`readers.py`) |
| `runmatch/blocks/` | the comparator's netlist, composed from the primitives' netlists |
| `spec/` | the matched groups of every signed-off cell, read by the own layout checks, and `strongarm.toml`, the comparator's design inputs |
| `cells/` | committed schematics, generated by `python -m runmatch.build` and `runmatch block strongarm` (`make cells`) |
| `signoff/` | sign-off configurations, the limit files copied from the lock, and `pending` |
| `benches/` | ngspice decks that `signoff` runs on the comparator |
| `tests/` | pytest suites; `faults/` holds the planted-bug patches, `cases/` and `fixtures/` test inputs |
| `doc/` | the design review table, the sizing of the comparator, the energy study and the simulation budget |
