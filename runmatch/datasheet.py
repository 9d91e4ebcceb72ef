"""A block's datasheet in Markdown, with every figure read from the report.json of a `signoff run`."""
import argparse
import hashlib
import math
import os
import re
import sys

from .study.readers import corner_temps, read_config, read_json

GENERATOR = "python -m runmatch.datasheet"

OUTPUT_LOAD = "The delay and energy rows hold for 5 fF on it, and a larger load needs a buffer."

BLOCKS = {
    "strongarm": {
        "summary": "The strongarm cell is the StrongArm latched comparator of the SAR converter on sky130A. "
                   "It compares inp with inn while clk is high and resets while clk is low.",
        "ports": {
            "clk": ("in", "clock, evaluation while high and reset while low"),
            "inp": ("in", "differential input, positive side"),
            "inn": ("in", "differential input, negative side"),
            "qp": ("out", "decision from a minimum-size inverter, low during reset, rises when inp is above inn. "
                          f"{OUTPUT_LOAD}"),
            "qn": ("out", "decision from a minimum-size inverter, low during reset, rises when inn is above inp. "
                          f"{OUTPUT_LOAD}"),
            "vdd": ("supply", "1.8 V"),
            "vss": ("supply", "ground"),
        },
        # the transient bench's rows, by name or name prefix, and its load
        "loaded": ("delay", "energy"),
        "load": "5 fF on qp and on qn",
        "notes": ["The delay and energy rows hold for the transient bench's load, 5 fF on each of qp and qn, "
                  "with the clock from an ideal source with 50 ps edges. qp and qn come from minimum-size "
                  "inverters, and a larger load on either, such as the inputs of the bit registers or a long "
                  "route, needs a buffer after it."],
    },
}

VERDICTS = {
    "PASS": "Every check passed or had nothing to judge, and the block is signed off.",
    "OPEN": "Every failing item stands in the pending list, and the block is not signed off.",
    "PARTIAL": "Some checks were left out of the run, and the block is not signed off.",
    "FAIL": "An item failed that is not in the pending list, and the block is not signed off.",
}

# signoff's own wording of a judged row: "0.59764 ns (at most 1) at ss temp=175; 9 values from 0.37601 to 0.59764"
LIMITS = r"no limit|at least [^,()]+(?:, at most [^,()]+)?|at most [^,()]+"
FIGURE_TEXT = re.compile(rf"(?P<head>.+?) \((?P<limits>{LIMITS})\) at (?P<where>.+?)"
                         r"(?:; [0-9]+ values from \S+ to \S+(?:, [0-9]+ outside)?)?")
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\S+), (?P<status>not measured|measured|met|missed)"
                          r"(?P<schematic> on the schematic)?: (?P<text>.*)")
GOAL_TEXT = re.compile(r"(?P<value>\S+) \((?P<words>at least|at most) (?P<bar>\S+)\)(?:, .*)?")
GOAL_NOTE = re.compile(r"(?P<name>\S+) = (?P<value>\S+), with no bound")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
SKIPPED = ("corners", "run")


class DatasheetError(Exception):
    pass


# reading the report

def load(path):
    report = read_json(path, DatasheetError, "a JSON report")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: holds no {key}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is not one of {', '.join(VERDICTS)}")
    for name, check in report["checks"].items():
        section(path, name, check)
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: holds no spec check")
    return report


def section(path, name, check):
    """One check, with its status, items and notes in the form signoff writes."""
    if not isinstance(check, dict) or not isinstance(check.get("status"), str):
        raise DatasheetError(f"{path}: check {name} has no status")
    items, notes = check.get("items"), check.get("notes")
    if not isinstance(items, list) or not isinstance(notes, list):
        raise DatasheetError(f"{path}: check {name} has no items or notes")
    for item in items:
        if not (isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ("name", "status", "text"))):
            raise DatasheetError(f"{path}: check {name} holds an item without a name, status and text")
    if not all(isinstance(note, str) for note in notes):
        raise DatasheetError(f"{path}: check {name} holds a note that is not text")
    return check


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


def figure(report, name):
    """The named figure of the run, or None where the run gave none."""
    if name not in report["figures"]:
        return None
    value = report["figures"][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"figures: {name} is {value!r}, not a number")
    return float(value)


def limits(text, where):
    """(least, most) from signoff's 'at least 1, at most 2'; either may be None."""
    bounds = {"least": None, "most": None}
    if text != "no limit":
        for part in text.split(", "):
            words, bar = part.rsplit(" ", 1)
            bounds[words.split()[-1]] = number(bar, where)
    return bounds["least"], bounds["most"]


def margin(value, least, most):
    """The smaller distance inside a bound, negative outside; None for a row with no bound."""
    inside = []
    if least is not None:
        inside.append(value - least)
    if most is not None:
        inside.append(most - value)
    return min(inside) if inside else None


def reason(text):
    """signoff's reason up to its first semicolon, which leaves out its lists of runs and figures."""
    return one_line(text.split("; ")[0])


def one_line(text):
    return " ".join(str(text).split())


def row(report, name, text, key, status):
    """A row read from the text of its judging item or note, with its worst figure from the report's figures."""
    where = f"spec item {name}"
    value = figure(report, key)
    match = FIGURE_TEXT.fullmatch(text)
    if match is None:
        if value is not None:
            raise DatasheetError(f"{where}: figures holds {key}, and the item gives no worst point ({one_line(text)!r})")
        return {"name": name, "measured": False, "reason": reason(text)}
    stated, _, unit = match["head"].partition(" ")
    stated = number(stated, where)
    if value is None:
        raise DatasheetError(f"{where}: the item gives {match['head']}, and figures holds no {key}")
    if not math.isclose(stated, value, rel_tol=1e-6):
        raise DatasheetError(f"{where}: the item gives {match['head']}, and figures gives {key} = {value!r}")
    least, most = limits(match["limits"], where)
    room = margin(value, least, most)
    judged = "measured" if room is None else "pass" if room >= 0 else "fail"
    if status is not None and status != judged:
        raise DatasheetError(f"{where}: signoff gives {status!r}, and {value:g} {unit} against "
                             f"{match['limits']} is {judged}")
    return {"name": name, "measured": True, "value": value, "unit": unit, "least": least, "most": most,
            "margin": room, "where": match["where"], "result": judged}


def binding_rows(report):
    """Every binding row, in the order of the spec check's items."""
    check = report["checks"]["spec"]
    items = {item["name"]: item for item in check["items"]}
    if "run" in items:
        raise DatasheetError(f"the spec check broke off: {reason(items['run']['text'])}")
    rows = []
    for item in check["items"]:
        name = item["name"]
        if name in SKIPPED or "/" in name:
            continue
        schematic = items.get(f"{name}/schematic")
        judging = schematic or item
        status = {"pass": "pass", "fail": "fail"}.get(judging["status"])
        found = row(report, name, judging["text"], f"spec.{name}" + ".schematic" * bool(schematic), status)
        found["schematic"] = schematic is not None
        rows.append(found)
    return rows


def stretch_rows(report):
    rows = []
    for note in report["checks"]["spec"]["notes"]:
        match = STRETCH_NOTE.fullmatch(note)
        if match is None:
            continue
        status = {"met": "pass", "missed": "fail", "measured": "measured"}.get(match["status"])
        key = f"spec.{match['name']}" + ".schematic" * bool(match["schematic"])
        found = row(report, match["name"], match["text"], key, status)
        if found["measured"] != (status is not None):
            raise DatasheetError(f"stretch row {match['name']}: signoff gives {match['status']!r} with "
                                 f"{one_line(match['text'])!r}")
        found["schematic"] = bool(match["schematic"])
        rows.append(found)
    return rows


def goals(report):
    """Every goal that the run judged or computed, or None where the report has no goals check."""
    check = report["checks"].get("goals")
    if check is None:
        return None
    items = {}
    for item in check["items"]:
        name = item["name"].partition("/")[0]
        if name not in SKIPPED and name != "pending":
            items.setdefault(name, []).append(item)
    found = []
    for name, parts in items.items():
        goal = {"name": name, "least": None, "most": None}
        matches = [GOAL_TEXT.fullmatch(part["text"]) for part in parts]
        if None in matches:
            found.append(goal | {"reason": reason(parts[matches.index(None)]["text"])})
            continue
        for part, match in zip(parts, matches):
            goal["least" if match["words"] == "at least" else "most"] = number(match["bar"], f"goal item {part['name']}")
        status = "pass" if all(part["status"] == "pass" for part in parts) else "fail"
        found.append(judge_goal(report, goal, matches[0]["value"], status))
    for note in check["notes"]:
        match = GOAL_NOTE.fullmatch(note)
        if match and match["name"] not in items:
            found.append(judge_goal(report, {"name": match["name"], "least": None, "most": None}, match["value"], None))
    return found


def judge_goal(report, goal, stated, status):
    where = f"goal {goal['name']}"
    stated, value = number(stated, where), figure(report, goal["name"])
    if value is None:
        raise DatasheetError(f"{where}: the goals check gives {stated:g}, and figures holds none")
    if not math.isclose(stated, value, rel_tol=1e-4):
        raise DatasheetError(f"{where}: the goals check gives {stated:g}, and figures gives {value!r}")
    room = margin(value, goal["least"], goal["most"])
    judged = "computed" if room is None else "pass" if room >= 0 else "fail"
    if status is not None and status != judged:
        raise DatasheetError(f"{where}: signoff gives {status!r}, and {value:g} against its bounds is {judged}")
    return goal | {"reason": None, "value": value, "result": judged}


def ports(report):
    """The block's ports in the order of its committed schematic, which must be the one that the run read."""
    name = report["name"]
    path = f"cells/{name}.spice"
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, so the ports of {name} are unknown")
    with open(path, "rb") as handle:
        content = handle.read()
    recorded = report.get("inputs", {}).get(path) if isinstance(report.get("inputs"), dict) else None
    if recorded is not None and recorded != hashlib.sha256(content).hexdigest():
        raise DatasheetError(f"{path} has changed since the run that wrote the report")
    for line in content.decode(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path}: no .subckt {name} line")


# the datasheet

def cell(text):
    return one_line(text).replace("|", r"\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(cell(text) for text in line) + " |" for line in rows]


def amount(value, unit):
    return f"{value:.5g} {unit}".strip()


def bound(least, most, unit):
    parts = []
    if least is not None:
        parts.append(f"at least {amount(least, unit)}")
    if most is not None:
        parts.append(f"at most {amount(most, unit)}")
    return ", ".join(parts) or "none"


def place(where, temps):
    """signoff's 'ss temp=175' as 'ss, 175 C', and 'tt' as 'tt, 27 C' where 27 C is the temperature of the
    corner tt in temps; any other form is left as signoff wrote it."""
    head, comma, tail = where.partition(", ")
    words = head.split()
    if not words or "=" in words[0]:
        return where
    corner, temp, parts, rest = words[0], None, [], words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            parts.append(f"sample {rest.pop(0)}")
        elif "=" in word:
            name, value = word.split("=", 1)
            if name == "temp":
                temp = f"{value} C"
            else:
                parts.append(f"{name} = {value}")
        else:
            return where
    if temp is None:
        if corner not in temps:
            raise DatasheetError(f"the point {where!r} is at corner {corner}, which the configuration does not name")
        temp = f"{temps[corner]:g} C"
    return ", ".join([corner, temp] + parts + [tail] * bool(comma))


def row_load(name, block):
    """The block's load where the row is one of its loaded rows, by name or the start of its name, or None."""
    if any(name == start or name.startswith(f"{start}_") for start in block.get("loaded", ())):
        return block["load"]
    return None


def spec_table(rows, temps, block):
    lines = []
    for found in rows:
        if not found["measured"]:
            lines.append((found["name"], "", "", "", "", f"not measured: {found['reason']}"))
            continue
        unit, room = found["unit"], found["margin"]
        result = found["result"] + " on the schematic" * found["schematic"]
        where = ", ".join(filter(None, (place(found["where"], temps), row_load(found["name"], block))))
        lines.append((found["name"], bound(found["least"], found["most"], unit), amount(found["value"], unit),
                      where, "" if room is None else amount(room, unit), result))
    return table(("Row", "Limit", "Worst", "Where", "Margin", "Result"), lines)


def goal_table(found):
    lines = []
    for goal in found:
        if goal["reason"] is not None:
            lines.append((goal["name"], "", "", f"not computed: {goal['reason']}"))
        else:
            lines.append((goal["name"], bound(goal["least"], goal["most"], ""), amount(goal["value"], ""),
                          goal["result"]))
    return table(("Goal", "Bound", "Value", "Result"), lines)


def datasheet(report, run, config=None):
    """The datasheet's text; config is the run's configuration, signoff/NAME.toml unless named."""
    name = report["name"]
    block = BLOCKS.get(name, {"summary": f"The {name} block of runmatch-cells on sky130A.", "ports": {}})
    binding, stretch, judged = binding_rows(report), stretch_rows(report), goals(report)
    config = config or f"signoff/{name}.toml"
    temps = corner_temps(config, read_config(config, DatasheetError)["corner"], DatasheetError)
    lines = [f"<!-- generated by {GENERATOR}; do not edit -->", "", f"# {name} datasheet", "", block["summary"], "",
             "## Ports", ""]
    lines += table(("Port", "Direction", "Description"),
                   [(port, *block["ports"].get(port, ("", ""))) for port in ports(report)])

    lines += ["", "## Specification", ""]
    opening = ("Each row gives the worst figure over the points that it names, and the margin to its limit in the "
               "same unit.")
    corners = [item for item in report["checks"]["spec"]["items"] if item["name"] == "corners" and item["status"] == "pass"]
    if corners:
        opening = f"The run covers the corners {corners[0]['text']}. " + opening
    if any(found["measured"] and found["schematic"] for found in binding + stretch):
        opening += (" A result marked on the schematic was simulated on the schematic netlist, as signoff does for a "
                    "cell with no layout yet, and such a row is not signed off.")
    lines += [opening, ""]
    lines += spec_table(binding, temps, block) if binding else ["The run judged no binding row."]
    for note in block.get("notes", []):
        lines += ["", note]
    if stretch:
        lines += ["", "## Stretch rows", "", "These rows are printed and gate nothing.", ""]
        lines += spec_table(stretch, temps, block)
    if judged:
        lines += ["", "## Goals", ""] + goal_table(judged)

    verdict = report["verdict"]
    lines += ["", "## Verdict", "", f"The run ended in SIGNOFF {verdict}. {VERDICTS[verdict]}"]
    if report.get("release") is True:
        lines[-1] += " It was judged against the release bars."
    if report.get("not_run"):
        lines[-1] += f" The checks {', '.join(map(str, report['not_run']))} were not run."
    checks = [(check, result["status"], f"{sum(item['status'] == 'pass' for item in result['items'])} of "
               f"{len(result['items'])}") for check, result in report["checks"].items()]
    lines += [""] + table(("Check", "Status", "Items passed"), checks)

    version = report.get("version")
    made = f"signoff {version}" if isinstance(version, str) else "signoff"
    command, at, commit = one_line(run).partition(" at commit ")
    lines += ["", "## Run", "", f"Every figure was read from the report that {made} wrote in the run `{command}`"
              + f" at commit {commit}" * bool(at) + "."]
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write to a temporary name beside the datasheet and rename it, so that a failed run leaves no datasheet."""
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    temporary = f"{path}.tmp"
    try:
        with open(temporary, "w") as handle:
            handle.write(text)
        os.replace(temporary, path)
    except OSError:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--report", required=True, help="signoff's report, e.g. build/signoff/strongarm/report.json")
    parser.add_argument("--out", required=True, help="the datasheet to write, e.g. doc/datasheets/strongarm.md")
    parser.add_argument("--run", required=True, help="the command and commit of the run that wrote the report")
    parser.add_argument("--config", help="the run's configuration, whose corners give their own temperatures; "
                                         "signoff/NAME.toml unless named")
    args = parser.parse_args(argv)
    try:
        report = load(args.report)
    except DatasheetError as failure:
        print(f"datasheet: {one_line(failure)}", file=sys.stderr)
        return 1
    try:
        write(args.out, datasheet(report, args.run, args.config))
    except DatasheetError as failure:
        print(f"datasheet: {args.report}: {one_line(failure)}", file=sys.stderr)
        return 1
    except OSError as failure:
        print(f"datasheet: {args.out}: {one_line(failure.strerror or failure)}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
