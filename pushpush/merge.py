"""The project's netlist of the drawn core: Magic's extraction with its fingers merged.

Magic extracts each gate finger as its own transistor (658 NMOS in pp_core where the schematic
has 44) and keeps the dummies, whose four terminals are all on VSS. Each such device is one
more PSP instance for ngspice: a 20 ns run of the oscillator took about five times its
schematic's time. This script writes the same circuit with
  - the fingers of one transistor (same model and L, same gate and bulk, the same two
    diffusion nets in either order) as one device: w, ad, as, pd and ps summed, ng counted,
    each finger's ad/as and pd/ps swapped where its drain and source are;
  - the shorted dummies left out (no terminal can carry a current or a charge);
  - every other line, the wiring capacitors among them, as Magic wrote it;
  - each device named after the schematic's instance it stands for, where its nets and size
    say which (xoi_xm1 for XOI's XM1: the flat netlist joins levels with '_' as Magic's nets
    do); the units of a bank that nets cannot tell apart take the names in schematic order.
signoff/pushpush.toml names the result as pp_core's `extracted` netlist; signoff checks that it
matches the schematic and holds Magic's capacitance.

The merge is required, not only faster: the kit's model scales each device's outer fringe
capacitance by 1/ng, as for its multi-finger PCells, so the extraction simulated finger by
finger carries more capacitance at every node and does not hold the band rows; every figure of
the project is on the merged netlist.

python3 -m pushpush.merge [IN [OUT]]   default build/extracted/pp_core.spice -> build/merged/pp_core.spice
"""
import os
import re
import sys
import tomllib

from pushpush.sim import ROOT

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
SUMMED = ["w", "ad", "as", "pd", "ps"]
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(RuntimeError):
    pass


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2).lower(), 1.0)


def params(text):
    out = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"unexpected word {item!r} among a device's parameters")
        k, v = item.split("=", 1)
        out[k.lower()] = v
    return out


KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}


def schematic_files():
    """pp_core's schematic files, as signoff/pushpush.toml lists them for its lvs."""
    with open(os.path.join(ROOT, "signoff", "pushpush.toml"), "rb") as f:
        cells = tomllib.load(f)["cell"]
    return [os.path.join(ROOT, p) for c in cells if c["name"] == "pp_core" for p in c["schematic"]]


def subckts(text):
    """{name: (ports, defaults, [(instance, nodes, model, params)])} of a SPICE text."""
    out, cur = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tok = line.split("*")[0].split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            words = tok[2:]
            ports = [w for w in words if "=" not in w and w.lower() != "params:"]
            defaults = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            cur = out[tok[1].lower()] = (ports, defaults, [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0].lower() == "x":
            args = [w for w in tok[1:] if "=" not in w]
            p = {k.lower(): v for k, v in (w.split("=", 1) for w in tok[1:] if "=" in w)}
            cur[2].append((tok[0].lower(), args[:-1], args[-1].lower(), p))
    return out


def flat_devices(subs, name="pp_core", path=(), nets=None, values=None):
    """The kit devices under NAME: (path name, [flat nets], model, {w, l})."""
    ports, defaults, body = subs[name]
    nets = nets or {p: p for p in ports}
    values = {**defaults, **(values or {})}
    out = []
    for inst, args, model, p in body:
        here = [nets.get(a, "_".join(path + (a,)).lower()) for a in args]
        p = {k: values.get(v.strip("{}").lower(), v) if v.startswith("{") else v
             for k, v in p.items()}
        if model in KIT:
            out.append(("_".join(path + (inst,)), here, model, p))
        elif model in subs:
            out += flat_devices(subs, model, path + (inst,),
                                dict(zip(subs[model][0], here)), p)
        else:
            raise MergeError(f"{name}: {inst} is of unknown subcircuit {model}")
    return out


def same_size(a, b):
    return all(abs(number(a[k]) - number(b[k])) <= 1e-3 * number(b[k])
               for k in ("w", "l") if k in a and k in b)


def adjacency(devices):
    """{net: the nets it meets through a capacitor or a resistor} of [(nodes, model, ...)]."""
    adj = {}
    for nodes, model, *_ in devices:
        if not model.startswith("sg13_lv"):
            a, b = nodes[:2]
            adj.setdefault(a, set()).add(b)
            adj.setdefault(b, set()).add(a)
    return adj


def oriented(nodes, cn, adj_e, adj_c):
    """How well a transistor's diffusion nets fit a schematic transistor's, and whether they
    fit swapped: (score, swapped). A net fits by its name, or by the named nets it meets
    through the bank's capacitors and resistors."""
    def fit(e, c):
        return 2 if e == c else len((adj_e.get(e, set()) - {e}) & adj_c.get(c, set()))
    straight = fit(nodes[0], cn[0]) + fit(nodes[2], cn[2])
    swapped = fit(nodes[0], cn[2]) + fit(nodes[2], cn[0])
    return max(straight, swapped), swapped > straight


def names(devices, schematic, adj_e=None, adj_c=None):
    """{index of DEVICES: schematic name}: the candidate of the same model and size that fits
    best (a transistor by gate, bulk and its diffusion nets, oriented; any other device by
    its nets as a set), never one that shares no net."""
    free = list(schematic)
    out = {}
    for i, (nodes, model, p) in enumerate(devices):
        def score(c):
            _, cn, cm, cp = c
            if cm != model or not same_size(p, cp):
                return -1
            if model.startswith("sg13_lv"):
                return (oriented(nodes, cn, adj_e or {}, adj_c or {})[0]
                        + (cn[1] == nodes[1]) + (cn[3] == nodes[3]))
            return len(set(cn[:2]) & set(nodes[:2]))
        best = max(free, key=score, default=None)
        if best is not None and score(best) > 0:
            out[i] = best[0]
            free.remove(best)
    return out


OTHER = re.compile(r"^(X\S+)\s+(.*?)\s+(cap_cmim|rppd)\s+(.*)$", re.I)


def merge(lines, schematic=None):
    """Returns (lines out, {'fingers': n in, 'devices': n out, 'dummies': n dropped,
    'named': n named after the schematic, 'nets': n unnamed nets named after it})."""
    out, groups, order, others, netmap = [], {}, [], [], {}
    stats = {"fingers": 0, "devices": 0, "dummies": 0, "named": 0}
    body = False
    for line in lines:
        m = MOS.match(line.strip())
        o = OTHER.match(line.strip()) if body and not m else None
        if o:
            others.append((o.group(1), o.group(2).split(), o.group(3).lower(), o.group(4)))
            continue
        if not m:
            if line.lower().startswith(".ends") and body:
                sch = schematic or []
                mos = [([grp["d"], key[1], grp["s"], key[2]], key[0],
                         {"w": f"{grp['w']}", "l": key[4]}) for key, grp in
                       ((k, groups[k]) for k in order)]
                adj_e = adjacency([(nodes, model) for _, nodes, model, _ in others])
                adj_c = adjacency([(c[1], c[2]) for c in sch])
                named = names(mos, [c for c in sch if c[2].startswith("sg13_lv")], adj_e, adj_c)
                netmap.update(unnamed_nets(mos, named, sch, adj_e, adj_c))
                rest_devs = [([netmap.get(n, n) for n in nodes], model, params(rest))
                             for _, nodes, model, rest in others]
                named_o = names(rest_devs, [c for c in sch if not c[2].startswith("sg13_lv")])
                stats["named"] = len(named) + len(named_o)
                for k, key in enumerate(order):
                    out.append(device_line(named.get(k, f"XM{k}"), key, groups[key]))
                    stats["devices"] += 1
                for j, (name, nodes, model, rest) in enumerate(others):
                    out.append(f"{named_o.get(j, name)} {' '.join(nodes)} {model} {rest}")
                body = False
            elif line.lower().startswith(".subckt"):
                body = True
            out.append(line.rstrip("\n"))
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = params(rest)
        stats["fingers"] += 1
        if d == g == s == b:
            stats["dummies"] += 1
            continue
        if "ng" in p and int(number(p["ng"])) != 1:
            raise MergeError(f"{name}: ng={p['ng']}; Magic's fingers have ng=1")
        key = (model.lower(), g, b, tuple(sorted((d, s))), p.get("l"))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "ng": 0, "rest": p, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        grp = groups[key]
        flip = d != grp["d"]
        for k in SUMMED:
            grp[SWAP[k] if flip and k in SWAP else k] += number(p.get(k, "0"))
        grp["ng"] += 1
    if body:
        raise MergeError("a .subckt without its .ends")
    stats["nets"] = len(netmap)
    renamed = []
    for line in out:
        if line[:1] in "*." or not line.strip():
            renamed.append(line)
        else:
            renamed.append(" ".join(netmap.get(t, t) for t in line.split()))
    return renamed, stats


def unnamed_nets(mos, named, schematic, adj_e, adj_c):
    """{Magic's net name: the schematic's} for the nets that LVS left unnamed (net_...) at the
    terminals of the transistors named after the schematic: a bank's units that nets cannot
    tell apart, each unit's nodes from its switch."""
    by_name = {c[0]: c[1] for c in schematic}
    out = {}
    for k, sch_name in named.items():
        cn = list(by_name[sch_name])
        if oriented(mos[k][0], cn, adj_e, adj_c)[1]:
            cn[0], cn[2] = cn[2], cn[0]
        for e, c in zip(mos[k][0], cn):
            if e.startswith("net_") and out.setdefault(e, c) != c:
                raise MergeError(f"net {e} stands for both {out[e]} and {c}")
    return out


def device_line(name, key, grp):
    model, g, b, _, l_ = key
    p = dict(grp["rest"])
    for k in SUMMED:
        p[k] = f"{grp[k]:.6g}"
    p["ng"] = str(grp["ng"])
    words = " ".join(f"{k}={v}" for k, v in p.items())
    return f"{name} {grp['d']} {g} {grp['s']} {b} {model} {words}"


def main(argv):
    src = argv[0] if argv else os.path.join(ROOT, "build", "extracted", "pp_core.spice")
    dst = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "merged", "pp_core.spice")
    if not os.path.exists(src):
        sys.exit(f"merge: {src} is missing: `make extract` writes it (signoff extract)")
    try:
        text = ""
        for path in schematic_files():
            with open(path) as f:
                text += f.read()
        with open(src) as f:
            out, stats = merge(f.readlines(), flat_devices(subckts(text)))
    except MergeError as e:
        sys.exit(f"merge: {src}: {e}")
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    with open(dst, "w") as f:
        f.write(f"* generated by pushpush/merge.py from {os.path.relpath(src, ROOT)}: Magic's "
                f"extraction with {stats['fingers']} transistor fingers as {stats['devices']} "
                f"devices ({stats['dummies']} shorted dummies left out), {stats['named']} "
                f"devices and {stats['nets']} nets named after the schematic\n")
        f.write("\n".join(out) + "\n")
    print(f"merge: {stats['fingers']} fingers -> {stats['devices']} devices, "
          f"{stats['dummies']} shorted dummies left out, {stats['named']} devices and "
          f"{stats['nets']} nets named after the schematic: {dst}")


if __name__ == "__main__":
    main(sys.argv[1:])
