#!/usr/bin/env python3
"""Patterns P, Q and Q2 of the sixteen-fuse build, and the select-line faults that their reads catch."""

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
    return vote_bits(fuse_reads(pattern, mode, trip), mode)


def vote_bits(reads, mode):
    """Word and split of sixteen fuse reads, True or 1 for blown, in a mode."""
    if len(reads) != FUSES:
        raise PatternError(f"a read holds {FUSES} fuses, not {len(reads)}")
    trip_of(mode)
    word, split = 0, 0
    for bit in range(PAIRS):
        first, second = bool(reads[bit]), bool(reads[bit + PAIRS])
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


# POWER-UPS
# P in three modes, then Q, whose pairs agree, in 11 and both margin modes, then Q2, whose pairs agree,
# in 11. Across P's three reads a fuse reads one of four ways and in one read in 11 one of two, so eight
# signatures serve sixteen lines and P's disagreeing pairs; Q's margin reads and Q2 give every pair a
# signature of its own.
POWER_UPS = (("p", ("normal", "margin_blown", "margin_intact")),
             ("q", ("reserved", "margin_blown", "margin_intact")),
             ("q2", ("reserved",)))


class Plan(NamedTuple):
    p: tuple
    q: tuple
    q2: tuple

    @property
    def reads(self):
        """(name, pattern, mode) of every read, in the order of the power-ups."""
        return [(f"{name.upper()} {mode}", getattr(self, name), mode) for name, modes in POWER_UPS for mode in modes]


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

# Like pairs: a value of Q for each way a fuse reads across 11, 01 and 10, and a value of Q2 for each
# way it reads in 11.
Q_VALUES = (150, 700, 1500, 4000)
Q2_VALUES = {0: (150, 700), 1: (4000, 1500)}

# Hard histories, (before, after): a weak fuse read right after the extreme that pulls it toward the
# wrong side of a trip it must clear. Fuse 1 follows fuse 0's value, settled through the wake.
P_HARD = frozenset({(4000, 300), (4000, 700), (150, 700), (4000, 1500), (150, 1500)})
Q_HARD = frozenset({(4000, 700), (150, 700), (4000, 1500), (150, 1500)})


def pattern_of(pairs):
    return tuple(first for first, _ in pairs) + tuple(second for _, second in pairs)


def like_pairs(values):
    return pattern_of([(ohms, ohms) for ohms in values])


def histories(pattern, hard):
    """How many hard histories a pattern holds, and whether fuse 1 is one, after fuse 0's wake."""
    steps = set(zip(pattern, pattern[1:])) & hard
    return len(steps), (pattern[0], pattern[1]) in hard


def search():
    """P, Q and Q2, picked in a fixed order.

    P is the arrangement of P_KINDS over the trim bits that holds most hard histories, the first
    one found in permutation order. Q and Q2 give each pair one of the eight signatures of like
    pairs (a Q value, and whether Q2's pair reads blown in 11), so that a swap between any two pairs
    splits a read of Q or Q2. The arrangement of the signatures is the one whose Q holds most hard
    histories, and Q2's values those that then hold most, the first best in order."""
    best = max(itertools.permutations(P_KINDS), key=lambda pairs: histories(pattern_of(pairs), P_HARD))
    p = pattern_of(best)

    signatures = [(value, blown) for value in Q_VALUES for blown in (0, 1)]
    arrangement = max(itertools.permutations(signatures),
                      key=lambda chosen: histories(like_pairs(value for value, _ in chosen), Q_HARD))
    q = like_pairs(value for value, _ in arrangement)
    q2_values = max(itertools.product(*(Q2_VALUES[blown] for _, blown in arrangement)),
                    key=lambda values: histories(like_pairs(values), Q_HARD))
    return Plan(p, q, like_pairs(q2_values))


# CHOSEN PATTERNS
# Written out by search(), f0 to f15 in ohms. The test of this file checks that the search still picks them.
P_PATTERN = (4000, 1500, 150, 150, 700, 4000, 4000, 300, 150, 4000, 4000, 700, 150, 1500, 300, 4000)
Q_PATTERN = (150, 700, 150, 1500, 4000, 700, 4000, 1500, 150, 700, 150, 1500, 4000, 700, 4000, 1500)
Q2_PATTERN = (150, 700, 4000, 700, 150, 1500, 4000, 1500, 150, 700, 4000, 700, 150, 1500, 4000, 1500)
PLAN = Plan(P_PATTERN, Q_PATTERN, Q2_PATTERN)
EXPECTED = {("p", "normal"): Read(0xe7, 1),
            ("p", "margin_blown"): Read(0x00, 1),
            ("p", "margin_intact"): Read(0xff, 1),
            ("q", "reserved"): Read(0xd8, 0),
            ("q", "margin_blown"): Read(0x50, 0),
            ("q", "margin_intact"): Read(0xfa, 0),
            ("q2", "reserved"): Read(0xe4, 0)}


# REPORT
def report(plan):
    """The printed report, and whether every fault changes a read."""
    reads = plan.reads
    rows = table(reads)
    lines = ["P = " + " ".join(map(str, plan.p)) + "  (f0 to f15, ohm)",
             "Q = " + " ".join(map(str, plan.q)), "Q2 = " + " ".join(map(str, plan.q2)), "",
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
    parser.add_argument("--q2", help="pattern Q2, 16 values in ohms (default: the chosen Q2)")
    args = parser.parse_args(argv)
    try:
        plan = Plan(*(getattr(PLAN, name) if getattr(args, name) is None else parsed(getattr(args, name))
                      for name in Plan._fields))
        for name in ("q", "q2"):
            if any(vote(getattr(plan, name), mode).split for mode in MODES):
                raise PatternError(f"a pair of {name.upper()} splits")
        lines, every = report(plan)
    except PatternError as error:
        print(f"pairs_patterns: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if every else 1


if __name__ == "__main__":
    sys.exit(main())
