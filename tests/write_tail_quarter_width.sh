#!/bin/sh
# Writes tests/faults/tail_quarter_width.patch, the planted fault tail_quarter_width, from the tracked
# files as they stand: the test bug in runmatch/blocks/strongarm.py and runmatch/blocks/comparator.py,
# and cells/strongarm.spice as the block command writes it with that bug. Run it from the project's
# root whenever the committed schematic or the drawn tail changes; a path as its argument writes the
# patch there instead.
set -eu
out=${1:-tests/faults/tail_quarter_width.patch}
root=$(pwd)
python=${PYTHON:-$root/.venv/bin/python}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir "$work/a" "$work/b"
git ls-files runmatch spec cells | tar -cf - -T - | tar -xf - -C "$work/a"
cp -r "$work/a/." "$work/b/"
"$python" - "$work/b/runmatch/blocks/strongarm.py" <<'EOF'
import sys
path = sys.argv[1]
text = open(path).read()
old = '''    return [("tail", *tail(sizes, tail_options)), ("pair", *pair(sizes, pair_options)), ("latch", *latch(sizes)),
            ("reset", *reset(sizes, structure)), ("inverters", *inverters(sizes))]'''
new = '''    # test bug: the tail is written as one clocked finger, a quarter of its four, as it is drawn
    tail_part = (_single("nfet_01v8", sizes.tail_w, sizes.tail_l, "clk", "tail", "vss", "vss"), {}, None)
    return [("tail", *tail_part), ("pair", *pair(sizes, pair_options)), ("latch", *latch(sizes)),
            ("reset", *reset(sizes, structure)), ("inverters", *inverters(sizes))]'''
if text.count(old) != 1:
    sys.exit("tail_quarter_width.sh: parts() in runmatch/blocks/strongarm.py is not the one this script patches")
open(path, "w").write(text.replace(old, new))
EOF
"$python" - "$work/b/runmatch/blocks/comparator.py" <<'EOF'
import sys
path = sys.argv[1]
text = open(path).read()
new = '''class _Tail:
    """Test bug: the tail drawn as one clocked finger, a quarter of its four, in a P+ ring on the axis."""

    def __init__(self, sizes, options, name):
        self.row = Row("nfet_01v8", tech.nm(sizes.tail_w), tech.nm(sizes.tail_l), ["vss", "tail"], ["g"], [(0, 0)])
        scratch = Cell(f"{name}_tail")
        self.dy = 0
        self._draw(scratch)
        self.dy = -scratch.bbox().bottom
        self.top = _metal(scratch, 0, self.dy).top
        self.ring = self.ring.moved(0, self.dy)
        self.implant = scratch.region("psdm").bbox().moved(0, self.dy)

    def _draw(self, cell):
        row = self.row
        frame = Frame(cell, -row.length // 2, self.dy)
        row.draw(frame)
        grow = R["nsd.5a"]
        cell.box("nsdm", frame.x0 - grow, frame.y(-grow), frame.x0 + row.length + grow, frame.y(row.w + grow))

        # the gate's pad to a met1 stub a run pitch left of the source, the drain to a via
        pad = row.pads[0]
        y = frame.y(row.w + row.near_track)
        x = frame.x0 + pad.centre
        cell.box("mcon", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
        stub = frame.x0 + row.column_x(0) - RUN_PITCH
        cell.box("met1", stub - VIA_PAD_LONG // 2, y - GATE_TRACK // 2, x + CONTACT // 2 + R["met1.5"],
                 y + GATE_TRACK // 2)
        drain_x, low, high = _strip(row, frame, 1)
        middle = (low + high) // 2
        via1(cell, drain_x, middle, metal1="vertical", metal2="vertical")

        # the ring wide enough for the ties to the pair's ring, the source down to it
        content = cell.bbox().enlarged(CLEARANCE, CLEARANCE)
        reach = max(content.right, TAIL_TIE_X + RUN_PITCH)
        content = kdb.Box(-reach, content.bottom, reach, content.top)
        draw_ring(cell, content, "p", WIDTH, "vss")
        self.ring = content.enlarged(WIDTH // 2, WIDTH // 2)
        source_x, low, _ = _strip(row, frame, 0)
        cell.box("met1", source_x - STRIP // 2, self.ring.bottom, source_x + STRIP // 2, low)
        return {"tail": [Terminal(drain_x, middle, "met2", TAIL_CHANNEL)],
                "clk": [Terminal(stub, y, "met1", TAIL_CHANNEL)]}

    def draw(self, cell):
        return self._draw(cell)


'''
start, end = text.find("class _Tail:"), text.find("def comparator(")
if start < 0 or end < start:
    sys.exit("tail_quarter_width.sh: runmatch/blocks/comparator.py holds no _Tail before comparator()")
open(path, "w").write(text[:start] + new + text[end:])
EOF
(cd "$work/b" && PYTHONPATH="$work/b" "$python" -m runmatch.cli block strongarm --spec spec/strongarm.toml \
  --out "$work/out" >/dev/null 2>"$work/block.log") || { cat "$work/block.log" >&2; exit 1; }
cp "$work/out/spice/strongarm.spice" "$work/b/cells/strongarm.spice"
{
  cat <<'EOF'
Deliberate test bug, for the planted fault tail_quarter_width.
The comparator's tail is one clocked finger, a quarter of its four, in the schematic that the block
command writes, in the committed one and in the drawn block. The sizer's model still reads the whole
tail, so every other size stays that of the committed design. The tail sets the bias current, so the
worst delay after extraction must break the delay row. Written by tests/write_tail_quarter_width.sh;
do not edit.

EOF
  for file in runmatch/blocks/strongarm.py runmatch/blocks/comparator.py cells/strongarm.spice; do
    (cd "$work" && diff -u "a/$file" "b/$file" || true) | sed -e "1s|^--- .*|--- a/$file|" -e "2s|^+++ .*|+++ b/$file|"
  done
} > "$out"
