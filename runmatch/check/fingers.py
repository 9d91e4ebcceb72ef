from collections import Counter

from .findings import Finding, count, um


def _size(transistor, device):
    return transistor.width, transistor.length


def _size_text(size):
    width, length = size
    return f"W/L {um(width)}/{um(length)} um"


def _contacts(transistor, device):
    """Contacts on a finger's drain and on its source."""
    source_names, drain_names = transistor.diffusions
    on_source, on_drain = transistor.contacts
    if device.drain in source_names and device.drain not in drain_names:
        on_source, on_drain = on_drain, on_source
    return on_drain, on_source


def _contact_sides(members):
    """For every side whose contact counts are not all equal over the group's fingers, each device with the
    counts that its fingers hold there; None when all agree."""
    parts = []
    for side, index in (("drain", 0), ("source", 1)):
        tallies = [(device, Counter(_contacts(transistor, device)[index] for transistor in transistors))
                   for device, transistors in zip(members.group.devices, members.devices)]
        if len(set().union(*(tally for _, tally in tallies))) < 2:
            continue
        held = [f"{device} has " + " and ".join(f"{value} on {count(number, 'finger')}"
                                            for value, number in sorted(tally.items()))
                for device, tally in tallies]
        parts.append(f"contacts on the {side} differ: " + ", ".join(held))
    return "; ".join(parts) or None


def _tally(members, key, text):
    """Every device with its fingers counted by their exact `key`, written by `text`, or None when all agree."""
    tallies = []
    for device, transistors in zip(members.group.devices, members.devices):
        tallies.append((device, Counter(key(transistor, device) for transistor in transistors)))
    if len(set().union(*(tally for _, tally in tallies))) < 2:
        return None
    parts = []
    for device, tally in tallies:
        found = ", ".join(f"{count(number, 'finger')} with {text(value)}" for value, number in sorted(tally.items()))
        parts.append(f"{device} has {found}")
    return "; ".join(parts)


def _areas(extraction, members):
    """The devices' gate areas where they do not stand in the group's ratio."""
    group = members.group
    areas = [sum(transistor.area for transistor in transistors) * extraction.nm ** 2 / 10 ** 6
             for transistors in members.devices]
    if len({area / part for area, part in zip(areas, group.ratio)}) < 2:
        return None
    found = ", ".join(f"{device} {float(area):.4g} um2 in {count(len(transistors), 'finger')}"
                      for device, area, transistors in zip(group.devices, areas, members.devices))
    return f"gate areas {found}, not in the ratio {':'.join(map(str, group.ratio))}"


def check(extraction, members):
    """Every finger of a group's devices has one W and L, and the same contacts on its drain and source,
    and the devices' gate areas stand in the group's ratio."""
    findings = []
    sizes = _tally(members, _size, _size_text) or _areas(extraction, members)
    if sizes:
        findings.append(Finding("SIZE MISMATCH", f"{members.group}: {sizes}"))
    contacts = _contact_sides(members)
    if contacts:
        findings.append(Finding("CONTACT MISMATCH", f"{members.group}: {contacts}"))
    return findings
