"""pp_core's layout, first part: the kit's device cells and the tiles that wire them.

Two stages in one file (architecture, Layout):
  1. `klayout -zz -r pushpush/layout.py -rd spec=FILE -rd out=GDS` draws each device named in
     FILE (JSON: cell name, PCell name, parameters) with the kit's PCells, one at a time, into
     one GDS of device cells (KLayout's Python; the kit's PCell library SG13_dev).
  2. `python3 -m pushpush.layout` (gdstk) places and wires them.
This part holds the device stage, the layer table, via stacks, port labels and the MOS tile.
The blocks, their floorplan and `make layout` are not drawn yet (signoff/pending: layout).
"""
import json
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
    strips = [b for b in boxes(dev, "Metal1") if b[1] >= act[1] - 1e-6 and b[3] <= act[3] + 1e-6]
    gates = [b for b in boxes(dev, "GatPoly")]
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
    else:
        sys.exit("layout: pp_core is not drawn yet; `python3 -m pushpush.layout --tiles` draws "
                 "the MOS tiles (signoff/pending: layout)")
