# ==============================================================================================
# merge_fingers.py: one device for each set of parallel MOS fingers
# ==============================================================================================
"""Merge the single fingers of Magic's extraction into m copies of one finger a device, because 292
separate fingers in one gain cell made a whole-driver transient too slow to finish.

usage: merge_fingers.py SOURCE.spice TARGET.spice CELL [SCHEMATIC.spice]
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
# nets inside generated devices are named CELL.PORT: ngspice reads the dot as hierarchy
NODE_DOT = re.compile(r"(?<=\s)([A-Za-z]\w*)\.(?=[A-Za-z]\w*(\s|$))")
# capacitors of zero, dropped
ZERO_CAP = re.compile(r"^C\S*\s+\S+\s+\S+\s+0$")
# unnamed nets end in '#', which ngspice does not take in a node name
NODE_HASH = re.compile(r"(?<=\s)(a_[\w]+)#(?=\s|$)")
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "m": 1e-3, "f": 1e-15, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not m or m[2].lower() not in SCALE:
        raise ValueError(f"merge_fingers: cannot read the value {text!r}")
    return float(m[1]) * SCALE[m[2].lower()]


def schematic_names(path):
    """{(model, gate, bulk, {drain, source}): instance name} of the schematic's MOS devices."""
    names = {}
    for line in open(path):
        m = MOS.match(line.strip())
        if m:
            name, d, g, s, b, model, _ = m.groups()
            names[(model.lower(), g, b, frozenset((d, s)))] = name
    return names


def main(source, target, cell, schematic=None):
    groups = {}
    order = []
    kept = []
    subckt = None
    for line in open(source):
        line = NODE_HASH.sub(r"\1", NODE_DOT.sub(r"\1_", line.rstrip("\n")))
        if line.lower().startswith(".subckt"):
            words = line.split()
            subckt = words[1]
            line = " ".join([".subckt", cell] + words[2:])
        m = MOS.match(line)
        if not m:
            if not ZERO_CAP.match(line):
                kept.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        params = {k.lower(): value(v) for k, v in re.findall(r"(\w+)=(\S+)", rest)}
        if params.get("m", 1) != 1 or "w" not in params or "l" not in params:
            raise ValueError(f"merge_fingers: {name} is not a single finger")
        # Fingers with the same gate, bulk, width, length and source-drain pair become m copies of
        # one finger with their mean junction areas and perimeters, which simulates as the separate
        # fingers do. m is used rather than ng, because the kit's models divide edge terms by ng.
        key = (model.lower(), g, b, frozenset((d, s)), round(params["l"] * 1e9), round(params["w"] * 1e9))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "g": g, "b": b, "model": model, "l": params["l"],
                           "ng": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        merged = groups[key]
        swapped = d != merged["d"]
        merged["ng"] += 1
        merged["w"] += params["w"]
        merged["ad"] += params.get("as" if swapped else "ad", 0.0)
        merged["as"] += params.get("ad" if swapped else "as", 0.0)
        merged["pd"] += params.get("ps" if swapped else "pd", 0.0)
        merged["ps"] += params.get("pd" if swapped else "ps", 0.0)
    if subckt is None or not groups:
        sys.exit(f"merge_fingers: no subcircuit or no MOS device in {source}")
    # Nets that no device touches are the bodies of the rhigh bars, which hold only
    # capacitors and have no DC path: each body's capacitance is split between the two
    # ends of its own bar.
    ports = set()
    wired = set()
    bars = []
    for k in kept:
        words = k.split()
        if k.lower().startswith(".subckt"):
            ports.update(words[2:])
        elif words and words[0][0] in "Xx":
            nodes = [t for t in words[1:] if "=" not in t]
            wired.update(nodes[:-1])
            if nodes[-1].lower() in ("rhigh", "rppd", "rsil"):
                bars.append(nodes[:2])
    for g in groups.values():
        wired.update((g["d"], g["g"], g["s"], g["b"]))
    coupled = {}
    for k in kept:
        words = k.split()
        if words and words[0][0] in "Cc":
            c = value(words[3])
            for a, b in ((words[1], words[2]), (words[2], words[1])):
                coupled.setdefault(a, {})
                coupled[a][b] = coupled[a].get(b, 0.0) + c
    ends = {}
    for net, others in coupled.items():
        if net in wired or net in ports:
            continue
        # a body couples most to the ends of its own bar
        own = [bar for bar in bars if bar[0] in others and bar[1] in others]
        if not own:
            sys.exit(f"merge_fingers: the unwired net {net} is not the body of a resistor")
        ends[net] = max(own, key=lambda bar: others[bar[0]] + others[bar[1]])
    head = []
    split = 0
    for k in kept:
        words = k.split()
        if k.lower().startswith(".ends"):
            continue
        if not (words and words[0][0] in "Cc") or not (words[1] in ends or words[2] in ends):
            head.append(k)
            continue
        split += 1
        sides = [ends.get(n, [n]) for n in words[1:3]]
        part = value(words[3]) / (len(sides[0]) * len(sides[1]))
        for i, a in enumerate(sides[0]):
            for j, b in enumerate(sides[1]):
                if a != b:
                    head.append(f"{words[0]}_{i}{j} {a} {b} {part:.6g}")
    # Magic numbers and orders the capacitors, and the two nodes of each, differently from one build
    # to the next, and the order of a netlist's elements steers ngspice's operating-point search:
    # each capacitor is written with its nodes sorted, the capacitors sorted by nodes and value and
    # numbered in that order, so that every build simulates the same netlist.
    is_cap = lambda ln: ln.split()[:1] != [] and ln.split()[0][0] in "Cc"
    caps = sorted((sorted(ln.split()[1:3]), value(ln.split()[3]), ln.split()[3]) for ln in head if is_cap(ln))
    head = [ln for ln in head if not is_cap(ln)]
    head += [f"C{i} {a} {b} {text}" for i, ((a, b), _, text) in enumerate(caps)]
    # Each merged device takes its schematic instance's name, so that benches can probe it
    # (@n.xdut.xcell1.xm1p.nsg13_lv_nmos[gm]). pre_layout=0, because the wiring capacitance is
    # extracted and the kit's models then drop their own estimate of it.
    names = schematic_names(schematic) if schematic else {}
    devices = []
    for i, key in enumerate(order):
        g = groups[key]
        n = g["ng"]
        name = names.get((key[0], g["g"], g["b"], key[3]), f"XD{i}")
        devices.append(f"{name} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} w={g['w'] / n:.6g} l={g['l']:.6g} "
                       f"ad={g['ad'] / n:.6g} as={g['as'] / n:.6g} pd={g['pd'] / n:.6g} ps={g['ps'] / n:.6g} m={n} "
                       f"pre_layout=0")
    with open(target, "w") as fh:
        fh.write(f"* Generated by layout/merge_fingers.py from {source}: do not edit.\n")
        fh.write("\n".join(head + devices + [".ends"]) + "\n")
    print(f"merge_fingers: {sum(g['ng'] for g in groups.values())} fingers into {len(groups)} devices, "
          f"{split} capacitors of resistor bodies split between their bars' ends, in {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: merge_fingers.py SOURCE.spice TARGET.spice CELL [SCHEMATIC.spice]")
    main(*sys.argv[1:])
