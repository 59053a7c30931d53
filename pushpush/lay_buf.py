"""pp_buf's layout: the output buffer (spice/pp_buf.spice).

`python3 -m pushpush.lay_buf` writes build/layout/pp_buf.gds, its ports labelled.
"""
from pushpush.lay_prim import (cap_plates, cmim, mos_name, mos_tile, nmos, ptap, put, rect,
                               res_pads, rppd, tap_metal, via_array, via_stack, write_block)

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


if __name__ == "__main__":
    write_block("pp_buf", BUF_DEVICES, draw_buf)
