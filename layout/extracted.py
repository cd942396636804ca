#!/usr/bin/env python3
"""The project's extracted netlist: Magic's netlist with each MOS's fingers folded into one
instance, and each drawn n-well's junction capacitance to the substrate added."""
import argparse
import re
import sys
from pathlib import Path

FOLDED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NMOS_MODELS = {"sg13_lv_nmos", "sg13_hv_nmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")

# n-well to p-substrate junction at zero bias: the kit's diode card ddnwpsub at xd = 0, whose
# capacitance is all in doutcaparea_mod (cj, cjsw) and doutcapcorner_mod (cjsw times 14.4 per well)
WELL_AREA_F_PER_UM2 = 70.13e-18
WELL_PERIMETER_F_PER_UM = 471.3008e-18
WELL_CORNER_F = 14.4 * 389.8354e-18

# ihp-sg13g2 GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL_STACK = [
    ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
    ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
    ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)),
    ("TopVia2", (133, 0)), ("TopMetal2", (134, 0)),
]
LABEL_DATATYPES = (25, 2)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


class ExtractError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def format_number(value, unit):
    return f"{value / SCALE[unit]:.10g}{unit}"


# netlist reading

class Statement:
    def __init__(self, lines, number):
        self.lines = lines
        self.number = number
        self.text = " ".join([lines[0]] + [line.lstrip()[1:] for line in lines[1:]])
        self.tokens = self.text.split()


def read_statements(path):
    try:
        raw = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"cannot read the netlist {path}: {error}")
    statements = []
    for number, line in enumerate(raw.splitlines(), 1):
        if line.lstrip().startswith("+") and statements and statements[-1].tokens:
            statements[-1] = Statement(statements[-1].lines + [line], statements[-1].number)
        else:
            statements.append(Statement([line], number))
    return statements


class Device:
    def __init__(self, statement, where):
        tokens = statement.tokens
        split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        plain, params = tokens[:split], tokens[split:]
        if len(plain) < 3:
            raise ExtractError(f"{where}: an instance needs nodes and a model")
        stray = [token for token in params if "=" not in token]
        if stray:
            raise ExtractError(f"{where}: stray {stray[0]!r} among the parameters")
        self.statement = statement
        self.name = plain[0]
        self.model = plain[-1]
        self.nodes = plain[1:-1]
        self.params = []
        for token in params:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ExtractError(f"{where}: garbled parameter {token!r}")
            self.params.append((key.lower(), value))

    def value(self, key, default=None):
        for name, value in self.params:
            if name == key:
                return spice_number(value)
        return default


def parse(statements, path):
    cells, cell = [], None
    for statement in statements:
        if not statement.tokens or statement.tokens[0].startswith("*"):
            continue
        where = f"{path}:{statement.number}"
        head = statement.tokens[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise ExtractError(f"{where}: .subckt inside .subckt {cell['name']}")
            if len(statement.tokens) < 2:
                raise ExtractError(f"{where}: .subckt without a name")
            cell = {"name": statement.tokens[1], "devices": [], "nodes": set(statement.tokens[2:]),
                    "names": set()}
            cells.append(cell)
        elif head == ".ends":
            if cell is None:
                raise ExtractError(f"{where}: .ends without .subckt")
            cell["ends"] = statement
            cell = None
        elif head.startswith("."):
            continue
        else:
            if cell is None:
                raise ExtractError(f"{where}: element outside a .subckt")
            letter = head[0]
            cell["names"].add(head)
            if letter == "x":
                device = Device(statement, where)
                cell["nodes"].update(device.nodes)
                if device.model in FOLDED_MODELS:
                    if len(device.nodes) != 4:
                        raise ExtractError(f"{where}: {device.model} needs d g s b")
                    for key in ("w", "l"):
                        if device.value(key) is None:
                            raise ExtractError(f"{where}: {device.model} without {key}")
                    numbers = [device.value(key) for key in SUMMED + ("ng", "m")]
                    if any(value is not None and value < 0 for value in numbers):
                        raise ExtractError(f"{where}: a negative size")
                    cell["devices"].append(device)
            elif letter in "crl":
                if len(statement.tokens) < 4:
                    raise ExtractError(f"{where}: {letter.upper()} element needs two nodes and a value")
                spice_number(statement.tokens[3])
                cell["nodes"].update(statement.tokens[1:3])
            elif letter.isalpha() and letter.isascii():
                cell["nodes"].update(token for token in statement.tokens[1:] if "=" not in token)
            else:
                raise ExtractError(f"{where}: not a SPICE line: {statement.tokens[0]!r}")
    if cell is not None:
        raise ExtractError(f"{path}: .subckt {cell['name']} has no .ends")
    if not cells:
        raise ExtractError(f"{path}: no .subckt")
    return cells


# folding

def fold_key(device):
    drain, gate, source, bulk = device.nodes
    width = device.value("w") / device.value("ng", 1.0)
    others = tuple(sorted((key, value.lower()) for key, value in device.params
                          if key not in SUMMED + ("ng", "l")))
    return (device.model, gate, bulk, frozenset((drain, source)),
            round(device.value("l") * 1e12), round(width * 1e12), others)


def folded_line(group):
    first = group[0]
    drain, source = first.nodes[0], first.nodes[2]
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for device in group:
        swapped = device.nodes[0] != drain
        for key in SUMMED:
            if device.value(key) is None:
                raise ExtractError(f"{device.name}: finger without {key}; cannot fold {first.name}")
            source_key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            totals[key] += device.value(source_key)
        fingers += round(device.value("ng", 1.0))
    units = {"w": "u", "as": "p", "ad": "p", "ps": "u", "pd": "u"}
    has_fingers = any(key == "ng" for key, _ in first.params)
    params = []
    for key, value in first.params:
        if key in SUMMED:
            value = format_number(totals[key], units[key])
        elif key == "ng":
            value = str(fingers)
        params.append(f"{key}={value}")
        if key == "l" and not has_fingers:
            params.append(f"ng={fingers}")
    return " ".join([first.name, *first.nodes, first.model, *params])


def fold(cell):
    groups = {}
    for device in cell["devices"]:
        if device.value("m", 1.0) != 1.0:
            continue
        groups.setdefault(fold_key(device), []).append(device)
    return [group for group in groups.values() if len(group) > 1]


# wells

def well_nets(gds, top_name, expected_top):
    try:
        import klayout.db as db
    except ImportError as error:
        raise ExtractError(f"the klayout Python module is missing: {error}")
    if not Path(gds).is_file():
        raise ExtractError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"cannot read the GDS {gds}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise ExtractError(f"{gds} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        named = layout.cell(expected_top) if expected_top else None
        if named is not None:
            top = named
        elif len(tops) == 1:
            top = tops[0]
        else:
            raise ExtractError(f"{gds} has {len(tops)} top cells: give --top")

    # flat, so that a well's net is probed in one cluster space whatever cell drew its tap
    top.flatten(-1, True)

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    nwell = region(NWELL)
    activ, psd, gatpoly = region(ACTIV), region(PSD), region(GATPOLY)
    ntap = (activ & nwell) - psd - gatpoly
    conductors = [("NWell", nwell), ("ntap", ntap), ("Cont", region(CONT))]
    conductors += [(name, region(pair)) for name, pair in METAL_STACK]
    for name, shapes in conductors:
        l2n.register(shapes, name)
    for (_, lower), (_, upper) in zip(conductors, conductors[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(conductors[-1][1])

    labels = []
    for name, (layer, _) in METAL_STACK[::2]:
        metal = dict(conductors)[name]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.append((metal, shape.text_string, shape.text_pos))
    l2n.extract_netlist()

    names = {}
    for metal, text, point in labels:
        net = l2n.probe_net(metal, point)
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(text)

    wells = []
    dbu = layout.dbu
    for polygon in nwell.merged().each():
        point = inner_point(polygon)
        net = l2n.probe_net(nwell, point)
        found = names.get(net.cluster_id, set()) if net is not None else set()
        box = polygon.bbox()
        where = f"n-well at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"
        if not found:
            raise ExtractError(f"{where}: its tap reaches no label in the top cell {top.name}")
        if len(found) > 1:
            raise ExtractError(f"{where}: its net carries several labels: {', '.join(sorted(found))}")
        wells.append({"net": next(iter(found)), "area": polygon.area() * dbu * dbu,
                      "perimeter": polygon.perimeter() * dbu, "x": box.left * dbu, "y": box.bottom * dbu})
    return top.name, sorted(wells, key=lambda well: (well["y"], well["x"]))


def inner_point(polygon):
    import klayout.db as db
    # the centre of the largest trapezoid: a thin one's centre can round onto the well's edge
    pieces = [piece for piece in polygon.decompose_trapezoids() if piece.area() > 0]
    if not pieces:
        raise ExtractError("an empty n-well polygon")
    points = list(max(pieces, key=lambda piece: piece.area()).each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(round(x), round(y))


def well_capacitance(area, perimeter):
    return WELL_AREA_F_PER_UM2 * area + WELL_PERIMETER_F_PER_UM * perimeter + WELL_CORNER_F


def substrate_net(cell, given):
    if given:
        if given not in cell["nodes"]:
            raise ExtractError(f"the substrate net {given} is not in the netlist")
        return given
    bulks = {device.nodes[3] for device in cell["devices"] if device.model in NMOS_MODELS}
    if len(bulks) != 1:
        found = ", ".join(sorted(bulks)) or "none"
        raise ExtractError(f"cannot tell the substrate from the nMOS bulks ({found}): give --substrate")
    return bulks.pop()


# output

def build(netlist, gds, top_name=None, substrate=None):
    statements = read_statements(netlist)
    cells = parse(statements, netlist)
    if len(cells) != 1:
        raise ExtractError(f"{netlist} holds {len(cells)} cells; a flat netlist of one is expected")
    cell = cells[0]
    if any(name.startswith("cnwell") for name in cell["names"]):
        raise ExtractError(f"{netlist} already holds n-well capacitors: give Magic's own netlist")
    groups = fold(cell)
    top, wells = well_nets(gds, top_name, cell["name"])
    ground = substrate_net(cell, substrate)
    for well in wells:
        if well["net"] not in cell["nodes"]:
            raise ExtractError(f"the n-well net {well['net']} is not a net of {netlist}")

    first = {id(group[0].statement): group for group in groups}
    dropped = {id(device.statement) for group in groups for device in group[1:]}
    before = len(cell["devices"])
    after = before - len(dropped)
    total = sum(well_capacitance(well["area"], well["perimeter"]) for well in wells
                if well["net"] != ground)
    out = [
        f"* generated by layout/extracted.py from {netlist} and {gds} (cell {top}); do not edit",
        f"* MOS instances {before}, folded into {after}. N-wells {len(wells)}, "
        f"{total * 1e12:.4g} pF to {ground} at zero bias.",
    ]
    for statement in statements:
        key = id(statement)
        if key in dropped:
            continue
        if key in first:
            out.append(folded_line(first[key]))
            continue
        if statement is cell.get("ends"):
            out.append(f"* n-well junctions to {ground}, zero bias")
            index = 0
            for well in wells:
                label = (f"* {well['net']}: {well['area']:.4g} um2, {well['perimeter']:.4g} um, "
                         f"at ({well['x']:.2f}, {well['y']:.2f}) um")
                if well["net"] == ground:
                    out.append(f"{label}, on {ground} itself: no capacitor")
                    continue
                value = well_capacitance(well["area"], well["perimeter"])
                out.extend([label, f"Cnwell{index} {well['net']} {ground} {value:.6g}"])
                index += 1
        out.extend(statement.lines)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("gds", help="the drawn cell's GDS")
    parser.add_argument("out", help="the netlist to write")
    parser.add_argument("--top", help="the top cell in the GDS (default: the netlist's cell)")
    parser.add_argument("--substrate", help="the substrate net (default: the nMOS bulk)")
    args = parser.parse_args()
    try:
        text = build(args.netlist, args.gds, args.top, args.substrate)
    except ExtractError as error:
        sys.exit(f"extracted.py: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
