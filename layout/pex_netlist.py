# ----------------------------------------------------------------------------
# pex_netlist.py   simulation netlist from Magic's extraction
# ----------------------------------------------------------------------------
"""Turn Magic's flat extraction of integrator1 into the netlist that the
benches simulate.

Magic writes every finger and every unit of a multiplied device as its own
instance, about 315 MOS devices where the schematic evaluates 67. Fingers
that share all four nets and their size are merged into one instance with
m, which ngspice evaluates once; their drain and source areas are averaged,
so the totals stay exact, and the kit's mismatch model scales with m as it
does in the schematic. Devices with all four terminals on one net and
capacitors with both plates on one net are dropped, because they carry no
current and no charge. MIM units stay separate, so each keeps its own
mismatch draw. MOS devices take pre_layout=0, because the extraction holds
the wiring that the model's pre-layout estimate would add again.

Merged devices are named after the schematic device that they match by
model, length, total width and the nets already known, starting from the
ports and the inner labels that the drawing script writes, and each match
names the nets that it fixes. Benches can then probe inner nets and device
noise by their flattened schematic names (xota_tail, xota_xmp1).

Coupling capacitors under 1 fF between two signal nets are moved to ground
at both ends, so every net keeps its total load. They are about 800 of the
940 couplings but only 0.1 pF of the 3.4 pF of wiring, and each one adds a
pair of off-diagonal terms to the matrix of every whole-circuit time point.

usage: pex_netlist.py MAGIC_SPICE SCHEMATIC_SPICE OUT
"""

import re
import sys
from collections import OrderedDict

PINS    = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rhigh": 3}
AREAS   = ("ad", "as", "pd", "ps")
SUPPLY  = ("vdd", "vss")
LUMP_F  = 1e-15


def lines_of(path):
    joined = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    return joined


def subckt_ports(path, cell):
    for line in lines_of(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    sys.exit(f"{path}: no .subckt {cell}")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text)
    if not match:
        sys.exit(f"value not read: {text}")
    number, unit = match.groups()
    return float(number) * scale.get(unit, 1.0)


def flat_devices(path, cell):
    """MOS devices of the schematic, flattened, with their nets"""
    cells = {}
    current = None
    for line in lines_of(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = cells.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif head == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            current["lines"].append(words)

    def walk(name, nets, prefix):
        body = cells[name]
        local = dict(zip(body["ports"], nets))
        for words in body["lines"]:
            if not words[0].lower().startswith("x"):
                continue
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1]
            pins = [local.get(n, prefix + n) for n in plain[:-1]]
            if model in cells:
                yield from walk(model, pins, prefix + words[0].lower() + "_")
            elif model.startswith("sg13_lv_"):
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                width = value(params["w"]) * int(params.get("m", "1"))
                yield prefix + words[0].lower(), model, pins, width, value(params["l"])

    if cell not in cells:
        sys.exit(f"{path}: no .subckt {cell}")
    top = cells[cell]["ports"]
    return list(walk(cell, top, ""))


def match_devices(groups, schematic):
    """names for the merged groups, and the nets that the matches fix"""
    known = {n for _, _, pins, _, _ in schematic for n in pins}
    rename = {}
    names = {}
    free = list(schematic)
    progress = True
    while progress:
        progress = False
        for key, group in groups.items():
            if key in names:
                continue
            model, d, g, s, b, size = key
            params = dict(size)
            width = value(params["w"]) * group["count"]
            length = value(params["l"])
            nets = [rename.get(n, n) for n in (d, g, s, b)]
            found = []
            for device in free:
                flat, smodel, pins, swidth, slength = device
                if smodel != model or abs(slength - length) > 1e-3 * slength:
                    continue
                if abs(swidth - width) > 0.01 * swidth:
                    continue
                for order in (pins, [pins[2], pins[1], pins[0], pins[3]]):
                    if all(e == p or e not in known for e, p in zip(nets, order)):
                        found.append((device, order))
                        break
            if len(found) != 1:
                continue
            device, order = found[0]
            free.remove(device)
            names[key] = device[0]
            for e, p in zip(nets, order):
                if e not in known:
                    rename[e] = p
            progress = True
    return names, rename


class Names:
    """ngspice-safe net names, checked for collisions"""

    def __init__(self):
        self.seen = {}

    def __call__(self, net):
        safe = re.sub(r"[^A-Za-z0-9_]", "_", net)
        if self.seen.setdefault(safe, net) != net:
            sys.exit(f"nets {net} and {self.seen[safe]} both map to {safe}")
        return safe


def main(magic_path, schematic_path, out_path):
    cell = "integrator1"
    ports = subckt_ports(schematic_path, cell)
    name = Names()

    header = None
    mos = OrderedDict()
    others = []
    caps = OrderedDict()
    device_nets = set()
    dropped = 0
    lumped = 0

    for line in lines_of(magic_path):
        words = line.split()
        head = words[0].lower()
        if line.startswith("*") or head == ".ends" or head == ".end":
            continue
        if head == ".subckt":
            header = words[2:]
            continue
        if head.startswith("x"):
            model = next((w for w in words if w in PINS), None)
            if model is None:
                sys.exit(f"device not known: {line}")
            at = words.index(model)
            nets = [name(n) for n in words[1:at]]
            if len(nets) != PINS[model]:
                sys.exit(f"{len(nets)} nets on {model}: {line}")
            params = OrderedDict(w.split("=", 1) for w in words[at + 1:])
            if len(set(nets)) == 1 or (model == "cap_cmim" and nets[0] == nets[1]):
                dropped += 1
                continue
            device_nets.update(nets)
            if not model.startswith("sg13_lv_"):
                others.append((nets, model, params))
                continue
            drain, gate, source, bulk = nets
            if source < drain:
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            size = tuple((k, v) for k, v in params.items() if k not in AREAS)
            key = (model, drain, gate, source, bulk, size)
            group = mos.setdefault(key, {"count": 0, **{a: 0.0 for a in AREAS}})
            group["count"] += 1
            for area in AREAS:
                group[area] += value(params[area])
            continue
        if head.startswith("c"):
            plus, minus = sorted(name(n) for n in words[1:3])
            farad = value(words[3])
            if plus == minus:
                dropped += 1
                continue
            if farad < LUMP_F and plus not in SUPPLY and minus not in SUPPLY:
                for end in (plus, minus):
                    pair = tuple(sorted((end, "vss")))
                    caps[pair] = caps.get(pair, 0.0) + farad
                lumped += 1
                continue
            caps[(plus, minus)] = caps.get((plus, minus), 0.0) + farad
            continue
        sys.exit(f"line not read: {line}")

    if header is None:
        sys.exit(f"{magic_path}: no .subckt line")
    missing = sorted(set(ports) - set(header))
    if missing:
        sys.exit(f"ports missing from the extraction: {' '.join(missing)}")

    names, rename = match_devices(mos, flat_devices(schematic_path, cell))
    net = lambda n: rename.get(n, n)
    caps_named = OrderedDict()
    for (plus, minus), farad in caps.items():
        pair = tuple(sorted((net(plus), net(minus))))
        caps_named[pair] = caps_named.get(pair, 0.0) + farad
    caps = caps_named
    device_nets = {net(n) for n in device_nets}

    # Nets that only capacitors reach, such as dummy metal, get a DC path
    # so that the operating point is defined
    cap_nets = {n for pair in caps for n in pair} - set(SUPPLY)
    floating = sorted(cap_nets - device_nets - set(ports))

    out = [f"* {cell}, generated by layout/pex_netlist.py from Magic's extraction",
           f".subckt {cell} {' '.join(ports)}"]
    for index, (key, group) in enumerate(mos.items()):
        model, d, g, s, b, size = key
        count = group["count"]
        areas = " ".join(f"{a}={group[a] / count:.6g}" for a in AREAS)
        sizes = " ".join(f"{k}={v}" for k, v in size)
        label = names.get(key, f"XM{index}")
        pins = " ".join(net(n) for n in (d, g, s, b))
        out.append(f"{label} {pins} {model} {sizes} m={count} {areas} pre_layout=0")
    for index, (nets, model, params) in enumerate(others):
        sizes = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"XD{index} {' '.join(net(n) for n in nets)} {model} {sizes}")
    for index, ((plus, minus), farad) in enumerate(caps.items()):
        out.append(f"CP{index} {plus} {minus} {farad:.6g}")
    for index, net in enumerate(floating):
        out.append(f"RF{index} {net} vss 1e15")
    out.append(f".ends {cell}")
    open(out_path, "w").write("\n".join(out) + "\n")

    merged = sum(g["count"] for g in mos.values())
    print(f"{out_path}: {merged} MOS fingers in {len(mos)} instances, "
          f"{len(others)} other devices, {len(caps)} capacitors, "
          f"{len(floating)} floating nets, {dropped} shorted elements dropped, "
          f"{lumped} couplings under {LUMP_F * 1e15:g} fF moved to ground, "
          f"{len(names)} of {len(mos)} instances named from the schematic")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
