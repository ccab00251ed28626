import sys
from fractions import Fraction

from gds_input import CheckError, read

USAGE = "usage: centroid.py GDS [GDS ...]"

TOLERANCE_NM = 20

CAPM = (89, 44)
METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
VIAS = {"via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
LABEL_DATATYPES = (5, 16)


def units_of(path, cell, capm):
    boxes = []
    for shape in cell.shapes(capm).each():
        if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
            continue
        polygon = shape.polygon
        if not polygon.is_box():
            raise CheckError(f"{cell.name} in {path} draws a capm shape that is not a rectangle at {polygon.bbox()}")
        boxes.append(polygon.bbox())
    return boxes


def flat_copy(layout, cell, db):
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    return flat, top


def extract(path, layout, cell, db):
    """Nets of a cell and its children with their labels, flattened so that every probe lands in one circuit."""
    flat, top = flat_copy(layout, cell, db)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {}
    for name, (number, datatype) in list(METALS.items()) + list(VIAS.items()) + [("capm", CAPM)]:
        layers[name] = l2n.make_layer(flat.layer(number, datatype), name)

    # via3 lands on the top plate inside capm and on met3 outside it
    via3_capm = layers["via3"] & layers["capm"]
    via3_met3 = layers["via3"] - layers["capm"]
    l2n.register(via3_capm, "via3_capm")
    l2n.register(via3_met3, "via3_met3")

    # Declare every layer conductive in itself, because KLayout otherwise
    # finds the net of a shape only where another connected layer touches it.
    for layer in list(layers.values()) + [via3_capm, via3_met3]:
        l2n.connect(layer)

    # metal stack
    stack = [
        ("met1", "via", "met2"),
        ("met2", "via2", "met3"),
        ("met4", "via4", "met5"),
    ]
    for lower, via, upper in stack:
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers["met3"], via3_met3)
    l2n.connect(via3_met3, layers["met4"])
    l2n.connect(layers["capm"], via3_capm)
    l2n.connect(via3_capm, layers["met4"])

    # labels
    texts = []
    for name, (number, _) in METALS.items():
        for datatype in LABEL_DATATYPES:
            text = l2n.make_text_layer(flat.layer(number, datatype), f"{name}_text_{datatype}")
            l2n.connect(layers[name], text)
            texts.append(l2n.layer_index(f"{name}_text_{datatype}"))

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"the extraction of {cell.name} in {path} gives no circuit of that name")
    return l2n, layers, circuit, texts


def place(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f}) µm"


def labels_of(path, cell, l2n, circuit, texts, dbu):
    """The label of every labelled net by its cluster, once every label names one net and every net one label."""
    found = {}
    for net in circuit.each_net():
        points = {}
        for index in texts:
            for text in l2n.texts_of_net(net, index, True).each():
                points.setdefault(text.string, []).append((text.trans.disp.x, text.trans.disp.y))
        if points:
            found[net.cluster_id] = {text: min(at) for text, at in points.items()}

    # one net for each label
    nets = {}
    for points in found.values():
        for text, at in points.items():
            nets.setdefault(text, []).append(at)
    for text in sorted(nets):
        if len(nets[text]) > 1:
            places = [f"at {place(*at, dbu)}" for at in sorted(nets[text])]
            raise CheckError(
                f"label {text} of {cell.name} in {path} names {len(places)} separate nets, "
                f"{', '.join(places[:-1])} and {places[-1]}"
            )

    # one label for each net
    for points in sorted(found.values(), key=lambda points: min(points.values())):
        if len(points) > 1:
            labels = [f"{text} at {place(*at, dbu)}" for text, at in sorted(points.items(), key=lambda item: item[1])]
            raise CheckError(
                f"a net of {cell.name} in {path} carries {len(labels)} labels, {', '.join(labels[:-1])} and {labels[-1]}"
            )
    return {cluster: next(iter(points)) for cluster, points in found.items()}


def net_at(l2n, layer, point, db):
    net = l2n.probe_net(layer, db.Point(point[0], point[1]))
    return None if net is None else net.cluster_id


def check_cell(path, layout, cell, boxes, db):
    # separate units, so that none is counted twice
    region = db.Region()
    for box in boxes:
        region.insert(box)
    if region.merged().count() != len(boxes):
        raise CheckError(f"capm shapes of {cell.name} in {path} touch or overlap, so its units cannot be told apart")

    l2n, layers, circuit, texts = extract(path, layout, cell, db)
    labels = labels_of(path, cell, l2n, circuit, texts, layout.dbu)
    groups = {}
    for box in sorted(boxes, key=lambda box: (box.bottom, box.left)):
        # doubled centres keep the arithmetic on whole database units
        centre = (box.left + box.right, box.bottom + box.top)
        probe = (centre[0] // 2, centre[1] // 2)
        unit = f"the unit at {place(centre[0] / 2, centre[1] / 2, layout.dbu)} of {cell.name} in {path}"
        top = net_at(l2n, layers["capm"], probe, db)
        bottom = net_at(l2n, layers["met3"], probe, db)
        if top is None:
            raise CheckError(f"{unit} is on no net")
        if bottom is None:
            raise CheckError(f"{unit} has no met3 under it")
        if top not in labels:
            raise CheckError(f"the top plate of {unit} is on a net with no label")
        if bottom not in labels:
            raise CheckError(f"the met3 under {unit} is on a net with no label")
        groups.setdefault((labels[top], labels[bottom]), []).append(centre)

    # array centre and group offsets, in nm
    every = region.bbox()
    array_x = every.left + every.right
    array_y = every.bottom + every.top
    nm = Fraction(str(layout.dbu)) * 1000
    results = []
    for (top, bottom), centres in groups.items():
        count = len(centres)
        dx = (Fraction(sum(x for x, _ in centres), count) - array_x) / 2 * nm
        dy = (Fraction(sum(y for _, y in centres), count) - array_y) / 2 * nm
        results.append({"file": path, "cell": cell.name, "top": top, "bottom": bottom, "units": count, "dx": dx, "dy": dy})
    return results


def check_file(path, db):
    layout = read(path, db)
    capm = layout.find_layer(*CAPM)
    arrays = []
    if capm is not None:
        arrays = [(cell, units_of(path, cell, capm)) for cell in layout.each_cell()]
        arrays = [(cell, boxes) for cell, boxes in arrays if boxes]
    if not arrays:
        raise CheckError(f"{path} holds no sky130_fd_pr__cap_mim_m3_1 unit, no cell draws on capm {CAPM[0]}/{CAPM[1]}")
    results = []
    for cell, boxes in sorted(arrays, key=lambda array: array[0].name):
        results.extend(check_cell(path, layout, cell, boxes, db))
    return results, len(arrays)


def squared(result):
    return result["dx"] ** 2 + result["dy"] ** 2


def offset(result):
    return float(squared(result)) ** 0.5


def rank(result):
    """Largest offset first, and ties by cell, top net, bottom net and file."""
    return (-squared(result), result["cell"], result["top"], result["bottom"], result["file"])


def name(result):
    return f"{result['cell']} top {result['top']} bottom {result['bottom']} in {result['file']}"


def report(results):
    header = ("file", "cell", "top", "bottom", "units", "dx/nm", "dy/nm", "offset/nm")
    rows = [header]
    for result in results:
        rows.append((
            result["file"],
            result["cell"],
            result["top"],
            result["bottom"],
            str(result["units"]),
            f"{float(result['dx']):.1f}",
            f"{float(result['dy']):.1f}",
            f"{offset(result):.1f}",
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    for row in rows:
        left = [text.ljust(width) for text, width in zip(row[:4], widths[:4])]
        right = [text.rjust(width) for text, width in zip(row[4:], widths[4:])]
        print("  ".join(left + right).rstrip())


def main(arguments):
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        import klayout.db as db
    except ImportError as error:
        print(f"centroid: ERROR, the klayout module is missing from {sys.executable}: {error}", file=sys.stderr)
        return 2

    results = []
    arrays = 0
    try:
        for path in arguments:
            found, count = check_file(path, db)
            results.extend(found)
            arrays += count
    except CheckError as error:
        print(f"centroid: ERROR, {error}", file=sys.stderr)
        return 2

    # report, worst group of all cells
    results.sort(key=lambda result: (result["file"], result["cell"], result["top"], result["bottom"]))
    report(results)
    worst = min(results, key=rank)
    print(f"worst: {name(worst)}, dx {float(worst['dx']):.1f} nm, dy {float(worst['dy']):.1f} nm, offset {offset(worst):.1f} nm")
    if squared(worst) > TOLERANCE_NM**2:
        print(f"centroid: FAIL, {name(worst)} lies {offset(worst):.1f} nm from the centre of its array, beyond {TOLERANCE_NM} nm")
        return 1
    print(
        f"centroid: PASS, {len(results)} groups of {arrays} arrays in {len(arguments)} files "
        f"within {TOLERANCE_NM} nm, worst {offset(worst):.1f} nm"
    )
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"centroid: ERROR, internal error {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
