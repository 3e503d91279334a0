"""The wiring levels' bench: ldo_core and ldo_top hold only subcircuit instances and wire-load capacitors.

The specification (Sign-off check): no ideal source, switch, delay or amplifier stands in or between the IP's
analog blocks. ldo_core and ldo_top are the levels that wire the blocks together; a drawn level's LVS could hold
no other element either. This bench reads both files (no simulation) and prints, as "name = number":
  other_elements   elements that are neither an instance of a block (the cells of signoff/tobulkldo.toml's
                   [library], or ldo_core in ldo_top) nor a wire-load capacitor (two nodes, one of them VSS,
                   at most 100 fF: the floorplan's loads are 4.9 to 40.1 fF)
  instances, wire_loads   what it accepted, for the record
Each element it counts under other_elements is named on stderr. A line it cannot read (a directive other than
.subckt, .ends and an .include of the other wiring file, an element outside a subcircuit, a value it cannot
parse), a missing file or a missing subcircuit exits non-zero, so the run reports no figure.
"""
import os
import re
import sys
import tomllib

WIRING = ["analog/ldo_core.spice", "analog/ldo_top.spice"]
MAX_WIRE_F = 100e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(msg):
    sys.exit("wiring bench: " + msg)


def value(tok):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)[a-z]*", tok.lower())
    if not m:
        fail("cannot read the value '%s'" % tok)
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


conf = tomllib.load(open("signoff/tobulkldo.toml", "rb"))
blocks = set(conf["library"]["cells"])
levels = {os.path.basename(f)[:-len(".spice")] for f in WIRING}

other, instances, loads, defined = 0, 0, 0, set()
for path in WIRING:
    if not os.path.exists(path):
        fail("missing " + path)
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                fail("%s: a continuation with nothing before it" % path)
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    sub = None
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if sub is not None or len(tok) < 2:
                fail("%s: '%s'" % (path, line))
            sub = tok[1]
            defined.add(sub)
            continue
        if key == ".ends":
            if sub is None:
                fail("%s: .ends outside a subcircuit" % path)
            sub = None
            continue
        if key == ".include":
            if sub is not None or len(tok) != 2 or os.path.basename(tok[1]) not in map(os.path.basename, WIRING):
                fail("%s: an .include this bench does not read: '%s'" % (path, line))
            continue
        if key.startswith("."):
            fail("%s: a directive this bench does not read: '%s'" % (path, line))
        if sub is None:
            fail("%s: an element outside a subcircuit: '%s'" % (path, line))
        nodes = [t for t in tok[1:] if "=" not in t]
        if key[0] == "x" and nodes and (nodes[-1] in blocks or nodes[-1] in levels - {sub}):
            instances += 1
        elif key[0] == "c" and len(nodes) == 3 and "VSS" in nodes[:2] and 0.0 < value(nodes[2]) <= MAX_WIRE_F:
            loads += 1
        else:
            other += 1
            print("wiring bench: %s, %s: neither a block's instance nor a wire load: '%s'" % (path, sub, line),
                  file=sys.stderr)
    if sub is not None:
        fail("%s: .subckt %s has no .ends" % (path, sub))
if defined != levels:
    fail("the wiring files define %s, not %s" % (sorted(defined), sorted(levels)))
print("other_elements = %d" % other)
print("instances = %d" % instances)
print("wire_loads = %d" % loads)
