# ------------------------------------------------------------------
# density.py  own current-density check of the drawn cells
# ------------------------------------------------------------------
"""Current-density check of the drawn cells, the project's own.

signoff does not check current density, so this script does. It reads each
cell's GDS and measures every path listed in layout/density.toml: a wire
path by a straight cut across it, a via path by the cuts inside a region.
A path fails when the kit allows less current than the path carries. The
limits are the SG13G2 process specification's (section 2.15, eleven years
at 105 C).

A wire cut measures each piece of the layer that it crosses. Layers listed
together are a stacked strap tied by vias, and their allowances add up.
With pieces = N the cut must cross exactly N equal fingers, each carrying
an Nth of the current.

The rules arithmetic and the table reader need no klayout, so the tests run
them under the system Python. Only measure() imports klayout.
"""
import argparse
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

# ------------------------------------------------------------------
# Kit rules
# ------------------------------------------------------------------
# wires: (GDS layer, narrowest width um, narrow up to um, narrow mA, mA per um above)
WIRES = {
    "Metal1":    (8,   0.16, 0.36, 0.36, 1.0),
    "Metal2":    (10,  0.20, 0.30, 0.60, 2.0),
    "Metal3":    (30,  0.20, 0.30, 0.60, 2.0),
    "Metal4":    (50,  0.20, 0.30, 0.60, 2.0),
    "Metal5":    (67,  0.20, 0.30, 0.60, 2.0),
    "TopMetal1": (126, 1.64, 0.00, 0.00, 15.0),
    "TopMetal2": (134, 2.00, 0.00, 0.00, 16.0),
}

# cuts: (GDS layer, mA each)
CUTS = {
    "Cont":    (6,   0.3),
    "Via1":    (19,  0.4),
    "Via2":    (29,  0.4),
    "Via3":    (49,  0.4),
    "Via4":    (66,  0.4),
    "TopVia1": (125, 1.4),
    "TopVia2": (133, 10.0),
}

TAG = "density"


class TableError(Exception):
    """The table, a GDS or a cell cannot be read."""


def wire_allowed(layer, width):
    """Largest current in mA for one piece of a wire layer, width in um."""
    if layer not in WIRES:
        raise TableError(f"unknown wire layer {layer}")
    _, narrowest, narrow_to, narrow_ma, per_um = WIRES[layer]
    if width < narrowest - 1e-6:
        return 0.0
    if width <= narrow_to + 1e-6:
        return narrow_ma
    return per_um * width


def cut_allowed(layer, count):
    """Largest current in mA through count cuts of one via layer."""
    if layer not in CUTS:
        raise TableError(f"unknown via layer {layer}")
    return CUTS[layer][1] * count


def gds_layer(layer):
    if layer in WIRES:
        return WIRES[layer][0]
    if layer in CUTS:
        return CUTS[layer][0]
    raise TableError(f"unknown layer {layer}")


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------
@dataclass
class Route:
    cell:    str
    name:    str
    layers:  list
    current: float
    why:     str
    cut:     tuple = None
    region:  tuple = None
    pieces:  int = 0

    @property
    def label(self):
        return f"{self.cell} {self.name}"


def read_table(path):
    """Paths from a TOML table, checked for shape before any GDS is read."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"no table {path}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not TOML: {error}")
    entries = data.get("path")
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path} lists no [[path]]")
    paths = []
    for number, entry in enumerate(entries, 1):
        try:
            paths.append(parse_path(entry))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: path {number} is garbled ({error})")
    return data.get("layout", "build/gds/{cell}.gds"), paths


def parse_path(entry):
    layers = entry["layer"]
    layers = [layers] if isinstance(layers, str) else list(layers)
    if not layers or not all(isinstance(layer, str) for layer in layers):
        raise ValueError("layer must name one layer or a list of layers")
    for layer in layers:
        gds_layer(layer)
    cut = tuple(float(value) for value in entry["cut"]) if "cut" in entry else None
    region = tuple(float(value) for value in entry["region"]) if "region" in entry else None
    if (cut is None) == (region is None):
        raise ValueError("give exactly one of cut and region")
    if cut is not None:
        if len(cut) != 4 or (cut[0] != cut[2] and cut[1] != cut[3]):
            raise ValueError("cut must be x1, y1, x2, y2 along one axis")
        if any(layer not in WIRES for layer in layers):
            raise ValueError("a cut measures wire layers")
    if region is not None:
        if len(region) != 4 or len(layers) != 1 or layers[0] not in CUTS:
            raise ValueError("region must be x1, y1, x2, y2 on one via layer")
    current = float(entry["current"])
    if current <= 0:
        raise ValueError("current must be positive")
    pieces = int(entry.get("pieces", 0))
    return Route(cell=str(entry["cell"]), name=str(entry["name"]), layers=layers,
                 current=current, why=str(entry["why"]), cut=cut, region=region,
                 pieces=pieces)


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------
@dataclass
class Verdict:
    path:    Route
    allowed: float
    drawn:   str
    problem: str = ""

    @property
    def load(self):
        if self.problem:
            return float("inf")
        return self.path.current / self.allowed if self.allowed > 0 else float("inf")

    @property
    def failed(self):
        return bool(self.problem) or self.path.current > self.allowed + 1e-9

    def line(self):
        if self.problem:
            return f"{TAG}: FAIL {self.path.label}: {self.problem}"
        verdict = "FAIL" if self.failed else "ok"
        return (f"{TAG}: {verdict} {self.path.label}: {self.path.current:.2f} mA on {self.drawn} "
                f"allows {self.allowed:.2f} mA")


def judge_wire(path, widths):
    """widths: {layer: [piece widths in um]} as measured across the cut."""
    drawn = ", ".join(f"{' + '.join(f'{w:.2f}' for w in widths[layer]) or 'no'} um of {layer}"
                      for layer in path.layers)
    if path.pieces:
        found = [width for layer in path.layers for width in widths[layer]]
        if len(found) != path.pieces:
            return Verdict(path, 0.0, drawn, f"the cut crosses {len(found)} pieces, "
                                             f"not the {path.pieces} listed")
        share = replace(path, current=path.current / path.pieces)
        narrowest = min(found)
        layer = next(layer for layer in path.layers if narrowest in widths[layer])
        return Verdict(share, wire_allowed(layer, narrowest), f"{narrowest:.2f} um of {layer}")
    allowed = sum(wire_allowed(layer, width) for layer in path.layers for width in widths[layer])
    return Verdict(path, allowed, drawn)


def judge_vias(path, count):
    layer = path.layers[0]
    return Verdict(path, cut_allowed(layer, count), f"{count} {layer}")


def summary(verdicts):
    failed = [verdict for verdict in verdicts if verdict.failed]
    worst = max(verdicts, key=lambda verdict: verdict.load)
    if worst.load == float("inf"):
        share = "unmeasured"
    else:
        share = f"at {100 * worst.load:.0f}% of its allowed current"
    verdict = "FAIL" if failed else "PASS"
    return (f"{TAG}: {verdict} {len(failed)} of {len(verdicts)} paths fail, "
            f"worst {worst.path.label} {share} (own check, not run by signoff)")


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def measure(paths, layout_pattern):
    """Verdicts for every path, measured on the GDS files."""
    import klayout.db as db

    cells = {}
    verdicts = []
    for path in paths:
        if path.cell not in cells:
            gds = Path(layout_pattern.format(cell=path.cell))
            if not gds.is_file():
                raise TableError(f"no GDS {gds} for cell {path.cell}")
            layout = db.Layout()
            layout.read(str(gds))
            if not layout.has_cell(path.cell):
                raise TableError(f"{gds} holds no cell {path.cell}")
            cells[path.cell] = (layout, layout.cell(path.cell))
        layout, cell = cells[path.cell]

        def shapes(layer):
            index = layout.find_layer(gds_layer(layer), 0)
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).merged()

        if path.region is not None:
            box = db.DBox(*path.region).to_itype(layout.dbu)
            vias = shapes(path.layers[0]) & db.Region(box)
            verdicts.append(judge_vias(path, vias.count()))
            continue

        # The cut becomes a box two database units across.
        x1, y1, x2, y2 = (round(value / layout.dbu) for value in path.cut)
        across = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        across = across.enlarged(1, 0) if x1 == x2 else across.enlarged(0, 1)
        line = db.Region(across)
        widths = {}
        for layer in path.layers:
            found = []
            for piece in (shapes(layer) & line).each():
                box = piece.bbox()
                length = box.height() if x1 == x2 else box.width()
                found.append(round(length * layout.dbu, 3))
            widths[layer] = sorted(found)
        verdicts.append(judge_wire(path, widths))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own current-density check of the drawn cells "
                                                 "(signoff does not check current density).")
    parser.add_argument("--table", default=str(Path(__file__).with_name("density.toml")))
    parser.add_argument("--layout", help="GDS path pattern with {cell}, instead of the table's")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every path")
    parser.add_argument("cells", nargs="*", help="cells to check, every listed cell by default")
    options = parser.parse_args(argv)

    try:
        pattern, paths = read_table(options.table)
        if options.cells:
            paths = [path for path in paths if path.cell in options.cells]
            missing = set(options.cells) - {path.cell for path in paths}
            if missing:
                raise TableError(f"the table lists no path of {', '.join(sorted(missing))}")
        verdicts = measure(paths, options.layout or pattern)
    except TableError as error:
        print(f"{TAG}: ERROR {error}")
        return 2

    for verdict in verdicts:
        if verdict.failed or options.verbose:
            print(verdict.line())
    print(summary(verdicts))
    return 1 if any(verdict.failed for verdict in verdicts) else 0


if __name__ == "__main__":
    sys.exit(main())
