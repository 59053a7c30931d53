"""make layout: pp_core's floorplan, the blocks placed and wired by hand (architecture, Layout).

Three levels, each importing only from the ones below it:
  pushpush/lay_prim.py   the primitives: stage 1 (the kit's PCells under KLayout), the layer
                         table, via stacks, port labels, the MOS tile, a block written alone;
  pushpush/lay_osc.py, lay_buf.py, lay_bank3.py, lay_bank2.py, lay_couple.py
                         each block's drawer, one block a file;
  this file              the core's placement and top-level wiring. No router: every wire is
                         written out.
Out: build/layout/pp_core.gds (never committed) and doc/layout_pp_core.png.
`python3 -m pushpush.lay_osc` (or lay_buf, lay_bank3, lay_bank2, lay_couple) draws one block
alone, its ports labelled.
"""
import math
import os
import sys

from pushpush.lay_bank2 import BANK2_DEVICES, draw_bank2
from pushpush.lay_bank3 import BANK3_DEVICES, draw_bank3
from pushpush.lay_buf import BUF_DEVICES, draw_buf
from pushpush.lay_couple import COUPLE_DEVICES, draw_couple
from pushpush.lay_osc import OSC_DEVICES, draw_osc
from pushpush.lay_prim import (build, devices_gds, label_ports, plot_png, put, rect, via_array,
                               via_stack)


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


def make_layout():
    """make layout: every device of pp_core drawn by the kit's PCells, the core placed and wired,
    its ports labelled -> build/layout/pp_core.gds, and its picture doc/layout_pp_core.png."""
    import gdstk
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



if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: python3 -m pushpush.layout (a block alone: python3 -m pushpush.lay_osc, "
                 "lay_buf, lay_bank3, lay_bank2 or lay_couple)")
    make_layout()
