import math
import tomllib
from dataclasses import dataclass

from .. import tech
from ..blocks.strongarm import STRUCTURES

KEYS = {
    "conditions": ("vdd", "vcm", "dvin", "fclk", "load_ff", "clock_route_ff", "corners", "temps"),
    "targets": ("delay_ns", "extraction_ratio", "offset_mv", "latch_gain_factor", "energy_fj", "primitives_area_um2",
                "quarter_tail_ns", "quarter_tail_margin"),
    "tail": ("type", "l", "w", "fingers", "pattern", "dummies", "ring"),
    "pair": ("type", "l", "w", "fingers", "pattern", "dummies", "ring"),
    "latch": ("cross", "l", "fingers", "w_n", "w_p"),
    "reset": ("type", "l", "w"),
    "inverter": ("cross", "l", "w_n", "w_p"),
}
CORNERS = ("tt", "ss", "ff")
NFET, PFET = "nfet_01v8", "pfet_01v8"
TAIL_FINGERS, TAIL_WIDTH = 4, 0.42


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Role:
    """Candidates of one device of the comparator: every (w, l) finger it may be drawn with."""
    name: str
    device: str
    widths: tuple
    lengths: tuple
    fingers: tuple
    options: dict

    def geometries(self):
        return [(self.device, w, l) for l in self.lengths for w in self.widths]


@dataclass(frozen=True)
class Spec:
    path: str
    conditions: dict
    targets: dict
    roles: dict
    structure: str        # a name of the generator's STRUCTURES

    @property
    def points(self):
        return [(corner, temp) for corner in self.conditions["corners"] for temp in self.conditions["temps"]]

    def geometries(self):
        """Every finger geometry the sizer may choose, each once, in a fixed order."""
        found = []
        for role in self.roles.values():
            for geometry in role.geometries():
                if geometry not in found:
                    found.append(geometry)
        return found


def _number(value, where, least=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} = {value!r} is not a number")
    if least is not None and value < least:
        raise SpecError(f"{where} = {value!r} is under {least}")
    if above is not None and value <= above:
        raise SpecError(f"{where} = {value!r} must be above {above}")
    return float(value)


def _list(value, where, item):
    values = value if isinstance(value, list) else [value]
    if not values:
        raise SpecError(f"{where} is an empty list")
    result = tuple(item(entry, f"{where}") for entry in values)
    if len(set(result)) != len(result):
        raise SpecError(f"{where} repeats a value")
    return result


def _device(value, where, kind):
    if value not in tech.MOS:
        raise SpecError(f"{where} = {value!r} is not a device of this library (allowed: {', '.join(tech.MOS)})")
    if value != kind:
        raise SpecError(f"{where} = {value!r}; this place needs {kind}")
    return value


def _whole(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SpecError(f"{where} = {value!r} is not a whole number of at least {least}")
    return value


def _table(data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise SpecError(f"[{name}] is missing")
    unknown = [key for key in table if key not in KEYS[name]]
    if unknown:
        raise SpecError(f"[{name}]: unknown key {', '.join(unknown)} (allowed: {', '.join(KEYS[name])})")
    missing = [key for key in KEYS[name] if key not in table]
    if missing:
        raise SpecError(f"[{name}]: missing key {', '.join(missing)}")
    return table


def _widths(table, key, where, device):
    least = tech.MOS[device]["wmin"] / 1000
    return _list(table[key], f"{where}.{key}", lambda value, at: _number(value, at, least=least))


def _lengths(table, where, device):
    least = tech.MOS[device]["lmin"] / 1000
    return _list(table["l"], f"{where}.l", lambda value, at: _number(value, at, least=least))


def _single(name, table, kind):
    device = _device(table["type"], f"{name}.type", kind)
    return device, _widths(table, "w", name, device), _lengths(table, name, device)


def _cross(name, table):
    cross = table["cross"]
    if not isinstance(cross, list) or len(cross) != 2:
        raise SpecError(f"{name}.cross = {cross!r} is not a list of an nfet and a pfet")
    return _device(cross[0], f"{name}.cross", NFET), _device(cross[1], f"{name}.cross", PFET)


def parse(data, path="spec"):
    # [[group]] tables and the differential nets are for the own layout checks of the drawn block
    unknown = [key for key in data if key not in KEYS and key not in ("group", "differential", "structure")]
    if unknown:
        raise SpecError(f"unknown key {', '.join(unknown)} (allowed: structure, {', '.join(KEYS)})")
    structure = data.get("structure")
    if structure is None:
        raise SpecError(f"structure is missing (allowed: {', '.join(STRUCTURES)})")
    if not isinstance(structure, str) or structure not in STRUCTURES:
        raise SpecError(f"structure = {structure!r} is not a structure of this comparator "
                        f"(allowed: {', '.join(STRUCTURES)})")
    conditions = dict(_table(data, "conditions"))
    for key in ("vdd", "vcm", "dvin", "fclk"):
        conditions[key] = _number(conditions[key], f"conditions.{key}", above=0)
    for key in ("load_ff", "clock_route_ff"):
        conditions[key] = _number(conditions[key], f"conditions.{key}", least=0)
    if not conditions["vcm"] < conditions["vdd"]:
        raise SpecError("conditions.vcm must lie under conditions.vdd")

    def corner(value, where):
        if value not in CORNERS:
            raise SpecError(f"{where} = {value!r} is not a corner (allowed: {', '.join(CORNERS)})")
        return value
    conditions["corners"] = _list(conditions["corners"], "conditions.corners", corner)
    conditions["temps"] = _list(conditions["temps"], "conditions.temps",
                                lambda value, at: _number(value, at, least=-273.15))

    if "tt" not in conditions["corners"] or 27.0 not in conditions["temps"]:
        raise SpecError("conditions must hold the tt corner and 27 C, where the offset and energy are stated")

    targets = dict(_table(data, "targets"))
    for key in KEYS["targets"]:
        targets[key] = _number(targets[key], f"targets.{key}", above=0)

    roles = {}
    table = _table(data, "tail")
    device, widths, lengths = _single("tail", table, NFET)
    fingers = _list(table["fingers"], "tail.fingers", lambda value, at: _whole(value, at, TAIL_FINGERS))
    for count in fingers:
        if count % 4:
            raise SpecError(f"tail.fingers = {count}; the quarter-tail fault removes three of every four, "
                            "so a multiple of 4 is needed")
    if min(widths) < TAIL_WIDTH:
        raise SpecError(f"tail.w = {min(widths)} is under {TAIL_WIDTH}")
    options = {key: table[key] for key in ("pattern", "dummies", "ring")}
    roles["tail"] = Role("tail", device, widths, lengths, fingers, options)

    table = _table(data, "pair")
    device, widths, lengths = _single("pair", table, NFET)
    fingers = _list(table["fingers"], "pair.fingers", lambda value, at: _whole(value, at, 1))
    options = {key: table[key] for key in ("pattern", "dummies", "ring")}
    roles["pair"] = Role("pair", device, widths, lengths, fingers, options)

    table = _table(data, "latch")
    ntype, ptype = _cross("latch", table)
    lengths = _lengths(table, "latch", ntype)
    counts = _list(table["fingers"], "latch.fingers", lambda value, at: _whole(value, at, 1))
    roles["latch_n"] = Role("latch_n", ntype, _widths(table, "w_n", "latch", ntype), lengths, counts, {})
    roles["latch_p"] = Role("latch_p", ptype, _widths(table, "w_p", "latch", ptype), lengths, counts, {})

    table = _table(data, "reset")
    device, widths, lengths = _single("reset", table, PFET)
    roles["reset"] = Role("reset", device, widths, lengths, (1,), {})

    table = _table(data, "inverter")
    ntype, ptype = _cross("inverter", table)
    length = _number(table["l"], "inverter.l", least=tech.MOS[ntype]["lmin"] / 1000)
    roles["inverter_n"] = Role("inverter_n", ntype, _widths(table, "w_n", "inverter", ntype), (length,), (1,), {})
    roles["inverter_p"] = Role("inverter_p", ptype, _widths(table, "w_p", "inverter", ptype), (length,), (1,), {})
    return Spec(str(path), conditions, targets, roles, structure)


def read(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SpecError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not TOML: {error}") from None
    try:
        return parse(data, path)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None
