#!/usr/bin/env python3
"""Patterns P and Q of the sixteen-fuse build, and the select-line faults that their four reads catch."""

import argparse
import itertools
import math
import numbers
import sys
from typing import NamedTuple

# VOTE
PAIRS = 8
FUSES = 2 * PAIRS
MODES = ("normal", "margin_blown", "margin_intact", "reserved")
MODE_CODES = {"normal": "00", "margin_blown": "01", "margin_intact": "10", "reserved": "11"}
NOMINAL_TRIP = {"normal": 1000, "margin_blown": 2000, "margin_intact": 500, "reserved": 1000}
BOTH_BLOWN = frozenset({"margin_blown"})  # a pair reads blown only when both of its fuses do

# Static trips over the CI corners and temperatures, seqtrip and tread benches of the CI run of f1c7c70.
# A fuse value must clear every range by 3 % so that it reads the same at every corner.
TRIP_RANGE = {"normal": (829, 1197), "margin_blown": (1666, 2402), "margin_intact": (414, 598),
              "reserved": (829, 1197)}
CLEARANCE = 0.03


class PatternError(ValueError):
    """A garbled pattern, an unknown mode, or a fuse too near a trip."""


class Read(NamedTuple):
    word: int
    split: int

    def __str__(self):
        return f"{self.word:#04x}/{self.split}"


def checked(pattern):
    """The pattern as a tuple of ohms, refused unless it holds 16 values clear of every trip range."""
    if isinstance(pattern, (str, bytes)):
        raise PatternError("a pattern is a sequence of 16 numbers, not text")
    try:
        values = tuple(pattern)
    except TypeError:
        raise PatternError(f"a pattern is a sequence of 16 numbers, not {type(pattern).__name__}") from None
    if len(values) != FUSES:
        raise PatternError(f"a pattern holds {FUSES} fuses, not {len(values)}")
    for fuse, ohms in enumerate(values):
        if isinstance(ohms, bool) or not isinstance(ohms, numbers.Real) or not math.isfinite(ohms) or ohms <= 0:
            raise PatternError(f"fuse {fuse} is {ohms!r}, not a resistance in ohms")
        for mode, (low, high) in TRIP_RANGE.items():
            if low * (1 - CLEARANCE) <= ohms <= high * (1 + CLEARANCE):
                raise PatternError(f"fuse {fuse} at {ohms:g} ohm is within 3 % of the {mode} trip range, "
                                   f"{low} to {high} ohm")
    return values


def parsed(text):
    """A pattern written as 16 numbers separated by commas or spaces."""
    words = text.replace(",", " ").split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise PatternError(f"not a list of numbers: {text!r}") from None
    return checked(int(value) if value.is_integer() else value for value in values)


def trip_of(mode, trip=None):
    if mode not in NOMINAL_TRIP:
        raise PatternError(f"no mode {mode!r}")
    return NOMINAL_TRIP[mode] if trip is None else trip


def fuse_reads(pattern, mode, trip=None):
    """Each fuse's own read, True for blown, at the mode's nominal trip unless one is given."""
    trip = trip_of(mode, trip)
    return tuple(ohms > trip for ohms in checked(pattern))


def vote(pattern, mode, trip=None):
    """Word and split of one read. Trim bit i is the pair (f[i], f[i+8]) and lands in bit i."""
    reads = fuse_reads(pattern, mode, trip)
    word, split = 0, 0
    for bit in range(PAIRS):
        first, second = reads[bit], reads[bit + PAIRS]
        blown = first and second if mode in BOTH_BLOWN else first or second
        word |= blown << bit
        split |= first != second
    return Read(word, int(split))


def swapped(pattern, first, second):
    values = list(pattern)
    values[first], values[second] = values[second], values[first]
    return tuple(values)


# FAULTS
class Fault(NamedTuple):
    kind: str  # swap, tie or decode
    detail: tuple

    @property
    def name(self):
        if self.kind == "swap":
            return "s{} s{}".format(*self.detail)
        if self.kind == "tie":
            return f"split tied {'high' if self.detail[0] else 'low'}"
        code, decoded = self.detail
        return f"{MODE_CODES[code]} as {decoded}"

    def read(self, pattern, mode):
        if self.kind == "swap":
            return vote(swapped(pattern, *self.detail), mode)
        if self.kind == "tie":
            return vote(pattern, mode)._replace(split=self.detail[0])
        code, decoded = self.detail
        return vote(pattern, decoded if mode == code else mode)


def cross_pair_swaps():
    """Every swap of two select lines except the two members of one pair, which the vote can't see."""
    return [Fault("swap", (first, second)) for first, second in itertools.combinations(range(FUSES), 2)
            if first % PAIRS != second % PAIRS]


TIES = (Fault("tie", (1,)), Fault("tie", (0,)))


def behaviour(mode):
    return NOMINAL_TRIP[mode], mode in BOTH_BLOWN


def decodes(modes):
    """Each mode read, decoded as a mode that votes differently. Reserved votes as normal does."""
    return [Fault("decode", (code, decoded)) for code in modes for decoded in MODES[:3]
            if behaviour(decoded) != behaviour(code)]


class Plan(NamedTuple):
    p: tuple
    q: tuple

    @property
    def reads(self):
        """(name, pattern, mode) of the four reads: P in three modes after one power-up, Q in 11 after another."""
        return [("P normal", self.p, "normal"), ("P margin_blown", self.p, "margin_blown"),
                ("P margin_intact", self.p, "margin_intact"), ("Q reserved", self.q, "reserved")]


def faults_of(reads):
    return cross_pair_swaps() + list(TIES) + decodes(dict.fromkeys(mode for _, _, mode in reads))


def table(reads, faults=None):
    """{fault: [the read it gives, or None where it changes nothing, for each read]}."""
    faults = faults_of(reads) if faults is None else faults
    expected = [vote(pattern, mode) for _, pattern, mode in reads]
    rows = {}
    for fault in faults:
        row = []
        for (_, pattern, mode), wanted in zip(reads, expected):
            got = fault.read(pattern, mode)
            row.append(None if got == wanted else got)
        rows[fault] = row
    return rows


def missed(rows):
    return [fault for fault, row in rows.items() if not any(row)]


# SEARCH
# P holds the four ways a pair can disagree, each with the faulty fuse first and then second:
# a fuse that failed to blow, a weak blown fuse, a weak intact fuse and a regrown fuse.
P_KINDS = ((4000, 150), (150, 4000), (4000, 1500), (1500, 4000),
           (150, 700), (700, 150), (4000, 300), (300, 4000))
Q_INTACT = (150, 700)  # like pairs only, so no pair of Q splits in 11
Q_BLOWN = (4000, 1500)
WEAK = frozenset({300, 700, 1500})

# Hard histories, (before, after): a weak fuse read right after the extreme that pulls it toward the
# wrong side of a trip it must clear. Fuse 1 follows fuse 0's value, settled through the wake.
P_HARD = frozenset({(4000, 300), (4000, 700), (150, 700), (4000, 1500), (150, 1500)})
Q_HARD = frozenset({(4000, 700), (150, 1500)})


def pattern_of(pairs):
    return tuple(first for first, _ in pairs) + tuple(second for _, second in pairs)


def histories(pattern, hard):
    """How many hard histories a pattern holds, and whether fuse 1 is one, after fuse 0's wake."""
    steps = set(zip(pattern, pattern[1:])) & hard
    return len(steps), (pattern[0], pattern[1]) in hard


def search():
    """P and Q, picked in a fixed order.

    P is the arrangement of P_KINDS over the trim bits that holds most hard histories, the first
    one found in permutation order. Which swaps P misses changes with the arrangement only by a
    relabelling of the pairs, so the count that Q can reach is the same for every arrangement.
    Q is then the word, one bit a pair of like fuses, that misses fewest swaps over the four reads
    (256 words), and the like values of those words that miss fewest decodes of code 11 and hold
    most hard histories (256 choices a word), the first best in word and value order."""
    best = max(itertools.permutations(P_KINDS), key=lambda pairs: histories(pattern_of(pairs), P_HARD))
    p = pattern_of(best)

    # P's reads of each swap, once
    swaps = cross_pair_swaps()
    p_rows = table(Plan(p, p).reads[:3], swaps)

    def like_pairs(values):
        return pattern_of([(ohms, ohms) for ohms in values])

    def swaps_missed(word):
        q = like_pairs([Q_BLOWN[0] if word >> bit & 1 else Q_INTACT[0] for bit in range(PAIRS)])
        expected = vote(q, "reserved")
        return sum(1 for fault in swaps if not any(p_rows[fault]) and fault.read(q, "reserved") == expected)

    counts = [swaps_missed(word) for word in range(2 ** PAIRS)]
    least = min(counts)

    # Values of the best words: a swap between two like pairs reads as their 11 word alone
    decode_faults = decodes(["reserved"])
    chosen, score = None, None
    for word in (word for word, count in enumerate(counts) if count == least):
        choices = [Q_BLOWN if word >> bit & 1 else Q_INTACT for bit in range(PAIRS)]
        for values in itertools.product(*choices):
            q = like_pairs(values)
            rows = table([("Q reserved", q, "reserved")], decode_faults)
            candidate = (-len(missed(rows)), histories(q, Q_HARD))
            if score is None or candidate > score:
                chosen, score = q, candidate
    return Plan(p, chosen)


# CHOSEN PATTERNS
# Written out by search(), f0 to f15 in ohms. The test of this file checks that the search still picks them.
# These four reads can't catch every swap. Six pairs of P hold a 4 kOhm fuse, a swap of two of those
# changes no read of P, and Q's one bit a pair parts the six into two groups of three at best, so at
# least 12 swaps are missed whatever Q is. The search's least is 16.
P_PATTERN = (4000, 1500, 150, 150, 700, 4000, 4000, 300, 150, 4000, 4000, 700, 150, 1500, 300, 4000)
Q_PATTERN = (4000, 700, 4000, 4000, 150, 1500, 150, 150, 4000, 700, 4000, 4000, 150, 1500, 150, 150)
PLAN = Plan(P_PATTERN, Q_PATTERN)
EXPECTED = {("p", "normal"): Read(0xE7, 1), ("p", "margin_blown"): Read(0x00, 1),
            ("p", "margin_intact"): Read(0xFF, 1), ("q", "reserved"): Read(0x2D, 0)}


# REPORT
def report(plan):
    """The printed report, and whether every fault changes a read."""
    reads = plan.reads
    rows = table(reads)
    lines = ["P = " + " ".join(map(str, plan.p)) + "  (f0 to f15, ohm)",
             "Q = " + " ".join(map(str, plan.q)), "",
             f"{'read':<17} {'mode':<5} {'word':<5} split"]
    for name, pattern, mode in reads:
        expected = vote(pattern, mode)
        lines.append(f"{name:<17} {MODE_CODES[mode]:<5} {expected.word:#04x}  {expected.split}")

    lines += ["", "Read after each fault, word/split where it changes, . where it does not", ""]
    lines.append((f"{'fault':<26}" + "".join(f"{name:<17}" for name, _, _ in reads)).rstrip())
    for fault, row in rows.items():
        cells = "".join(f"{str(got) if got else '.':<17}" for got in row)
        lines.append(f"{fault.name:<26}{cells}{'  missed' if not any(row) else ''}".rstrip())

    swaps = [fault for fault in rows if fault.kind == "swap"]
    lines += ["", f"Swaps caught by each read, of {len(swaps)}:"]
    for index, (name, _, _) in enumerate(reads):
        alone = [fault.name for fault in swaps if rows[fault][index] and sum(map(bool, rows[fault])) == 1]
        caught = sum(1 for fault in swaps if rows[fault][index])
        lines.append(f"  {name:<17} {caught:>3}, {len(alone)} by it alone" + (f": {', '.join(alone)}" if alone else ""))

    misses = missed(rows)
    for kind, label in (("swap", "swaps"), ("tie", "ties"), ("decode", "decodes")):
        total = sum(1 for fault in rows if fault.kind == kind)
        names = [fault.name for fault in misses if fault.kind == kind]
        lines.append(f"{label} missed = {len(names)} of {total}" + (f": {', '.join(names)}" if names else ""))
    return lines, not misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--p", help="pattern P, 16 values in ohms (default: the chosen P)")
    parser.add_argument("--q", help="pattern Q, 16 values in ohms (default: the chosen Q)")
    args = parser.parse_args(argv)
    try:
        plan = Plan(PLAN.p if args.p is None else parsed(args.p), PLAN.q if args.q is None else parsed(args.q))
        if vote(plan.q, "reserved").split:
            raise PatternError("a pair of Q splits in 11")
        lines, every = report(plan)
    except PatternError as error:
        print(f"pairs_patterns: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if every else 1


if __name__ == "__main__":
    sys.exit(main())
