"""pp_osc's layout: one core's cross-coupled pair, varactors and their MIMs (spice/pp_osc.spice).

`python3 -m pushpush.lay_osc` writes build/layout/pp_osc.gds, its ports labelled.
"""
from pushpush.lay_prim import (boxes, cap_plates, cmim, mos_name, mos_tile, nmos, ptap, put, rect,
                               res_pads, rppd, tap_metal, via_array, via_stack, write_block)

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


if __name__ == "__main__":
    write_block("pp_osc", OSC_DEVICES, draw_osc)
