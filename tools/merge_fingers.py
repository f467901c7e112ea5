#!/usr/bin/env python3
"""Merge the per-finger MOSFETs of a Magic extraction into the schematic's multi-finger devices.

Magic extracts each finger of a kit generator's device as a device of its own (the drawn TIA:
636 devices where its schematic has 70), which makes a whole-circuit transient several times
slower. Fingers in parallel (same model, length, gate and bulk, and the same two diffusion nets
in either order) whose schematic device is one multi-finger device are merged back into it:

    w = sum of the fingers' w,  nf = number of fingers,
    ad, as, pd, ps = sums, each finger's drain-side values taken on the merged device's drain.

The kit bins a device with nf fingers by its total width, so only fingers whose schematic
device has nf > 1 with the same total are merged (a schematic of several single-finger
instances stays as single fingers: merging them would move their bin).

Dummies that carry no current are left out, as LVS leaves them out: a device whose four
terminals are one net, and a device whose drain, gate and source are one net that no other
device, resistor or port touches (a floating dummy at a row's end). A floating dummy's own 7 to
10 fF of gate and junction capacitance holds its net near its bulk, so the capacitors from
other nets to that net load them as capacitors to the bulk: they are moved onto the bulk net
(slightly more load than the series pair they stand for). Each such device costs a whole-circuit
transient as much as a working one (the drawn TIA: 26 of its 103 MOSFETs, a fifth of the run
time). Dummies that stay (drain, gate and source on one net, the bulk elsewhere, so that their
junctions load that net) are merged like fingers when they are in parallel: same model, length,
net and bulk, the sum of their widths and areas on one device of as many fingers (the same
width a finger, so the same bin); the drawn TIA's 16 tail dummies become one. Every other
element is copied unchanged. Usage:

    merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice

A group of parallel fingers that matches no schematic multi-finger device (same model, length
and total width, as many fingers) is not merged: its fingers are written out as the separate
devices they are, with their own widths and areas (the matched mirror devices, drawn as separate
2 um instances, stay so). Whether the drawing's devices are the schematic's is LVS's to judge,
not this script's. Fails (exit 1, reason on stderr) on a MOSFET line without w, l, ad, as, pd or
ps, a number it cannot read, or an extraction with no MOSFET at all.
"""

import collections
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")
SUFFIX = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class MergeError(Exception):
    pass


def number(text):
    t = text.strip("'").lower()
    try:
        return float(t)
    except ValueError:
        if t and t[-1] in SUFFIX:
            return float(t[:-1]) * SUFFIX[t[-1]]
        raise MergeError("cannot read the number %r" % text) from None


def params(text):
    return {k.lower(): v for k, v in PARAM.findall(text)}


def schematic_devices(path):
    """(model, l, total w) -> nf of each schematic MOSFET with nf > 1; xschem's W, L, nf."""
    found = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        m = MOS.match(line.strip())
        if not m:
            continue
        p = params(m.group(7))
        if "nf" not in p or "w" not in p or "l" not in p:
            continue
        nf = int(round(number(p["nf"])))
        mult = int(round(number(p.get("m", "1"))))
        if nf > 1 and mult == 1:
            found[(m.group(6).lower(), round(number(p["l"]), 4), round(number(p["w"]), 4))] = nf
    return found


def idle_dummies(lines):
    """Names of the dummies to leave out, and the floating nets they leave (see the module text)."""
    ports, users, mos = set(), collections.defaultdict(set), []
    for line in lines:
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            ports.update(t[2:])
            continue
        m = MOS.match(line.strip())
        if m:
            mos.append(m.groups()[:5])
            for n in m.groups()[1:5]:
                users[n].add(m.group(1))
        elif t[0][0] in "XxRr":
            for n in t[1:3]:
                users[n].add(t[0])
    drop, floating = set(), {}
    for name, d, g, src, b in mos:
        if d == g == src == b:
            drop.add(name)
        elif d == g == src and d not in ports and users[d] == {name}:
            drop.add(name)
            floating[d] = b
    return drop, floating


def merge(lines, multi):
    """Merged netlist lines from the extraction's lines and the schematic's multi-finger devices."""
    drop, floating = idle_dummies(lines)
    groups = collections.OrderedDict()
    out = []
    for line in lines:
        s = line.rstrip("\n")
        t = s.split()
        if t and t[0] in drop:
            continue
        if t and t[0][0] in "Cc" and len(t) > 3 and (t[1] in floating or t[2] in floating):
            a, b = floating.get(t[1], t[1]), floating.get(t[2], t[2])
            if a != b:
                out.append(" ".join([t[0], a, b] + t[3:]))
            continue
        m = MOS.match(s.strip())
        if not m:
            out.append(s)
            continue
        name, d, g, src, b, model, rest = m.groups()
        p = params(rest)
        for k in ("w", "l", "ad", "as", "pd", "ps"):
            if k not in p:
                raise MergeError("%s: no %s= in %r" % (name, k, s))
        key = (model.lower(), round(number(p["l"]), 4), g, b, tuple(sorted((d, src))))
        groups.setdefault(key, []).append((name, d, src, p))
        out.append(key)
    merged = {}
    for key, fingers in groups.items():
        model, l, g, b, (n0, n1) = key
        total = sum(number(p["w"]) for _, _, _, p in fingers)
        nf = len(fingers)
        idle = g == n0 == n1
        if nf > 1 and (idle or multi.get((model, l, round(total, 4))) == nf):
            drain = fingers[0][1]
            src = n1 if drain == n0 else n0
            sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for _, d, _, p in fingers:
                same = d == drain
                sums["ad"] += number(p["ad" if same else "as"])
                sums["pd"] += number(p["pd" if same else "ps"])
                sums["as"] += number(p["as" if same else "ad"])
                sums["ps"] += number(p["ps" if same else "pd"])
            merged[key] = "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" % (
                fingers[0][0], drain, g, src, b, model, sums["ad"], sums["pd"], sums["as"], sums["ps"],
                total, l, nf)
        else:
            merged[key] = "\n".join("%s %s %s %s %s %s ad=%s pd=%s as=%s ps=%s w=%s l=%s" % (
                nm, d, g, s_, b, model, p["ad"], p["pd"], p["as"], p["ps"], p["w"], p["l"])
                for nm, d, s_, p in fingers)
    done, result = set(), []
    for item in out:
        if isinstance(item, tuple):
            if item not in done:
                done.add(item)
                result.append(merged[item])
        else:
            result.append(item)
    return result


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("Usage:")[1].strip(), file=sys.stderr)
        return 2
    try:
        multi = schematic_devices(argv[2])
        lines = open(argv[1]).read().replace("\n+", " ").splitlines()
        if not any(MOS.match(ln.strip()) for ln in lines):
            raise MergeError("%s: no MOSFET lines" % argv[1])
        result = merge(lines, multi)
    except (OSError, MergeError) as exc:
        print("merge_fingers: %s" % exc, file=sys.stderr)
        return 1
    with open(argv[3], "w") as f:
        f.write("* merged by tools/merge_fingers.py from %s (generated; do not edit)\n" % argv[1])
        f.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
