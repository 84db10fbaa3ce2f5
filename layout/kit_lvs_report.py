# kit_lvs_report.py -- read the LVS database (.lvsdb) that the kit's KLayout
# LVS (run_lvs.py) writes and print what did not match, one RESULT line each.
# Single-threaded (reads a file, no layout processing).
#
#   python kit_lvs_report.py RUN.lvsdb
#
# Lines ("RESULT" and a tab, then the message; "-" = no counterpart):
#   circuit <status>: layout <circuit> | schematic <circuit>
#   device <status>: <circuit>: layout <device> | schematic <device>[: the
#          primary parameters that differ, each with both values]
#   net <status>: <circuit>: layout <net> | schematic <net>
#   pin <status>: <circuit>: layout <pin> | schematic <pin>
#   device mismatch, nearest unpaired layout device: <circuit>: layout
#          <device> | schematic <device>: <what differs> (a schematic device
#          without a counterpart, beside the unpaired layout device of its
#          class whose primary parameters are nearest)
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
import math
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


def differ(a, b):
    # the primary parameters whose values differ between a paired layout
    # device a and schematic device b: "W layout 2000 schematic 2020.5
    # (+1.025 %)" (relative to the layout's value; unrounded digits)
    if a is None or b is None:
        return ""
    out = []
    for p in a.device_class().parameter_definitions():
        if not p.is_primary:
            continue
        va, vb = a.parameter(p.id()), b.parameter(p.id())
        if va != vb:
            rel = (vb - va) / va * 100.0 if va != 0 else float("inf")
            out.append("%s layout %.12g schematic %.12g (%+.6g %%)" % (p.name, va, vb, rel))
    return "; ".join(out)


def nearest(d, cands):
    # the candidate of d's class (names compared without case) with the
    # smallest sum of |log(ratio)| over the primary parameters; None if none
    best, score = None, None
    for c in cands:
        if c.device_class().name.lower() != d.device_class().name.lower():
            continue
        t = 0.0
        for p in d.device_class().parameter_definitions():
            if not p.is_primary:
                continue
            a, b = c.parameter(p.id()), d.parameter(p.id())
            if a > 0 and b > 0:
                t += abs(math.log(b / a))
            elif a != b:
                t += 1e9
        if score is None or t < score:
            best, score = c, t
    return best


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
        lay_only, sch_only = [], []
        for p in xref.each_device_pair(cp):
            if p.first() is not None and p.second() is None:
                lay_only.append(p.first())
            if p.first() is None and p.second() is not None:
                sch_only.append(p.second())
            if p.status() == X.Match and p.first() is not None:
                k = p.first().device_class().name
                matched[k] = matched.get(k, 0) + 1
            if p.status() != X.Match:
                d = differ(p.first(), p.second())
                print("RESULT\tdevice %s: %s: layout %s | schematic %s%s" % (st(p.status(), "device"), cname, dev(p.first()), dev(p.second()),
                                                                        (": " + d) if d else ""))
        # a schematic device left without a counterpart (KLayout pairs by
        # connections and parameters; a size change on devices that share
        # nets can leave them all unpaired): the unpaired layout device of
        # its class whose primary parameters are nearest, and what differs
        for d in sch_only:
            near = nearest(d, lay_only)
            if near is not None:
                print("RESULT\tdevice mismatch, nearest unpaired layout device: %s: layout %s | schematic %s: %s"
                      % (cname, dev(near), dev(d), differ(near, d) or "no primary parameter differs"))
        for p in xref.each_subcircuit_pair(cp):
            if p.status() != X.Match:
                print("RESULT\tsubcircuit %s: %s: layout %s | schematic %s" % (st(p.status()), cname, nm(p.first()), nm(p.second())))
    print("RESULT\tsummary circuits=%d mismatched=%d" % (n, bad))
    print("RESULT\tmatched devices: %s" % (", ".join("%s %d" % kv for kv in sorted(matched.items())) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
