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
                for net in (plus, minus):
                    caps[(net, "vss")] = caps.get((net, "vss"), 0.0) + farad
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

    # Nets that only capacitors reach, such as dummy metal, get a DC path
    # so that the operating point is defined
    cap_nets = {n for pair in caps for n in pair} - set(SUPPLY)
    floating = sorted(cap_nets - device_nets - set(ports))

    out = [f"* {cell}, generated by layout/pex_netlist.py from Magic's extraction",
           f".subckt {cell} {' '.join(ports)}"]
    for index, ((model, d, g, s, b, size), group) in enumerate(mos.items()):
        count = group["count"]
        areas = " ".join(f"{a}={group[a] / count:.6g}" for a in AREAS)
        sizes = " ".join(f"{k}={v}" for k, v in size)
        out.append(f"XM{index} {d} {g} {s} {b} {model} {sizes} m={count} {areas} pre_layout=0")
    for index, (nets, model, params) in enumerate(others):
        sizes = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"XD{index} {' '.join(nets)} {model} {sizes}")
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
          f"{lumped} couplings under {LUMP_F * 1e15:g} fF moved to ground")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
