"""Parasitic capacitance of each net of the extracted core beside its twin."""

import collections
import re
import sys

TOLERANCE = 0.05
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

TWINS = [("inp", "inn"), ("outp", "outn"), ("drvp", "drvn"), ("o1p", "o1n")] + [
    (f"xladder_p_t{k}", f"xladder_n_t{k}") for k in range(1, 7)]

# each input against the output of its own side's ladder, and against the other output
COUPLINGS = [(("inp", "outn"), ("inn", "outp")), (("inp", "outp"), ("inn", "outn"))]


class Garbled(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise Garbled(f"not a capacitance: {text}")
    number, unit = match.groups()
    if not unit:
        return float(number)
    if unit[0].lower() not in SCALE:
        raise Garbled(f"unknown unit in {text}")
    return float(number) * SCALE[unit[0].lower()]


def read(path, cell="caetia_core"):
    """Capacitance of every C element of the cell, summed by net and by pair of nets."""
    totals = collections.Counter()
    pairs = collections.Counter()
    nets = set()
    inside = found = False
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                found = found or inside
                nets.update(words[2:] if inside else [])
                continue
            if head == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if head.startswith("c"):
                if len(words) < 4:
                    raise Garbled(f"line {number}: {line.strip()}")
                a, b = words[1], words[2]
                farads = value(words[3])
                totals[a] += farads
                totals[b] += farads
                pairs[frozenset((a, b))] += farads
                nets.update((a, b))
            elif head[0] in "xmrdq":
                nets.update(word for word in words[1:] if "=" not in word)
    if not found:
        raise Garbled(f"no subcircuit {cell} in {path}")
    if not pairs:
        raise Garbled(f"no capacitance elements in {cell}")
    return totals, pairs, nets


def agree(a, b):
    larger = max(abs(a), abs(b))
    return larger == 0 or abs(a - b) <= TOLERANCE * larger


def compare(totals, pairs, nets):
    """Rows of (name, fF, twin, fF, difference in percent, agreed)."""
    rows = []
    for a, b in TWINS:
        for net in (a, b):
            if net not in nets:
                raise Garbled(f"net {net} is not in the netlist")
        rows.append((a, totals[a] * 1e15, b, totals[b] * 1e15))
    for first, second in COUPLINGS:
        for net in first + second:
            if net not in nets:
                raise Garbled(f"net {net} is not in the netlist")
        rows.append(("-".join(first), pairs[frozenset(first)] * 1e15,
                     "-".join(second), pairs[frozenset(second)] * 1e15))
    result = []
    for a, x, b, y in rows:
        larger = max(abs(x), abs(y))
        difference = 100.0 * abs(x - y) / larger if larger else 0.0
        result.append((a, x, b, y, difference, agree(x, y)))
    return result


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: twins.py EXTRACTED_SPICE")
    try:
        rows = compare(*read(argv[1]))
    except (OSError, Garbled) as problem:
        print(f"FAIL twins: {problem}")
        return 1
    print(f"{'net':22s} {'fF':>9s}  {'twin':22s} {'fF':>9s} {'diff %':>7s}")
    failed = 0
    for a, x, b, y, difference, ok in rows:
        failed += not ok
        print(f"{a:22s} {x:9.3f}  {b:22s} {y:9.3f} {difference:7.2f}  {'ok' if ok else 'MISMATCH'}")
    if failed:
        print(f"FAIL twins: {failed} pairs differ by more than {TOLERANCE:.0%}")
        return 1
    print(f"PASS twins: every pair within {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
