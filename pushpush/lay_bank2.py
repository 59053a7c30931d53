"""pp_bank2's layout: the resonator's 2-bit switched MIM bank between X and Y (spice/pp_bank2.spice).

Floorplan (x = 0 is the units' axis of symmetry):
  CA column (X top plates, A bottom plates) | switch array | CB column (Y top plates, B bottom plates)
  The switch array is vertical: dummy, U1A (R1), U0 (R0), U1B (R1), dummy, each unit beside its
  own pair of MIMs, so A and B are short Metal5 stubs; X and Y are TopMetal2 over the columns.
  Bias resistors RA/RB stand upright outside the columns (mirror images); the divider RM1/RM2
  (3 x 38 um each) left of the RA's; XCM bottom right; the two inverters bottom centre.
  X and Y are both top plates (schematic: XCA P A, XCB N B; review K4), so the two columns are
  mirror images about x = 0 but for the switch straps' heights: the bottom plates, and their
  parasitic to the substrate, are on the switch nodes, and X and Y load alike.
Run: python3 -m pushpush.lay_bank2  (writes build/layout/pp_bank2.gds)
"""
import gdstk

from pushpush.lay_prim import (boxes, cap_plates, cmim, mos_name, mos_tile, nmos, ntap, pmos, ptap,
                               put, rect, res_pads, rppd, tap_metal, via_array, via_stack,
                               write_block)

SW = nmos(78, 0.13, 26)            # unit switch: Ron 9 ohm (26 fingers of 3 um)
BANK2_DEVICES = dict([SW, nmos(0.5, 0.13, 1), pmos(1, 0.13, 1), cmim(11), cmim(11.5),
                      rppd(0.5, 38), ptap(13.6, 0.3), ptap(78.0, 0.3), ntap(1, 2)])

XC = 9.8           # inner edge of the MIM columns' Metal5 (room for gate line, VSS rail, stacks)
MP = 13.0          # MIM pitch: 12.2 um plates, top plates 1.96 apart (TM1.b 1.64)
P = 6.5            # switch slot pitch
YC = MP + 6.1      # the array's centre: the middle plate's centre
RP = 1.4           # rppd column pitch (SalBlock space 0.42)
C0 = 25.5          # first rppd column's centre
YR = -0.25         # rppd cells' origin: pads at -0.68..-0.38 and 37.88..38.18
YTOP = 41.0        # block top: X and Y TopMetal2 reach it
YBOT = -4.6        # block bottom: the VSS strip
LV = {"RB1": -1.3, "RB0": -2.0, "VM": -2.7, "VDD": -3.4}   # Metal4 levels of the bottom lines


def draw_bank2(cells):
    c = gdstk.Cell("pp_bank2")
    # --- MIM columns: plate k = 0 (U1B), 1 (U0), 2 (U1A) from the bottom --------------------
    mim = cells[cmim(11)[0]]
    pl = cap_plates(mim)
    ca, cb = [], []                        # per k: {"top": TM1 box, "bot": Metal5 box}
    for k in range(3):
        ca.append({n: put(c, mim, -XC - 11.6, k * MP + 0.6)(b) for n, b in pl.items()})
        cb.append({n: put(c, mim, XC + 0.6, k * MP + 0.6)(b) for n, b in pl.items()})
    # X: TopMetal2 over the CA column, TopVia2 onto each top plate
    xbus = (-XC - 12.2, 0.0, -XC, YTOP)
    rect(c, "TopMetal2", *xbus)
    for p in ca:
        via_array(c, "TopVia2", *p["top"])

    # --- switch array: slots i = 2 (dummy), 1 (U1A), 0 (U0), -1 (U1B), -2 (dummy) ------------
    sw = cells[SW[0]]
    tile, t = mos_tile("pp_bank2_sw", sw, 26)
    tap = cells[ptap(13.6, 0.3)[0]]
    wt = boxes(sw, "Activ")
    wt = max(b[2] for b in wt)            # 13.56
    x0 = -wt / 2
    rail = 8.0, 8.5                       # VSS rails (Metal1), both gaps
    gline = 7.25, 7.75                    # gate lines (Metal3): R1 left, R0 right
    for i in (2, 1, 0, -1, -2):
        y0 = YC + i * P - 1.5
        mv = put(c, tile, x0, y0)
        (_, sb), (_, gb), (_, db) = [(l, mv(b)) for l, b in (t["S"], t["G"], t["D"])]
        tm = put(c, tap, x0 - 0.02, y0 - 1.85)(tap_metal(tap))
        rect(c, "Metal1", -rail[1], tm[1], rail[1], tm[3])          # ptap row to both rails
        if i in (2, -2):                  # dummy: gate, source, drain on VSS
            rect(c, "Metal1", sb[0], tm[1], sb[2], sb[3])
            rect(c, "Metal1", -rail[1], gb[1], rail[1], gb[3])
            rect(c, "Metal2", -rail[1], db[1], rail[1], db[3])
            for s in (-1, 1):
                via_array(c, "Via1", s * rail[0], db[1], s * rail[1], db[3])
            continue
        # S strap (B, exits right) and D strap (A, exits left), Metal1/2 up to Metal5
        ss = (sb[0], sb[1] - 0.6, sb[2], sb[3])
        rect(c, "Metal1", *ss)
        via_stack(c, "Metal1", "Metal5", *ss)
        ds = (db[0], db[1], db[2], db[3] + 0.3)
        via_stack(c, "Metal2", "Metal5", *ds)
        k = i + 1
        # A: Metal5 from the D strap into CA's bottom plate (jog down for U1B)
        bot = ca[k]["bot"]
        if ds[1] >= bot[1] + 0.3 and ds[3] <= bot[3] - 0.3:
            rect(c, "Metal5", bot[2] - 0.5, ds[1], ds[0] + 0.2, ds[3])
        else:
            rect(c, "Metal5", -8.9, ds[1], ds[0] + 0.2, ds[3])
            rect(c, "Metal5", -8.9, bot[3] - 1.7, -7.0, ds[3])
            rect(c, "Metal5", bot[2] - 0.5, bot[3] - 1.7, -7.0, bot[3] - 0.6)
        # B: Metal5 from the S strap into CB's bottom plate, A's image (jog up for U1A, whose
        # S strap is beside the plate below)
        bot = cb[k]["bot"]
        if ss[1] >= bot[1] + 0.3 and ss[3] <= bot[3] - 0.3:
            rect(c, "Metal5", ss[2] - 0.2, ss[1], bot[0] + 0.5, ss[3])
        else:
            rect(c, "Metal5", ss[2] - 0.2, ss[1], 8.9, ss[3])
            rect(c, "Metal5", 7.0, ss[1], 8.9, bot[1] + 1.7)
            rect(c, "Metal5", 7.0, bot[1] + 0.6, bot[0] + 0.5, bot[1] + 1.7)
        # gate: Metal1 out of the bus to the gate line (R1 left for U1A/U1B, R0 right for U0)
        s = 1 if i == 0 else -1
        gx = gline if s > 0 else (-gline[1], -gline[0])
        if s > 0:
            rect(c, "Metal1", gb[2] - 0.01, gb[1], gx[1], gb[3])
        else:
            rect(c, "Metal1", gx[0], gb[1], gb[0] + 0.01, gb[3])
        via_stack(c, "Metal1", "Metal3", gx[0], gb[1] - 0.07, gx[1], gb[3] + 0.07)
    ytop_r1 = YC + P - 1.5 + 3.6
    ytop_r0 = YC - 1.5 + 3.6
    rect(c, "Metal3", -gline[1], YBOT, -gline[0], ytop_r1)           # R1 line
    rect(c, "Metal3", gline[0], YBOT, gline[1], ytop_r0)             # R0 line
    ydt = YC + 2 * P - 1.5 + 4.25                 # up to the top dummy's drain bus
    for s in (-1, 1):
        rect(c, "Metal1", min(s * rail[0], s * rail[1]), YBOT + 0.3,
             max(s * rail[0], s * rail[1]), ydt)

    # --- Y: TopMetal2 over the CB column, TopVia2 onto each top plate (X's image) ---------------
    ybus = (XC, 0.0, XC + 12.2, YTOP)
    rect(c, "TopMetal2", *ybus)
    for p in cb:
        via_array(c, "TopVia2", *p["top"])
    yport = (ybus[0], YTOP - 2.4, ybus[2], YTOP)

    # --- bias resistors and divider ----------------------------------------------------------
    res = cells[rppd(0.5, 38)[0]]
    def col(j, side):
        x = side * (C0 + j * RP)
        lo, hi = map(put(c, res, x - 0.25, YR), res_pads(res))
        return x, lo, hi
    lcol = [col(j, -1) for j in range(9)]
    rcol = [col(j, 1) for j in range(3)]
    # A/B to the resistors' upper pads: Metal3 verticals in the channel, Metal2 levels on top
    for side, cols in ((-1, lcol), (1, rcol)):
        for j in range(3):
            k = 2 - j                                   # column 0: U1A, 1: U0, 2: U1B
            xv = side * (XC + 12.2 + 0.7 + 0.8 * j)
            lev = 38.7 + 0.7 * j
            xr, lo, hi = cols[j]
            rect(c, "Metal1", hi[0], hi[1], hi[2], lev + 0.2)
            via_array(c, "Via1", hi[0], lev - 0.2, hi[2], lev + 0.2)
            rect(c, "Metal2", min(xr, xv) - 0.25, lev - 0.2, max(xr, xv) + 0.25, lev + 0.2)
            via_array(c, "Via2", xv - 0.25, lev - 0.2, xv + 0.25, lev + 0.2)
            rect(c, "Metal3", xv - 0.25, lev - 0.2, xv + 0.25, lev + 0.2)
            # A (B): from CA's (CB's) bottom plate by a Metal5 tab at the column's outer edge
            bot = (ca if side < 0 else cb)[k]["bot"]
            yt = (bot[1] + bot[3]) / 2 + 2.0
            edge = bot[0] + 0.5 if side < 0 else bot[2] - 0.5
            rect(c, "Metal5", xv - side * 0.3, yt - 0.3, edge, yt + 0.3)
            via_stack(c, "Metal3", "Metal5", xv - 0.3, yt - 0.3, xv + 0.3, yt + 0.3)
            rect(c, "Metal3", xv - 0.15, yt, xv + 0.15, lev + 0.2)
    # lower pads: RBk on Metal4 lines (column 0, 2: RB1; 1: RB0)
    def down(pad, lev, metal="Metal4"):
        rect(c, "Metal1", pad[0], lev - 0.25, pad[2], pad[3])
        via_stack(c, "Metal1", metal, pad[0], lev - 0.25, pad[2], lev + 0.25)
    for cols in (lcol, rcol):
        for j, net in ((0, "RB1"), (1, "RB0"), (2, "RB1")):
            down(cols[j][1], LV[net])
    # divider: c8 low = VDD, c8-c7 high, c7-c6 low, c6 high = VM = c5 high, c5-c4 low,
    # c4-c3 high, c3 low = VSS
    def jump(a, b, which):
        pa, pb = lcol[a][which], lcol[b][which]
        rect(c, "Metal1", min(pa[0], pb[0]), pa[1], max(pa[2], pb[2]), pa[3])
    jump(8, 7, 2); jump(7, 6, 1); jump(6, 5, 2); jump(5, 4, 1); jump(4, 3, 2)
    xvm = (lcol[5][0] + lcol[6][0]) / 2
    hi6 = lcol[6][2]
    rect(c, "Metal1", xvm - 0.15, LV["VM"] - 0.25, xvm + 0.15, hi6[3])
    via_stack(c, "Metal1", "Metal4", xvm - 0.23, LV["VM"] - 0.25, xvm + 0.23, LV["VM"] + 0.25)
    down(lcol[8][1], LV["VDD"])
    x8 = lcol[8][0]
    vdd_port = (x8 - 0.25, YBOT, x8 + 0.25, LV["VDD"] + 0.25)
    rect(c, "Metal3", *vdd_port)
    lo3 = lcol[3][1]
    rect(c, "Metal1", lo3[0], YBOT + 0.3, lo3[2], lo3[3])              # VSS

    # --- inverters: I1 left (R1), I0 right (R0); PMOS sources on VM, wells on VDD ------------
    tn, pn = mos_tile("pp_bank2_invn", cells[mos_name("nmos", 0.5, 0.13, 1)], 1)
    tp, pp = mos_tile("pp_bank2_invp", cells[mos_name("pmos", 1, 0.13, 1)], 1)
    yn, yp = -3.0, -3.1
    for s, xn, xp, rb, gx in ((-1, -6.2, -4.4, "RB1", -gline[1]), (1, 5.39, 3.59, "RB0", gline[1])):
        mn, mp = put(c, tn, xn, yn), put(c, tp, xp, yp)
        nS, nG, nD = (mn(pn[k][1]) for k in "SGD")
        pS, pG, pD = (mp(pp[k][1]) for k in "SGD")
        rect(c, "Metal1", nS[0], YBOT + 0.3, nS[2], nS[3])             # NMOS source to VSS
        # gates: Metal1 from both buses to the gate line
        if s < 0:
            rect(c, "Metal1", gx, nG[1], xp - 0.2, pG[3])
            rect(c, "Metal1", xp - 0.2, pG[1], pG[2], pG[3])
            via_stack(c, "Metal1", "Metal3", gx, nG[1] + 0.03, gx + 0.5, pG[3] - 0.03)
        else:
            rect(c, "Metal1", xp + 1.01, nG[1], gx, pG[3])
            rect(c, "Metal1", pG[0], pG[1], xp + 1.01, pG[3])
            via_stack(c, "Metal1", "Metal3", gx - 0.5, nG[1] + 0.03, gx, pG[3] - 0.03)
        # drains: one Metal2 bar, up to its RB line (Metal3 jog)
        dx0, dx1 = min(nD[0], pD[0]), max(nD[2], pD[2])
        rect(c, "Metal2", dx0, nD[1], dx1, pD[3])
        xj = -5.2 if s < 0 else 4.6
        ly = LV[rb]
        via_array(c, "Via2", xj, nD[1], xj + 0.6, pD[3])
        rect(c, "Metal3", xj, min(ly - 0.25, nD[1]), xj + 0.6, max(ly + 0.25, pD[3]))
        via_array(c, "Via3", xj, ly - 0.25, xj + 0.6, ly + 0.25)
        rect(c, "Metal4", xj, ly - 0.25, xj + 0.6, ly + 0.25)
        # PMOS source: Metal1 bus up to Metal3, Metal3 to the VM line
        via_stack(c, "Metal1", "Metal3", pS[0], pS[1], pS[2], pS[3])
        xs = (pS[0], pS[0] + 0.54) if s < 0 else (pS[2] - 0.54, pS[2])
        rect(c, "Metal3", xs[0], pS[1], xs[1], LV["VM"] + 0.25)
        via_array(c, "Via3", xs[0], LV["VM"] - 0.25, xs[1], LV["VM"] + 0.25)
    nt = cells[ntap(1, 2)[0]]
    ntm = put(c, nt, -0.5, -3.3)(tap_metal(nt))        # its nBuLay 0.5 from the ptap row (NBL.f)
    rect(c, "NWell", -4.71, -3.54, 4.71, -0.86)
    via_stack(c, "Metal1", "Metal4", ntm[0], LV["VDD"] - 0.25, ntm[2], LV["VDD"] + 0.2)
    rect(c, "Metal1", ntm[0], LV["VDD"] - 0.25, ntm[2], ntm[3])

    # --- XCM: bottom right; top plate (VM) by TopMetal2 down to a stack on the VM line --------
    xcm = cells[cmim(11.5)[0]]
    xm0 = rcol[2][0] + 1.7
    xp_ = {n: put(c, xcm, xm0 + 0.6, 1.6)(b) for n, b in cap_plates(xcm).items()}
    vstk = (xm0 + 1.0, -3.9, xm0 + 3.0, -1.9)
    via_stack(c, "Metal4", "TopMetal2", *vstk)
    t2 = (vstk[0], vstk[1], xp_["top"][2] - 0.5, xp_["top"][3] - 0.5)
    rect(c, "TopMetal2", *t2)
    via_array(c, "TopVia2", xp_["top"][0], xp_["top"][1], t2[2], t2[3])
    gnd = (xp_["bot"][2] - 2.5, YBOT, xp_["bot"][2] - 0.5, YBOT + 0.6)
    via_stack(c, "Metal1", "Metal5", *gnd)
    rect(c, "Metal5", gnd[0], gnd[1], gnd[2], xp_["bot"][1] + 1.0)

    # --- bottom lines (Metal4) and the VSS strip with its ptap row ----------------------------
    rect(c, "Metal4", lcol[2][0] - 0.25, LV["RB1"] - 0.2, rcol[2][0] + 0.25, LV["RB1"] + 0.2)
    rect(c, "Metal4", lcol[1][0] - 0.25, LV["RB0"] - 0.2, rcol[1][0] + 0.25, LV["RB0"] + 0.2)
    rect(c, "Metal4", xvm - 0.25, LV["VM"] - 0.2, vstk[2], LV["VM"] + 0.2)
    rect(c, "Metal4", x8 - 0.25, LV["VDD"] - 0.2, ntm[2], LV["VDD"] + 0.2)
    xl, xr = x8 - 0.7, xp_["bot"][2]
    bt = cells[ptap(78.0, 0.3)[0]]
    put(c, bt, xl + 0.2, YBOT + 0.15)
    vss = (xl, YBOT, xr, YBOT + 0.6)
    rect(c, "Metal1", *vss)

    ports = {"X": ("TopMetal2", (xbus[0], YTOP - 2.4, xbus[2], YTOP)),
             "Y": ("TopMetal2", yport),
             "R1": ("Metal3", (-gline[1], YBOT, -gline[0], YBOT + 0.6)),
             "R0": ("Metal3", (gline[0], YBOT, gline[1], YBOT + 0.6)),
             "VDD": ("Metal3", (vdd_port[0], YBOT, vdd_port[2], YBOT + 0.6)),
             "VSS": ("Metal1", vss)}
    return c, ports


if __name__ == "__main__":
    write_block("pp_bank2", BANK2_DEVICES, draw_bank2)
