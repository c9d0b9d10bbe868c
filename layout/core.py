"""Chapip core layout: the input stage and gain stage A, written to build/core.gds."""
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk
import klayout.db as db

# sizes from cells/tia_in.sp, cells/gain_stage.sp and the Xga line of cells/core.sp
# resistors: (kind, w, l) in um; HBTs: (instances, Nx)
RT = ("rppd", 6.0, 0.88)
RE1 = ("rppd", 66.0, 1.0)
RD1 = ("rppd", 4.0, 1.27)
Q1 = (6, 1)
RD2A = ("rppd", 4.0, 1.27)
RDA = ("rppd", 3.0, 1.42)
REA = ("rppd", 25.4, 1.0)
QA = (6, 1)
STRIP = 2.0

GAP = 1.0
EDGE = 0.8
STRAP = 0.5
EMITTER_STRAP = 0.8
RING = 0.5
GRID = 0.005

ACTIV, M1, VIA1, M2 = (1, 0), (8, 0), (19, 0), (10, 0)
LABEL = {M1: (8, 25), M2: (10, 25)}

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


def bounds(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return Box(min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
               max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


class Device:
    """A kit cell in the library, with the boxes that the routing needs in its own coordinates."""

    def __init__(self, cell):
        self.cell = cell
        self.outline = bounds(cell.get_polygons())
        metal1 = sorted((bounds([p]) for p in cell.get_polygons(layer=M1[0], datatype=M1[1])), key=lambda box: box.cy)
        self.low, self.high = metal1[0], metal1[-1]
        metal2 = cell.get_polygons(layer=M2[0], datatype=M2[1])
        self.emitter = bounds(metal2) if metal2 else None
        activ = cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])
        self.activ = bounds(activ) if activ else None


# kit cells

def load_kit():
    base = KIT / "libs.tech" / "klayout"
    sys.path.append(str(base / "python"))
    sys.path.append(str(base / "python" / "pycell4klayout-api" / "source" / "python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def adopt(library, path, wanted, tag):
    """Copy cell wanted and its children from a GDS file into library, with names that can't clash."""
    source = gdstk.read_gds(str(path))
    cell = next(cell for cell in source.cells if cell.name == wanted)
    for one in [cell, *cell.dependencies(True)]:
        one.name = f"{tag}_{one.name}" if one is not cell else tag
        library.add(one)
    return cell


def pcell(library, name, params, tag):
    # One PCell per KLayout layout, written out and read back, because the kit's PCells
    # misbehave when several are built in one layout.
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"core.py: the kit's PCell {name} {params} came out empty")
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcell.gds"
        layout.write(str(path), options)
        return adopt(library, path, cell.name, tag)


def um(value):
    return f"{value:g}u"


def on_grid(value):
    return round(value / GRID) * GRID


def resistor(library, size, width=None):
    kind, w, l = size
    # The kit draws on a 5 nm grid, so a schematic length such as 0.857u is drawn to the
    # nearest grid step (0.855u), well inside the 1% that LVS allows.
    w, l = on_grid(width or w), on_grid(l)
    tag = f"{kind}_w{w:g}_l{l:g}".replace(".", "p")
    if tag not in cache:
        params = {"w": um(w), "l": um(l)}
        if kind == "rppd":
            params["b"] = "0"
        cache[tag] = Device(pcell(library, kind, params, tag))
    return cache[tag]


def npn(library, nx):
    tag = f"npn13G2_nx{nx}"
    if tag not in cache:
        if nx == 1:
            cell = adopt(library, KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds", "npn13G2", tag)
        else:
            # sg13g2_pr.gds holds Nx 1 only. The PCell at Nx 1 equals that cell, and at Nx 2
            # it passes the kit's DRC deck and LVS as one device (doc/layout.rst).
            cell = pcell(library, "npn13G2", {"Nx": nx, "le": "0.9u", "we": "0.07u"}, tag)
        cache[tag] = Device(cell)
    return cache[tag]


cache = {}


# drawing helpers

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, box):
        self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def vias(self, x0, y0, x1, y1):
        """Via1 array with M1 and M2 over the whole region."""
        size, pitch, inset = 0.19, 0.48, 0.07
        self.rect(M1, x0, y0, x1, y1)
        self.rect(M2, x0, y0, x1, y1)
        columns = max(1, int((x1 - x0 - 2 * inset - size) / pitch) + 1)
        rows = max(1, int((y1 - y0 - 2 * inset - size) / pitch) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(VIA1, x, y, x + size, y + size)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device.cell, (x, y)))

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def strips(count_a, count_b):
    """Unit strips of two resistors, alternating from the west: A B A B, A B A, ..."""
    order = []
    for k in range(max(count_a, count_b)):
        order += ["a"] * (k < count_a) + ["b"] * (k < count_b)
    return order


def draw():
    load_kit()
    library = gdstk.Library("chapip", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("core")
    library.add(top)
    out = Drawing(top)

    q1 = npn(library, Q1[1])
    qa = npn(library, QA[1])
    rt = resistor(library, RT)
    rda = resistor(library, RDA)
    unit_rd1 = resistor(library, RD1, STRIP)
    unit_rd2 = resistor(library, RD2A, STRIP)
    collector, base = q1.high, q1.low
    pitch = q1.activ.x1 - q1.activ.x0 - RING

    # Q1 row; neighbours share the substrate ring
    x_q1 = [EDGE + STRAP - q1.outline.x0 + k * pitch for k in range(Q1[0])]
    for x in x_q1:
        out.place(q1, x, 0)
    out.rect(M1, x_q1[0] + collector.x0, collector.y0, x_q1[-1] + collector.x1, collector.y1)
    out.rect(M1, 0, base.y0, x_q1[-1] + base.x1, base.y1)
    out.label("B1", M1, EDGE / 2, base.cy)
    row_q1 = Box(x_q1[0] + q1.outline.x0, q1.outline.y0, x_q1[-1] + q1.outline.x1, q1.outline.y1)

    # X1 and BA loads as interleaved unit strips, centred on one line
    order = strips(round(RD1[1] / STRIP), round(RD2A[1] / STRIP))
    strip_pitch = STRIP + GAP
    x_block = row_q1.x1 + GAP + STRAP + GAP - unit_rd1.outline.x0
    y_centre = collector.y0 - unit_rd1.low.y0 + RD1[2] / 2
    placed = []
    for i, which in enumerate(order):
        device = unit_rd1 if which == "a" else unit_rd2
        length = RD1[2] if which == "a" else RD2A[2]
        x, y = x_block + i * strip_pitch, on_grid(y_centre - on_grid(length) / 2)
        out.place(device, x, y)
        placed.append((which, device.low.moved(x, y), device.high.moved(x, y), device.outline.moved(x, y)))
    a_low = [low for which, low, high, outline in placed if which == "a"]
    a_high = [high for which, low, high, outline in placed if which == "a"]
    b_low = [low for which, low, high, outline in placed if which == "b"]
    b_high = [high for which, low, high, outline in placed if which == "b"]
    block = Box(min(o.x0 for *_, o in placed), min(o.y0 for *_, o in placed),
                max(o.x1 for *_, o in placed), max(o.y1 for *_, o in placed))

    # X1: collector bus to the first strip, M2 across the others
    out.rect(M1, x_q1[-1] + collector.x1, a_low[0].y0, a_low[0].x1, a_low[0].y1)
    for low in a_low:
        out.vias(low.x0, low.y0 - 0.3, low.x1, low.y1)
    c1_strap = Box(block.x0 - GAP - STRAP, a_low[0].y0 - 0.3, block.x0 - GAP, a_low[0].y1)
    out.rect(M2, c1_strap.x0, c1_strap.y0, a_low[-1].x1, c1_strap.y1)

    # LC1: M2 across the upper heads
    for high in a_high:
        out.vias(high.x0, high.y0, high.x1, high.y1 + 0.3)
    out.rect(M2, a_high[0].x0, a_high[0].y0, a_high[-1].x1, a_high[0].y1 + 0.3)

    # BA: each lower head straight down to the base level, then to QA
    for low in b_low:
        out.box(M1, low)
        out.rect(M1, low.cx - STRAP / 2, base.y0, low.cx + STRAP / 2, low.y1)
    b_west = b_low[0].cx - STRAP / 2
    ba_strap = Box(block.x1 + GAP, base.y0, block.x1 + GAP + STRAP, base.y1)

    # LBA: risers on M1 to a bar above the LC1 heads
    bar_y0 = a_high[0].y1 + 0.6
    lba_bar = Box(b_high[0].cx - STRAP / 2, bar_y0, b_high[-1].cx + STRAP / 2, bar_y0 + STRAP)
    out.box(M1, lba_bar)
    for high in b_high:
        out.box(M1, high)
        out.rect(M1, high.cx - STRAP / 2, high.y0, high.cx + STRAP / 2, lba_bar.y1)

    # QA row, as Q1
    x_qa = [ba_strap.x1 + GAP - qa.outline.x0 + k * pitch for k in range(QA[0])]
    for x in x_qa:
        out.place(qa, x, 0)
    out.rect(M1, x_qa[0] + qa.high.x0, qa.high.y0, x_qa[-1] + qa.high.x1, qa.high.y1)
    out.rect(M1, b_west, qa.low.y0, x_qa[-1] + qa.low.x1, qa.low.y1)
    row_qa = Box(x_qa[0] + qa.outline.x0, qa.outline.y0, x_qa[-1] + qa.outline.x1, qa.outline.y1)

    # X2 load and the right edge
    x_rda = row_qa.x1 + GAP - rda.outline.x0
    y_rda = qa.high.y0 - rda.low.y0
    out.place(rda, x_rda, y_rda)
    x2_head, lca_head = rda.low.moved(x_rda, y_rda), rda.high.moved(x_rda, y_rda)
    right = x2_head.x1 + GAP + EDGE
    out.rect(M1, x_qa[-1] + qa.high.x1, x2_head.y0, right, x2_head.y1)
    out.rect(M1, lca_head.x0, lca_head.y0, right, lca_head.y1)
    out.label("CA", M1, right - EDGE / 2, x2_head.cy)
    out.label("LCA", M1, right - EDGE / 2, lca_head.cy)

    # top edge: C1, LC1, LBA and BA
    top_edge = max(row_q1.y1, row_qa.y1, block.y1, lba_bar.y1, y_rda + rda.outline.y1) + EDGE
    out.rect(M2, c1_strap.x0, c1_strap.y0, c1_strap.x1, top_edge)
    out.label("C1", M2, c1_strap.cx, top_edge - EDGE / 2)
    lc1_x = a_high[0].cx
    out.rect(M2, lc1_x - STRAP / 2, a_high[0].y0, lc1_x + STRAP / 2, top_edge)
    out.label("LC1", M2, lc1_x, top_edge - EDGE / 2)
    lba_x = b_high[0].cx
    out.rect(M1, lba_x - STRAP / 2, lba_bar.y0, lba_x + STRAP / 2, top_edge)
    out.label("LBA", M1, lba_x, top_edge - EDGE / 2)
    out.rect(M1, ba_strap.x0, ba_strap.y0, ba_strap.x1, top_edge)
    out.label("BA", M1, ba_strap.cx, top_edge - EDGE / 2)

    # emitter resistors under their rows, fed by one M2 strap per HBT
    # The emitters meet only on the plate over the resistor's head. A Metal2 bus along the
    # emitters, between the base and collector buses, added 0.7 fF to each of B1 and X1.
    # A resistor wider than its row is split into parallel strips stacked under it.
    def emitter_resistor(size, xs, hbt, row):
        kind, width, length = size
        parts = math.ceil(width / (row.x1 - row.x0))
        device = resistor(library, (kind, width / parts, length))
        centre = (xs[0] + xs[-1]) / 2 + hbt.emitter.cx
        x = on_grid(centre - device.outline.cx)
        top = on_grid(row.y0 - GAP - device.outline.y1)
        heads, feet = [], []
        for part in range(parts):
            y = on_grid(top - part * (device.outline.y1 - device.outline.y0 + GAP))
            out.place(device, x, y)
            head, foot = device.high.moved(x, y), device.low.moved(x, y)
            out.vias(head.x0, head.y0, head.x1, head.y1 + 0.3)
            heads.append(head)
            feet.append(foot)
        straps = [x_hbt + hbt.emitter.cx for x_hbt in xs]
        out.rect(M2, min(straps[0] - EMITTER_STRAP / 2, heads[0].x0), heads[0].y0,
                 max(straps[-1] + EMITTER_STRAP / 2, heads[0].x1), heads[0].y1 + 0.3)
        for middle in straps:
            out.rect(M2, middle - EMITTER_STRAP / 2, heads[0].y1, middle + EMITTER_STRAP / 2, hbt.emitter.cy)

        # lower strips: emitter down the west end on M2, upper feet to VSS down the east end
        # on M1, each as wide as the straps of the HBTs whose current it carries
        drop = EMITTER_STRAP * len(xs) / parts
        for head in heads[1:]:
            out.rect(M2, head.x0, head.y0, head.x0 + drop, heads[0].y1)
        column = Box(heads[0].x1 + GAP, feet[-1].y0, heads[0].x1 + GAP + drop, feet[0].y1)
        for foot in feet[:-1]:
            out.rect(M1, foot.x0, foot.y0, column.x1, foot.y1)
        outline = Box(x + device.outline.x0, y + device.outline.y0, x + device.outline.x1, top + device.outline.y1)
        return feet[-1], outline, column if parts > 1 else None

    foot_e1, outline_e1, column_e1 = emitter_resistor(RE1, x_q1, q1, row_q1)
    foot_ea, outline_ea, _ = emitter_resistor(REA, x_qa, qa, row_qa)

    # R_T under the west end of Re1
    x_rt = EDGE + STRAP - rt.outline.x0
    y_rt = on_grid(outline_e1.y0 - GAP - rt.outline.y1)
    out.place(rt, x_rt, y_rt)
    in_head, lt_head = rt.low.moved(x_rt, y_rt), rt.high.moved(x_rt, y_rt)
    out.rect(M1, 0, in_head.y0, in_head.x1, in_head.y1)
    out.rect(M1, 0, lt_head.y0, lt_head.x1, lt_head.y1)
    out.label("IN", M1, EDGE / 2, in_head.cy)
    out.label("LT", M1, EDGE / 2, lt_head.cy)

    # VSS bus along the bottom edge, tied to the substrate
    bottom = min(outline_e1.y0, outline_ea.y0, y_rt + rt.outline.y0) - GAP
    bus = Box(0, bottom - 1.2, right, bottom)
    out.box(M1, bus)
    out.rect(M1, x_rt + rt.outline.x1 + GAP, bus.y1, foot_e1.x1, foot_e1.y1)
    out.rect(M1, foot_ea.x0, bus.y1, foot_ea.x1, foot_ea.y1)
    if column_e1:
        out.rect(M1, column_e1.x0, bus.y1, column_e1.x1, column_e1.y1)
    tap = Device(pcell(library, "ptap1", {"w": "1u", "l": "0.78u"}, "ptap1"))
    x = bus.x0 + 2.0
    while x + tap.outline.x1 < bus.x1 - 1.0:
        out.place(tap, x, bus.cy - tap.outline.cy)
        x += 10.0
    out.label("VSS", M1, bus.x0 + 1.0, bus.cy)
    return library


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1000, 280)


def main():
    gds = ROOT / "build" / "core.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(str(gds))
    print(f"wrote {gds.relative_to(ROOT)}")
    if "--picture" in sys.argv:
        png = ROOT / "doc" / "core_layout.png"
        picture(gds, png)
        print(f"wrote {png.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
