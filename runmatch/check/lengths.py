from .findings import Finding

# the share by which the two nets of a pair may differ on a layer, of the larger
TOLERANCE = 0.01
# track widths in nm; a net's drawn length on a layer is its area there over this width
WIDTH = {"li": 170, "met1": 260, "met2": 260, "met3": 330, "met4": 300}


def lengths(extraction, net):
    """Drawn length in um of a net on every wiring layer, or None where no shape carries its label."""
    areas = extraction.wires.get(net)
    if areas is None:
        return None
    return {layer: area / WIDTH[layer] / 1000 for layer, area in areas.items()}


def check(extraction, pairs):
    findings = []
    for first, second in pairs:
        found = {net: lengths(extraction, net) for net in (first, second)}
        absent = [net for net, value in found.items() if value is None]
        if absent:
            findings.append(Finding("NET MISSING", f"pair {first}/{second}: no net labelled {', '.join(absent)}"))
            continue
        for layer in WIDTH:
            a, b = found[first][layer], found[second][layer]
            if abs(a - b) > TOLERANCE * max(a, b):
                findings.append(Finding("LENGTH MISMATCH", f"{first}/{second} on {layer}: {a:.3f} um against "
                                                           f"{b:.3f} um, {abs(a - b) / max(a, b):.2%} apart"))
    return findings
