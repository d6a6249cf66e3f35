"""Coupling capacitance of the extracted amplifier, summed per net pair."""

import argparse
import collections
import sys

PAIRS = [("o1p", "o1n"), ("o2p", "o2n"), ("g2p", "g2n"), ("rzp", "rzn"),
         ("ccp", "ccn"), ("a1p", "a1n"), ("b1p", "b1n"), ("a2p", "a2n"),
         ("b2p", "b2n"), ("foldp", "foldn"), ("topp", "topn"), ("inp", "inn")]
SIGNAL = ["o1p", "o1n", "o2p", "o2n", "g2p", "g2n", "rzp", "rzn", "ccp", "ccn"]
QUIET = ["ibp", "ibn", "vbnc", "vbpc", "vcm1ref", "vcm2ref", "sh1", "sh2",
         "sh3", "sh4", "cm1s", "cm1g", "cm2s", "cm2g", "eqm", "tail"]

MIRROR = {}
for p, n in PAIRS:
    MIRROR[p], MIRROR[n] = n, p


def read_coupling(path):
    total = collections.defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("C"):
                continue
            a, b = fields[1], fields[2]
            if a == b:
                continue
            total[frozenset((a, b))] += float(fields[3]) * 1e15
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--floor", type=float, default=1.0, help="fF shown in the full table")
    parser.add_argument("--all", action="store_true", help="print the full pair table")
    args = parser.parse_args()

    total = read_coupling(args.netlist)
    nets = sorted({net for pair in total for net in pair})

    def c(a, b):
        return total.get(frozenset((a, b)), 0.0)

    if args.all:
        print("# pair total coupling (fF)")
        for pair, value in sorted(total.items(), key=lambda item: -item[1]):
            if value >= args.floor:
                a, b = sorted(pair)
                print(f"{a:>8} {b:<8} {value:8.2f}")
        print()

    # both halves of a pair against the mirror net, within 10 % or 0.5 fF
    print("# unbalanced: p side, n side, other net, p fF, n fF")
    unbalanced = 0
    seen = set()
    for p, n in PAIRS:
        for other in nets:
            if other in (p, n):
                continue
            mirror = MIRROR.get(other, other)
            key = frozenset((frozenset((p, other)), frozenset((n, mirror))))
            if key in seen:
                continue
            seen.add(key)
            cp, cn = c(p, other), c(n, mirror)
            if abs(cp - cn) > max(0.1 * max(cp, cn), 0.5):
                unbalanced += 1
                print(f"{p:>6}-{other:<8} {n:>6}-{mirror:<8} {cp:7.2f} {cn:7.2f}")
    print(f"# {unbalanced} unbalanced")
    print()

    # signal onto bias and common mode, over 1 fF and off by more than 10 %
    print("# signal onto quiet nets over 1 fF and not balanced")
    loud = 0
    for quiet in QUIET:
        for p, n in PAIRS:
            if p not in SIGNAL:
                continue
            cp, cn = c(p, quiet), c(n, quiet)
            balanced = abs(cp - cn) <= max(0.1 * max(cp, cn), 0.05)
            if max(cp, cn) > 1.0 and not balanced:
                loud += 1
                print(f"{quiet:>8} {p}={cp:6.2f} {n}={cn:6.2f}")
    print(f"# cm1s-cm2s {c('cm1s', 'cm2s'):.2f} fF")
    print(f"# {loud} signal-to-quiet couplings over 1 fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
