from collections import Counter
from fractions import Fraction

from .findings import Finding, count, um


def _size(transistor):
    return f"W/L {um(transistor.width)}/{um(transistor.length)} um"


def _contacts(transistor, drain):
    """Contacts on a finger's drain and on its source."""
    source_names, drain_names = transistor.diffusions
    source, on_drain = transistor.contacts
    if drain in source_names and drain not in drain_names:
        source, on_drain = on_drain, source
    return f"{on_drain} on the drain and {source} on the source"


def _tally(members, describe):
    """Every device with its fingers counted by what `describe` gives, or None when all agree."""
    tallies = []
    for device, transistors in zip(members.group.devices, members.devices):
        tallies.append((device, Counter(describe(transistor, device) for transistor in transistors)))
    kinds = set().union(*(tally for _, tally in tallies))
    if len(kinds) < 2:
        return None
    parts = []
    for device, tally in tallies:
        found = ", ".join(f"{count(number, 'finger')} with {kind}" for kind, number in sorted(tally.items()))
        parts.append(f"{device} has {found}")
    return "; ".join(parts)


def _areas(extraction, members):
    """The devices' gate areas where they do not stand in the group's ratio."""
    group = members.group
    areas = [sum(transistor.area for transistor in transistors) * extraction.nm ** 2 / 10 ** 6
             for transistors in members.devices]
    if len({Fraction(area) / part for area, part in zip(areas, group.ratio)}) < 2:
        return None
    found = ", ".join(f"{device} {float(area):.4g} um2 in {count(len(transistors), 'finger')}"
                      for device, area, transistors in zip(group.devices, areas, members.devices))
    return f"gate areas {found}, not in the ratio {':'.join(map(str, group.ratio))}"


def check(extraction, members):
    """Every finger of a group's devices has one W and L, and the same contacts on its drain and source,
    and the devices' gate areas stand in the group's ratio."""
    findings = []
    sizes = _tally(members, lambda transistor, device: _size(transistor)) or _areas(extraction, members)
    if sizes:
        findings.append(Finding("SIZE MISMATCH", f"{members.group}: {sizes}"))
    contacts = _tally(members, lambda transistor, device: _contacts(transistor, device.drain))
    if contacts:
        findings.append(Finding("CONTACT MISMATCH", f"{members.group}: {contacts}"))
    return findings
