"""The vote over fuse pairs, and patterns P, Q and Q2 with the select-line faults that their reads catch."""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pairs_patterns as pairs  # noqa: E402
import reads  # noqa: E402

MODES = ("normal", "margin_blown", "margin_intact", "reserved")


def like(value=150):
    return [(value, value)] * 8


def with_pairs(base, **placed):
    """A pattern from eight (first, second) pairs, with pairs replaced by bit, as bit3=(4000, 1500)."""
    pairs_by_bit = list(base)
    for name, pair in placed.items():
        pairs_by_bit[int(name[3:])] = pair
    return pairs.pattern_of(pairs_by_bit)


def reads_of(pattern):
    return [tuple(pairs.vote(pattern, mode)) for mode in MODES]


# VOTE
def test_like_pairs_never_split():
    assert reads_of(pairs.pattern_of(like(150))) == [(0x00, 0)] * 4
    assert reads_of(pairs.pattern_of(like(4000))) == [(0xFF, 0)] * 4
    assert reads_of(pairs.pattern_of(like(1500))) == [(0xFF, 0), (0x00, 0), (0xFF, 0), (0xFF, 0)]
    assert reads_of(pairs.pattern_of(like(700))) == [(0x00, 0), (0x00, 0), (0xFF, 0), (0x00, 0)]


def test_pair_i_is_fuses_i_and_i_plus_8_in_bit_i():
    alone = [150] * 16
    for fuse, bit in ((0, 0), (8, 0), (7, 7), (15, 7), (3, 3), (11, 3)):
        pattern = list(alone)
        pattern[fuse] = 4000
        assert pairs.vote(pattern, "normal") == (1 << bit, 1)
        assert pairs.vote(pattern, "margin_blown") == (0x00, 1)


@pytest.mark.parametrize("order", [(4000, 150), (150, 4000)])
def test_fuse_that_failed_to_blow_in_both_orders(order):
    pattern = with_pairs(like(150), bit2=order)
    assert reads_of(pattern) == [(0x04, 1), (0x00, 1), (0x04, 1), (0x04, 1)]


@pytest.mark.parametrize("order", [(4000, 1500), (1500, 4000)])
def test_weak_blown_fuse_splits_only_in_margin_blown(order):
    pattern = with_pairs(like(150), bit5=order)
    assert reads_of(pattern) == [(0x20, 0), (0x00, 1), (0x20, 0), (0x20, 0)]


@pytest.mark.parametrize("order", [(150, 700), (700, 150)])
def test_weak_intact_fuse_splits_only_in_margin_intact(order):
    pattern = with_pairs(like(150), bit6=order)
    assert reads_of(pattern) == [(0x00, 0), (0x00, 0), (0x40, 1), (0x00, 0)]


@pytest.mark.parametrize("order", [(4000, 300), (300, 4000)])
def test_regrown_fuse_in_both_orders(order):
    pattern = with_pairs(like(4000), bit1=order)
    assert reads_of(pattern) == [(0xFF, 1), (0xFD, 1), (0xFF, 1), (0xFF, 1)]


def test_mixed_pattern_worked_by_hand():
    pattern = pairs.pattern_of([(4000, 4000), (150, 150), (1500, 150), (700, 4000),
                                (300, 150), (4000, 1500), (700, 700), (150, 1500)])
    assert reads_of(pattern) == [(0xAD, 1), (0x01, 1), (0xED, 1), (0xAD, 1)]


def test_every_fuse_value_reads_alike_at_both_ends_of_each_trip_range():
    for value in (150, 300, 700, 1500, 4000):
        for mode, (low, high) in pairs.TRIP_RANGE.items():
            nominal = pairs.fuse_reads([value] * 16, mode)
            assert pairs.fuse_reads([value] * 16, mode, low) == nominal
            assert pairs.fuse_reads([value] * 16, mode, high) == nominal


def test_nominal_trips_lie_inside_their_ranges():
    for mode, (low, high) in pairs.TRIP_RANGE.items():
        assert low < pairs.NOMINAL_TRIP[mode] < high


# REFUSED PATTERNS
@pytest.mark.parametrize("ohms", [1000, 810, 1230, 2450, 1620, 405, 610, 500, 2000])
def test_value_within_3_percent_of_a_trip_range_is_refused(ohms):
    pattern = [150] * 15 + [ohms]
    with pytest.raises(pairs.PatternError, match="fuse 15"):
        pairs.vote(pattern, "normal")


@pytest.mark.parametrize("ohms", [395, 620, 790, 1240, 1600, 2500])
def test_value_just_clear_of_every_range_is_taken(ohms):
    pairs.vote([150] * 15 + [ohms], "normal")


@pytest.mark.parametrize("pattern", [[150] * 15, [150] * 17, [], None, 150, "150 " * 16,
                                     [150] * 15 + ["4k"], [150] * 15 + [None], [150] * 15 + [True],
                                     [150] * 15 + [math.nan], [150] * 15 + [math.inf], [150] * 15 + [-4000],
                                     [150] * 15 + [0]])
def test_garbled_pattern_is_refused(pattern):
    with pytest.raises(pairs.PatternError):
        pairs.vote(pattern, "normal")


def test_unknown_mode_is_refused():
    with pytest.raises(pairs.PatternError):
        pairs.vote([150] * 16, "margin")


def test_written_pattern_is_parsed_or_refused():
    assert pairs.parsed("4000, 1500 150 150,700 4000 4000 300 150 4000 4000 700 150 1500 300 4000") == pairs.P_PATTERN
    for text in ("4000 1500 150", "4000 1500 150 150 700 4000 4000 300 150 4000 4000 700 150 1500 300 4k",
                 "", "4000 1500 150 150 700 4000 4000 300 150 4000 4000 700 150 1500 300 4000 150"):
        with pytest.raises(pairs.PatternError):
            pairs.parsed(text)


def test_garbled_pattern_on_the_command_line_fails(capsys):
    assert pairs.main(["--p", "4000 1500 150"]) == 2
    assert pairs.main(["--q", " ".join(["150"] * 15 + ["1000"])]) == 2
    assert "within 3 %" in capsys.readouterr().err


def test_q_with_a_split_pair_is_refused(capsys):
    assert pairs.main(["--q", " ".join(map(str, pairs.P_PATTERN))]) == 2
    assert "a pair of Q splits" in capsys.readouterr().err
    assert pairs.main(["--q2", " ".join(map(str, pairs.P_PATTERN))]) == 2
    assert "a pair of Q2 splits" in capsys.readouterr().err


def test_vote_of_fuse_reads_matches_the_vote_of_ohms():
    for _, pattern, mode in pairs.PLAN.reads:
        bits = [int(ohms > pairs.NOMINAL_TRIP[mode]) for ohms in pattern]
        assert pairs.vote_bits(bits, mode) == pairs.vote(pattern, mode)
    first_only = [1] + [0] * 15
    assert pairs.vote_bits(first_only, "margin_blown") == (0x00, 1)
    assert pairs.vote_bits(first_only[::-1], "normal") == (0x80, 1)
    for garbled in ([1] * 15, [1] * 17):
        with pytest.raises(pairs.PatternError):
            pairs.vote_bits(garbled, "normal")
    with pytest.raises(pairs.PatternError):
        pairs.vote_bits([0] * 16, "margin")


# FAULTS
def test_cross_pair_swaps():
    swaps = pairs.cross_pair_swaps()
    assert len(swaps) == len(set(swaps)) == 112
    assert all(first < second and first % 8 != second % 8 for first, second in (fault.detail for fault in swaps))


def test_swap_exchanges_the_two_fuses_read():
    pattern = list(range(1, 17))
    assert pairs.swapped(pattern, 0, 9) == (10, 2, 3, 4, 5, 6, 7, 8, 9, 1, 11, 12, 13, 14, 15, 16)


def test_swap_between_two_like_pairs_is_missed():
    p = with_pairs(pairs.P_KINDS, bit1=pairs.P_KINDS[0])
    q = pairs.pattern_of(like(150)[:2] + like(4000)[2:])
    rows = pairs.table(pairs.Plan(p, q, q).reads)
    assert pairs.Fault("swap", (0, 1)) in pairs.missed(rows)
    assert pairs.Fault("swap", (8, 9)) in pairs.missed(rows)


def test_pattern_that_misses_a_swap_is_reported_and_fails(capsys):
    p = with_pairs(pairs.P_KINDS, bit1=pairs.P_KINDS[0])
    q = pairs.pattern_of([(700, 700), (700, 700)] + [(1500, 1500)] * 6)
    assert pairs.main(["--p", " ".join(map(str, p)), "--q", " ".join(map(str, q))]) == 1
    printed = capsys.readouterr().out.splitlines()
    row = next(line for line in printed if line.startswith("s0 s1 "))
    assert row.split()[2:] == ["."] * 7 + ["missed"]
    assert any(line.startswith("swaps missed = ") and "s0 s1," in line for line in printed)


def test_ties_missed_when_no_read_has_split_low_or_high():
    agreeing = pairs.pattern_of(like(150)[:4] + like(4000)[4:])
    rows = pairs.table(pairs.Plan(agreeing, agreeing, agreeing).reads)
    assert [fault.name for fault in pairs.missed(rows) if fault.kind == "tie"] == ["split tied low"]
    splitting = pairs.pattern_of(pairs.P_KINDS)
    rows = pairs.table(pairs.Plan(splitting, splitting, splitting).reads, list(pairs.TIES))
    assert [fault.name for fault in pairs.missed(rows)] == ["split tied high"]


def test_decodes_of_11_need_weak_fuses_in_q():
    q = pairs.pattern_of(like(150)[:4] + like(4000)[4:])
    rows = pairs.table(pairs.Plan(pairs.P_PATTERN, q, q).reads)
    assert sorted(fault.name for fault in pairs.missed(rows) if fault.kind == "decode") == [
        "11 as margin_blown", "11 as margin_intact"]


def test_decodes_are_the_modes_that_vote_differently():
    names = [fault.name for fault in pairs.decodes(MODES)]
    assert len(names) == 8
    assert "11 as normal" not in names and "00 as margin_intact" in names and "01 as normal" in names


# CHOSEN P AND Q
@pytest.fixture(scope="module")
def chosen_rows():
    return pairs.table(pairs.PLAN.reads)


def test_search_picks_the_written_patterns():
    assert pairs.search() == pairs.PLAN


def test_p_holds_every_kind_in_both_orders_and_q_and_q2_like_pairs():
    p, q, q2 = pairs.PLAN
    assert sorted(zip(p[:8], p[8:])) == sorted(pairs.P_KINDS)
    for agreeing in (q, q2):
        assert all(first == second for first, second in zip(agreeing[:8], agreeing[8:]))
    assert set(q) == {150, 700, 1500, 4000}


def test_expected_reads_follow_the_vote():
    plan = {"p": pairs.P_PATTERN, "q": pairs.Q_PATTERN, "q2": pairs.Q2_PATTERN}
    assert list(pairs.EXPECTED) == [(name, mode) for name, modes in pairs.POWER_UPS for mode in modes]
    for (name, mode), expected in pairs.EXPECTED.items():
        assert pairs.vote(plan[name], mode) == expected
        assert expected.split == (name == "p")
    assert ("q", "reserved") in pairs.EXPECTED and ("q2", "reserved") in pairs.EXPECTED


def test_every_swap_tie_and_decode_changes_a_read(chosen_rows):
    assert len(chosen_rows) == 112 + 2 + 8
    assert pairs.missed(chosen_rows) == []


def test_every_trim_bit_has_its_own_history_over_the_reads():
    histories = {tuple(pairs.vote(pattern, mode).word >> bit & 1 for _, pattern, mode in pairs.PLAN.reads)
                 for bit in range(8)}
    assert len(histories) == 8


def test_p_and_one_read_of_q_in_11_leave_sixteen_swaps_whatever_q_is():
    p = pairs.pattern_of([(second, first) for first, second in reversed(pairs.P_KINDS)])
    swaps = pairs.cross_pair_swaps()
    p_rows = pairs.table(pairs.Plan(p, p, p).reads[:3], swaps)

    def swaps_missed(word):
        q = pairs.pattern_of([(4000, 4000) if word >> bit & 1 else (150, 150) for bit in range(8)])
        return sum(1 for fault in swaps
                   if not any(p_rows[fault]) and fault.read(q, "reserved") == pairs.vote(q, "reserved"))

    assert min(swaps_missed(word) for word in range(256)) == 16


def test_command_line_prints_the_reads_and_passes(capsys):
    assert pairs.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("P = 4000 1500 150 150 700")
    assert any(line.split()[:4] == ["Q", "reserved", "11", "0xd8"] for line in printed)
    assert any(line.split()[:4] == ["Q2", "reserved", "11", "0xe4"] for line in printed)
    assert sum(1 for line in printed if re.match(r"s\d+ s\d+ ", line)) == 112
    assert "swaps missed = 0 of 112" in printed
    assert "ties missed = 0 of 2" in printed and "decodes missed = 0 of 8" in printed


def test_reads_imports_alongside():
    assert reads.PATTERN_A == (150, 4000, 1500, 700, 1500, 150, 700, 4000)
    assert not hasattr(reads, "P_PATTERN")
