"""The layout's primitives, under every block's drawer (architecture, Layout).

Stage 1: `klayout -zz -r pushpush/lay_prim.py -rd spec=FILE -rd out=GDS` draws each device named
in FILE (JSON: cell name, PCell name, parameters) with the kit's PCells, one at a time, into one
GDS of device cells (KLayout's Python; the kit's PCell library SG13_dev).
Stage 2 (gdstk): the layer table, rectangles, via arrays and stacks, port labels, the MOS tile
(a PCell's fingers with their source, gate and drain buses), each device's name and terminals,
a block written alone, and the layout's picture. The block drawers (lay_osc, lay_buf, lay_bank3,
lay_bank2, lay_couple) import from here; pushpush/layout.py places the blocks into pp_core.
`python3 -m pushpush.lay_prim --tiles` draws one tile of each MOS kind into build/layout/tiles.gds.
"""
import json
import math
import os
import subprocess
import sys

# IHP SG13G2 GDS layers (layer, datatype); pins on datatype 2, which Magic reads as ports.
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
         "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
         "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
         "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# Via rules (kit tech parameters V1_a/b1/c1, TV1_a/b/c/d, TV2_a/b/c/d): size, pitch of an
# array (size plus the space of a large array), enclosure by the metal below and above.
VIA_RULE = {"Via1": (0.19, 0.48, 0.05, 0.05), "Via2": (0.19, 0.48, 0.05, 0.05),
            "Via3": (0.19, 0.48, 0.05, 0.05), "Via4": (0.19, 0.48, 0.05, 0.05),
            "TopVia1": (0.42, 0.84, 0.10, 0.42), "TopVia2": (0.90, 1.96, 0.50, 0.50)}
GRID = 0.005


def snap(x):
    return round(round(x / GRID) * GRID, 4)


# --- stage 1: the kit's PCells, under KLayout ------------------------------------------------
def draw_devices(spec_path, out_path):
    """Each entry of the spec file becomes one cell of the kit's PCell, drawn on its own."""
    import pya
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        raise SystemExit("layout: the kit's PCell library SG13_dev is not loaded "
                         "(KLAYOUT_PATH must hold $PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")
    ly = pya.Layout()
    ly.dbu = 0.001
    with open(spec_path) as f:
        for name, pcell, params in json.load(f):
            var = ly.create_cell(pcell, "SG13_dev", params)
            if var is None:
                raise SystemExit(f"layout: PCell {pcell} {params} could not be drawn")
            cell = ly.create_cell(name)
            cell.insert(pya.CellInstArray(var.cell_index(), pya.Trans()))
            cell.flatten(True)
    ly.write(out_path)


def devices_gds(devices, tag="devices"):
    """Runs stage 1 for {cell name: (PCell, params)} into build/layout/TAG.gds and returns its
    cells by name."""
    import gdstk
    from pushpush.sim import PDK
    os.makedirs(build(), exist_ok=True)
    spec = os.path.join(build(), f"{tag}.json")
    out = os.path.join(build(), f"{tag}.gds")
    with open(spec, "w") as f:
        json.dump([[n, p, q] for n, (p, q) in sorted(devices.items())], f)
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(PDK, "libs.tech", "klayout"))
    run = subprocess.run(["klayout", "-zz", "-r", os.path.abspath(__file__),
                          "-rd", f"spec={spec}", "-rd", f"out={out}"],
                         env=env, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not os.path.exists(out):
        raise SystemExit(f"layout: klayout failed drawing the devices:\n{run.stdout}{run.stderr}")
    lib = gdstk.read_gds(out)
    cells = {c.name: c for c in lib.cells}
    for c in cells.values():         # the PCells' texts and pin shapes go: ports are pp_core's
        c.remove(*c.labels)
        c.remove(*[p for p in c.polygons if p.datatype == 2])
    missing = set(devices) - set(cells)
    if missing:
        raise SystemExit(f"layout: devices missing from {out}: {sorted(missing)}")
    return cells


def build():
    """build/layout under the project's root (imported here: stage 1 runs this file alone)."""
    from pushpush.sim import ROOT
    return os.path.join(ROOT, "build", "layout")


def mos_name(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


# --- stage 2: gdstk helpers -------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1, datatype=None):
    """A rectangle on a drawing layer, or on its datatype `datatype` (2: pin)."""
    import gdstk
    l, d = LAYER[layer]
    d = d if datatype is None else datatype
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=l, datatype=d))


def via_array(cell, via, x0, y0, x1, y1):
    """As many vias as fit in the box (x0, y0, x1, y1) less the larger enclosure; at least one."""
    size, pitch, lo, hi = VIA_RULE[via]
    enc = max(lo, hi)
    nx = max(1, int((x1 - x0 - 2 * enc - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - 2 * enc - size) // pitch) + 1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(nx):
        for j in range(ny):
            x = cx + (i - (nx - 1) / 2) * pitch
            y = cy + (j - (ny - 1) / 2) * pitch
            rect(cell, via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal from `bottom` to `top` over the box, with via arrays between each pair; the box
    must be large enough for the widest via's enclosure (TopVia2: 1.9 um)."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    for k in range(lo, hi + 1):
        rect(cell, METALS[k], x0, y0, x1, y1)
    for k in range(lo, hi):
        via_array(cell, VIAS[k], x0, y0, x1, y1)


def port(cell, layer, name, x0, y0, x1, y1):
    """A port: metal, its pin shape (datatype 2) and the label on the pin layer."""
    import gdstk
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, layer, x0, y0, x1, y1, datatype=2)
    l, _ = LAYER[layer]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=l,
                         texttype=2))


def boxes(cell, layer):
    """Bounding boxes of a device cell's polygons on one drawing layer, sorted by x."""
    l, d = LAYER[layer]
    out = []
    for p in cell.get_polygons(layer=l, datatype=d):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((x0, y0, x1, y1))
    return sorted(out)


def mos_tile(name, dev, ng):
    """An NMOS or PMOS of ng fingers (w total) with its terminals brought out as buses:
      G  a poly bar over the fingers' upper ends, contacted to a Metal1 bus above the device;
      S  the even diffusion strips, extended down to a Metal1 bus below the device;
      D  the odd strips, widened to take Via1 columns, on Metal2 up to a Metal2 bus above G.
    Returns the tile cell and its bus boxes {terminal: (layer, box)}; bulk ties are the
    block's (a ptap row or an NWell with ntap beside the tile)."""
    import gdstk
    tile = gdstk.Cell(name)
    tile.add(gdstk.Reference(dev))
    act = max(boxes(dev, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    wf = act[3] - act[1]
    strips = sorted({b for b in boxes(dev, "Metal1")         # the PMOS cell repeats its shapes
                     if b[1] >= act[1] - 1e-6 and b[3] <= act[3] + 1e-6})
    gates = sorted(set(boxes(dev, "GatPoly")))
    if len(strips) != ng + 1 or len(gates) != ng:
        raise SystemExit(f"layout: {dev.name}: {len(strips)} strips, {len(gates)} gates for ng={ng}")
    top = act[3]
    # gate: fingers up to a poly bar 0.25 um above Activ (GatPoly-Activ space 0.07), 0.30 um
    # tall (contact 0.16 + 2 x 0.07 enclosure); Metal1 bus 0.26 um over its contacts
    gx0, gx1 = gates[0][0], gates[-1][2]
    if gx1 - gx0 < 0.30:                 # one finger: the bar widened to take its contact
        gx0, gx1 = (gx0 + gx1) / 2 - 0.15, (gx0 + gx1) / 2 + 0.15
    for g in gates:
        rect(tile, "GatPoly", g[0], g[3] - 0.01, g[2], top + 0.55)
    rect(tile, "GatPoly", gx0, top + 0.25, gx1, top + 0.55)
    n = max(1, int((gx1 - gx0 - 0.14 - 0.16) // 0.36) + 1)
    for i in range(n):
        x = (gx0 + gx1) / 2 + (i - (n - 1) / 2) * 0.36
        rect(tile, "Cont", x - 0.08, top + 0.32, x + 0.08, top + 0.48)
    gbus = (gx0 - 0.05, top + 0.27, gx1 + 0.05, top + 0.53)
    rect(tile, "Metal1", *gbus)
    # source: even strips down 0.30 um to a Metal1 bus (strip space 0.18)
    x0, x1 = strips[0][0], strips[-1][2]
    sbus = (x0, act[1] - 0.60, x1, act[1] - 0.30)
    rect(tile, "Metal1", *sbus)
    for s in strips[0::2]:
        rect(tile, "Metal1", s[0], sbus[3] - 0.01, s[2], s[1] + 0.01)
    # drain: odd strips widened to 0.26 um, Via1 along them, Metal2 up to a bus 0.30 um over G
    dbus = (x0, top + 0.85, x1, top + 1.25)
    for s in strips[1::2]:
        c = (s[0] + s[2]) / 2
        rect(tile, "Metal1", c - 0.13, s[1], c + 0.13, s[3])
        via_array(tile, "Via1", c - 0.13, s[1], c + 0.13, s[3])
        rect(tile, "Metal2", c - 0.13, s[1], c + 0.13, dbus[3])
    rect(tile, "Metal2", *dbus)
    return tile, {"G": ("Metal1", gbus), "S": ("Metal1", sbus), "D": ("Metal2", dbus)}


# --- devices and their terminals --------------------------------------------------------------
def nmos(w, l, ng):
    return mos_name("nmos", w, l, ng), ("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})


def pmos(w, l, ng):
    return mos_name("pmos", w, l, ng), ("pmos", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})


def cmim(w):
    return f"cmim_{w:g}".replace(".", "p"), ("cmim", {"w": f"{w}u", "l": f"{w}u"})


def rppd(w, l):
    return f"rppd_w{w:g}_l{l:g}".replace(".", "p"), ("rppd", {"w": f"{w}u", "l": f"{l}u"})


def ptap(w, l):
    return f"ptap_w{w:g}_l{l:g}".replace(".", "p"), ("ptap1", {"w": f"{w}u", "l": f"{l}u"})


def ntap(w, l):
    return f"ntap_w{w:g}_l{l:g}".replace(".", "p"), ("ntap1", {"w": f"{w}u", "l": f"{l}u"})


def at(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def put(parent, dev, x, y):
    """Places a device or tile at (x, y); returns a function that moves its boxes there."""
    import gdstk
    parent.add(gdstk.Reference(dev, (snap(x), snap(y))))
    return lambda box: at(box, snap(x), snap(y))


def cap_plates(dev):
    """A cmim's plates: top (TopMetal1, first in the schematic) and bottom (Metal5)."""
    return {"top": boxes(dev, "TopMetal1")[0], "bot": boxes(dev, "Metal5")[0]}


def res_pads(dev):
    """An rppd's Metal1 pads, lower first."""
    return sorted(boxes(dev, "Metal1"), key=lambda b: b[1])


def tap_metal(dev):
    """A ptap1's or ntap1's Metal1, as one box."""
    m = boxes(dev, "Metal1")
    return (min(b[0] for b in m), min(b[1] for b in m), max(b[2] for b in m), max(b[3] for b in m))


def label_ports(cell, ports):
    """Labels each port's box (its pin shape and text) in a cell drawn as a top cell."""
    for name, (layer, box) in ports.items():
        port(cell, layer, name, *box)


def write_block(name, devices, draw):
    """Draws one block alone as its own top cell, ports labelled, into build/layout/NAME.gds."""
    import gdstk
    cells = devices_gds(devices, tag=f"{name}-devices")
    cell, ports = draw(cells)
    label_ports(cell, ports)
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    out = os.path.join(build(), f"{name}.gds")
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"layout: {name} {x1 - x0:.1f} x {y1 - y0:.1f} um in {out}")
    return out


PLOT = [("Activ", "#2ca02c"), ("GatPoly", "#d62728"), ("Metal1", "#1f77b4"),
        ("Metal2", "#9467bd"), ("Metal3", "#17becf"), ("Metal4", "#bcbd22"),
        ("Metal5", "#8c564b"), ("MIM", "#e377c2"), ("TopMetal1", "#ff7f0e"),
        ("TopMetal2", "#7f7f7f")]


def plot_png(cell, out, title):
    """A small picture of the drawn cell: the main layers, flattened, and its port labels."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    fig, ax = plt.subplots(figsize=(8.0, 4.8), dpi=110)
    for name, colour in PLOT:
        l, d = LAYER[name]
        polys = [p.points for p in cell.get_polygons(layer=l, datatype=d)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                             alpha=0.35, label=name))
    for lab in cell.labels:
        ax.annotate(lab.text, lab.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title, fontsize=7)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def selftest():
    """Draws one tile of each MOS kind used in pp_core into build/layout/tiles.gds."""
    import gdstk
    sizes = [("nmos", 50, 0.13, 20), ("nmos", 400, 0.26, 40), ("nmos", 48, 0.5, 16)]
    devs = {mos_name(k, w, l, ng): (k, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
            for k, w, l, ng in sizes}
    cells = devices_gds(devs)
    lib = gdstk.Library("pp_tiles", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tiles")
    x = 0.0
    for k, w, l, ng in sizes:
        dev = cells[mos_name(k, w, l, ng)]
        tile, ports = mos_tile("t_" + dev.name, dev, ng)
        lib.add(dev, tile)
        top.add(gdstk.Reference(tile, (x, 0)))
        x += tile.bounding_box()[1][0] - tile.bounding_box()[0][0] + 2.0
    lib.add(top)
    out = os.path.join(build(), "tiles.gds")
    lib.write_gds(out)
    print(f"layout: {len(sizes)} MOS tiles in {out}")



if __name__ == "__main__":
    if "spec" in globals() and "out" in globals():      # stage 1, under klayout -rd
        draw_devices(globals()["spec"], globals()["out"])
    elif sys.argv[1:] == ["--tiles"]:
        selftest()
    else:
        sys.exit("usage: python3 -m pushpush.lay_prim --tiles")
