import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .. import tech
from ..devices import SD_END, SD_INNER
from ..numbers import WHOLE_FORM, read_whole
from .spec import NFET, SpecError, read

GENERATOR = "python -m runmatch.sizing.devtable"
KEY = ["device", "w_um", "l_um", "corner", "temp_c"]
FIGURES = ["vth", "gm_mid", "id_mid", "cgg_mid", "cov", "id_on", "q_swing", "q_channel", "qd_pair_on", "qs_pair_on",
           "cj_w", "cj_area", "cj_perim", "sigma_vos_mid", "sigma_vos_pair"]
# curves over the tail node voltage, in the units named, to keep the committed file small
CURVES = {"id_pair": ("uA", 1e6), "gm_pair": ("uS", 1e6), "qd_pair": ("fC", 1e15), "qs_pair": ("fC", 1e15),
          "id_tail": ("uA", 1e6)}
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SWEEP_STEP, SWEEP_POINTS = 0.05, 11       # tail node voltage, 0 to 0.5 V
SAMPLES = 256                              # mismatch samples of every finger geometry at tt and 27 C
# at the other eight points; the sizer pools each device's geometries into one law a point, so
# the fewer samples there move its offset by well under a percent
SAMPLES_AWAY = 64
TYPICAL = ("tt", 27.0)                     # energy point
CHUNK = 600                                # instances a deck; ngspice's set-up grows as their square
CONDUCTS = 1e-9                            # least current, A, of a device that is on
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PRINTED = re.compile(r"^@m\.(\S+)\.m\S+\[(\w+)\]\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"error|fatal|singular|aborted|cannot|can't|not found", re.IGNORECASE)


class DevTableError(Exception):
    pass


def sweep():
    return [round(index * SWEEP_STEP, 6) for index in range(SWEEP_POINTS)]


def _token(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def _key(device, w, l, corner, temp):
    return (device, round(float(w), 6), round(float(l), 6), corner, round(float(temp), 6))


# ---- decks

class _Deck:
    """One ngspice run: instances, each at its own bias, and the device figures to print."""

    def __init__(self, name, section, temp, vdd, seed=1):
        self.name = name
        self.section = section
        self.temp = temp
        self.vdd = vdd
        self.seed = seed
        self.nodes = {}
        self.lines = []
        self.reads = []     # (instance, parameter, device, w, l, figure)

    def node(self, volts):
        volts = round(volts, 6)
        if volts == 0:
            return "0"
        if volts not in self.nodes:
            self.nodes[volts] = f"n{len(self.nodes)}"
        return self.nodes[volts]

    def add(self, instance, device, w, l, gate, drain, source, reads, area=None, perimeter=None):
        """Bias given as an nfet's; a pfet gets its mirror image about vdd."""
        bulk = 0.0
        if device != NFET:
            gate, drain, source, bulk = (self.vdd - value for value in (gate, drain, source, bulk))
        if area is None:
            area, perimeter = SD_INNER / 1000 * w / 2, SD_INNER / 1000
        model = tech.MOS[device]["model"]
        self.lines.append(f"x{instance} {self.node(drain)} {self.node(gate)} {self.node(source)} {self.node(bulk)} "
                          f"{model} w={w:g} l={l:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
        for parameter, figure in reads:
            self.reads.append((instance, parameter, device, w, l, figure))

    def text(self):
        # the seed as an option of the deck; ngspice reads rndseed from .spiceinit too late for agauss
        lines = [f"device table run {self.name}", f".lib {LIBRARY} {self.section}", f".temp {self.temp:g}",
                 f".option seed={self.seed}"]
        lines += [f"v{name} {name} 0 {volts:g}" for volts, name in self.nodes.items()]
        lines += self.lines
        lines += [".control", "op"]
        for instance, parameter, device, *_ in self.reads:
            lines.append(f"print @m.x{instance}.m{tech.MOS[device]['model']}[{parameter}]")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def _basic(deck, tag, device, w, l, vdd):
    half = vdd / 2
    deck.add(f"{tag}mid", device, w, l, half, half, 0,
             [("vth", "vth"), ("gm", "gm_mid"), ("id", "id_mid"), ("cgg", "cgg_mid"), ("cgdo", "cov")])
    deck.add(f"{tag}on", device, w, l, vdd, half, 0, [("id", "id_on")])
    deck.add(f"{tag}qon", device, w, l, vdd, 0, 0, [("qg", "q_on"), ("qd", "qd_on"), ("qs", "qs_on")])
    deck.add(f"{tag}qoff", device, w, l, 0, 0, 0, [("qg", "q_off"), ("qd", "qd_off"), ("qs", "qs_off")])


def _pair(deck, tag, device, w, l, vdd, vcm):
    deck.add(f"{tag}pon", device, w, l, vcm, 0, 0, [("qd", "qd_pair_on"), ("qs", "qs_pair_on")])
    for index, vx in enumerate(sweep()):
        deck.add(f"{tag}p{index}", device, w, l, vcm, vdd, vx, [("id", f"id_pair@{vx:g}"), ("gm", f"gm_pair@{vx:g}"),
                                                               ("qd", f"qd_pair@{vx:g}"), ("qs", f"qs_pair@{vx:g}")])


def _tail(deck, tag, device, w, l, vdd):
    for index, vx in enumerate(sweep()):
        deck.add(f"{tag}t{index}", device, w, l, vdd, vx, 0, [("id", f"id_tail@{vx:g}")])


def _junction(deck, device, vdd):
    """Drain junction of a w = 1 finger held off at vdd/2: per um of width, per um2 and per um of
    perimeter beyond the width, and the drawn inner and end columns to check that form."""
    w, l = 1.0, tech.MOS[device]["lmin"] / 1000
    shapes = [("j0", 0.0, 0.0, "cj0"), ("ja", 1.0, 0.0, "cja1"), ("jp", 0.0, 3.0, "cjp3"),
              ("ji", SD_INNER / 1000 * w / 2, SD_INNER / 1000, "cj_inner"),
              ("je", SD_END / 1000 * w, 2 * SD_END / 1000 + w, "cj_end")]
    for tag, area, perimeter, figure in shapes:
        deck.add(f"{device[0]}{tag}", device, w, l, 0, vdd / 2, 0, [("capbd", figure)], area, perimeter)


def _chunks(items, size):
    chunk, count = [], 0
    for item, instances in items:
        if chunk and count + instances > size:
            yield chunk
            chunk, count = [], 0
        chunk.append(item)
        count += instances
    if chunk:
        yield chunk


def decks(spec):
    """Every run of the table: for each device and point, its geometries in decks of at most CHUNK
    instances, and the mismatch decks at the offset row's point."""
    vdd, vcm = spec.conditions["vdd"], spec.conditions["vcm"]
    pair = set(spec.roles["pair"].geometries())
    tail = set(spec.roles["tail"].geometries())
    geometries = spec.geometries()
    result = []
    for device in tech.MOS:
        own = [geometry for geometry in geometries if geometry[0] == device]
        if not own:
            continue
        sized = [(geometry, 4 + (SWEEP_POINTS + 1) * (geometry in pair) + SWEEP_POINTS * (geometry in tail))
                 for geometry in own]
        for corner, temp in spec.points:
            for number, chunk in enumerate(_chunks(sized, CHUNK)):
                deck = _Deck(f"{device}_{corner}_{_token(temp)}_{number}", corner, temp, vdd)
                if number == 0:
                    _junction(deck, device, vdd)
                for _, w, l in chunk:
                    tag = f"w{_token(w)}l{_token(l)}"
                    _basic(deck, tag, device, w, l, vdd)
                    if (device, w, l) in pair:
                        _pair(deck, tag, device, w, l, vdd, vcm)
                    if (device, w, l) in tail:
                        _tail(deck, tag, device, w, l, vdd)
                result.append(((corner, temp), deck))

        # mismatch at every point: every finger at the mid bias, pair fingers also at the pair's bias.
        # The offset row binds at every point, and the pair's gm/I and thresholds fall with
        # temperature, so the spread is measured there too; tt and 27 C keep the seeds they had
        for offset, (corner, temp) in enumerate(mismatch_points(spec)):
            samples = SAMPLES if offset == 0 else SAMPLES_AWAY
            sized = [(geometry, samples * (1 + (geometry in pair))) for geometry in own]
            for number, chunk in enumerate(_chunks(sized, CHUNK)):
                seed = 1 + number + 1000 * list(tech.MOS).index(device) + 10000 * offset
                name = f"{device}_mismatch_{number}" if offset == 0 else \
                    f"{device}_mismatch_{corner}_{_token(temp)}_{number}"
                result.append(((corner, temp), _mismatch_deck(name, chunk, pair, device, corner, temp, vdd, vcm,
                                                              seed, samples)))
    return result


def mismatch_points(spec):
    """The points of the mismatch decks, tt and 27 C first."""
    return [TYPICAL] + [point for point in spec.points if point != TYPICAL]


def _mismatch_deck(name, chunk, pair, device, corner, temp, vdd, vcm, seed, samples):
    deck = _Deck(name, f"{corner}_mm", temp, vdd, seed)
    for _, w, l in chunk:
        tag = f"w{_token(w)}l{_token(l)}"
        for sample in range(samples):
            deck.add(f"{tag}m{sample}", device, w, l, vdd / 2, vdd / 2, 0,
                     [("id", f"mm_id_mid#{sample}"), ("gm", f"mm_gm_mid#{sample}")])
            if (device, w, l) in pair:
                deck.add(f"{tag}s{sample}", device, w, l, vcm, vdd, 0,
                         [("id", f"mm_id_pair#{sample}"), ("gm", f"mm_gm_pair#{sample}")])
    return deck


# ---- runs

def _run(folder, deck, ngspice):
    path = os.path.join(folder, deck.name)
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    with open(os.path.join(path, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(path, "deck.sp"), "w") as handle:
        handle.write(deck.text())
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=path, capture_output=True, text=True,
                              timeout=600, env=dict(os.environ, HOME=path))
    except FileNotFoundError:
        raise DevTableError(f"{deck.name}: {ngspice} is not installed") from None
    except subprocess.TimeoutExpired:
        raise DevTableError(f"{deck.name}: ngspice did not finish in 600 s") from None
    output = done.stdout + done.stderr
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines() if FAILED.search(line)]
    if done.returncode or bad:
        reason = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise DevTableError(f"{deck.name}: ngspice stopped: {reason} (see {path}/run.log)")
    return _read_output(deck, output, path)


def _read_output(deck, output, path):
    printed = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            instance, parameter, text = match.groups()
            printed[(instance[1:], parameter)] = _number(text, f"{deck.name}: '{line.strip()}'")
    figures = []
    for instance, parameter, device, w, l, figure in deck.reads:
        if (instance, parameter) not in printed:
            raise DevTableError(f"{deck.name}: ngspice printed no {parameter} of x{instance} (see {path}/run.log)")
        figures.append((device, w, l, figure, printed[(instance, parameter)]))
    return figures


def _measure(figures):
    """Per geometry: the figures of the table, with currents, thresholds and charges as magnitudes."""
    raw = {}
    for device, w, l, figure, value in figures:
        raw.setdefault((device, w, l), {})[figure] = value
    table = {}
    for (device, w, l), values in raw.items():
        out = {}
        where = f"{device} w={w:g} l={l:g}"
        if "cj0" in values:
            base = values["cj0"]
            out["cj_w"] = base / w
            out["cj_area"] = values["cja1"] - base
            out["cj_perim"] = (values["cjp3"] - base) / 2
            for shape, area, perimeter in (("cj_inner", SD_INNER / 1000 * w / 2, SD_INNER / 1000),
                                           ("cj_end", SD_END / 1000 * w, 2 * SD_END / 1000 + w)):
                form = junction(out, w, area, perimeter)
                if abs(form - values[shape]) > 0.02 * values[shape]:
                    raise DevTableError(f"{where}: the junction form gives {form:.4g} F for the {shape[3:]} column, "
                                        f"ngspice {values[shape]:.4g} F")
        if "id_mid" in values:
            for figure in ("id_mid", "id_on"):
                if abs(values[figure]) < CONDUCTS:
                    raise DevTableError(f"{where}: does not conduct ({figure} = {values[figure]:.3g} A)")
            out.update(vth=abs(values["vth"]), gm_mid=values["gm_mid"], id_mid=abs(values["id_mid"]),
                       cgg_mid=values["cgg_mid"], cov=values["cov"], id_on=abs(values["id_on"]),
                       q_swing=abs(values["q_on"] - values["q_off"]),
                       q_channel=abs(values["qd_on"] + values["qs_on"]) - abs(values["qd_off"] + values["qs_off"]))
        for figure, value in values.items():
            if figure.startswith(("id_pair@", "gm_pair@", "id_tail@")):
                out[figure] = abs(value)
            elif figure.startswith(("qd_pair", "qs_pair")):
                # carriers in the channel, drawn from the drain and the source side
                out[figure] = abs(value)
        if values.get("id_pair@0", 1) < CONDUCTS:
            raise DevTableError(f"{where}: does not conduct at the pair's bias")
        if "id_tail@0.5" in values and abs(values["id_tail@0.5"]) < CONDUCTS:
            raise DevTableError(f"{where}: does not conduct as the tail")
        for kind in ("mid", "pair"):
            ids = [value for figure, value in values.items() if figure.startswith(f"mm_id_{kind}#")]
            gms = [value for figure, value in values.items() if figure.startswith(f"mm_gm_{kind}#")]
            if ids:
                if min(abs(value) for value in ids) < CONDUCTS:
                    raise DevTableError(f"{where}: a mismatch sample does not conduct")
                out[f"sigma_vos_{kind}"] = statistics.stdev(ids) / statistics.fmean(gms)
        table[(device, w, l)] = out
    return table


def junction(figures, w, area, perimeter):
    """Drain junction capacitance of one finger from the table's three junction figures."""
    return figures["cj_w"] * w + figures["cj_area"] * area + figures["cj_perim"] * max(perimeter - w, 0.0)


def curves_path(path):
    """The curves file that goes with a figures file."""
    return os.path.splitext(path)[0] + "_curves.csv"


def generate(spec, out, folder, jobs, ngspice="ngspice"):
    runs = decks(spec)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(point, pool.submit(_run, folder, deck, ngspice)) for point, deck in runs]
        results = {}
        errors = []
        for point, future in futures:
            try:
                results.setdefault(point, []).extend(future.result())
            except DevTableError as error:
                errors.append(str(error))
    if errors:
        raise DevTableError(f"{len(errors)} of {len(runs)} runs failed; the first: {errors[0]}")

    figures, curves = [], []
    for (corner, temp), measured in results.items():
        for (device, w, l), values in sorted(_measure(measured).items()):
            key = [device, f"{w:g}", f"{l:g}", corner, f"{temp:g}"]
            row = [f"{values[name]:.5g}" if name in values else "" for name in FIGURES]
            if any(row):
                figures.append(key + row)
            for name, (unit, scale) in CURVES.items():
                if f"{name}@0" in values:
                    curves.append(key + [name, unit] + [f"{values[f'{name}@{vx:g}'] * scale:.5g}" for vx in sweep()])
    header = _header(spec, len(runs))
    _write(curves_path(out), header, KEY + ["curve", "unit"] + [f"{vx:g}" for vx in sweep()], curves)
    _write(out, header, KEY + FIGURES, figures)
    return len(runs)


def _header(spec, runs):
    conditions = spec.conditions
    return [f"# generated by {GENERATOR} --spec {spec.path} (make devtable); do not edit",
            f"# ngspice on {LIBRARY}, one instance a finger, {runs} runs; mismatch from its CORNER_mm sections at "
            f"every point, {SAMPLES} samples a geometry at tt and 27 C and {SAMPLES_AWAY} at the others; figures in SI units",
            f"# conditions: vdd={conditions['vdd']:g} vcm={conditions['vcm']:g}"]


def _write(path, header, columns, rows):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    temporary = f"{path}.tmp{os.getpid()}"
    with open(temporary, "w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    os.replace(temporary, path)


# ---- reading

class Table:
    def __init__(self, path, conditions, values, curves):
        self.path = path
        self.conditions = conditions
        self.values = values
        self.curves = curves

    def value(self, device, w, l, corner, temp, quantity):
        try:
            return self.values[_key(device, w, l, corner, temp)][quantity]
        except KeyError:
            raise DevTableError(f"{self.path}: no {quantity} of {device} w={w:g} l={l:g} at {corner} "
                                f"{temp:g} C") from None

    def geometries(self, device, corner, temp, quantity):
        """(w, l, value) of every geometry of a device that holds the quantity at one point."""
        point = _key(device, 0, 0, corner, temp)
        return [(key[1], key[2], figures[quantity]) for key, figures in self.values.items()
                if (key[0], *key[3:]) == (point[0], *point[3:]) and quantity in figures]

    def curve(self, device, w, l, corner, temp, name):
        """(tail node voltage, value in SI units) over the sweep."""
        try:
            return self.curves[_key(device, w, l, corner, temp) + (name,)]
        except KeyError:
            raise DevTableError(f"{curves_path(self.path)}: no {name} curve of {device} w={w:g} l={l:g} at "
                                f"{corner} {temp:g} C") from None

    def junction(self, device, corner, temp):
        l = tech.MOS[device]["lmin"] / 1000
        return {key: self.value(device, 1.0, l, corner, temp, key) for key in ("cj_w", "cj_area", "cj_perim")}

    def check(self, spec):
        """Every figure that the sizer reads for every candidate, or an error naming the first missing."""
        if abs(self.conditions["vdd"] - spec.conditions["vdd"]) > 1e-9 or \
                abs(self.conditions["vcm"] - spec.conditions["vcm"]) > 1e-9:
            raise DevTableError(f"{self.path} was measured at vdd={self.conditions['vdd']:g} "
                                f"vcm={self.conditions['vcm']:g}, the spec asks for "
                                f"vdd={spec.conditions['vdd']:g} vcm={spec.conditions['vcm']:g}; run make devtable")
        pair = set(spec.roles["pair"].geometries())
        tail = set(spec.roles["tail"].geometries())
        for corner, temp in spec.points:
            for device in tech.MOS:
                self.junction(device, corner, temp)
            for device, w, l in spec.geometries():
                for quantity in ("vth", "gm_mid", "id_mid", "cgg_mid", "cov", "id_on", "q_swing", "q_channel"):
                    self.value(device, w, l, corner, temp, quantity)
                if (device, w, l) in pair:
                    for name in ("id_pair", "gm_pair", "qd_pair", "qs_pair"):
                        self.curve(device, w, l, corner, temp, name)
                    self.value(device, w, l, corner, temp, "qd_pair_on")
                    self.value(device, w, l, corner, temp, "qs_pair_on")
                if (device, w, l) in tail:
                    self.curve(device, w, l, corner, temp, "id_tail")
                self.value(device, w, l, corner, temp, "sigma_vos_mid")
                if (device, w, l) in pair:
                    self.value(device, w, l, corner, temp, "sigma_vos_pair")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DevTableError(f"{where}: garbled number '{text}'") from None
    if not math.isfinite(value):
        raise DevTableError(f"{where}: '{text}' is not finite")
    return value


def _rows(path, columns):
    """Comment lines and the rows under the header, each with its line number."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DevTableError(f"cannot read {path}: {error.strerror}") from None
    comments = [line for line in lines if line.startswith("#")]
    if not comments or "generated by" not in comments[0]:
        raise DevTableError(f"{path}: no 'generated by' line; the table comes from make devtable")
    reader = csv.reader(line for line in lines if not line.startswith("#"))
    if next(reader, None) != columns:
        raise DevTableError(f"{path}: the columns must be {','.join(columns)}")
    rows = []
    for number, row in enumerate(reader, start=len(comments) + 2):
        where = f"{path}:{number}"
        if len(row) != len(columns):
            raise DevTableError(f"{where}: {len(row)} fields, {len(columns)} expected")
        if row[0] not in tech.MOS:
            raise DevTableError(f"{where}: unknown device '{row[0]}'")
        key = (row[0], _number(row[1], where), _number(row[2], where), row[3], _number(row[4], where))
        rows.append((where, _key(*key), row[5:]))
    if not rows:
        raise DevTableError(f"{path}: no rows")
    return comments, rows


def load(path):
    comments, rows = _rows(path, KEY + FIGURES)
    conditions = {}
    for line in comments:
        if line.startswith("# conditions:"):
            for item in line.split(":", 1)[1].split():
                key, _, text = item.partition("=")
                conditions[key] = _number(text, f"{path}: condition {key}")
    if set(conditions) != {"vdd", "vcm"}:
        raise DevTableError(f"{path}: the conditions line must give vdd and vcm")
    values = {}
    for where, key, fields in rows:
        if key in values:
            raise DevTableError(f"{where}: {key[0]} w={key[1]:g} l={key[2]:g} at {key[3]} {key[4]:g} C given twice")
        values[key] = {name: _number(text, where) for name, text in zip(FIGURES, fields) if text != ""}

    other = curves_path(path)
    _, rows = _rows(other, KEY + ["curve", "unit"] + [f"{vx:g}" for vx in sweep()])
    curves = {}
    for where, key, fields in rows:
        name, unit, *texts = fields
        if CURVES.get(name, (None,))[0] != unit:
            raise DevTableError(f"{where}: unknown curve '{name}' in '{unit}'")
        if key + (name,) in curves:
            raise DevTableError(f"{where}: {name} given twice")
        scale = CURVES[name][1]
        curves[key + (name,)] = [(vx, _number(text, where) / scale) for vx, text in zip(sweep(), texts)]
    return Table(path, conditions, values, curves)


def _jobs(text):
    allowed = f"(allowed: a whole number of at least 1, written as {WHOLE_FORM})"
    try:
        count = read_whole(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{error} {allowed}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is no count of runs {allowed}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Measure every candidate finger in ngspice.")
    parser.add_argument("--spec", default="spec/strongarm.toml", help="block design inputs")
    parser.add_argument("--out", default="runmatch/sizing/devtable.csv", help="table to write")
    parser.add_argument("--runs", default="build/devtable", help="folder of the run folders")
    parser.add_argument("--jobs", type=_jobs, default=os.cpu_count() or 1,
                        help=f"runs at once, a whole number of at least 1 written as {WHOLE_FORM}")
    args = parser.parse_args(argv)
    try:
        spec = read(args.spec)
        count = generate(spec, args.out, args.runs, args.jobs)
    except (SpecError, DevTableError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {count} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
