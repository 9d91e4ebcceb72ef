#!/bin/sh
# Writes tests/faults/tail_quarter_width.patch, the planted fault tail_quarter_width, from the tracked
# files as they stand: the test bug in runmatch/blocks/strongarm.py, and cells/strongarm.spice as the
# block command writes it with that bug. Run it from the project's root whenever the committed
# schematic changes; a path as its argument writes the patch there instead.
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
new = '''    tail_part = tail(sizes, tail_options)
    # test bug: three of every four clocked tail fingers are left out of the written schematic
    clocked = [device for device in tail_part[0].devices if device.nets[1] == "g"]
    for index, device in enumerate(clocked):
        if index % 4:
            tail_part[0].devices.remove(device)
    return [("tail", *tail_part), ("pair", *pair(sizes, pair_options)), ("latch", *latch(sizes)),
            ("reset", *reset(sizes, structure)), ("inverters", *inverters(sizes))]'''
if text.count(old) != 1:
    sys.exit("tail_quarter_width.sh: parts() in runmatch/blocks/strongarm.py is not the one this script patches")
open(path, "w").write(text.replace(old, new))
EOF
(cd "$work/b" && PYTHONPATH="$work/b" "$python" -m runmatch.cli block strongarm --spec spec/strongarm.toml \
  --out "$work/out" >/dev/null 2>"$work/block.log") || { cat "$work/block.log" >&2; exit 1; }
cp "$work/out/spice/strongarm.spice" "$work/b/cells/strongarm.spice"
{
  cat <<'EOF'
Deliberate test bug, for the planted fault tail_quarter_width.
The comparator keeps one of every four clocked tail fingers in the schematic that the block command
writes and in the committed one. The sizer's model still reads the whole tail, so every other size
stays that of the committed design. The tail sets the bias current, so the worst delay must break
the delay row on the schematic. Written by tests/write_tail_quarter_width.sh; do not edit.

EOF
  for file in runmatch/blocks/strongarm.py cells/strongarm.spice; do
    (cd "$work" && diff -u "a/$file" "b/$file" || true) | sed -e "1s|^--- .*|--- a/$file|" -e "2s|^+++ .*|+++ b/$file|"
  done
} > "$out"
