"""Ground drop of the unit array from its drawn layout: a resistor network of the metal and vias."""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# LAYERS
# GDS numbers of the kit, with the model of each layer's sheet or cut resistance in the kit's
# ngspice files.
METALS = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
TEXTS = {(68, 5): "m1", (69, 5): "m2", (70, 5): "m3", (71, 5): "m4",
         (68, 20): "m1", (69, 20): "m2", (70, 20): "m3", (71, 20): "m4"}
VIAS = {"via1": ((68, 44), "m1", "m2"), "via2": ((69, 44), "m2", "m3"), "via3": ((70, 44), "m3", "m4")}
MODELS = {"m1": "sky130_fd_pr__res_generic_m1", "m2": "sky130_fd_pr__res_generic_m2",
          "m3": "sky130_fd_pr__res_generic_m3", "m4": "sky130_fd_pr__res_generic_m4",
          "via1": "mrcvia", "via2": "mrcvia2", "via3": "mrcvia3"}
MCON = (67, 44)
LICON = (66, 44)
POLY = (66, 20)
DIFF = (65, 20)

# Contact cuts of a cell's source: licon from diffusion to local interconnect, mcon on to metal 1
CONTACT_MODELS = {"licon": "mrcn", "mcon": "mrcl1"}

# ARRAY AT CODE 31
FULL_SCALE_A = 2.417e-3
UNITS = 64
LIMIT_V = 1e-3
TEMPERATURES_C = (-40.0, 27.0, 125.0)
CORNERS = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
TILE_UM = 0.5  # largest tile edge of the mesh
NETLIST_WIDTH_UM = 20.0  # of the kit metal 3 resistor that stands for the mesh in the top netlist


class GroundError(Exception):
    pass


# KIT RESISTANCES

def kit_resistances(corner="typical", pdk_root=None, models_by_layer=None):
    """{layer: (value, tc1, tc2, tnom)}: ohm a square for metal, ohm a cut for vias and contacts, from the kit's ngspice files."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "ngspice"
    models = root / "sky130_fd_pr__model__r+c.model.spice"
    values = root / "r+c" / f"{CORNERS[corner]}.spice"
    for path in (models, values):
        if not path.is_file():
            raise GroundError(f"no kit file {path}")
    params = {}
    for name, value in re.findall(r"^\s*(?:\.param|\+)\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$",
                                  models.read_text() + "\n" + values.read_text(), re.MULTILINE):
        params[name] = float(value)
    found = {}
    for layer, model in (models_by_layer or MODELS).items():
        match = re.search(rf"^\.model\s+{model}\s+r\s+(.*)$", models.read_text(), re.MULTILINE)
        if not match:
            raise GroundError(f"no model {model} in {models}")
        fields = dict(re.findall(r"(\w+)\s*=\s*\{?([\w.+-]+)\}?", match.group(1)))
        try:
            value = params[fields["rsh" if "rsh" in fields else "res"]]
            tc1, tc2 = params[fields["tc1r"]], params[fields["tc2r"]]
            tnom = float(fields["tnom"])
        except (KeyError, ValueError) as error:
            raise GroundError(f"model {model}: no value for {error}") from None
        found[layer] = (value, tc1, tc2, tnom)
    return found


def netlist_length_um(resistance, celsius=27.0, width=NETLIST_WIDTH_UM, pdk_root=None):
    """Length of the kit's typical metal 3 resistor of the width that has the resistance at the temperature.

    The kit's model narrows the drawn width by its m3_dw (and the corner's tol_m3, zero at typical).
    """
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "ngspice"
    match = re.search(r"m3_dw\s*=\s*([-+0-9.eE]+)u", (root / "sky130_fd_pr__model__r+c.model.spice").read_text())
    if not match:
        raise GroundError("no m3_dw in the kit's model file")
    sheet = at_temperature(kit_resistances("typical", pdk_root), celsius)["m3"]
    return resistance * (width + float(match.group(1))) / sheet


def at_temperature(resistances, celsius):
    """{layer: value at the temperature}."""
    return {layer: value * (1 + tc1 * (celsius - tnom) + tc2 * (celsius - tnom) ** 2)
            for layer, (value, tc1, tc2, tnom) in resistances.items()}


# NETWORK
# Every metal shape is cut into rectangles and each rectangle into tiles of at most TILE_UM a
# side. Neighbouring tiles meet through the sheet resistance between their centres, and each via
# cut joins the two tiles that hold its centre.

class Network:
    def __init__(self, rectangles, cuts, tile=TILE_UM):
        """rectangles {layer: [(x0, y0, x1, y1)]} of non-overlapping metal, cuts {via: [(x, y)]}, in um."""
        self.layers = sorted(rectangles)
        self.tiles = []        # (layer, x0, y0, x1, y1)
        self.edges = []        # (node, node, layer, squares)
        self.buckets = defaultdict(list)
        for layer in self.layers:
            self._mesh(layer, rectangles[layer], tile)
        for via, points in cuts.items():
            _, lower, upper = VIAS[via]
            for x, y in points:
                below, above = self.find(lower, x, y), self.find(upper, x, y)
                if below is not None and above is not None:
                    self.edges.append((below, above, via, 1.0))

    def _mesh(self, layer, rectangles, tile):
        edges_by_y = defaultdict(lambda: ([], []))   # y: tiles whose top, and whose bottom, lie on it
        edges_by_x = defaultdict(lambda: ([], []))
        for x0, y0, x1, y1 in rectangles:
            columns = max(1, math.ceil((x1 - x0) / tile - 1e-9))
            rows = max(1, math.ceil((y1 - y0) / tile - 1e-9))
            xs = np.linspace(x0, x1, columns + 1)
            ys = np.linspace(y0, y1, rows + 1)
            first = len(self.tiles)
            for row in range(rows):
                for column in range(columns):
                    self._add(layer, xs[column], ys[row], xs[column + 1], ys[row + 1])
            width, height = (x1 - x0) / columns, (y1 - y0) / rows
            for row in range(rows):
                for column in range(columns):
                    node = first + row * columns + column
                    if column + 1 < columns:
                        self.edges.append((node, node + 1, layer, width / height))
                    if row + 1 < rows:
                        self.edges.append((node, node + columns, layer, height / width))
            for column in range(columns):
                edges_by_y[round(y0, 4)][1].append(first + column)
                edges_by_y[round(y1, 4)][0].append(first + (rows - 1) * columns + column)
            for row in range(rows):
                edges_by_x[round(x0, 4)][1].append(first + row * columns)
                edges_by_x[round(x1, 4)][0].append(first + row * columns + columns - 1)
        # tiles of touching rectangles, through half of each tile. The tiles that end on one line
        # do not overlap each other, nor do those that start on it, so one sweep pairs them.
        for axis, table in ((0, edges_by_y), (1, edges_by_x)):
            span = (1, 3) if axis == 0 else (2, 4)
            depth = (2, 4) if axis == 0 else (1, 3)
            for ending, starting in table.values():
                ending = sorted(ending, key=lambda node: self.tiles[node][span[0]])
                starting = sorted(starting, key=lambda node: self.tiles[node][span[0]])
                other = 0
                for below in ending:
                    a = self.tiles[below]
                    while other < len(starting) and self.tiles[starting[other]][span[1]] <= a[span[0]]:
                        other += 1
                    scan = other
                    while scan < len(starting) and self.tiles[starting[scan]][span[0]] < a[span[1]]:
                        b = self.tiles[starting[scan]]
                        overlap = min(a[span[1]], b[span[1]]) - max(a[span[0]], b[span[0]])
                        if overlap > 1e-6:
                            length = ((a[depth[1]] - a[depth[0]]) + (b[depth[1]] - b[depth[0]])) / 2
                            self.edges.append((below, starting[scan], layer, length / overlap))
                        scan += 1

    def _add(self, layer, x0, y0, x1, y1):
        node = len(self.tiles)
        self.tiles.append((layer, x0, y0, x1, y1))
        for bx in range(int(math.floor(x0 / 2)), int(math.floor(x1 / 2)) + 1):
            for by in range(int(math.floor(y0 / 2)), int(math.floor(y1 / 2)) + 1):
                self.buckets[layer, bx, by].append(node)

    def find(self, layer, x, y):
        """Tile of the layer that holds the point, or None."""
        for node in self.buckets.get((layer, int(math.floor(x / 2)), int(math.floor(y / 2))), ()):
            _, x0, y0, x1, y1 = self.tiles[node]
            if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6:
                return node
        return None

    def within(self, layer, x0, y0, x1, y1):
        """Tiles of the layer whose centres lie in the box."""
        found = set()
        for bx in range(int(math.floor(x0 / 2)), int(math.floor(x1 / 2)) + 1):
            for by in range(int(math.floor(y0 / 2)), int(math.floor(y1 / 2)) + 1):
                for node in self.buckets.get((layer, bx, by), ()):
                    _, a, b, c, d = self.tiles[node]
                    if x0 <= (a + c) / 2 <= x1 and y0 <= (b + d) / 2 <= y1:
                        found.add(node)
        return sorted(found)

    def solve(self, resistances, ports, sources):
        """Potentials (V) at each source above the ports.

        ports: tile lists held at 0 V. sources: [(tile, amperes)] drawn out of the net at each tile.
        A source on a tile that no path joins to a port floats, and is an error.
        """
        count = len(self.tiles)
        port_nodes = sorted({node for group in ports for node in group})
        if not port_nodes:
            raise GroundError("no port tile")
        first = np.array([edge[0] for edge in self.edges], dtype=int)
        second = np.array([edge[1] for edge in self.edges], dtype=int)
        conductance = np.array([1.0 / (resistances[layer] * squares) for _, _, layer, squares in self.edges])
        graph = coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count))
        _, component = connected_components(graph, directed=False)
        grounded = np.isin(component, component[port_nodes])
        for node, _ in sources:
            if node is None or not grounded[node]:
                where = "off the metal" if node is None else "at ({1:.2f}, {2:.2f}) um on {0}".format(*self.tiles[node])
                raise GroundError(f"a cell source {where} has no path to a vss port")
        fixed = np.zeros(count, dtype=bool)
        fixed[port_nodes] = True
        free = np.flatnonzero(grounded & ~fixed)
        index = -np.ones(count, dtype=int)
        index[free] = np.arange(free.size)
        a, b = index[first], index[second]
        rows = np.concatenate([a[a >= 0], b[b >= 0], a[(a >= 0) & (b >= 0)], b[(a >= 0) & (b >= 0)]])
        columns = np.concatenate([a[a >= 0], b[b >= 0], b[(a >= 0) & (b >= 0)], a[(a >= 0) & (b >= 0)]])
        both = conductance[(a >= 0) & (b >= 0)]
        values = np.concatenate([conductance[a >= 0], conductance[b >= 0], -both, -both])
        matrix = coo_matrix((values, (rows, columns)), shape=(free.size, free.size)).tocsc()
        current = np.zeros(free.size)
        for node, amperes in sources:
            if index[node] >= 0:
                current[index[node]] += amperes
        potential = np.zeros(count)
        if free.size:
            potential[free] = spsolve(matrix, current)
        return np.array([potential[node] for node, _ in sources])


# LAYOUT

def read_layout(path, cell_name="crosstap_unit", source_name="crosstap_source", cascode_name="crosstap_cascode"):
    """Metal rectangles, via cuts, vss port boxes and each unit cell's source contacts, in um."""
    try:
        import klayout.db as kdb
    except ImportError as error:
        raise GroundError(f"the klayout module is needed to read the layout ({error})") from None
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise GroundError(f"no layout {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise GroundError(f"{path}: one top cell expected, found {len(tops)}")
    top = tops[0]
    dbu = layout.dbu

    def index(number):
        return layout.find_layer(*number)

    rectangles = {}
    for name, number in METALS.items():
        rectangles[name] = []
        layer = index(number)
        if layer is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(layer)).merged()
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                box = piece.bbox()
                if piece.area() != box.area():
                    raise GroundError(f"{path}: {name} shape at {box} is not Manhattan")
                rectangles[name].append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    cuts = {}
    for via, (number, _, _) in VIAS.items():
        layer = index(number)
        cuts[via] = [] if layer is None else [(box.center().x * dbu, box.center().y * dbu)
                                              for box in (p.bbox() for p in kdb.Region(top.begin_shapes_rec(layer)).each())]

    ports = []
    for number, metal in TEXTS.items():
        layer = index(number)
        if layer is None:
            continue
        shapes = top.begin_shapes_rec(layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text.string == "vss":
                point = shapes.trans() * kdb.Point(shape.text.x, shape.text.y)
                ports.append((metal, point.x * dbu, point.y * dbu))
            shapes.next()
    if not ports:
        raise GroundError(f"{path}: no vss label")

    cells = []
    unit = layout.cell(cell_name)
    source = layout.cell(source_name)
    cascode = layout.cell(cascode_name)
    if unit is None or source is None or cascode is None:
        raise GroundError(f"{path}: no {cell_name} with a {source_name} and a {cascode_name}")
    contacts, gate = _diffusion_contacts(layout, source)
    for to_top, cascode_at in _cell_devices(path, layout, top, unit, source, cascode):
        far = _source_side(contacts, gate, to_top, cascode_at, f"{path}: the {source_name} device")
        cells.append([(p.x * dbu, p.y * dbu) for p in far])
    return rectangles, cuts, ports, cells


def source_contacts(path, cell_name="crosstap_unit", source_name="crosstap_source", cascode_name="crosstap_cascode"):
    """Count of licon and of mcon cuts on the source side of every unit cell, [(licon, mcon)]."""
    import klayout.db as kdb
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise GroundError(f"no layout {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    unit, source, cascode = layout.cell(cell_name), layout.cell(source_name), layout.cell(cascode_name)
    if unit is None or source is None or cascode is None:
        raise GroundError(f"{path}: no {cell_name} with a {source_name} and a {cascode_name}")
    licon, gate = _diffusion_contacts(layout, source, LICON)
    mcon, _ = _diffusion_contacts(layout, source, MCON)
    counts = []
    for to_top, cascode_at in _cell_devices(path, layout, top, unit, source, cascode):
        counts.append(tuple(len(_source_side(points, gate, to_top, cascode_at, f"{path}: the {source_name} device"))
                            for points in (licon, mcon)))
    return counts


def contact_ohm(licon, mcon, resistances):
    """Resistance of a source's contacts, the licon cuts and the mcon cuts above them each in parallel."""
    if licon < 1 or mcon < 1:
        raise GroundError("a source needs licon and mcon cuts")
    return resistances["licon"] / licon + resistances["mcon"] / mcon


def _cell_devices(path, layout, top, unit, source, cascode):
    """For every placed unit cell, its source device's transformation and its cascode's origin, in the top."""
    import klayout.db as kdb
    found = []
    for instance in _placements(top, unit.cell_index()):
        placed = {}
        for child in unit.each_inst():
            if child.cell_index in (source.cell_index(), cascode.cell_index()):
                placed[child.cell_index] = instance * child.cplx_trans
        if len(placed) != 2:
            raise GroundError(f"{path}: a {unit.name} lacks its source or cascode device")
        found.append((placed[source.cell_index()], placed[cascode.cell_index()] * kdb.Point(0, 0)))
    return found


def _source_side(contacts, gate, to_top, cascode_at, what):
    """The contacts, placed in the top, on the side of the gate away from the cascode, which shares the other one."""
    sides = {}
    for point in contacts:
        side = 1 if (point.x - gate.x) * (1 if gate.horizontal else 0) + (point.y - gate.y) * (0 if gate.horizontal else 1) > 0 else -1
        sides.setdefault(side, []).append(to_top * point)
    if len(sides) != 2:
        raise GroundError(f"{what} needs contacts on both sides of its gate")
    return max(sides.values(), key=lambda points: sum(p.distance(cascode_at) for p in points) / len(points))


class _Gate:
    def __init__(self, box, horizontal):
        self.x, self.y = box.center().x, box.center().y
        self.horizontal = horizontal


def _diffusion_contacts(layout, device, cut=MCON):
    """Contact cuts of one layer on the device's diffusion outside its gate, and the gate, in the device's units."""
    import klayout.db as kdb
    layers = [layout.find_layer(*number) for number in (POLY, DIFF, cut)]
    if any(layer is None for layer in layers):
        raise GroundError(f"{device.name}: poly, diffusion or contacts missing")
    poly, diff, cuts = (kdb.Region(device.begin_shapes_rec(layer)) for layer in layers)
    gate_region = poly & diff
    if gate_region.is_empty():
        raise GroundError(f"{device.name}: no gate")
    gate = gate_region.bbox()
    diffusion = diff.bbox()
    contacts = [p.bbox().center() for p in cuts.each()
                if diffusion.contains(p.bbox().center()) and not gate.contains(p.bbox().center())]
    # the channel runs along x when the diffusion reaches past the gate in x
    return contacts, _Gate(gate, diffusion.left < gate.left)


def _placements(top, target):
    """Transformations into the top cell of every placement of the target cell."""
    found = []
    stack = [(top, None)]
    while stack:
        cell, trans = stack.pop()
        for instance in cell.each_inst():
            for element in instance.cell_inst.each_cplx_trans():
                placed = element if trans is None else trans * element
                if instance.cell_index == target:
                    found.append(placed)
                else:
                    stack.append((instance.cell, placed))
    return found


# FIGURE

def port_tiles(network, rectangles, ports):
    """Each vss label's port: the tiles of a square as wide as the shape under the label, centred on it."""
    groups = []
    for layer, x, y in ports:
        under = [r for r in rectangles.get(layer, []) if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
        if not under:
            raise GroundError(f"the vss label at ({x:.2f}, {y:.2f}) um lies on no {layer}")
        half = min(min(r[2] - r[0], r[3] - r[1]) for r in under) / 2
        tiles = network.within(layer, x - half, y - half, x + half, y + half)
        if not tiles:
            raise GroundError(f"the vss label at ({x:.2f}, {y:.2f}) um holds no tile")
        groups.append(tiles)
    return groups


def drops(network, rectangles, ports, cells, resistances, full_scale=FULL_SCALE_A, units=UNITS):
    """Drop (V) from each cell's source contacts, their mean, to the vss ports with every cell at full scale / units."""
    if len(cells) != units:
        raise GroundError(f"{len(cells)} unit cells in the layout, {units} expected")
    sources = []
    for contacts in cells:
        if not contacts:
            raise GroundError("a unit cell has no source contact")
        for x, y in contacts:
            sources.append((network.find("m1", x, y), full_scale / units / len(contacts)))
    potential = network.solve(resistances, port_tiles(network, rectangles, ports), sources)
    result, start = [], 0
    for contacts in cells:
        result.append(float(np.mean(potential[start:start + len(contacts)])))
        start += len(contacts)
    return np.array(result)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the array's GDS")
    parser.add_argument("--limit-mv", type=float, default=LIMIT_V * 1e3, help="fail at this drop or more")
    args = parser.parse_args(argv)
    try:
        rectangles, cuts, ports, cells = read_layout(args.gds)
        network = Network(rectangles, cuts)
        worst = 0.0
        equivalent = None
        print(f"ground drop at code 31 ({FULL_SCALE_A * 1e3:.3f} mA, {FULL_SCALE_A / UNITS * 1e6:.1f} uA a cell), "
              f"{len(cells)} cells, {len(ports)} vss ports, {len(network.tiles)} tiles")
        print("corner   temp_C  worst_mV  mean_mV  r_mean_ohm")
        for corner in CORNERS:
            resistances = kit_resistances(corner)
            for celsius in TEMPERATURES_C:
                figures = drops(network, rectangles, ports, cells, at_temperature(resistances, celsius))
                worst = max(worst, float(figures.max()))
                if corner == "typical" and celsius == 27.0:
                    equivalent = figures.mean() / FULL_SCALE_A
                print(f"{corner:8s} {celsius:6.0f}  {figures.max() * 1e3:8.4f}  {figures.mean() * 1e3:7.4f}"
                      f"  {figures.mean() / FULL_SCALE_A:10.4f}")
        print(f"top netlist: sky130_fd_pr__res_generic_m3 w={NETLIST_WIDTH_UM:g} "
              f"l={netlist_length_um(equivalent):.1f} for {equivalent:.4f} ohm at 27 C")

        # Source contacts, outside the gate: they belong to the device, and the bias's unit source copy
        # carries the same cuts at the same current, so the mirror cancels them to first order.
        counts = set(source_contacts(args.gds))
        if len(counts) != 1:
            raise GroundError(f"the cells' sources differ in their contacts: {sorted(counts)}")
        licon, mcon = counts.pop()
        print(f"source contacts: {licon} licon and {mcon} mcon a cell, not held to the limit")
        print("corner   temp_C  contact_ohm  contact_mV")
        for corner in CORNERS:
            resistances = kit_resistances(corner, models_by_layer=CONTACT_MODELS)
            for celsius in TEMPERATURES_C:
                ohm = contact_ohm(licon, mcon, at_temperature(resistances, celsius))
                print(f"{corner:8s} {celsius:6.0f}  {ohm:11.3f}  {ohm * FULL_SCALE_A / UNITS * 1e3:10.4f}")
    except GroundError as error:
        print(f"ground drop: {error}", file=sys.stderr)
        return 1
    if not worst * 1e3 < args.limit_mv:
        print(f"ground drop: {worst * 1e3:.4f} mV reaches the {args.limit_mv:g} mV limit", file=sys.stderr)
        return 1
    print(f"worst drop {worst * 1e3:.4f} mV, below {args.limit_mv:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
