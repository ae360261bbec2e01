#!/usr/bin/env python3
# ==============================================================================
# ground.py  one metal ground net joining every ptap ring
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

# klayout and duris come from the venv, and without them the rule must fail rather than skip
try:
    import klayout.db as db
    from duris import kit as duris_kit
except ImportError as error:
    print(f"ground: cannot import ({error})")
    print("ground: FAIL")
    sys.exit(2)

KIT = duris_kit.KIT
LAYER_FILE = duris_kit.LAYER_FILE
GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN_PIECES = 5

LABEL = "gnd"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TAP_LAYERS = ("Activ", "pSD", "NWell", "Cont")
LABEL_LAYERS = ("Metal1.drawing", "Metal1.pin", "Metal1.text")
LAYER_NAMES = tuple(f"{name}.drawing" for name in TAP_LAYERS + METALS + CUTS) + LABEL_LAYERS[1:]

# half size of the square drawn under each label, in database units
LABEL_HALF = 1


class GroundError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def kit_layers(kit=KIT):
    """GDS layer and datatype of every layer the rule reads, by kit name (Metal1.pin)."""
    try:
        return duris_kit.layer_file_layers(LAYER_NAMES, kit)
    except duris_kit.KitError as error:
        raise GroundError(str(error)) from None


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass
class Piece:
    box: db.Box
    contacts: int
    labels: int


@dataclass
class Result:
    path: Path
    cell: str = ""
    dbu: float = 0.001
    pieces: list = field(default_factory=list)
    problem: str = ""

    @property
    def labelled(self):
        """Labelled piece with the most contacts, or None."""
        labelled = [piece for piece in self.pieces if piece.labels]
        return max(labelled, key=lambda piece: piece.contacts, default=None)

    @property
    def passed(self):
        return (not self.problem and len(self.pieces) == 1
                and self.pieces[0].labels > 0 and self.pieces[0].contacts > 0)

    def where(self, box):
        dbu = self.dbu
        return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")

    def lines(self):
        name = self.cell or str(self.path)
        if self.problem:
            return [f"ground: {name}: FAIL, {self.problem}"]
        contacts = sum(piece.contacts for piece in self.pieces)
        if self.passed:
            return [f"ground: {name}: pass, 1 gnd net, {contacts} ptap contacts"]

        reference = self.labelled
        apart = [piece for piece in self.pieces if piece is not reference]
        head = (f"ground: {name}: FAIL, {len(self.pieces)} separate gnd nets, "
                f"{len(apart)} not joined to the gnd label")
        if not reference.contacts:
            head += ", which is on metal with no ptap contact"
        lines = [head]
        for piece in apart[:SHOWN_PIECES]:
            held = f"{piece.contacts} ptap contacts"
            if piece.labels:
                held += f" and a second {LABEL} label"
            lines.append(f"ground:   gnd metal {self.where(piece.box)}, {held}")
        if len(apart) > SHOWN_PIECES:
            lines.append(f"ground:   and {len(apart) - SHOWN_PIECES} more")
        return lines


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise GroundError("no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise GroundError("not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GroundError(f"cannot read: {error}") from None
    return layout


def _label_points(layout, top, layers):
    """Points of the gnd texts drawn in the top cell itself, on Metal1 or its pin or text layer.

    Texts inside subcells are left out because every duris_unit carries its own gnd
    label, which would otherwise name each row of an array as ground.
    """
    points = set()
    for name in LABEL_LAYERS:
        index = layout.find_layer(*layers[name])
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == LABEL:
                points.add(db.Point(shape.text.x, shape.text.y))
    return sorted(points, key=lambda point: (point.x, point.y))


def _extract(layout, top, layers, points):
    """Netlist of the metals and cuts below the top cell, flattened, and its layers."""
    # labels as small squares on a scratch layer of the top cell, so a label joins the
    # metal under it whichever cell that metal is drawn in
    scratch = layout.insert_layer(db.LayerInfo())
    for point in points:
        top.shapes(scratch).insert(db.Box(point.x - LABEL_HALF, point.y - LABEL_HALF,
                                          point.x + LABEL_HALF, point.y + LABEL_HALF))

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def source(name):
        return extractor.make_layer(layout.layer(*layers[f"{name}.drawing"]), name)

    metals = [source(name) for name in METALS]
    cuts = [source(name) for name in CUTS]
    activ, psd, nwell, cont = (source(name) for name in TAP_LAYERS)
    label = extractor.make_layer(scratch, "label")

    # The contacted part of each ptap contact is joined to Metal1 only, and neither
    # Cont nor the diffusion is joined to itself, so the ring diffusion and the
    # substrate under it never join two metal nets.
    ptap = (activ & psd) - nwell
    tapped = cont & ptap
    marker = tapped & metals[0]
    extractor.register(marker, "ptap_contact")

    for metal in metals:
        extractor.connect(metal)
    for lower, cut, upper in zip(metals, cuts, metals[1:]):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.connect(marker, metals[0])
    extractor.connect(label, metals[0])
    extractor.extract_netlist()

    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    return extractor, circuit, metals, marker, label, not tapped.is_empty()


def check(path, kit=KIT):
    """Results of the GDS file, one for each top cell."""
    path = Path(path)
    try:
        layers = kit_layers(kit)
        layout = _read(path)
        tops = layout.top_cells()
        if not tops:
            raise GroundError("no top cell")
    except GroundError as error:
        return [Result(path, problem=str(error))]
    return [_check_cell(path, layout, top, layers) for top in tops]


def _check_cell(path, layout, top, layers):
    result = Result(path, top.name, layout.dbu)
    points = _label_points(layout, top, layers)
    if not points:
        result.problem = f"no {LABEL} text on Metal1 (drawing, pin or text) in the top cell"
        return result

    extractor, circuit, metals, marker, label, any_taps = _extract(layout, top, layers, points)
    if not any_taps:
        result.problem = "no ptap contact (Cont over Activ in pSD and outside NWell)"
        return result
    nets = [] if circuit is None else list(circuit.each_net())

    pieces = []
    for net in nets:
        contacts = extractor.shapes_of_net(net, marker, True).count()
        labels = extractor.shapes_of_net(net, label, True).count()
        if not contacts and not labels:
            continue
        box = db.Box()
        for metal in metals:
            box += extractor.shapes_of_net(net, metal, True).bbox()
        if box.empty():
            spot = extractor.shapes_of_net(net, label, True).bbox().center()
            result.problem = (f"the {LABEL} label at ({spot.x * layout.dbu:.3f}, "
                              f"{spot.y * layout.dbu:.3f}) is on no Metal1")
            return result
        pieces.append(Piece(box, contacts, labels))

    if not any(piece.contacts for piece in pieces):
        result.problem = "no ptap contact under Metal1"
        return result
    result.pieces = sorted(pieces, key=lambda piece: (piece.box.bottom, piece.box.left,
                                                      piece.box.top, piece.box.right))
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ground.py",
        description="every ptap ring of each top cell on one metal net that holds the gnd label")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        kit_layers(args.kit)
        passed = True
        for path in args.gds:
            for result in check(path, args.kit):
                for line in result.lines():
                    print(line)
                passed = passed and result.passed
    except GroundError as error:
        print(f"ground: {error}")
        print("ground: FAIL")
        return 2
    except Exception as error:
        print(f"ground: {type(error).__name__}: {error}")
        print("ground: FAIL")
        return 2

    print("ground: PASS" if passed else "ground: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
