"""pp_couple's layout: the coupling pair MC1/MC2 over the shared tail MT, the coupling MIMs and
the bias resistors (spice/pp_couple.spice; architecture, Layout).

Floorplan, bottom to top, symmetric about the vertical axis x = C:
  VSS strip and ptap row; MT (40 fingers) with VBT off its gate bus on Metal3;
  S, a Metal1/Metal2 plate from MT's drain bus to the pair's source buses;
  the pair row DL MC1a MC2a MC2b MC1b DR (ABBA, dummies DL, DR on VSS) and its ptap row;
  the gate tracks G2 (Metal4) and G1 (Metal3); the drain stacks: X on a TopMetal2 bar, Y on a
  TopMetal1 bar; CC2 (X side, left) and CC1 (Y side, right) with RB2 and RB1 between them.
X and Y are TopMetal2 columns over their caps' top plates, up to the top edge.
`python3 -m pushpush.lay_couple` writes build/layout/pp_couple.gds.
"""
from pushpush.lay_prim import (cap_plates, cmim, mos_tile, nmos, ptap, put, rect, res_pads, rppd,
                               via_array, via_stack, write_block)

PAIR = nmos(100, 0.13, 40)        # one half of MC1 or MC2: 40 fingers of 2.5 um, 20.7 um long
DUMMY = nmos(5, 0.13, 2)          # a row end: same finger, gate and pitch as the pair
TAIL = nmos(400, 0.26, 40)        # MT: 40 fingers of 10 um, 25.9 um long
CC = cmim(38)                     # CC1, CC2: 2.16 pF
RB = rppd(2, 3.8)                 # RB1, RB2: 500 ohm
TAP = ptap(88.8, 0.3)             # the ptap rows, under MT and over the pair
COUPLE_DEVICES = dict([PAIR, DUMMY, TAIL, CC, RB, TAP])

C = 45.2                          # the axis; the block spans 0 .. 2 C
GAP = 0.6                         # Activ to Activ along the pair row
Y_MT = 1.2                        # MT's Activ; its source bus lands on the VSS strip
Y_PAIR = 13.65                    # the pair's Activ: S plate 1.3 um tall under its source buses
Y_G2, Y_G1 = (18.6, 19.6), (20.0, 21.0)     # gate tracks, Metal4 and Metal3
Y_ST = (21.6, 24.4)               # drain stacks and the X (TopMetal2) and Y (TopMetal1) bars
Y_MIM = 30.0                      # caps' MIM; Metal5 plates from 29.4, top edge 68.6
STACK = 6.0                       # half width of a drain stack, centred on its tile


def gate_tap(cell, x, gb, top):
    """A gate bus (Metal1) to Metal3 at x between two drain straps: Via1 on the bus, a Metal2
    pad 0.3 x 0.5 (area 0.15, M2.d 0.144) 0.22 clear of the drain bus, Via2; returns the pad."""
    yc = (gb[1] + gb[3]) / 2
    pad = (x - 0.15, top + 0.13, x + 0.15, top + 0.63)
    rect(cell, "Metal2", *pad)
    for v in ("Via1", "Via2"):
        rect(cell, v, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    return pad


def draw_couple(cells):
    """pp_couple: returns the cell and its ports {name: (layer, box)}."""
    import gdstk
    c = gdstk.Cell("pp_couple")
    W = 2 * C
    # VSS: Metal1 strip on the bottom edge over a ptap row; MT's source bus lands on it
    vss = (0, 0, W, 0.8)
    rect(c, "Metal1", *vss)
    tap = cells[TAP[0]]
    put(c, tap, C - 44.4, 0.25)
    # MT, centred; VBT from its gate bus at finger 18 (x = C - 1.28) down on Metal3
    mt, t = mos_tile("pp_couple_mt", cells[TAIL[0]], 40)
    mv = put(c, mt, C - 12.95, Y_MT)
    mg, md = mv(t["G"][1]), mv(t["D"][1])
    pad = gate_tap(c, C - 12.95 + 0.15 + 0.64 * 18, mg, Y_MT + 10)
    vbt = (C - 1.78, 0, C - 0.78, pad[3])
    rect(c, "Metal3", *vbt)
    # the pair row: dummy, MC1a, MC2a, MC2b, MC1b, dummy (ABBA)
    tiles = {}
    tile, t = mos_tile("pp_couple_half", cells[PAIR[0]], 40)
    for k, name in enumerate(["mc1a", "mc2a", "mc2b", "mc1b"]):
        x = C + (k - 2) * (20.7 + GAP) + GAP / 2
        mv = put(c, tile, x, Y_PAIR)
        tiles[name] = (x, {n: mv(b) for n, (_, b) in t.items()})
    # S: Metal1 and Metal2 plate from MT's drain bus to the pair's source buses, Via1 between
    s = (tiles["mc1a"][1]["S"][0], md[1], tiles["mc1b"][1]["S"][2], tiles["mc1a"][1]["S"][3])
    rect(c, "Metal1", *s)
    rect(c, "Metal2", *s)
    via_array(c, "Via1", *s)
    # pair's ptap row 0.5 um over the drain buses, Metal1 out to the side columns
    put(c, tap, C - 44.4, Y_PAIR + 4.25)
    rect(c, "Metal1", 0, Y_PAIR + 4.2, W, Y_PAIR + 4.6)
    # dummies: gate, source and drain buses to a Metal1 column at the block's side, which
    # runs down to the VSS strip
    tile, t = mos_tile("pp_couple_dummy", cells[DUMMY[0]], 2)
    for side in (-1, 1):
        x = C - 44.22 if side < 0 else C + 42.9
        b = {n: put(c, tile, x, Y_PAIR)(bx) for n, (_, bx) in t.items()}
        col = (0, 0, 0.7, Y_PAIR + 4.6) if side < 0 else (W - 0.7, 0, W, Y_PAIR + 4.6)
        rect(c, "Metal1", *col)
        edge = col[2] if side < 0 else col[0]
        for n in ("S", "G"):
            rect(c, "Metal1", min(edge, b[n][0]), b[n][1], max(edge, b[n][2]), b[n][3])
        d = b["D"]
        rect(c, "Metal2", min(col[0], d[0]), d[1], max(col[2], d[2]), d[3])
        via_array(c, "Via1", col[0], d[1], col[2], d[3])
    # gates: four taps a half up on Metal3 to G1 (Metal3) or G2 (Metal4); tracks full length
    # both, mirror images of each other, each to its cap's plate by a riser at the far end
    g1 = (C - 41.5, Y_G1[0], C + 44.4, Y_G1[1])
    g2 = (C - 44.4, Y_G2[0], C + 41.5, Y_G2[1])
    rect(c, "Metal3", *g1)
    rect(c, "Metal4", *g2)
    for name, (x, b) in tiles.items():
        track = g1 if name.startswith("mc1") else g2
        for i in (2, 6, 34, 38):       # on source strips, clear of the drain plates (own Cgd)
            xg = x + 0.15 + 0.51 * i
            p = gate_tap(c, xg, b["G"], Y_PAIR + 2.5)
            rect(c, "Metal3", xg - 0.15, p[1], xg + 0.15, track[3])
            if track is g2:
                rect(c, "Via3", xg - 0.095, track[1] + 0.405, xg + 0.095, track[1] + 0.595)
    # drains: a Metal2 plate 12 um wide off each drain bus up to its stack; X to TopMetal2,
    # Y to TopMetal1
    for name, (x, b) in tiles.items():
        xm = x + 20.7 / 2
        rect(c, "Metal2", xm - STACK, b["D"][1], xm + STACK, Y_ST[1])
        top = "TopMetal2" if name.startswith("mc1") else "TopMetal1"
        via_stack(c, "Metal2", top, xm - STACK, Y_ST[0], xm + STACK, Y_ST[1])
    xb = (C - 37.95, Y_ST[0], C + 37.95, Y_ST[1])             # X bar, MC1a to MC1b
    yb = (C - 16.65, Y_ST[0], C + 16.65, Y_ST[1])             # Y bar, MC2a to MC2b
    rect(c, "TopMetal2", *xb)
    rect(c, "TopMetal1", *yb)
    # caps: CC2 left (X, G2), CC1 right (Y, G1); plates 0.6 um inside the block's sides
    cap = cells[CC[0]]
    cc2 = {k: put(c, cap, C - 44.6, Y_MIM)(v) for k, v in cap_plates(cap).items()}
    cc1 = {k: put(c, cap, C + 6.6, Y_MIM)(v) for k, v in cap_plates(cap).items()}
    top_edge = cc1["bot"][3]
    # X: a TopMetal2 column 20 um wide from the bar over CC2's top plate to the top edge
    xp = (C - 28, Y_ST[0], C - 8, top_edge)
    rect(c, "TopMetal2", *xp)
    via_array(c, "TopVia2", xp[0], cc2["top"][1], xp[2], cc2["top"][3])
    # Y: a TopMetal1 riser off the Y bar, 1.7 um short of CC1's top plate (TM1.b), under a
    # TopMetal2 column that starts 2.05 um over the X bar
    yr = (C + 8.5, Y_ST[0], yb[2], cc1["top"][1] - 1.7)
    yp = (C + 8, Y_ST[1] + 2.05, C + 28, top_edge)
    rect(c, "TopMetal1", *yr)
    rect(c, "TopMetal2", *yp)
    via_array(c, "TopVia2", yr[0], yp[1], yr[2], yr[3])
    via_array(c, "TopVia2", yp[0], cc1["top"][1], yp[2], cc1["top"][3])
    # G risers: G1 up Metal3 at the right end onto CC1's plate, G2 up Metal4 at the left
    # end onto CC2's, 4.65 um clear of the X stacks; each stack overlaps its plate's Metal5
    # by 0.3 um, below the MIM
    pb = Y_MIM - 0.6
    rect(c, "Metal3", C + 42.6, g1[1], C + 44.4, pb - 1.2)
    via_stack(c, "Metal3", "Metal5", C + 42.6, pb - 1.2, C + 44.4, pb + 0.3)
    rect(c, "Metal4", C - 44.4, g2[1], C - 42.6, pb - 1.2)
    via_stack(c, "Metal4", "Metal5", C - 44.4, pb - 1.2, C - 42.6, pb + 0.3)
    # RB1 (right) and RB2 (left) between the caps: lower pads VBC, upper pads to the plates
    res = cells[RB[0]]
    y_rb = Y_MIM + 1.5
    rb1 = list(map(put(c, res, C + 0.6, y_rb), res_pads(res)))
    rb2 = list(map(put(c, res, C - 2.6, y_rb), res_pads(res)))
    rect(c, "Metal1", rb2[0][0], rb2[0][1], rb1[0][2], rb1[0][3])       # VBC pads joined
    vbc_stack = (C + 0.78, rb1[0][1] - 0.5, C + 1.78, rb1[0][3])
    via_stack(c, "Metal1", "Metal5", *vbc_stack)
    rect(c, "Metal5", C + 0.78, 1.5, C + 1.78, vbc_stack[1] + 0.01)  # VBC down to the bottom
    via_stack(c, "Metal3", "Metal5", C + 0.78, 0, C + 1.78, 1.5)
    vbc = (C + 0.78, 0, C + 1.78, 1.5)
    for hi, x in ((rb1[1], cc1["bot"][0] + 0.01), (rb2[1], cc2["bot"][2] - 0.01)):
        st = (hi[0], hi[1], hi[2], hi[3] + 0.4)
        via_stack(c, "Metal1", "Metal5", *st)
        rect(c, "Metal5", min(st[0], x), st[1], max(st[2], x), st[3])    # over to the plate
    return c, {"X": ("TopMetal2", xp), "Y": ("TopMetal2", yp), "VBT": ("Metal3", vbt),
               "VBC": ("Metal3", vbc), "VSS": ("Metal1", vss)}


if __name__ == "__main__":
    write_block("pp_couple", COUPLE_DEVICES, draw_couple)
