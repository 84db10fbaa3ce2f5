# lvs_tolerance.py -- the size tolerance each LVS tool's setup really
# applies, per kit device and property (issue 42), read from the files the
# flow's runs use.  Single-threaded (reads text; the probe compares two
# one-device netlists).
#
#   python lvs_tolerance.py NETGEN_SETUP KIT_LVS_RULE_DECKS DEVICE...
#
# One line per device, tool and property: RESULT<TAB>tool<TAB>device<TAB>
# property<TAB>relative tolerance<TAB>where it was read.
#   netgen: the kit's setup file: each 'property "-circuit1 $dev" tolerance
#           {w 0.01} {l 0.01}' applies to the devices the block before it
#           appended to 'devices'.
#   kit:    the device's class in the extraction decks (extract_devices(
#           diode('dpantenna', EnDiode) ...), mos4('...'), a
#           GeneralNTerminalExtractor of a resistor) and that class's
#           RBA::EqualDeviceParameters::new(parameter_id('A'), abs, rel) in
#           custom_devices.lvs.  A class the deck gives no such compare
#           (mos4: KLayout's DeviceClassMOS4Transistor) is compared by
#           KLayout's built-in rule on its primary parameters: that
#           tolerance is probed here with KLayout's own NetlistComparer on
#           two one-device netlists (bisection of the relative difference,
#           60 steps), never typed in.
# A device the files do not describe is an error line (RESULT<TAB>error ...),
# which the caller treats as a failure.
import os
import re
import sys

import klayout.db as db


def netgen(path):
    out = {}
    devices = []
    for line in open(path):
        s = line.strip()
        if re.match(r"^set devices \{\}", s):
            devices = []
            continue
        m = re.match(r"^lappend devices (\S+)", s)
        if m:
            devices.append(m.group(1))
            continue
        m = re.match(r'^property "-circuit1 \$dev" tolerance (.*)$', s)
        if m:
            for p, v in re.findall(r"\{(\w+) ([0-9.eE+-]+)\}", m.group(1)):
                for d in devices:
                    out.setdefault(d, {})[p] = (float(v), "%s: tolerance {%s %s}" % (os.path.basename(path), p, v))
    return out


def probe(cls, pname):
    # the largest relative difference of parameter pname that KLayout's
    # NetlistComparer still matches on a one-device netlist of class cls
    def same(a, b):
        nets = []
        for v in (a, b):
            nl = db.Netlist()
            dc = cls()
            dc.name = "D"
            nl.add(dc)
            c = db.Circuit()
            c.name = "TOP"
            nl.add(c)
            d = c.create_device(dc, "X1")
            for t in dc.terminal_definitions():
                n = c.create_net(t.name)
                d.connect_terminal(t.id(), n)
                pin = c.create_pin(t.name)
                c.connect_pin(pin, n)
            for p in dc.parameter_definitions():
                d.set_parameter(p.id(), 1.0)
            d.set_parameter(dc.parameter_id(pname), v)
            nets.append(nl)
        return db.NetlistComparer().compare(nets[0], nets[1])
    lo, hi = 1e-15, 1.0
    if same(1.0, 1.0 + hi):
        return None  # not compared at all
    for _ in range(60):
        m = (lo * hi) ** 0.5
        if same(1.0, 1.0 + m):
            lo = m
        else:
            hi = m
    return lo


def kit(decks, device):
    ext = ""
    for f in sorted(os.listdir(decks)):
        if f.endswith(".lvs"):
            ext += open(os.path.join(decks, f)).read() + "\n"
    custom = open(os.path.join(decks, "custom_devices.lvs")).read()
    q = re.escape(device)
    m = re.search(r"extract_devices\((?:diode|resistor)\('%s',\s*(?:[A-Z_0-9]+,\s*)?(\w+)\)" % q, ext)
    if m:
        cls = m.group(1)
        body = re.search(r"^class %s\b.*?^end\b" % cls, custom, re.S | re.M)
        if not body:
            return None, "class %s of %s not found in custom_devices.lvs" % (cls, device)
        tol = {}
        for p, a, r in re.findall(r"EqualDeviceParameters::new\(parameter_id\('(\w+)'\),\s*([0-9.eE+-]+),\s*([0-9.eE+-]+)\)", body.group(0)):
            if float(a) != 0.0:
                return None, "class %s: absolute tolerance %s on %s (only relative ones are read)" % (cls, a, p)
            tol[p] = (float(r), "custom_devices.lvs: class %s EqualDeviceParameters %s %s" % (cls, p, r))
        if not tol:
            return None, "class %s of %s sets no EqualDeviceParameters" % (cls, device)
        return tol, None
    if re.search(r"extract_devices\(mos4\('%s'\)" % q, ext):
        tol = {}
        for p in ("W", "L"):
            t = probe(db.DeviceClassMOS4Transistor, p)
            if t is None:
                return None, "KLayout does not compare %s of MOS4" % p
            tol[p] = (t, "mos_extraction.lvs: mos4('%s'), no compare set by the kit; KLayout's built-in compare, probed" % device)
        return tol, None
    return None, "no extraction of %s in %s" % (device, decks)


def main(argv):
    setup, decks = argv[1], argv[2]
    ng = netgen(setup)
    for dev in argv[3:]:
        if dev not in ng:
            print("RESULT\terror\tnetgen\t%s: no tolerance in %s" % (dev, setup))
        else:
            for p, (v, src) in sorted(ng[dev].items()):
                print("RESULT\tnetgen\t%s\t%s\t%.10g\t%s" % (dev, p, v, src))
        tol, err = kit(decks, dev)
        if err:
            print("RESULT\terror\tkit\t%s" % err)
        else:
            for p, (v, src) in sorted(tol.items()):
                print("RESULT\tkit\t%s\t%s\t%.10g\t%s" % (dev, p, v, src))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
