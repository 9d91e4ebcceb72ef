from dataclasses import dataclass

from .findings import Finding


@dataclass(eq=False)
class Members:
    group: object
    devices: list
    dummies: list

    @property
    def matched(self):
        return [transistor for transistors in self.devices for transistor in transistors]


def resolve(extraction, group):
    """Transistors of every device of a group and its dummies, or the findings that stop the group."""
    findings = []
    names = [name for device in group.devices for name in (device.gate, device.drain)]
    if group.dummy:
        names.append(group.dummy)
    absent = sorted({name for name in names if name not in extraction.nets})
    if absent:
        return None, [Finding("NET MISSING", f"{group}: no net labelled {', '.join(absent)}")]

    kind = [transistor for transistor in extraction.transistors if transistor.kind == group.kind]
    devices = []
    for device in group.devices:
        found = [transistor for transistor in kind if device.gate in transistor.gate and transistor.on(device.drain)]
        if not found:
            findings.append(Finding("NO DEVICES", f"{group}: no {group.kind} with gate {device.gate} "
                                                  f"on diffusion {device.drain}"))
        devices.append(found)
    if findings:
        return None, findings

    dummies = [transistor for transistor in kind if group.dummy and group.dummy in transistor.gate]
    return Members(group, devices, dummies), []
