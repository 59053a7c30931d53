"""pp_bank3's layout: the core's 3-bit switched MIM bank (spice/pp_bank3.spice).

`python3 -m pushpush.lay_bank3` writes build/layout/pp_bank3.gds (stage 1 of pushpush/lay_prim.py
draws the kit's PCells, this file places and wires them with gdstk).
Floorplan, left to right: the divider RM1/RM2 (six 38 um rppd pieces) under XCM, a dummy switch
with the three bias inverters below it, seven unit columns B2 B1 B2 B0 B2 B1 B2 (common centroid
by code), a dummy switch. A unit column, top down: CA (P on its top plate, A on its bottom plate),
CB (N on its top plate, B on its bottom plate), the switch with RA left and RB right of it.
P and N load alike (review K4): each is a top plate with a TopMetal2 wire over its upper end,
the same shape one MIM pitch apart; the bottom plates sit on the switch nodes. P (over the CA
row) and N (over the CB row) run across the array; the code lines B0-B2 (Metal3) run under the
switches, the bias lines BB0-BB2 (Metal2) under the resistors.
"""
import gdstk

from pushpush.lay_prim import (cap_plates, cmim, mos_name, mos_tile, nmos, ntap, pmos, ptap, put,
                               rect, res_pads, rppd, tap_metal, via_array, via_stack, write_block)

WSW, LSW, NGS = 20.8, 0.13, 8            # unit switch (schematic: ws, ngs)
BANK3_DEVICES = dict([nmos(WSW, LSW, NGS), nmos(0.5, 0.13, 1), pmos(1, 0.13, 1), cmim(4.8),
                      cmim(11.5), rppd(0.5, 38), ptap(4.08, 0.3), ptap(0.9, 0.3), ntap(1, 1)])

CODES = [2, 1, 2, 0, 2, 1, 2]            # unit columns, common centroid by code
PITCH = 7.1                              # RA 0.9 + 0.25 + switch 4.38 + 0.25 + RB 0.9 + 0.42 (Sal.b)
XA = 1.15                                # switch Activ in its column (RA footprint 0..0.9)
XRA, XRB = 0.2, 5.98                     # rppd bodies in a column
XMIM = 1.45                              # MIM origin in a column: Metal5 plates 0.85..6.85
X0 = 14.45                               # first unit column: divider 0.2..8.2, dummy column
XD = X0 - PITCH                          # left dummy column
YR = 3.0                                 # rppd bodies 3.0..41.0 (pads 2.57..2.87, 41.13..41.43)
ACT = 40.18 - 2.6                        # switch Activ bottom: D bus top 41.43 at the pads
YCB = 42.24                              # CB's MIM origin: Metal5 41.64..47.64
YCA = 51.32                              # CA's MIM origin: Metal5 50.72..56.72 (the footprint
                                         # of the N strip that sat between the rows is kept)
YP = (53.71, 56.72)                      # P wire, TopMetal2, over CA's top plate's upper end
YN = (YP[0] - (YCA - YCB), YP[1] - (YCA - YCB))   # N wire: the P wire's image over CB, 6.07 below
YCODE = {0: (33.9, 34.3), 1: (34.6, 35.0), 2: (35.3, 35.7)}    # code lines, Metal3
YBB = {0: (0.9, 1.2), 1: (1.45, 1.75), 2: (2.0, 2.3)}          # bias lines, Metal2
YVSS = (0.0, 0.5)                        # VSS strip, Metal1, the bottom edge
XINV = 10.35                             # inverters' origin in x (their NMOS Activ)
YINV = {0: 27.0, 1: 21.0, 2: 15.0}       # inverters' NMOS Activ bottoms
GLANE = {0: -0.65, 1: -1.2, 2: -1.75}    # inverters' gate lanes (Metal2), inner = top inverter
BLANE = {0: 3.1, 1: 3.65, 2: 4.2}        # inverters' output lanes (Metal3)


def dummy(c, tile, t, tapc, x, vss_x):
    """A dummy switch at column x: gate, source and drain on VSS with its ptap row, and a
    Metal1 drop at vss_x down to the VSS strip."""
    f = put(c, tile, x + XA, ACT)
    sb, gb, db = map(f, (t["S"][1], t["G"][1], t["D"][1]))
    tm = put(c, tapc, x + XA + 0.15, 36.4)(tap_metal(tapc))
    rect(c, "Metal1", sb[0], tm[1], sb[2], sb[3])                     # tap to source bus
    xr = x + XA + 4.5                                                 # tie column right of it
    rect(c, "Metal1", xr, sb[1], xr + 0.3, db[3])
    rect(c, "Metal1", sb[2] - 0.01, sb[1], xr + 0.01, sb[3])
    rect(c, "Metal1", gb[2] - 0.01, gb[1], xr + 0.01, gb[3])
    rect(c, "Metal2", db[2] - 0.01, db[1], xr + 0.3, db[3])
    via_array(c, "Via1", xr, db[1], xr + 0.3, db[3])
    rect(c, "Metal1", vss_x, YVSS[0], vss_x + 0.3, tm[3])
    return db, xr


def inverter(c, cells, k, x, y):
    """Bias inverter k at (x, y), its NMOS Activ there: NMOS left, PMOS right with its ntap
    above in one NWell, gates joined by a poly bar under both with the contact between them;
    ptap under the NMOS. Returns nothing: the nets leave on lanes (gate Metal2 left, output
    Metal3 right, VM Metal4 above the PMOS source, VDD Metal1, VSS Metal1)."""
    put(c, cells[mos_name("nmos", 0.5, 0.13, 1)], x, y)
    put(c, cells[mos_name("pmos", 1, 0.13, 1)], x + 1.45, y)
    put(c, cells[ntap(1, 1)[0]], x + 1.4, y + 1.8)        # nBuLay 1.0 from NMOS
    put(c, cells[ptap(0.9, 0.3)[0]], x - 0.1, y - 1.2)
    rect(c, "NWell", x + 1.14, y - 0.31, x + 2.64, y + 3.04)
    rect(c, "GatPoly", x + 0.34, y - 0.48, x + 1.92, y - 0.18)       # gate bar, contact at 1.13
    rect(c, "Cont", x + 1.05, y - 0.41, x + 1.21, y - 0.25)
    rect(c, "Metal1", x + 0.9, y - 0.46, x + 1.36, y - 0.2)           # gate pad (0.12 um2)
    via_array(c, "Via1", x + 0.9, y - 0.46, x + 1.36, y - 0.2)
    gl = x + GLANE[k]
    rect(c, "Metal2", gl, y - 0.46, x + 1.36, y - 0.2)                # gate jog to its lane
    rect(c, "Metal2", gl, y - 0.46, gl + 0.3, YCODE[k][1])
    via_array(c, "Via2", gl, *YCODE[k][:1], gl + 0.3, YCODE[k][1])
    rect(c, "Metal1", x + 0.58, y + 0.1, x + 1.68, y + 0.4)           # output: both drains
    via_array(c, "Via1", x + 1.0, y + 0.1, x + 1.3, y + 0.4)
    bl = x + BLANE[k]
    rect(c, "Metal2", x + 1.0, y + 0.1, bl + 0.3, y + 0.4)
    via_array(c, "Via2", bl, y + 0.1, bl + 0.3, y + 0.4)
    rect(c, "Metal3", bl, YBB[k][0], bl + 0.3, y + 0.4)
    via_array(c, "Via2", bl, YBB[k][0], bl + 0.3, YBB[k][1])
    rect(c, "Metal2", bl, YBB[k][0], bl + 0.3, YBB[k][1])
    via_stack(c, "Metal1", "Metal4", x + 1.98, y + 0.65, x + 2.24, y + 1.25)   # PMOS source VM
    rect(c, "Metal1", x + 2.3, y + 2.05, x + 2.85, y + 2.55)            # ntap to the VDD lane
    rect(c, "Metal1", x + 0.07, y - 0.92, x + 0.23, y + 0.01)         # NMOS source to its tap
    rect(c, "Metal1", x - 1.0, y - 1.18, x + 0.2, y - 0.92)           # tap to the VSS lane


def draw_bank3(cells):
    c = gdstk.Cell("pp_bank3")
    sw = cells[mos_name("nmos", WSW, LSW, NGS)]
    tile, t = mos_tile("pp_bank3_sw", sw, NGS)
    tapc = cells[ptap(4.08, 0.3)[0]]
    res = cells[rppd(0.5, 38)[0]]
    mim = cells[cmim(4.8)[0]]
    right = X0 + len(CODES) * PITCH                                  # right dummy column
    x_end = right + XA + 4.8

    # --- unit columns --------------------------------------------------------------------
    for i, k in enumerate(CODES):
        x = X0 + i * PITCH
        f = put(c, tile, x + XA, ACT)
        sb, gb, db = map(f, (t["S"][1], t["G"][1], t["D"][1]))
        tm = put(c, tapc, x + XA + 0.15, 36.4)(tap_metal(tapc))
        rect(c, "Metal1", x + 3.0, YVSS[0], x + 3.6, tm[3])          # tap down to VSS
        ra = list(map(put(c, res, x + XRA, YR), res_pads(res)))
        rb = list(map(put(c, res, x + XRB, YR), res_pads(res)))
        # A: CA's bottom plate, from a stack in its own margin beside the MIM, down a Metal2
        # line over RA (low, away from the N plates) to RA's top pad and the source bus
        ca = {n: put(c, mim, x + XMIM, YCA)(b) for n, b in cap_plates(mim).items()}
        ya = ca["bot"][1] + 0.25
        via_stack(c, "Metal2", "Metal5", x + 0.9, ya, x + 1.4, ca["bot"][3] - 0.3)
        rect(c, "Metal2", x + 0.1, ya, x + 1.4, ya + 0.45)
        rect(c, "Metal2", x + 0.1, sb[1], x + 0.75, ya + 0.45)
        via_stack(c, "Metal1", "Metal2", x + 0.1, 41.08, x + 0.75, 41.48)
        rect(c, "Metal1", x + 0.1, sb[1], sb[0] + 0.01, sb[3])
        via_stack(c, "Metal1", "Metal2", x + 0.1, sb[1], x + 0.75, sb[3])
        # B: CB's bottom plate straight down (a Metal2-Metal5 stack on the drain bus, its Metal5
        # into the plate), the drain bus on to RB's top pad
        cb = {n: put(c, mim, x + XMIM, YCB)(b) for n, b in cap_plates(mim).items()}
        bx = (x + 2.75, 40.1, x + 4.95, 41.38)
        via_stack(c, "Metal2", "Metal5", *bx)
        rect(c, "Metal5", bx[0], bx[1], bx[2], cb["bot"][1] + 0.05)
        rect(c, "Metal2", db[2] - 0.01, db[1], rb[1][2] + 0.02, db[3])
        via_array(c, "Via1", *rb[1])
        # P and N: each top plate up into its wire at the plate's upper end, alike
        for pl in (ca, cb):
            via_array(c, "TopVia2", pl["top"][0], pl["top"][3] - 1.9, pl["top"][2], pl["top"][3])
        # G: the gate bus left to a Metal2 drop onto code line k
        rect(c, "Metal1", x + 1.0, gb[1], gb[0] + 0.01, gb[3])
        via_array(c, "Via1", x + 1.0, gb[1], x + 1.3, gb[3])
        rect(c, "Metal2", x + 1.0, YCODE[k][0], x + 1.3, gb[3])
        via_array(c, "Via2", x + 1.0, YCODE[k][0], x + 1.3, YCODE[k][1])
        # bias: both resistors' lower pads down to bias line k
        for pads in (ra, rb):
            lo = pads[0]
            rect(c, "Metal1", lo[0], YBB[k][0], lo[2], lo[3])
            via_array(c, "Via1", lo[0], YBB[k][0], lo[2], YBB[k][1])

    # --- tank wires: P over the CA row (port top left), N over the CB row (port top right) ---
    xl, xr = X0 + 0.5, X0 + (len(CODES) - 1) * PITCH + 6.85
    rect(c, "TopMetal2", xl, YP[0], xr - 1.9, YP[1])                 # past the last CA via
    nport = (xr + 0.1, YP[0], xr + 5.7, YP[1])                       # 2.0 from P
    rect(c, "TopMetal2", xl, YN[0], nport[2], YN[1])
    rect(c, "TopMetal2", nport[0], YN[0], nport[2], YP[1])
    pport = (xl, YP[0], xl + 6.0, YP[1])

    # --- dummies ------------------------------------------------------------------------
    dbl, xrl = dummy(c, tile, t, tapc, XD, XINV - 1.0)
    dummy(c, tile, t, tapc, right, right + 3.0)

    # --- divider: VDD p0 p1 p2 VM p3 p4 p5 VSS, pieces 1.42 apart, joined top and bottom --
    p = [list(map(put(c, res, 0.4 + 1.42 * j, YR), res_pads(res))) for j in range(6)]

    def join(a, b, end):
        rect(c, "Metal1", p[a][end][0], p[a][end][1], p[b][end][2], p[a][end][3])
    join(0, 1, 1)
    join(1, 2, 0)
    join(2, 3, 1)                                                    # VM
    join(3, 4, 0)
    # p4 to p5 on top over Metal3 (the dummy's drain bus is Metal2 beside them)
    for j in (4, 5):
        via_stack(c, "Metal1", "Metal3", p[j][1][0] - 0.1, 41.08, p[j][1][2] + 0.1, 41.48)
    rect(c, "Metal3", p[4][1][0] - 0.1, 41.08, p[5][1][2] + 0.1, 41.48)
    rect(c, "Metal1", p[5][0][0], YVSS[0], p[5][0][2], p[5][0][3])    # p5 to VSS
    # VDD: port on Metal3 at the left edge, p0's lower pad, Metal4 on to the inverters' lane
    via_stack(c, "Metal1", "Metal4", 0.2, 2.5, 1.1, 2.94)
    vdd = (0.0, 2.5, 1.1, 2.94)
    xv = XINV + 2.55                                                 # VDD lane (Metal1)
    rect(c, "Metal4", 0.2, 2.5, xv + 0.3, 2.94)
    via_stack(c, "Metal1", "Metal4", xv, 2.4, xv + 0.3, 3.0)
    rect(c, "Metal1", xv, 2.4, xv + 0.3, YINV[0] + 2.55)

    # --- XCM: top plate VM (TopMetal1 down to a stack over the divider's VM join), bottom
    # plate VSS (stack down to the left dummy's tie column) ------------------------------
    xcm = cells[cmim(11.5)[0]]
    pl = {n: put(c, xcm, 0.6, YCA + 4.8 - 11.5)(b) for n, b in cap_plates(xcm).items()}
    vm = (3.2, 42.4, 5.2, 43.75)
    via_stack(c, "Metal1", "TopMetal1", *vm)
    rect(c, "TopMetal1", vm[0], vm[1], vm[2], pl["top"][1] + 0.05)
    rect(c, "Metal1", p[2][1][0], p[2][1][1], p[3][1][2], vm[1] + 0.05)
    xm = XINV + 1.9                                                  # VM lane (Metal4)
    rect(c, "Metal4", vm[2] - 0.01, vm[1], xm + 0.4, vm[1] + 0.4)
    rect(c, "Metal4", xm, YINV[2] + 0.65, xm + 0.4, vm[1] + 0.4)
    gs = (xrl - 0.05, dbl[1], xrl + 0.35, pl["bot"][1] + 0.6)
    via_stack(c, "Metal2", "Metal5", *gs)
    rect(c, "Metal5", pl["bot"][2] - 0.1, pl["bot"][1], gs[2], gs[3])

    # --- inverters, code lines, bias lines, VSS -----------------------------------------
    for k in (0, 1, 2):
        inverter(c, cells, k, XINV, YINV[k])
        rect(c, "Metal3", 0.0, YCODE[k][0], X0 + (len(CODES) - 1) * PITCH + 1.5, YCODE[k][1])
        rect(c, "Metal2", XINV + BLANE[k], YBB[k][0], X0 + (len(CODES) - 1) * PITCH + XRB + 0.7,
             YBB[k][1])
    vss = (0.0, YVSS[0], x_end, YVSS[1])
    rect(c, "Metal1", *vss)

    ports = {"P": ("TopMetal2", pport), "N": ("TopMetal2", nport), "VDD": ("Metal3", vdd),
             "VSS": ("Metal1", vss)}
    for k in (0, 1, 2):
        ports[f"B{k}"] = ("Metal3", (0.0, YCODE[k][0], 1.0, YCODE[k][1]))
    return c, ports


if __name__ == "__main__":
    write_block("pp_bank3", BANK3_DEVICES, draw_bank3)
