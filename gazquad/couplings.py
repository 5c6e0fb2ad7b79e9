# ----------------------------------------------------------------------------
# couplings.py   output couplings of the extracted divider, pair by pair
# ----------------------------------------------------------------------------
import re
import sys

PAIRS = (("i", "ib"), ("q", "qb"))
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)

# The NOR outputs sit at vss while the divider runs, and the kick's gate
# mirrors the gate of its dummy, which is vss. The three are one neighbour.
GROUND = "vss+both_low"
GROUNDED = ("vss", "i_both_low", "q_both_low")


def mirror_names():
    # Each output swaps with its partner, and so do the nodes inside its
    # latch and the two NOR stacks. Every other net is its own mirror.
    names = {}
    for first, second in PAIRS:
        names[first], names[second] = second, first
        for node in ("sample_p", "sample_n", "hold_p", "hold_n"):
            names["%s_%s" % (first, node)] = "%s_%s" % (second, node)
            names["%s_%s" % (second, node)] = "%s_%s" % (first, node)
        names[first + "_nor_a"], names[first + "_nor_b"] = first + "_nor_b", first + "_nor_a"
    return names


MIRROR = mirror_names()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_couplings(path):
    couplings = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = re.split(r"[$;]", line, maxsplit=1)[0].split()
            if not fields or fields[0][0] not in "Cc":
                continue
            match = VALUE.match(fields[3]) if len(fields) == 4 else None
            if not match:
                raise ValueError("%s:%d: capacitor not read: %s" % (path, number, line.strip()))
            value = float(match.group(1)) * SCALES[match.group(2).lower()]
            first, second = fields[1].lower(), fields[2].lower()
            if first == second:
                continue
            for own, other in ((first, second), (second, first)):
                neighbours = couplings.setdefault(own, {})
                neighbours[other] = neighbours.get(other, 0.0) + value

    for pair in PAIRS:
        for name in pair:
            if not couplings.get(name):
                raise ValueError("%s: no capacitor to output %s" % (path, name))
    return couplings


# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------
def pair_rows(couplings, first, second):
    # One row for each neighbour of either output, the second output's value
    # taken on the mirror of the neighbour
    names = set(couplings[first]) | {MIRROR.get(other, other) for other in couplings[second]}
    rows, parts = [], []
    for name in sorted(names - set(GROUNDED)):
        mirror = MIRROR.get(name, name)
        rows.append((name, mirror, couplings[first].get(name, 0.0), couplings[second].get(mirror, 0.0)))
    for name in GROUNDED:
        parts.append((name, name, couplings[first].get(name, 0.0), couplings[second].get(name, 0.0)))
    rows.append((GROUND, GROUND, sum(part[2] for part in parts), sum(part[3] for part in parts)))
    return rows, parts


def largest_difference(rows):
    return max(rows, key=lambda row: abs(row[2] - row[3]))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gazquad.couplings EXTRACTED_SPICE", file=sys.stderr)
        return 2
    try:
        couplings = read_couplings(argv[1])
    except (OSError, ValueError) as problem:
        print("error: %s" % problem, file=sys.stderr)
        return 1

    for first, second in PAIRS:
        rows, parts = pair_rows(couplings, first, second)
        print("%-14s %-14s %8s %8s %8s" % ("neighbour", "mirror", first + " fF", second + " fF", "diff fF"))
        for name, mirror, own, other in rows:
            print("%-14s %-14s %8.3f %8.3f %+8.3f" % (name, mirror, own * 1e15, other * 1e15,
                                                      (own - other) * 1e15))
            if name == GROUND:
                for part, _, part_own, part_other in parts:
                    print("  %-27s %8.3f %8.3f %+8.3f" % (part, part_own * 1e15, part_other * 1e15,
                                                          (part_own - part_other) * 1e15))
        own, other = sum(couplings[first].values()), sum(couplings[second].values())
        print("%-29s %8.3f %8.3f %+8.3f" % ("total wire", own * 1e15, other * 1e15, (own - other) * 1e15))
        name, mirror, own, other = largest_difference(rows)
        print("%s_%s_largest_difference_fF = %.3f  (%s against %s)"
              % (first, second, abs(own - other) * 1e15, name, mirror))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
