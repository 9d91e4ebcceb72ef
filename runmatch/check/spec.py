import tomllib
from dataclasses import dataclass

KINDS = ("nmos", "pmos")
PLACEMENTS = ("centroid", "mirror")
RINGS = ("p", "n", "")
GROUP_KEYS = ("kind", "placement", "dummy", "ring", "dummy_fingers", "dummy_rows", "device")
OPTIONAL_KEYS = ("ratio",)
DEVICE_KEYS = ("gate", "drain")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    gate: str
    drain: str

    def __str__(self):
        return f"{self.gate}/{self.drain}"


@dataclass(frozen=True)
class Group:
    number: int
    kind: str
    placement: str
    dummy: str
    ring: str
    dummy_fingers: int
    dummy_rows: int
    devices: tuple
    ratio: tuple

    def __str__(self):
        return f"group {self.number} ({', '.join(str(device) for device in self.devices)})"


def _keys(table, allowed, where, optional=()):
    if not isinstance(table, dict):
        raise SpecError(f"{where} is not a table")
    unknown = [key for key in table if key not in allowed + optional]
    if unknown:
        raise SpecError(f"{where}: unknown key {', '.join(repr(key) for key in unknown)} "
                        f"(allowed: {', '.join(allowed + optional)})")
    missing = [key for key in allowed if key not in table]
    if missing:
        raise SpecError(f"{where}: missing key {', '.join(repr(key) for key in missing)}")


def _choice(table, key, allowed, where):
    value = table[key]
    if not isinstance(value, str) or value not in allowed:
        shown = ", ".join(repr(choice) for choice in allowed)
        raise SpecError(f"{where}: {key} = {value!r} (allowed: {shown})")
    return value


def _name(table, key, where, empty=False):
    value = table[key]
    if not isinstance(value, str) or (not value and not empty):
        raise SpecError(f"{where}: {key} = {value!r} is not a net name")
    return value


def _count(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SpecError(f"{where}: {key} = {value!r} is not a whole number, 0 or more")
    return value


def _group(table, number):
    where = f"group {number}"
    _keys(table, GROUP_KEYS, where, OPTIONAL_KEYS)
    kind = _choice(table, "kind", KINDS, where)
    placement = _choice(table, "placement", PLACEMENTS, where)
    ring = _choice(table, "ring", RINGS, where)
    dummy = _name(table, "dummy", where, empty=True)
    dummy_fingers = _count(table, "dummy_fingers", where)
    dummy_rows = _count(table, "dummy_rows", where)
    if not dummy and (dummy_fingers or dummy_rows):
        raise SpecError(f"{where}: dummy fingers or rows are asked for, but no dummy net is named")

    entries = table["device"]
    if not isinstance(entries, list):
        raise SpecError(f"{where}: device is not a list of [[group.device]] tables")
    devices = []
    for index, entry in enumerate(entries, 1):
        inside = f"{where} device {index}"
        _keys(entry, DEVICE_KEYS, inside)
        device = Device(_name(entry, "gate", inside), _name(entry, "drain", inside))
        if device in devices:
            raise SpecError(f"{inside}: {device} is listed twice")
        devices.append(device)
    if dummy and any(device.gate == dummy for device in devices):
        raise SpecError(f"{where}: dummy net {dummy} is also the gate of a matched device")
    if placement == "mirror" and len(devices) != 2:
        raise SpecError(f"{where}: a mirror group holds exactly 2 devices, not {len(devices)}")
    if len(devices) < 2:
        raise SpecError(f"{where}: a matched group holds at least 2 devices, not {len(devices)}")

    # the devices' gate areas stand in this ratio, equal unless given
    ratio = table.get("ratio", [1] * len(devices))
    if (not isinstance(ratio, list) or len(ratio) != len(devices)
            or any(isinstance(part, bool) or not isinstance(part, int) or part < 1 for part in ratio)):
        raise SpecError(f"{where}: ratio = {ratio!r} is not a list of {len(devices)} whole numbers, 1 or more")
    return Group(number, kind, placement, dummy, ring, dummy_fingers, dummy_rows, tuple(devices), tuple(ratio))


def _load(path):
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise SpecError(str(error)) from None


def differential(path):
    """The cell's differential pairs of nets, from `differential = [["dp", "dn"], ...]`; none where the
    key is absent. A missing file raises FileNotFoundError, anything else wrong SpecError."""
    pairs = _load(path).get("differential", [])
    if not isinstance(pairs, list):
        raise SpecError("differential is not a list of net pairs")
    found = []
    for index, pair in enumerate(pairs, 1):
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) and net for net in pair)
                or pair[0] == pair[1]):
            raise SpecError(f"differential pair {index}: {pair!r} is not two different net names")
        found.append(tuple(pair))
    return found


def read(path):
    """Matched groups of a cell. A missing file raises FileNotFoundError, anything else wrong SpecError."""
    data = _load(path)

    # other top-level keys are the block's design inputs and belong to the generator
    groups = data.get("group")
    if groups is None:
        raise SpecError("no [[group]] table")
    if not isinstance(groups, list) or not groups:
        raise SpecError("group is not a list of [[group]] tables")
    return [_group(table, number) for number, table in enumerate(groups, 1)]
