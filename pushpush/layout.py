"""make layout: pp_core drawn with the kit's PCells, placed and wired by hand.

Two stages (architecture, Layout):
  1. `klayout -zz -r pushpush/layout.py -rd spec=FILE -rd out=GDS` draws each device named in
     FILE (JSON: cell name, PCell name, parameters) with the kit's PCells, one at a time, into
     one GDS of device cells (KLayout's Python; the kit's PCell library SG13_dev).
  2. `python3 -m pushpush.layout` (gdstk) places and wires them: this file holds the layer
     table, via stacks, port labels, the MOS tile, pp_osc, pp_buf and the core's floorplan;
     pp_bank3, pp_bank2 and pp_couple are drawn in lay_bank3.py, lay_bank2.py and lay_couple.py,
     one block a file. No router: every wire is written out.
Out: build/layout/pp_core.gds (never committed) and doc/layout_pp_core.png.
`python3 -m pushpush.layout --block pp_osc` draws one block alone, its ports labelled.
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


# --- blocks -----------------------------------------------------------------------------------
BUF_DEVICES = dict([nmos(36, 0.13, 12), cmim(10), rppd(0.5, 9.5), rppd(5, 2.5), ptap(6.42, 0.3)])


def draw_buf(cells):
    """pp_buf: MB (36 um, 12 fingers) with its ptap row under the source bus, RL (5 x 2.5 um
    rppd) straight above the drain bus, CIN (10 x 10 um MIM) to the right with G on its
    bottom plate, RBB beside it; IN is the top plate."""
    import gdstk
    c = gdstk.Cell("pp_buf")
    tile, t = mos_tile("pp_buf_mb", cells[mos_name("nmos", 36, 0.13, 12)], 12)
    put(c, tile, 0, 0)
    (_, sb), (_, gb), (_, db) = t["S"], t["G"], t["D"]
    tap = cells[ptap(6.42, 0.3)[0]]
    m = put(c, tap, sb[0] - 0.08, -1.26)(tap_metal(tap))
    vss = (sb[0], m[1], sb[2], sb[3])
    rect(c, "Metal1", *vss)
    # RL: lower pad down onto the drain bus (Via1), upper pad is VDD
    rl = cells[rppd(5, 2.5)[0]]
    lo, hi = map(put(c, rl, db[0] + 0.6, 5.0), res_pads(rl))
    rect(c, "Metal1", lo[0], db[1], lo[2], lo[3])
    via_array(c, "Via1", lo[0], db[1], lo[2], db[3])
    vdd = (hi[0], hi[1], hi[2], hi[3] + 0.3)
    rect(c, "Metal1", *vdd)
    # CIN: G from the gate bus up a via stack onto the bottom plate
    cin = cells[cmim(10)[0]]
    pl = {k: put(c, cin, db[2] + 1.65, 0)(b) for k, b in cap_plates(cin).items()}
    stack = (pl["bot"][0] - 0.5, gb[1] - 0.27, pl["bot"][0] + 0.3, gb[3] + 0.27)
    rect(c, "Metal1", gb[2] - 0.01, gb[1], stack[0] + 0.01, gb[3])
    via_stack(c, "Metal1", "Metal5", *stack)
    # RBB: lower pad to the bottom plate by a stack, upper pad is VBB
    rbb = cells[rppd(0.5, 9.5)[0]]
    lo, hi = map(put(c, rbb, pl["bot"][2] + 0.8, 0.6), res_pads(rbb))
    stack = (lo[0] - 0.22, pl["bot"][1], lo[2] + 0.22, lo[3])
    via_stack(c, "Metal1", "Metal5", *stack)
    rect(c, "Metal5", pl["bot"][2] - 0.01, stack[1], stack[0] + 0.01, stack[3])
    vbb = (lo[0] - 0.22, hi[1], lo[2] + 0.22, hi[3] + 0.5)
    rect(c, "Metal1", *vbb)
    return c, {"IN": ("TopMetal1", pl["top"]), "OUT": ("Metal2", db), "VBB": ("Metal1", vbb),
               "VDD": ("Metal1", vdd), "VSS": ("Metal1", vss)}


OSC_DEVICES = dict([nmos(25, 0.13, 10), nmos(2.5, 0.13, 1), nmos(48, 0.5, 16), cmim(18),
                    rppd(0.5, 9.5), ptap(49, 0.3), ptap(14.4, 0.3)])


def draw_osc(cells):
    """pp_osc, symmetric about x = 0: the pair in a row of common-centroid halves
    (dummy, M1a, M2a, M2b, M1b, dummy; 25 um and 10 fingers each) over the common source S
    (Metal1 to TopMetal2); P and N on two 3 um TopMetal1 tracks above the row, P reaching the
    left edge and N the right; the varactors VP, VN above them, under CP and CN, whose
    bottom plates carry GP, GN; RGP, RGN between the MIMs up to the VB_VAR line on Metal3."""
    import gdstk
    c = gdstk.Cell("pp_osc")
    half = cells[mos_name("nmos", 25, 0.13, 10)]
    dmy = cells[mos_name("nmos", 2.5, 0.13, 1)]
    gap, edge = 2.0, 25.5
    row = [("D", dmy, 1), ("M1a", half, 10), ("M2a", half, 10), ("M2b", half, 10),
           ("M1b", half, 10), ("D", dmy, 1)]
    widths = [boxes(d, "Activ")[-1][2] for _, d, _ in row]
    x = -(sum(widths) + gap * (len(row) - 1)) / 2
    t, xs = {}, []
    for k, (name, dev, ng) in enumerate(row):
        tile, bus = mos_tile(f"pp_osc_{name}{k}", dev, ng)
        m = put(c, tile, x, 0)
        t[name if name != "D" else f"D{k}"] = {n: m(b) for n, (_, b) in bus.items()}
        xs.append((x, x + widths[k]))
        x += widths[k] + gap
    # ptap row under the row and the edge strips of VSS up to the varactors' ptap row
    vss = (-edge + 1, -4.3, edge - 1, -4.0)
    put(c, cells[ptap(49, 0.3)[0]], -24.5, -4.3)
    rect(c, "Metal1", *vss)
    for sx in (-1, 1):
        rect(c, "Metal1", sx * (edge - 1), -4.3, sx * (edge - 2), 13.8)
    # dummies: gate, drain and source tied to VSS on their outer side
    for k, sx in ((0, -1), (5, 1)):
        d = t[f"D{k}"]
        xo = xs[k][0] - 0.5 if sx < 0 else xs[k][1] + 0.5
        xa, xb = sorted((xo, xo - sx * 0.3))
        rect(c, "Metal1", xa, vss[1], xb, d["G"][3])
        for bus, layer in (("G", "Metal1"), ("S", "Metal1"), ("D", "Metal2")):
            b = d[bus]
            rect(c, layer, min(xa, b[0]), b[1], max(xb, b[2]), b[3])
        rect(c, "Metal2", xa, d["G"][1], xb, d["D"][3])
        via_array(c, "Via1", xa, d["G"][1], xb, d["G"][3])
    # S: the four halves' source buses into one Metal1 to TopMetal2 region below the row
    s0, s1 = t["M1a"]["S"][0], t["M1b"]["S"][2]
    sreg = (s0, -3.4, s1, t["M1a"]["S"][3])
    rect(c, "Metal1", *sreg)
    via_stack(c, "Metal1", "TopMetal2", s0, -3.4, s1, -0.65)
    # tracks: P (5..8) from the left edge to M1b's drain, N (9.7..12.7) from g0 to the right edge
    ptr, ntr = (5.0, 8.0), (9.7, 12.7)
    gaps = [(xs[k][1], xs[k + 1][0]) for k in range(5)]
    stubs = {"P": [], "N": []}
    for name, gnet, dnet, gside in (("M1a", "N", "P", 0), ("M2a", "P", "N", 1),
                                    ("M2b", "P", "N", 3), ("M1b", "N", "P", 4)):
        b = t[name]
        gx = sum(gaps[gside]) / 2
        gb = b["G"]
        rect(c, "Metal1", min(gb[0], gx - 0.3), gb[1], max(gb[2], gx + 0.3), gb[3])
        via_array(c, "Via1", gx - 0.3, gb[1], gx + 0.3, gb[3])
        stubs[gnet].append((gx, gb[1]))
        dx = (b["D"][0] + b["D"][2]) / 2
        stubs[dnet].append((dx, b["D"][1]))
    for net, (y0, y1) in (("P", ptr), ("N", ntr)):
        for sx, sy in stubs[net]:
            rect(c, "Metal2", sx - 0.3, sy, sx + 0.3, y1 - 0.5)
            via_stack(c, "Metal2", "TopMetal1", sx - 0.65, y0 + 0.5, sx + 0.65, y1 - 0.5)
    px = max(sx for sx, _ in stubs["P"]) + 0.65
    nx = min(sx for sx, _ in stubs["N"]) - 0.65
    rect(c, "TopMetal1", -edge, ptr[0], px, ptr[1])
    rect(c, "TopMetal1", nx, ntr[0], edge, ntr[1])
    # varactors: S and D on VT (Metal3 line at 19.6..20.2), G inwards to the MIM's bottom plate
    var = cells[mos_name("nmos", 48, 0.5, 16)]
    vw = boxes(var, "Activ")[-1][2]
    vt = (-edge, 19.6, edge, 20.2)
    rect(c, "Metal3", *vt)
    cap = cells[cmim(18)[0]]
    pl = {}
    for sx, name in ((-1, "VP"), (1, "VN")):
        x0 = -12.5 - vw / 2 if sx < 0 else 12.5 - vw / 2
        tile, bus = mos_tile(f"pp_osc_{name}", var, 16)
        m = put(c, tile, x0, 15.0)
        g, s_, d = (m(bus[k][1]) for k in ("G", "S", "D"))
        tp = cells[ptap(14.4, 0.3)[0]]
        tm = put(c, tp, x0, 13.5)(tap_metal(tp))
        rect(c, "Metal1", -edge + 1 if sx < 0 else tm[0], tm[1], tm[2] if sx < 0 else edge - 1, tm[3])
        # D bus up to VT by Via2; S bus out to the outer side and up a stack to VT
        dx = (d[0] + d[2]) / 2
        rect(c, "Metal2", dx - 0.5, d[1], dx + 0.5, vt[3])
        via_array(c, "Via2", dx - 0.5, vt[1], dx + 0.5, vt[3])
        xo = s_[0] - 1.0 if sx < 0 else s_[2] + 1.0
        xa, xb = sorted((xo, xo + sx * 0.9))
        rect(c, "Metal1", min(xa, s_[0]), s_[1], max(xb, s_[2]), s_[3])
        rect(c, "Metal1", xa, s_[1], xb, vt[3])
        via_stack(c, "Metal1", "Metal3", xa, vt[1] - 0.2, xb, vt[3])
        # MIM above, its top plate to the edge's track wire, its bottom plate is G
        cx0 = -21.5 if sx < 0 else 3.5
        pl[name] = {k: put(c, cap, cx0, 22.0)(b) for k, b in cap_plates(cap).items()}
        bot = pl[name]["bot"]
        gi = -3.6 if sx < 0 else 2.6
        rect(c, "Metal1", min(g[0], gi), g[1], max(g[2], gi + 1.0), g[3])
        rect(c, "Metal1", gi, g[1], gi + 1.0, 21.7)
        via_stack(c, "Metal1", "Metal5", gi, 20.7, gi + 1.0, 21.7)
        rect(c, "Metal5", gi, 20.7, gi + 1.0, bot[1] + 0.5)
        # RGP / RGN between the MIMs: lower pad to the bottom plate, upper pad to VB_VAR
        res = cells[rppd(0.5, 9.5)[0]]
        rx = -1.75 if sx < 0 else 1.25
        lo, hi = map(put(c, res, rx, 23.0), res_pads(res))
        box = (lo[0] - 0.24, lo[1] - 0.3, lo[2] + 0.24, lo[3])
        via_stack(c, "Metal1", "Metal5", *box)
        xa, xb = sorted((box[0] if sx < 0 else box[2], bot[2] if sx < 0 else bot[0]))
        rect(c, "Metal5", xa, box[1], xb, box[3])
        rect(c, "Metal1", hi[0] - 0.24, hi[1], hi[2] + 0.24, 42.8)
        via_stack(c, "Metal1", "Metal3", hi[0] - 0.24, 41.8, hi[2] + 0.24, 42.8)
    vbvar = (-edge, 41.8, edge, 42.8)
    rect(c, "Metal3", *vbvar)
    # P and N up the edges on TopMetal1, joining the MIMs' top plates, to TopMetal2 ports
    ports = {}
    for sx, net, y0, capn in ((-1, "P", ptr[0], "VP"), (1, "N", ntr[0], "VN")):
        xa, xb = sorted((sx * edge, sx * (edge - 3.0)))
        rect(c, "TopMetal1", xa, y0, xb, 48.0)
        top = pl[capn]["top"]
        rect(c, "TopMetal1", min(xb, top[2]) if sx > 0 else xa, top[1],
             max(xa, top[0]) if sx < 0 else xb, top[3])
        pa, pb = sorted((sx * edge, sx * (edge - 5.0)))
        via_stack(c, "TopMetal1", "TopMetal2", pa, 44.0, pb, 48.0)
        ports[net] = ("TopMetal2", (pa, 44.0, pb, 48.0))
    ports.update({"S": ("TopMetal2", (s0, -3.4, s1, -0.65)), "VT": ("Metal3", (-edge, 19.6, -edge + 2, 20.2)),
                  "VB_VAR": ("Metal3", (-edge, 41.8, -edge + 2, 42.8)), "VSS": ("Metal1", vss)})
    return c, ports


# --- pp_core ----------------------------------------------------------------------------------
# Floorplan (x = 0 the axis; I half left, Q half its mirror image), bottom to top:
#   the control lines (Metal3: VT VB_VAR B0 B1 B2; VBT, VBC down on Metal4) and the VSS strip;
#   bank3 I | pp_couple | bank3 Q;
#   the X and Y lines (TopMetal2) from each core's source to the coupling pair, the resonator
#   bank and the buffer; the tank jogs (TopMetal2) from each core's P, N to its bank;
#   osc I, buf P | pp_bank2 (flipped: X, Y face down) | buf N, osc Q;
#   the top lines VDD (Metal4), VBB (Metal3), VSS (Metal5); IP IN ... QN QP at the top edge.
# Outside each half: the control jogs (Metal4) and the VSS rail (Metal5).
GAP = 2.0                       # between blocks in a row
Y_XL = (70.6, 73.6)             # X line (TopMetal2), 2.5 um under the top row
Y_TANK = (59.0, 62.0)           # tank jogs (TopMetal2), 2 um over bank3's TopMetal2
BOTTOM = {"VT": -2.0, "VB_VAR": -3.0, "B0": -4.0, "B1": -5.0, "B2": -6.0}  # lines, 0.6 tall
Y_EDGE_LO = -9.0
TOP = {"VDD": (1.1, 2.1), "VBB": (2.6, 3.6), "VSS": (4.1, 6.1)}   # above the top row
JOG = {"VT": 1.8, "VB_VAR": 2.8, "B0": 3.8, "B1": 4.8, "B2": 5.8, "VDD": 6.8}  # out of a half
RAIL = (7.8, 9.8)               # VSS rail, Metal5, out of a half


def draw_ports(cell, ports):
    """A placed block's port boxes as metal in its parent (a block drawn alone gets them from
    label_ports; some ports are wider than the block's own wire)."""
    for layer, box in ports.values():
        rect(cell, layer, *box)


def flip_y(box, oy):
    return (box[0], oy - box[3], box[2], oy - box[1])


def draw_core(cells):
    """pp_core: the blocks placed as the floorplan above and wired by hand."""
    import gdstk
    from pushpush.lay_bank2 import draw_bank2
    from pushpush.lay_bank3 import draw_bank3
    from pushpush.lay_couple import draw_couple
    top = gdstk.Cell("pp_core")
    half = gdstk.Cell("pp_core_half")
    osc, po = draw_osc(cells)
    b3, p3 = draw_bank3(cells)
    cp, pc = draw_couple(cells)
    b2, p2 = draw_bank2(cells)
    buf, pb = draw_buf(cells)
    bb = {n: c.bounding_box() for n, c in (("osc", osc), ("b3", b3), ("cp", cp), ("b2", b2),
                                           ("buf", buf))}
    # centre blocks (top cell): the coupling pair on its axis, the resonator bank flipped
    cx = -(bb["cp"][0][0] + bb["cp"][1][0]) / 2
    mc = put(top, cp, cx, 0)
    pc = {k: (l, mc(b)) for k, (l, b) in pc.items()}
    draw_ports(top, pc)
    yt = Y_XL[1] + 2.5                                   # the top row's bottom
    b2_half = max(-bb["b2"][0][0], bb["b2"][1][0])
    oy2 = yt + bb["b2"][1][1]
    top.add(gdstk.Reference(b2, (0, oy2), x_reflection=True))
    p2 = {k: (l, flip_y(b, oy2)) for k, (l, b) in p2.items()}
    draw_ports(top, p2)
    # the I half: bank3 left of the coupling pair, the buffer left of bank2, osc left of it
    x3 = pc["VSS"][1][0] - GAP - bb["b3"][1][0]
    m3 = put(half, b3, x3, -bb["b3"][0][1])
    p3 = {k: (l, m3(b)) for k, (l, b) in p3.items()}
    draw_ports(half, p3)
    xb = -b2_half - GAP - bb["buf"][1][0]
    mb = put(half, buf, xb, yt - bb["buf"][0][1])
    pb = {k: (l, mb(b)) for k, (l, b) in pb.items()}
    draw_ports(half, pb)
    xo = xb + bb["buf"][0][0] - GAP - bb["osc"][1][0]
    mo = put(half, osc, xo, yt - bb["osc"][0][1])
    po = {k: (l, mo(b)) for k, (l, b) in po.items()}
    draw_ports(half, po)
    left = min(xo + bb["osc"][0][0], x3)                 # the half's blocks' outer edge
    ytop = max(mo((0, 0, 0, bb["osc"][1][1]))[3], oy2 - bb["b2"][0][1])
    # X: the core's source down to its line, on to the pair's and the buffer's
    s = po["S"][1]
    xl = (s[0], Y_XL[0], pc["X"][1][2], Y_XL[1])
    rect(half, "TopMetal2", *xl)
    rect(half, "TopMetal2", s[0], Y_XL[1] - 0.01, s[2], s[1] + 0.01)
    ib = pb["IN"][1]
    tm = (ib[0] + 1.0, Y_XL[0], ib[2] - 1.0, ib[1] + 0.01)
    rect(half, "TopMetal1", *tm)
    via_array(half, "TopVia2", tm[0], Y_XL[0], tm[2], Y_XL[1])
    # tank: each of the core's TopMetal1 edge wires down to a TopMetal2 jog onto bank3's port
    for net, ex in (("P", po["P"][1][0]), ("N", po["N"][1][2] - 3.0)):
        rect(half, "TopMetal1", ex, Y_TANK[0], ex + 3.0, mo((0, 0, 0, 10.0))[3])
        via_array(half, "TopVia2", ex, Y_TANK[0], ex + 3.0, Y_TANK[1])
        pt = p3[net][1]
        rect(half, "TopMetal2", min(ex, pt[0]), Y_TANK[0], max(ex + 3.0, pt[2]), Y_TANK[1])
        rect(half, "TopMetal2", pt[0], pt[3] - 0.01, pt[2], Y_TANK[0] + 0.01)
    # control jogs: osc's VT, VB_VAR and bank3's codes down to their lines, VDD up
    jx = {k: left - v for k, v in JOG.items()}
    lo = {k: (y - 0.6, y) for k, y in BOTTOM.items()}
    for net, pts in (("VT", po), ("VB_VAR", po), ("B0", p3), ("B1", p3), ("B2", p3)):
        b = pts[net][1]
        x = jx[net]
        rect(half, "Metal3", x - 0.25, b[1], b[0] + 0.01, b[3])
        rect(half, "Metal4", x - 0.25, lo[net][0], x + 0.25, b[3])
        via_array(half, "Via3", x - 0.25, b[1], x + 0.25, b[3])
        via_array(half, "Via3", x - 0.25, lo[net][0], x + 0.25, lo[net][1])
        rect(half, "Metal3", x - 0.25, lo[net][0], 0, lo[net][1])
    ytl = {k: (ytop + a, ytop + b) for k, (a, b) in TOP.items()}
    b = p3["VDD"][1]
    x = jx["VDD"]
    rect(half, "Metal3", x - 0.25, b[1], b[0] + 0.01, b[3])
    rect(half, "Metal4", x - 0.25, b[1], x + 0.25, ytl["VDD"][1])
    via_array(half, "Via3", x - 0.25, b[1], x + 0.25, b[3])
    # the rail and the supply lines (each half runs to the axis, the mirror joins them)
    rl = (left - RAIL[1], left - RAIL[0])
    rect(half, "Metal5", rl[0], -1.0, rl[1], ytl["VSS"][1])
    rect(half, "Metal1", rl[0], -1.0, 0, 0.3)                  # bottom VSS strip
    via_stack(half, "Metal1", "Metal5", rl[0], -1.0, rl[1], 0.3)
    rect(half, "Metal4", x - 0.25, *ytl["VDD"][:1], 0, ytl["VDD"][1])
    rect(half, "Metal5", rl[0], ytl["VSS"][0], 0, ytl["VSS"][1])
    v = po["VSS"][1]                                          # osc's VSS out to the rail
    rect(half, "Metal1", rl[0], v[1], v[0] + 0.01, v[3])
    via_stack(half, "Metal1", "Metal5", rl[0], v[1] - 0.6, rl[1], v[3] + 0.6)
    rect(half, "Metal1", rl[0], v[1] - 0.6, rl[1], v[3] + 0.6)
    u = pb["VSS"][1]                                          # the buffer's VSS onto osc's
    rect(half, "Metal1", v[2] - 0.01, max(v[1], u[1]), u[0] + 0.01, min(v[3], u[3]))
    # the buffer: OUT up to the top edge (Metal2) from the drain bus's inner end, away from the
    # core's N wires (doc/notes/out-riser.md), VDD and VBB up to their lines
    o = pb["OUT"][1]
    orise = (o[2] - 0.8, o[2] - 0.2)
    rect(half, "Metal2", orise[0], o[1], orise[1], ytl["VSS"][1])
    for net, layer in (("VDD", "Metal4"), ("VBB", "Metal3")):
        b = pb[net][1]
        c = (b[0] + b[2]) / 2
        rect(half, "Metal1", c - 0.45, b[1], c + 0.45, ytl[net][1])
        via_stack(half, "Metal1", layer, c - 0.45, ytl[net][0], c + 0.45, ytl[net][1])
        rect(half, layer, c - 0.45, ytl[net][0], 0, ytl[net][1])
    # the coil ports: the core's P and N up to the top edge on TopMetal2
    for net in ("P", "N"):
        b = po[net][1]
        rect(half, "TopMetal2", b[0], b[1], b[2], ytl["VSS"][1])
    # both halves
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (0, 0), rotation=math.pi, x_reflection=True))
    # centre: X and Y onto the pair's ports and bank2's; bank2's lines up
    for net in ("X", "Y"):
        b = pc[net][1]
        rect(top, "TopMetal2", b[0], b[3] - 0.01, b[2], Y_XL[0] + 0.01)
        b = p2[net][1]
        rect(top, "TopMetal2", b[0], Y_XL[1] - 0.01, b[2], b[1] + 0.01)
    b = p2["VSS"][1]
    rect(top, "Metal1", b[0] + 2.0, b[3] - 0.01, b[0] + 3.0, ytl["VSS"][1])
    via_stack(top, "Metal1", "Metal5", b[0] + 2.0, ytl["VSS"][0], b[0] + 3.0, ytl["VSS"][1])
    b = p2["VDD"][1]
    rect(top, "Metal3", b[0], b[3] - 0.01, b[2], ytl["VDD"][1])
    via_array(top, "Via3", b[0], ytl["VDD"][0], b[2], ytl["VDD"][1])
    for net in ("R0", "R1"):
        b = p2[net][1]
        via_array(top, "Via2", b[0], b[1], b[2], b[3])
        rect(top, "Metal2", b[0], b[1], b[2], ytl["VSS"][1])
    for net in ("VBT", "VBC"):          # VBC's port is a stack to Metal5 already: no Via3
        b = pc[net][1]
        if net == "VBT":
            via_array(top, "Via3", b[0], 0.9, b[2], 1.5)
        rect(top, "Metal4", b[0], Y_EDGE_LO, b[2], 1.5)
    # ports, on metal in the top cell
    yt1 = ytl["VSS"][1]
    ports = {"IP": ("TopMetal2", (po["P"][1][0], yt1 - 2.0, po["P"][1][2], yt1)),
             "IN": ("TopMetal2", (po["N"][1][0], yt1 - 2.0, po["N"][1][2], yt1)),
             "X": ("TopMetal2", (xl[2] - 4.0, xl[1], xl[2], xl[3])),
             "OUTP": ("Metal2", (orise[0], yt1 - 1.0, orise[1], yt1)),
             "VDD": ("Metal4", (jx["VDD"] - 0.25, ytl["VDD"][0], jx["VDD"] + 1.75, ytl["VDD"][1])),
             "VBB": ("Metal3", (-2.0, ytl["VBB"][0], 0.0, ytl["VBB"][1])),
             "VSS": ("Metal5", (rl[0], ytl["VSS"][0], rl[1], ytl["VSS"][1]))}
    for net in BOTTOM:
        ports[net] = ("Metal3", (jx[net] - 0.25, lo[net][0], jx[net] + 1.75, lo[net][1]))
    mirror = {"IP": "QP", "IN": "QN", "X": "Y", "OUTP": "OUTN"}
    for a_, b_ in mirror.items():
        layer, b = ports[a_]
        ports[b_] = (layer, (-b[2], b[1], -b[0], b[3]))
    for net in ("R0", "R1"):
        b = p2[net][1]
        ports[net] = ("Metal2", (b[0], yt1 - 1.0, b[2], yt1))
    for net in ("VBT", "VBC"):
        b = pc[net][1]
        ports[net] = ("Metal4", (b[0], Y_EDGE_LO, b[2], Y_EDGE_LO + 1.0))
    return top, ports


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


def make_layout():
    """make layout: every device of pp_core drawn by the kit's PCells, the core placed and wired,
    its ports labelled -> build/layout/pp_core.gds, and its picture doc/layout_pp_core.png."""
    import gdstk
    from pushpush.lay_bank2 import BANK2_DEVICES
    from pushpush.lay_bank3 import BANK3_DEVICES
    from pushpush.lay_couple import COUPLE_DEVICES
    from pushpush.sim import ROOT
    devices = {**OSC_DEVICES, **BUF_DEVICES, **BANK3_DEVICES, **BANK2_DEVICES, **COUPLE_DEVICES}
    cells = devices_gds(devices, tag="pp_core-devices")
    core, ports = draw_core(cells)
    label_ports(core, ports)
    lib = gdstk.Library("pp_core", unit=1e-6, precision=1e-9)
    lib.add(core, *core.dependencies(True))
    out = os.path.join(build(), "pp_core.gds")
    lib.write_gds(out)
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"layout: pp_core {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{len(ports)} ports, in {out}")
    png = os.path.join(ROOT, "doc", "layout_pp_core.png")
    plot_png(core, png, "pp_core as drawn (make layout: pushpush/layout.py)")
    print(f"layout: picture in {png}")
    return out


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
    elif sys.argv[1:2] == ["--block"]:
        blk = {"pp_buf": (BUF_DEVICES, draw_buf), "pp_osc": (OSC_DEVICES, draw_osc)}
        write_block(sys.argv[2], *blk[sys.argv[2]])
    elif sys.argv[1:]:
        sys.exit("usage: python3 -m pushpush.layout [--tiles | --block pp_buf|pp_osc]")
    else:
        make_layout()
