"""Statistics of the mismatch samples that `signoff sim --samples N` leaves in its run folders.

`make mc N=300` runs the offset and transient benches over N samples and then this module, which
reads one figure from each sample's log, and prints the mean, the standard deviation s with its 95%
interval from the chi-square distribution, the metastability figure of the delay, and every sample
that printed no figure (a voided sample).  The limits are read from the specification's limit file.
"""
import argparse
import json
import math
import os
import re
import sys
import tomllib

from . import readers
from ..numbers import WHOLE_FORM, read_whole

GENERATOR = "python -m runmatch.study.mc"
LEVEL = 0.95
CI_SAMPLES = 40                  # the samples that judge the rows in CI
MARGIN_SAMPLES = 300             # the offset holds with margin when its upper bound over these is under the row
# signoff names a sample's folder by its corner, each name and value of --at, and the seed
TEMP = re.compile(r"_temp_(?P<temp>-?[0-9][0-9.e+-]*?)(?:_|$)")
SAMPLE = re.compile(r"^(?P<corner>[A-Za-z0-9]+)(?:_[A-Za-z][A-Za-z0-9_]*_-?[0-9][0-9.e+-]*)*_sample_(?P<seed>[0-9]+)$")


class McError(Exception):
    pass


# ---- reading the samples

def read_log(path, figure):
    return readers.read_log(path, figure, McError)


def _point_of(name, default_temp=27.0):
    """(corner, temperature in C) of a sample run's folder name, or None for another folder; a run without
    temp in its name ran at the corner's own temperature, 27 C in the limit file."""
    match = SAMPLE.match(name)
    if not match:
        return None
    temp = TEMP.search(name)
    return match["corner"], float(temp["temp"]) if temp else default_temp


def sample_point(folder, bench, point=None):
    """(corner, temperature in C) of every sample run of one bench, or of those at point where it is given."""
    runs = os.path.join(folder, bench)
    points = {_point_of(name) for name in (sorted(os.listdir(runs)) if os.path.isdir(runs) else [])} - {None}
    if point is not None:
        points &= {point}
    if len(points) != 1:
        raise McError(f"{runs}: samples at {len(points)} points, expected one")
    return points.pop()


def read_samples(folder, bench, figure, point=None):
    """{seed: value or None} of every sample run of one bench under signoff's spec folder, or of those at
    point, a (corner, temperature) pair, where it is given."""
    runs = os.path.join(folder, bench)
    if not os.path.isdir(runs):
        raise McError(f"{runs}: no such folder; did signoff sim run the {bench} bench with samples?")
    found, corners = [], set()
    for name in sorted(os.listdir(runs)):
        match = SAMPLE.match(name)
        if not match or (point is not None and _point_of(name) != point):
            continue
        corners.add(match["corner"])
        found.append((int(match["seed"]), name))
    if not found:
        raise McError(f"{runs}: no sample runs" + (f" at {point[0]} {point[1]:g} C" if point else ""))
    if len(corners) != 1:
        raise McError(f"{runs}: samples at {len(corners)} corners ({', '.join(sorted(corners))}), expected one")
    samples = {}
    for seed, name in found:
        # two values of one --at give two runs of a seed
        if seed in samples:
            raise McError(f"{runs}: two runs of seed {seed}")
        samples[seed] = read_log(os.path.join(runs, name, "run.log"), figure)
    return samples


# ---- the statistics

def _lower_gamma(a, x):
    """The regularized lower incomplete gamma function P(a, x), by its series below a + 1 and by the
    continued fraction of the upper function above."""
    if x <= 0:
        return 0.0
    log_front = a * math.log(x) - x - math.lgamma(a)
    if x < a + 1:
        term = total = 1.0 / a
        denominator = a
        for _ in range(10000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-15:
                return total * math.exp(log_front)
        raise McError(f"the gamma series for a = {a}, x = {x} does not converge")
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        h *= step
        if abs(step - 1) < 1e-15:
            return 1.0 - math.exp(log_front) * h
    raise McError(f"the gamma continued fraction for a = {a}, x = {x} does not converge")


def chi2_cdf(x, dof):
    return _lower_gamma(dof / 2, x / 2)


def chi2_quantile(p, dof):
    """x at which the chi-square distribution of dof degrees of freedom reaches p, by bisection."""
    if not 0 < p < 1 or dof < 1:
        raise McError(f"no chi-square quantile for p = {p}, {dof} degrees of freedom")
    low, high = 0.0, dof + 20 * math.sqrt(2 * dof) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if chi2_cdf(middle, dof) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(s, count, level=LEVEL):
    """The interval of the true sigma at the given level from s over count samples."""
    if count < 2:
        raise McError(f"no interval of sigma from {count} sample")
    dof, tail = count - 1, (1 - level) / 2
    return s * math.sqrt(dof / chi2_quantile(1 - tail, dof)), s * math.sqrt(dof / chi2_quantile(tail, dof))


def probability(z):
    """The metastability probability of the reference study's erf form, 0.5 erfc(z / sqrt(2))."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def summarize(samples):
    """Mean, s (over count - 1) and the 95% interval of sigma over the samples that printed a figure."""
    values = [value for _, value in sorted(samples.items()) if value is not None]
    voided = sorted(seed for seed, value in samples.items() if value is None)
    if len(values) < 2:
        raise McError(f"{len(values)} sample printed a figure; at least two are needed")
    mean = math.fsum(values) / len(values)
    s = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    lower, upper = sigma_interval(s, len(values))
    return {"count": len(values), "seeds": [min(samples), max(samples)], "voided": voided, "mean": mean,
            "sigma": s, "sigma_lower": lower, "sigma_upper": upper}


def point_fields(folder, bench, point=None):
    corner, temp = sample_point(folder, bench, point)
    return {"corner": corner, "temp_c": temp}


def read_point(text):
    """(corner, temperature) of --point CORNER:TEMP."""
    corner, colon, temp = text.partition(":")
    try:
        value = float(temp)
    except ValueError:
        value = None
    if not colon or not corner or value is None or not math.isfinite(value):
        raise McError(f"--point {text!r} is not CORNER:TEMP, as in ff:175")
    return corner, value


def first_seeds(samples, count=CI_SAMPLES):
    """The samples of seeds 1 to count, the ones that CI judges; None when any is missing."""
    if any(seed not in samples for seed in range(1, count + 1)):
        return None
    return {seed: samples[seed] for seed in range(1, count + 1)}


# ---- the specification's limits

def read_limits(path):
    """The offset, delay and energy rows' bounds, the available time, the transient bench's input
    and the metastability goal's bound."""
    if not os.path.isfile(path):
        raise McError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
        rows = {row["name"]: row for row in limits["spec"]}
        goal = next(goal for goal in limits["goal"] if goal["figure"] == "metastability_z")
        typical = next(corner for corner in limits["corner"] if corner["name"] == "tt")
        return {"offset_mv": float(rows["offset"]["max"]), "delay_ns": float(rows["delay"]["max"]),
                "energy_fj": float(rows["energy"]["max"]), "t_avl_ns": float(typical["params"]["tavl_ns"]),
                "z_min": float(goal["min"]), "dvin_mv": float(typical["params"]["dvin"]) * 1e3}
    except (tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise McError(f"{path}: no offset, delay or energy row, metastability goal, tavl_ns or dvin in it "
                      f"({error!r})") from None


OFFSET_ROWS = ("offset", "offset_hot")


def signoff_sigma(path, point=None):
    """The offset's sigma as signoff computed it in values.csv at point (the offset row's own where it is
    None), for the comparison; None without it."""
    if not os.path.isfile(path):
        return None
    found = readers.read_rows(path, OFFSET_ROWS if point is not None else ("offset",), McError, netlist=None)
    if point is None:
        return found[0][2] if found else None
    values = set()
    for row, where, value, number in found:
        head = where.split(",", 1)[0].split()
        if not head or len(head) > 2 or (len(head) == 2 and not head[1].startswith("temp=")):
            raise McError(f"{path}:{number}: no point in {where!r}")
        try:
            temp = float(head[1][len("temp="):]) if len(head) == 2 else 27.0
        except ValueError:
            raise McError(f"{path}:{number}: no temperature in {where!r}") from None
        if (head[0], temp) == point:
            values.add(value)
    if len(values) > 1:
        raise McError(f"{path}: the offset rows give {len(values)} sigmas at {point[0]} {point[1]:g} C")
    return values.pop() if values else None


def beyond_input(voided, offsets, dvin_mv):
    """{seed: offset} of the voided delay samples whose own offset lies at or beyond the transient
    bench's input difference, so that one copy decides the wrong way: the two benches agree there."""
    return {seed: offsets[seed] for seed in voided
            if offsets.get(seed) is not None and abs(offsets[seed]) >= dvin_mv}


def report(offset, delay, limits, offset_first=None, offsets=None):
    """The figures of make mc, with the verdicts that the study reads; delay is None where only the
    offset bench ran."""
    out = {"offset": offset, "delay": delay, "limits": limits}
    # the margin is the upper 95% bound over 300 samples; fewer samples give no verdict on it
    offset["holds_with_margin"] = (offset["sigma_upper"] <= limits["offset_mv"]
                                   if offset["count"] >= MARGIN_SAMPLES else None)
    if offset_first is not None:
        offset["first_40"] = offset_first
        offset_first["holds"] = offset_first["sigma"] <= limits["offset_mv"]
    if delay is None:
        return out
    explained = beyond_input(delay["voided"], offsets or {}, limits["dvin_mv"])
    delay["beyond_input"] = {str(seed): value for seed, value in explained.items()}
    delay["unexplained"] = [seed for seed in delay["voided"] if seed not in explained]
    if delay["sigma"] <= 0:
        raise McError("the delay samples have no spread, so z is not defined")
    z = (limits["t_avl_ns"] - delay["mean"]) / delay["sigma"]
    delay["z"], delay["probability"] = z, probability(z)
    delay["z_met"] = z >= limits["z_min"]
    return out


def lines(figures):
    offset, delay, limits = figures["offset"], figures["delay"], figures["limits"]
    text = []

    def voided(summary):
        seeds = summary["voided"]
        return f"{len(seeds)} voided (seeds {', '.join(map(str, seeds))})" if seeds else "none voided"

    text.append(f"offset_mv: {offset['count']} samples at {offset['corner']} {offset['temp_c']:g} C, seeds {offset['seeds'][0]} to {offset['seeds'][1]}, "
                f"{voided(offset)}")
    text.append(f"  mean {offset['mean']:+.3f} mV, sigma {offset['sigma']:.3f} mV, {LEVEL:.0%} interval of sigma "
                f"{offset['sigma_lower']:.3f} to {offset['sigma_upper']:.3f} mV (chi-square, {offset['count'] - 1} "
                f"degrees of freedom)")
    if offset["holds_with_margin"] is None:
        text.append(f"  s {'within' if offset['sigma'] <= limits['offset_mv'] else 'OVER'} the "
                    f"{limits['offset_mv']:g} mV row; the margin is judged on the upper bound over "
                    f"{MARGIN_SAMPLES} samples (make mc N={MARGIN_SAMPLES})")
    else:
        verdict = "holds with margin" if offset["holds_with_margin"] else "does NOT hold with margin"
        text.append(f"  upper bound {offset['sigma_upper']:.3f} mV over {offset['count']} samples against the "
                    f"{limits['offset_mv']:g} mV row: the offset {verdict}")
    first = offset.get("first_40")
    if first is not None:
        text.append(f"  seeds 1 to {CI_SAMPLES}, which CI judges: sigma {first['sigma']:.3f} mV, {LEVEL:.0%} interval "
                    f"{first['sigma_lower']:.3f} to {first['sigma_upper']:.3f} mV, "
                    f"{'within' if first['holds'] else 'OVER'} the {limits['offset_mv']:g} mV row")
    if delay is None:
        text.append("delay_ns: the transient bench did not run (--offset-only)")
        return text
    text.append(f"delay_ns: {delay['count']} samples at {delay['corner']} {delay['temp_c']:g} C, seeds {delay['seeds'][0]} to {delay['seeds'][1]}, "
                f"{voided(delay)}")
    for seed, value in delay["beyond_input"].items():
        text.append(f"  seed {seed}: its offset {value:+.3f} mV lies beyond the bench's {limits['dvin_mv']:g} mV input, "
                    f"so one copy decides the wrong way")
    text.append(f"  mean {delay['mean']:.4f} ns, sigma {delay['sigma']:.4f} ns, {LEVEL:.0%} interval of sigma "
                f"{delay['sigma_lower']:.4f} to {delay['sigma_upper']:.4f} ns")
    text.append(f"  metastability at t_avl = {limits['t_avl_ns']:g} ns: z = {delay['z']:.2f}, "
                f"P = 0.5*erfc(z/sqrt(2)) = {delay['probability']:.3g} "
                f"({'met' if delay['z_met'] else 'NOT met'}: z at least {limits['z_min']:g})")
    return text


def sample_count(text):
    """N of make mc: a whole number of at least 2, since sigma needs two samples."""
    try:
        count = read_whole(text)
    except ValueError:
        count = None
    if count is None or count < 2:
        raise McError(f"N={text!r} is not a count of samples (allowed: a whole number of at least 2, written "
                      f"as {WHOLE_FORM}, because sigma needs two samples)")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--runs", help="signoff sim's spec folder, e.g. build/mc/spec")
    parser.add_argument("--samples", required=True, help="the count of samples that was asked for")
    parser.add_argument("--check", action="store_true", help="check the count of samples and stop")
    parser.add_argument("--limits", default="signoff/strongarm.limits.toml")
    parser.add_argument("--json", help="write the figures here as well")
    parser.add_argument("--offset-only", action="store_true",
                        help="read the offset bench alone, where signoff sim ran no transient bench at the point")
    parser.add_argument("--point", help="read the samples at CORNER:TEMP alone, where the runs hold several points")
    args = parser.parse_args(argv)
    try:
        args.samples = sample_count(args.samples)
    except McError as error:
        print(f"make mc: {error}", file=sys.stderr)
        return 2
    if args.check:
        return 0
    if args.runs is None:
        parser.error("--runs is needed unless --check is given")
    try:
        point = read_point(args.point) if args.point is not None else None
        limits = read_limits(args.limits)
        offset_samples = read_samples(args.runs, "offset", "offset_mv", point)
        delay_samples = None if args.offset_only else read_samples(args.runs, "tran", "delay_ns", point)
        tran = os.path.join(args.runs, "tran")
        if args.offset_only and os.path.isdir(tran) and any(
                _point_of(name) is not None and (point is None or _point_of(name) == point) for name in os.listdir(tran)):
            raise McError(f"{args.runs}/tran: the transient bench ran, and --offset-only would leave it unread")
        for name, samples in (("offset", offset_samples), ("tran", delay_samples or {})):
            if name == "tran" and args.offset_only:
                continue
            if sorted(samples) != list(range(1, args.samples + 1)):
                raise McError(f"{args.runs}/{name}: {len(samples)} sample runs, seeds {min(samples)} to "
                              f"{max(samples)}, where seeds 1 to {args.samples} were asked for")
        first = first_seeds(offset_samples) if args.samples > CI_SAMPLES else None
        offset = {**summarize(offset_samples), **point_fields(args.runs, "offset", point)}
        delay = None if args.offset_only else {**summarize(delay_samples), **point_fields(args.runs, "tran", point)}
        figures = report(offset, delay, limits, summarize(first) if first else None, offset_samples)
        computed = signoff_sigma(os.path.join(args.runs, "values.csv"), point)
        if computed is not None and not figures["offset"]["voided"]:
            if abs(computed - figures["offset"]["sigma"]) > 1e-6 * max(1.0, computed):
                raise McError(f"signoff's offset sigma {computed:.6g} mV and this count's "
                              f"{figures['offset']['sigma']:.6g} mV differ")
    except McError as error:
        print(f"make mc: {error}", file=sys.stderr)
        return 2
    for line in lines(figures):
        print(line)
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(figures, handle, indent=1)
    if figures["offset"]["voided"] or (figures["delay"] is not None and figures["delay"]["unexplained"]):
        print("make mc: voided samples leave the statistics short; see the runs' logs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
