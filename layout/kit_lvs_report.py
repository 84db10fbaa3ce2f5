# kit_lvs_report.py -- read the LVS database (.lvsdb) that the kit's KLayout
# LVS (run_lvs.py) writes and print what did not match, one RESULT line each.
# Single-threaded (reads a file, no layout processing).
#
#   python kit_lvs_report.py RUN.lvsdb
#
# Lines ("RESULT" and a tab, then the message; "-" = no counterpart):
#   circuit <status>: layout <circuit> | schematic <circuit>
#   device <status>: <circuit>: layout <device> | schematic <device>
#   net <status>: <circuit>: layout <net> | schematic <net>
#   pin <status>: <circuit>: layout <pin> | schematic <pin>
#   subcircuit <status>: <circuit>: layout <inst> | schematic <inst>
#   summary circuits=N mismatched=N
#   matched devices: <class> <pairs>, ...   (after KLayout combined fingers)
# status: mismatch (no counterpart, or paired and different), nomatch
# (circuit without a counterpart), parameters differ (a device paired by its
# connections whose parameters differ), warning (a net matched with a
# warning: an ambiguous assignment), skipped.
# Only pairs whose status is not Match are printed (MatchWithWarning too: an
# ambiguous net assignment that KLayout resolved by guessing).  A device is
# named "<class> <name> (<parameters>)" so that a finger count shows.
import sys
import klayout.db as db

X = db.NetlistCrossReference
NAMES = {X.Match: "match", X.MatchWithWarning: "warning", X.Mismatch: "mismatch",
         X.NoMatch: "nomatch", X.Skipped: "skipped", X.None_: "none"}


def st(s, kind=""):
    # a device pair matched by its connections whose parameters differ is
    # MatchWithWarning in KLayout's cross-reference
    if kind == "device" and s == X.MatchWithWarning:
        return "parameters differ"
    return NAMES.get(s, str(s))


def dev(d):
    if d is None:
        return "-"
    cls = d.device_class()
    ps = []
    for p in cls.parameter_definitions():
        if p.is_primary:
            ps.append("%s=%.6g" % (p.name, d.parameter(p.id())))
    return "%s %s (%s)" % (cls.name, d.expanded_name(), " ".join(ps))


def nm(o):
    if o is None:
        return "-"
    return o.expanded_name() if hasattr(o, "expanded_name") else o.name


def main(path):
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    if xref is None:
        print("RESULT\terror: no cross-reference in %s" % path)
        return 1
    n = 0
    bad = 0
    matched = {}
    for cp in xref.each_circuit_pair():
        n += 1
        a, b = cp.first(), cp.second()
        cname = nm(a) if a is not None else nm(b)
        s = cp.status()
        if s != X.Match:
            bad += 1
            print("RESULT\tcircuit %s: layout %s | schematic %s" % (st(s), nm(a), nm(b)))
        for p in xref.each_pin_pair(cp):
            if p.status() != X.Match:
                print("RESULT\tpin %s: %s: layout %s | schematic %s" % (st(p.status()), cname, nm(p.first()), nm(p.second())))
        for p in xref.each_net_pair(cp):
            if p.status() != X.Match:
                print("RESULT\tnet %s: %s: layout %s | schematic %s" % (st(p.status()), cname, nm(p.first()), nm(p.second())))
        for p in xref.each_device_pair(cp):
            if p.status() == X.Match and p.first() is not None:
                k = p.first().device_class().name
                matched[k] = matched.get(k, 0) + 1
            if p.status() != X.Match:
                print("RESULT\tdevice %s: %s: layout %s | schematic %s" % (st(p.status(), "device"), cname, dev(p.first()), dev(p.second())))
        for p in xref.each_subcircuit_pair(cp):
            if p.status() != X.Match:
                print("RESULT\tsubcircuit %s: %s: layout %s | schematic %s" % (st(p.status()), cname, nm(p.first()), nm(p.second())))
    print("RESULT\tsummary circuits=%d mismatched=%d" % (n, bad))
    print("RESULT\tmatched devices: %s" % (", ".join("%s %d" % kv for kv in sorted(matched.items())) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
