import csv
import json
import math
import os
import tomllib


class ReadError(Exception):
    pass


def read_toml(path, error=ReadError):
    """The tables of a TOML file, or error naming a missing or garbled file."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not TOML ({failure})") from None


def read_config(path, error=ReadError):
    """The [[corner]] and [[spec]] tables of a signoff configuration and of the files that it includes,
    as {"corner": [...], "spec": [...]}."""
    settings = read_toml(path, error)
    included = settings.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise error(f"{path}: include is {included!r}, not a file or a list of files")
    found = {"corner": [], "spec": []}
    for name, tables in [(path, settings)] + [(name, read_toml(name, error)) for name in included]:
        for key in found:
            entries = tables.get(key, [])
            if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
                raise error(f"{name}: {key} is not a list of [[{key}]] tables")
            found[key] += entries
    return found


def corner_temps(path, corners, error=ReadError):
    """{corner: its own temperature in C} of the [[corner]] tables that read_config gave for path."""
    temps = {}
    for corner in corners:
        name, temp = corner.get("name"), corner.get("temp")
        if not isinstance(name, str) or isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise error(f"{path}: the corner {name!r} has no name or no temperature")
        temps[name] = float(temp)
    if not temps:
        raise error(f"{path}: names no corner")
    return temps


def read_json(path, error=ReadError, kind="JSON"):
    """The contents of a JSON file, or error naming a missing or garbled file."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as failure:
        raise error(f"{path}: not {kind} ({' '.join(str(failure).split())})") from None


def read_log(path, figure, error=ReadError):
    """The one value printed as 'figure = number' in a run's log; None where none is printed."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    values = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            name, equals, value = line.partition("=")
            if not equals or name.strip() != figure:
                continue
            try:
                found = float(value.strip())
            except ValueError:
                raise error(f"{path}:{number}: no number in {line.strip()!r}") from None
            if not math.isfinite(found):
                raise error(f"{path}:{number}: {found} is not a figure")
            values.append(found)
    if len(values) > 1:
        raise error(f"{path}: {figure} printed {len(values)} times")
    return values[0] if values else None


def read_point(where, path, number, error=ReadError):
    """(corner, temp) from signoff's 'ss temp=175'."""
    parts = where.split()
    if len(parts) != 2 or not parts[1].startswith("temp="):
        raise error(f"{path}:{number}: no corner and temperature in {where!r}")
    try:
        return parts[0], float(parts[1][len("temp="):])
    except ValueError:
        raise error(f"{path}:{number}: no temperature in {where!r}") from None


def read_rows(path, rows, error=ReadError, netlist="schematic"):
    """(row, where, value, line) of the named rows of signoff's values.csv, each a positive figure of
    the given netlist (any netlist where it is None)."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise error(f"{path}: not a signoff values file")
        for number, record in enumerate(reader, start=2):
            if record["row"] not in rows:
                continue
            if netlist is not None and record["netlist"] != netlist:
                raise error(f"{path}:{number}: {record['netlist']!r} netlist, the study is of the {netlist}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise error(f"{path}:{number}: no number in {record['value']!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise error(f"{path}:{number}: {value} is not a positive figure")
            found.append((record["row"], record["where"], value, number))
    return found
