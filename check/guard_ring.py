import sys
from decimal import Decimal

from gds_input import CheckError, read

USAGE = "usage: guard_ring.py GDS [GDS ...]"

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)


def top_cell(path, layout):
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} holds {len(tops)} top cells ({names}), and the check takes one")
    return tops[0]


def flat(layout, cell, pair, db):
    """The shapes of one layer in the cell and all its children, merged."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(doubled, dbu):
    """A doubled coordinate in µm, exact, with at least three decimals."""
    value = Decimal(doubled) * Decimal(repr(dbu)) / 2
    whole, _, fraction = format(value.normalize(), "f").partition(".")
    return f"{whole}.{fraction.ljust(3, '0')}"


def held(gate, holes, db):
    """Whether one hole of a tap region holds the whole gate."""
    box = gate.bbox()
    return any(box.inside(hole.bbox()) and (gate - db.Region(hole)).is_empty() for hole in holes.each())


def spans(gate, taps):
    """Whether some tap shape reaches round the gate without closing on it."""
    box = gate.bbox()
    return any(box.inside(shape.bbox()) for shape in taps.each())


def classify(gate, layers):
    """The kind of a gate, or None with the reason it has none."""
    in_nsdm = (gate - layers["nsdm"]).is_empty()
    in_psdm = (gate - layers["psdm"]).is_empty()
    on_nsdm = not (gate & layers["nsdm"]).is_empty()
    on_psdm = not (gate & layers["psdm"]).is_empty()
    wells = list(layers["nwell"].overlapping(gate).each())

    if on_nsdm and on_psdm:
        return None, None, "the gate lies under both nsdm and psdm"
    if in_nsdm:
        if wells:
            return None, None, "the gate lies under nsdm but reaches into an n-well"
        return "nfet", None, None
    if in_psdm:
        if not wells:
            return None, None, "the gate lies under psdm outside every n-well"
        if len(wells) > 1:
            return None, None, f"the gate spans {len(wells)} n-wells"
        if not (gate - layers["db"].Region(wells[0])).is_empty():
            return None, None, "the gate lies under psdm across the edge of its n-well"
        return "pfet", wells[0], None
    return None, None, "the gate lies under neither nsdm nor psdm as a whole"


def judge(gate, layers):
    """Kind, verdict and reason of one gate."""
    db = layers["db"]
    kind, well, reason = classify(gate, layers)
    if kind is None:
        return "unknown", "unclassified", f"neither an nfet nor a pfet, {reason}"

    if kind == "nfet":
        if held(gate, layers["ptap_holes"], db):
            return kind, "ringed", "a closed p-tap ring holds it"
        if held(gate, layers["ntap_holes"], db):
            return kind, "not ringed", "only an n-tap ring holds it, and an nfet needs a p-tap ring"
        if spans(gate, layers["ptap"]):
            return kind, "not ringed", "the p-tap round it closes no ring"
        return kind, "not ringed", "no p-tap ring round it"

    # a pfet's ring counts only as far as it lies in the gate's own n-well
    own = (layers["ntap"] & db.Region(well)).merged()
    if held(gate, own.holes(), db):
        return kind, "ringed", "a closed n-tap ring in its n-well holds it"
    if held(gate, layers["ntap_holes"], db):
        return kind, "not ringed", "the n-tap ring round it does not lie in its n-well"
    if held(gate, layers["ptap_holes"], db):
        return kind, "not ringed", "only a p-tap ring holds it, and a pfet needs an n-tap ring"
    if spans(gate, own):
        return kind, "not ringed", "the n-tap round it closes no ring in its n-well"
    return kind, "not ringed", "no n-tap ring round it"


def check_file(path, db):
    layout = read(path, db)
    cell = top_cell(path, layout)
    layers = {"db": db}
    for name, pair in (("nwell", NWELL), ("diff", DIFF), ("tap", TAP), ("poly", POLY), ("nsdm", NSDM), ("psdm", PSDM)):
        layers[name] = flat(layout, cell, pair, db)

    # Tap under both implants belongs to neither ring, so that such a ring
    # breaks and fails instead of counting twice.
    layers["ptap"] = ((layers["tap"] & layers["psdm"]) - layers["nsdm"] - layers["nwell"]).merged()
    layers["ntap"] = ((layers["tap"] & layers["nsdm"]) - layers["psdm"]).merged()
    layers["ptap_holes"] = layers["ptap"].holes()
    layers["ntap_holes"] = layers["ntap"].holes()

    # one device for each connected piece of gate
    devices = []
    for polygon in (layers["poly"] & layers["diff"]).merged().each():
        gate = db.Region(polygon)
        box = polygon.bbox()
        kind, verdict, reason = judge(gate, layers)
        devices.append({
            "x": box.left + box.right,
            "y": box.bottom + box.top,
            "box": (box.left, box.bottom, box.right, box.top),
            "kind": kind,
            "verdict": verdict,
            "reason": reason,
        })
    devices.sort(key=lambda device: (device["y"], device["x"], device["box"]))
    return {"path": path, "cell": cell.name, "dbu": layout.dbu, "devices": devices}


def place(cell, device):
    return f"({microns(device['x'], cell['dbu'])}, {microns(device['y'], cell['dbu'])})"


def name(cell, device):
    return f"{cell['cell']} {device['kind']} at {place(cell, device)}"


def main(arguments):
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        import klayout.db as db
    except ImportError as error:
        print(f"guard: ERROR the klayout module is missing from {sys.executable}: {error}", file=sys.stderr)
        return 2

    try:
        cells = [check_file(path, db) for path in arguments]
    except CheckError as error:
        print(f"guard: ERROR {error}", file=sys.stderr)
        return 2
    count = sum(len(cell["devices"]) for cell in cells)
    if count == 0:
        print(f"guard: ERROR no MOS gate, poly {POLY[0]}/{POLY[1]} over diff {DIFF[0]}/{DIFF[1]}, in any of the "
              f"{len(cells)} files", file=sys.stderr)
        return 2

    # report, cells in argument order
    failed = []
    for cell in cells:
        if not cell["devices"]:
            print(f"{cell['cell']} in {cell['path']}: no MOS gate")
            continue
        gates = "1 MOS gate" if len(cell["devices"]) == 1 else f"{len(cell['devices'])} MOS gates"
        print(f"{cell['cell']} in {cell['path']}: {gates}")
        for device in cell["devices"]:
            print(f"{name(cell, device)} um: {device['verdict']}, {device['reason']}")
            if device["verdict"] != "ringed":
                failed.append(name(cell, device))
    if failed:
        print(f"guard: FAIL {len(failed)} of {count} devices in {len(cells)} cells without a ring, "
              f"first device without a ring: {failed[0]}")
        return 1
    print(f"guard: PASS {count} devices in {len(cells)} cells")
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"guard: ERROR internal error {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
