import klayout.db as kdb

from .findings import Finding, count, nm, um

TOLERANCE_NM = 5

# where a dummy row sits, in nm: poly.2 between the poly that the two rows reach into the gap, and beside an
# array row's gate side the gap that its far gate track's li needs (li.3, and 20 nm of li past the dummy's
# first contact)
POLY_SPACE_NM = 210
ENDCAP_NM = 130
TRACK_GAP_NM = {"nmos": 950, "pmos": 995}


def _at_box(extraction, box):
    return f"y {um(extraction.to_nm(box.bottom))} to {um(extraction.to_nm(box.top))} um"


def _at(extraction, index):
    return _at_box(extraction, extraction.diffusions[index].bbox())


def _x(extraction, value):
    return um(extraction.to_nm(value))


class _Array:
    """The diffusions that hold a group, with the transistors on every diffusion of the cell."""

    def __init__(self, extraction, members):
        self.extraction = extraction
        self.group = members.group
        self.matched = {id(transistor) for transistor in members.matched}
        self.dummies = {id(transistor) for transistor in members.dummies}
        self.on = {index: [] for index in range(len(extraction.diffusions))}
        for transistor in extraction.transistors:
            self.on[transistor.diffusion].append(transistor)
        self.rows = sorted({transistor.diffusion for transistor in members.matched})

    def dummies_on(self, index):
        return [transistor for transistor in self.on[index] if id(transistor) in self.dummies]

    def fingers(self):
        findings = []
        needed = self.group.dummy_fingers
        for index in self.rows:
            matched = [transistor for transistor in self.on[index] if id(transistor) in self.matched]
            left = min(transistor.box.left for transistor in matched)
            right = max(transistor.box.right for transistor in matched)
            before = sum(1 for transistor in self.dummies_on(index) if transistor.box.right <= left)
            after = sum(1 for transistor in self.dummies_on(index) if transistor.box.left >= right)
            if before < needed or after < needed:
                findings.append(Finding("DUMMY ROW MISSING", f"{self.group}: the row at {_at(self.extraction, index)} "
                                                             f"has {before} dummy fingers left of the group and {after} "
                                                             f"right of it, {needed} needed at each end"))
        return findings

    def neighbours(self, row, side):
        """Other diffusions above or below a row that overlap it in x, nearest first."""
        diffusions = self.extraction.diffusions
        found = []
        for index, polygon in enumerate(diffusions):
            box = polygon.bbox()
            if index in self.rows or box.left >= row.right or box.right <= row.left:
                continue
            if side == "above" and box.bottom >= row.top:
                found.append((box.bottom - row.top, index))
            elif side == "below" and box.top <= row.bottom:
                found.append((row.bottom - box.top, index))
        return [index for _, index in sorted(found)]

    def reach(self, channel, edge, toward):
        """How far the poly that leaves a row's edge at y `edge` reaches into the channel, in nm; None where
        some poly crosses the channel."""
        poly = self.extraction.poly & kdb.Region(channel)
        far = channel.top if toward > 0 else channel.bottom
        reach = 0
        for piece in poly.each():
            box = piece.bbox()
            ends = (box.bottom, box.top) if toward > 0 else (box.top, box.bottom)
            if ends[0] == edge and ends[1] == far:
                return None
            if ends[0] == edge:
                reach = max(reach, abs(ends[1] - edge))
        return self.extraction.to_nm(reach)

    def gap(self, near, far, side, array_row):
        """A finding where the diffusion `far` does not sit at its gap from the row `near`."""
        if side == "above":
            edges = near.top, far.bottom
        else:
            edges = near.bottom, far.top
        low, high = sorted(edges)
        channel = kdb.Box(max(near.left, far.left), low, min(near.right, far.right), high)
        toward = 1 if side == "above" else -1
        reaches = self.reach(channel, edges[0], toward), self.reach(channel, edges[1], -toward)
        where = f"{self.group}: the row {side} the array at {_at_box(self.extraction, far)}"
        if None in reaches:
            return Finding("DUMMY ROW MISSING", f"{where} is joined to its neighbour by poly")
        expected = reaches[0] + POLY_SPACE_NM + reaches[1]
        if array_row and reaches[0] > ENDCAP_NM:
            expected = max(expected, TRACK_GAP_NM[self.group.kind])
        drawn = self.extraction.to_nm(high - low)
        if drawn != expected:
            return Finding("DUMMY ROW MISSING", f"{where} sits {nm(drawn)} from its neighbour's diffusion, "
                                                f"{nm(expected)} expected")
        return None

    def dummy_rows(self):
        boxes = [self.extraction.diffusions[index].bbox() for index in self.rows]
        top = max(boxes, key=lambda box: box.top)
        bottom = min(boxes, key=lambda box: box.bottom)
        gates = [transistor.box for index in self.rows for transistor in self.on[index]
                 if id(transistor) in self.matched or id(transistor) in self.dummies]
        widest = max(len(self.on[index]) for index in self.rows)
        left = min(box.left for box in gates)
        right = max(box.right for box in gates)
        tolerance = TOLERANCE_NM / self.extraction.nm
        needed = self.group.dummy_rows

        findings = []
        for side, row in (("above", top), ("below", bottom)):
            found = self.neighbours(row, side)
            if len(found) < needed:
                findings.append(Finding("DUMMY ROW MISSING", f"{self.group}: {count(len(found), 'diffusion row')} "
                                                             f"{side} the array, {count(needed, 'dummy row')} needed"))
            near = row
            for number, index in enumerate(found[:needed]):
                far = self.extraction.diffusions[index].bbox()
                misplaced = self.gap(near, far, side, number == 0)
                near = far
                if misplaced:
                    findings.append(misplaced)
                    continue
                where = f"{self.group}: the row {side} the array at {_at(self.extraction, index)}"
                transistors = self.on[index]
                others = [transistor for transistor in transistors if id(transistor) not in self.dummies]
                if not transistors:
                    findings.append(Finding("DUMMY ROW MISSING", f"{where} holds no transistor"))
                    continue
                if others:
                    findings.append(Finding("DUMMY ROW MISSING", f"{where} holds "
                                                                 f"{count(len(others), 'transistor')} that are not dummies"))
                    continue
                if len(transistors) < widest:
                    findings.append(Finding("DUMMY ROW MISSING", f"{where} has {count(len(transistors), 'gate')}, "
                                                                 f"the widest row of the array {widest}"))
                    continue
                start = min(transistor.box.left for transistor in transistors)
                end = max(transistor.box.right for transistor in transistors)
                if start > left + tolerance or end < right - tolerance:
                    findings.append(Finding("DUMMY ROW MISSING", f"{where} has gates from x {_x(self.extraction, start)} "
                                                                 f"to {_x(self.extraction, end)} um, the array from "
                                                                 f"{_x(self.extraction, left)} to {_x(self.extraction, right)} um"))
        return findings


def check(extraction, members):
    array = _Array(extraction, members)
    findings = []
    if members.group.dummy_fingers:
        findings += array.fingers()
    if members.group.dummy_rows:
        findings += array.dummy_rows()
    return findings
