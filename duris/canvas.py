# ==============================================================================
# canvas.py  drawing rules and layout primitives of every cell
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from . import kit

DBU = 0.001


def nm(value_um):
    return int(round(value_um / DBU))


# ------------------------------------------------------------------------------
# Drawing rules used here
# ------------------------------------------------------------------------------

CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
METAL_OVER_CONT = 0.05
VIA = 0.19
VIA_SPACE = 0.22
METAL_OVER_VIA = 0.05
PSD_OVER_ACTIV = 0.03
POLY_ENDCAP = 0.18
CLEAR = 0.30
IMPLANT_CLEAR = 0.45
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1"}

# size, space and the larger of the two metal enclosures
CUTS = {
    "Via1":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "Via2":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "Via3":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "Via4":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "TopVia1": (0.42, 0.42,      0.42),
    "TopVia2": (0.9,  1.06,      0.5),
}
WIDE_ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}


# ------------------------------------------------------------------------------
# Cells, ports and shapes
# ------------------------------------------------------------------------------

@dataclass
class Port:
    name: str
    layer: str
    box: tuple


@dataclass
class Drawn:
    cell: object
    ports: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = kit.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        import pya
        self.cell.shapes(self.layer(name)).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def polygon(self, name, polygon):
        self.cell.shapes(self.layer(name)).insert(polygon)

    def via_array(self, via, x1, y1, x2, y2, enclosure=None):
        """Vias of minimum size, as many as fit inside the box with the metal enclosure."""
        size, space, _ = CUTS[via]
        pitch = size + space
        count_x, count_y, pitch_y = via_grid(via, x2 - x1, y2 - y1, enclosure)
        span_x = (count_x - 1) * pitch + size
        span_y = (count_y - 1) * pitch_y + size
        start_x = snap(((x1 + x2) - span_x) / 2)
        start_y = snap(((y1 + y2) - span_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch
                y = start_y + j * pitch_y
                self.box(via, x, y, x + size, y + size)
        return count_x * count_y

    def stack(self, lower, upper, x1, y1, x2, y2, cuts=True):
        """Metals lower to upper over the box, joined by via arrays when cuts is set."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        counts = {}
        for index in range(first, last + 1):
            self.box(METALS[index], x1, y1, x2, y2)
            if cuts and index < last:
                via = CUT_ABOVE[METALS[index]]
                counts[via] = self.via_array(via, x1, y1, x2, y2)
        return counts

    def port(self, drawn, name, metal, x1, y1, x2, y2):
        self.box(metal + "pin", x1, y1, x2, y2)
        self.label(name, metal, (x1 + x2) / 2, (y1 + y2) / 2)
        drawn.ports.append(Port(name, metal, (x1, y1, x2, y2)))

    def label(self, name, metal, x, y):
        """A net name on metal, a port's or one for the extraction to keep."""
        import pya
        text = pya.Text(name, pya.Trans(nm(x), nm(y)))
        self.cell.shapes(self.layer(metal + "txt")).insert(text)
        self.cell.shapes(self.layer(metal)).insert(text)


def via_grid(via, width, height, enclosure=None):
    """Columns, rows and row pitch of the via array that via_array draws in a box."""
    size, space, widest = CUTS[via]
    enclosure = widest if enclosure is None else enclosure
    pitch = size + space
    # one grid step of slack, so snapping the array keeps the enclosure
    inner_x = width - 2 * enclosure - GRID
    inner_y = height - 2 * enclosure - GRID
    count_x = max(1, int((inner_x - size) // pitch) + 1)
    count_y = max(1, int((inner_y - size) // pitch) + 1)
    pitch_y = pitch
    if count_x > 3 and count_y > 3 and via in WIDE_ARRAY_SPACE:
        pitch_y = size + WIDE_ARRAY_SPACE[via]
        count_y = max(1, int((inner_y - size) // pitch_y) + 1)
    return count_x, count_y, pitch_y


def new_layout():
    import pya
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def pcell(layout, name, **parameters):
    kit.pcell_library()
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise kit.KitError(f"the SG13_dev {name} PCell did not build")
    return cell


def boxes(cell, layer):
    found = []
    for shape in cell.shapes(layer).each():
        if not shape.is_text():
            found.append(shape.bbox())
    return found


# ------------------------------------------------------------------------------
# One cell into its own GDS
# ------------------------------------------------------------------------------

def write_cell(layout, cell, path):
    import pya
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
