"""The whole-circuit read script: words, bit errors, select-to-q times and the period search."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reads  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "reads"
TCLK = 40e-9


def log_of(words, done=True, supply=1.8, read_ns=None):
    """A log as ngspice prints it for reads of the given words, q moving read_ns after each select."""
    lines = []
    for read, word in enumerate(words):
        lines.append(f"level{read}              =  {supply:.6e}")
        lines.append(f"done{read}               =  {supply if done else 0.0:.6e}")
        for bit in range(8):
            lines.append(f"shadow{read}_{bit}           =  {supply if word >> bit & 1 else 0.0:.6e}")
            slot = reads.TSTART + (read * reads.READ_CYCLES + reads.SLOT + 2 * bit) * TCLK
            select = slot + 0.3e-9
            if bit:
                lines.append(f"select{read}_{bit}          =  {select:.6e}")
            if read_ns is not None:
                start = select if bit else slot
                lines.append(f"q{read}_{bit}              =  {start + read_ns[bit] * 1e-9:.6e}")
    lines.append("idd_read            =  -3.681520e-04 from=  1.780000e-06 to=  2.980010e-06")
    return "\n".join(lines)


# EXPECTED WORDS
def test_expected_words_follow_the_trips():
    assert reads.expected_word(reads.PATTERN_A, "normal") == 0x96
    assert reads.expected_word(reads.PATTERN_A, "margin_blown") == 0x82
    assert reads.expected_word(reads.PATTERN_A, "margin_intact") == 0xDE
    assert reads.expected_word(reads.PATTERN_B, "reserved") == 0x8D


def test_expected_words_of_a_named_pattern():
    assert reads.expected_words("a", ("normal", "margin_blown", "margin_intact")) == [0x96, 0x82, 0xDE]
    assert reads.expected_words("b", ("reserved",)) == [0x8D]


def test_expected_word_that_disagrees_with_the_trips_fails(monkeypatch):
    monkeypatch.setitem(reads.EXPECTED, ("a", "normal"), 0x97)
    with pytest.raises(reads.ReadFailed):
        reads.expected_words("a", ("normal",))


def test_every_bit_of_patterns_a_and_b_has_its_own_history():
    history = []
    for bit in range(8):
        history.append(tuple(reads.expected_word(reads.PATTERNS[name], mode) >> bit & 1
                             for name, mode in reads.EXPECTED))
    assert len(set(history)) == 8


# WORDS AND ERRORS
def test_word_puts_fuse_zero_in_bit_zero():
    assert reads.word_from_levels([1.8, 0, 0, 0, 0, 0, 0, 0], 0.9) == 0x01
    assert reads.word_from_levels([0, 0, 0, 0, 0, 0, 0, 1.8], 0.9) == 0x80


def test_bit_errors_count_differences_and_a_missing_done():
    assert reads.bit_errors(0x96, 0x96, True) == 0
    assert reads.bit_errors(0x97, 0x96, True) == 1
    assert reads.bit_errors(0x69, 0x96, True) == 8
    assert reads.bit_errors(0x96, 0x96, False) == 8


def test_outcome_of_a_right_and_a_wrong_read():
    values, _ = reads.read_log(log_of([0x96, 0x82, 0xDE]))
    result = reads.outcome(values, [0x96, 0x82, 0xDE], TCLK)
    assert result["words"] == [0x96, 0x82, 0xDE] and result["errors"] == 0
    assert result["idd_ua"] == pytest.approx(368.152)
    values, _ = reads.read_log(log_of([0x96, 0x96, 0xDE]))
    result = reads.outcome(values, [0x96, 0x82, 0xDE], TCLK)
    assert result["errors"] == 2


def test_mode_ten_read_as_normal_is_caught():
    values, _ = reads.read_log(log_of([0x96, 0x82, 0x96]))
    assert reads.outcome(values, reads.expected_words("a", ("normal", "margin_blown", "margin_intact")),
                         TCLK)["errors"] == 2


def test_read_without_done_counts_eight():
    values, _ = reads.read_log(log_of([0x8D], done=False))
    assert reads.outcome(values, [0x8D], TCLK)["errors"] == 8


# SELECT TO Q
def test_select_to_q_takes_the_slowest_bit_in_either_order():
    rising = [41.0, 42.0, 43.0, 44.0, 45.0, 46.0, 47.0, 48.5]
    for order in (rising, rising[::-1]):
        values, _ = reads.read_log(log_of([0x96], read_ns=order))
        times = reads.select_to_q(values, 0, TCLK)
        assert max(times) == pytest.approx(48.5, abs=0.01)
        assert min(times) == pytest.approx(41.0, abs=0.01)


def test_q_moving_after_its_slot_is_not_a_read_time():
    values, _ = reads.read_log(log_of([0x96], read_ns=[41.0] * 7 + [90.0]))
    assert len(reads.select_to_q(values, 0, TCLK)) == 7


# LOGS
def test_garbled_log_fails():
    with pytest.raises(reads.ReadFailed):
        values, _ = reads.read_log((CASES / "garbled.log").read_text())
        reads.outcome(values, [0x96], TCLK)


def test_aborted_run_fails():
    with pytest.raises(reads.ReadFailed):
        reads.read_log((CASES / "aborted.log").read_text())


def test_empty_log_fails():
    with pytest.raises(reads.ReadFailed):
        reads.read_log("")


def test_failed_measure_is_listed_not_read():
    text = log_of([0x96]) + "\nError: measure  q2_7  when(WHEN) : out of interval\n .meas tran q2_7 when v(q)=0.9 cross=1 td=6.22e-06 failed!"
    values, failed = reads.read_log(text)
    assert "q2_7" in failed and "q2_7" not in values


def test_missing_compiled_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reads, "ROOT", tmp_path)
    with pytest.raises(reads.ReadFailed):
        reads.link_sequencer(tmp_path)


# NEAR-TRIP PATTERNS
def test_near_trip_pattern_of_a_known_trip():
    assert reads.near_trip_pattern(1000) == (1500, 4000, 970, 150, 1030, 4000, 970, 150)
    assert reads.near_trip_pattern(2000) == (1500, 4000, 1940, 150, 2060, 4000, 1940, 150)
    assert reads.near_trip_pattern(551.135) == (1500, 4000, 534.6, 150, 567.7, 4000, 534.6, 150)


def test_near_trip_words_follow_the_trip():
    assert reads.word_above(reads.near_trip_pattern(1000), 1000) == 0x33
    assert reads.word_above(reads.near_trip_pattern(2000), 2000) == 0x32
    assert reads.word_above(reads.near_trip_pattern(500), 500) == 0x33
    assert reads.word_above(reads.near_trip_pattern(1000), 2000) == 0x22


def test_each_near_trip_fuse_follows_the_largest_opposite_step():
    for trip in (480.0, 1103.3, 2210.1):
        pattern = reads.near_trip_pattern(trip)
        near = [bit for bit, ohms in enumerate(pattern) if abs(ohms / trip - 1) < 0.05]
        assert near == [2, 4, 6]
        for bit in near:
            below = pattern[bit] < trip
            assert pattern[bit - 1] == (4000 if below else 150)
            assert (reads.word_above(pattern, trip) >> bit & 1) == (0 if below else 1)


def test_near_trip_reads_give_each_mode_its_own_pattern_and_word():
    runs = reads.near_trip_reads({"normal": 1000, "margin_blown": 2000, "margin_intact": 500})
    assert [(mode, word) for mode, _, word in runs] == [("normal", 0x33), ("margin_blown", 0x32),
                                                         ("margin_intact", 0x33)]
    assert runs[1][1][2] == 1940


def test_trip_next_to_a_far_fuse_fails():
    with pytest.raises(reads.ReadFailed):
        reads.near_trip_pattern(1480)
    with pytest.raises(reads.ReadFailed):
        reads.near_trip_pattern(3900)
    assert reads.near_trip_pattern(1400)[2] == 1358


# STATIC TRIPS
def static_log(normal=1103.32, blown=2210.14, intact=551.135):
    return (f"q_static = 1.62e+00\nstatic_normal_ohm = {normal}\nstatic_mb_ohm = {blown}\n"
            f"static_mi_ohm = {intact}\n")


def test_static_trips_are_read_by_mode():
    values, _ = reads.read_log(static_log())
    assert reads.trips_from(values) == {"normal": 1103.32, "margin_blown": 2210.14, "margin_intact": 551.135}


def test_static_trip_at_a_bracket_end_fails():
    values, _ = reads.read_log(static_log(blown=0))
    with pytest.raises(reads.ReadFailed):
        reads.trips_from(values)


def test_static_log_without_a_mode_fails():
    values, _ = reads.read_log(static_log().replace("static_mi_ohm", "static_mi"))
    with pytest.raises(reads.ReadFailed):
        reads.trips_from(values)


def test_garbled_static_log_fails():
    with pytest.raises(reads.ReadFailed):
        values, _ = reads.read_log((CASES / "garbled_static.log").read_text())
        reads.trips_from(values)


def test_static_deck_inlines_the_search_and_keeps_the_given_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n")
    text = reads.static_deck_text("/corner/header.spice", str(netlist))
    assert text.splitlines()[0].startswith("fusesense")
    assert text.lower().count(".include") == 2
    assert subcircuits_of(text) == ["fs_readpath"]
    assert "static_normal_ohm" in text and "alter rfuse2" in text
    assert text.index(".control") < text.index("alter rfuse2") < text.index(".endc")
    assert text.rstrip().endswith(".end")


# PERIOD SEARCH
def fake_reads(threshold, read_ns=3.0):
    def reads_right(tclk, label):
        right = tclk >= threshold
        return right, [{"errors": 0 if right else 3, "read_ns": [tclk * 1e9 + read_ns, tclk * 1e9 + 1.0]}]
    return reads_right


def test_period_search_finds_the_threshold():
    lines = reads.bisect_period(fake_reads(23.3e-9), 12e-9, 60e-9, 6)
    figures = dict(line.split(" = ") for line in lines)
    assert 23.3 <= float(figures["t_clk_min_ns"]) <= 23.3 + 48 / 64 + 1e-6
    assert float(figures["t_read_ns"]) == pytest.approx(float(figures["t_clk_min_ns"]) + 3.0, abs=1e-3)


def test_period_search_reaches_below_the_old_floor():
    span = (reads.TREAD_CEILING - reads.TREAD_FLOOR) * 1e9
    lines = reads.bisect_period(fake_reads(9.1e-9), reads.TREAD_FLOOR, reads.TREAD_CEILING, reads.TREAD_STEPS)
    figures = dict(line.split(" = ") for line in lines)
    assert 9.1 <= float(figures["t_clk_min_ns"]) <= 9.1 + span / 2 ** reads.TREAD_STEPS + 1e-6
    assert reads.TREAD_FLOOR < 12e-9


def test_period_search_says_when_the_floor_is_reached():
    lines = reads.bisect_period(fake_reads(1e-9), 12e-9, 60e-9, 6)
    figures = dict(line.split(" = ", 1) for line in lines)
    assert figures["t_clk_min_ns"].startswith("none")
    assert "12 ns" in figures["t_clk_min_ns"]
    assert float(figures["t_read_ns"]) == pytest.approx(12.75 + 3.0, abs=1e-3)


def test_period_search_fails_when_even_the_longest_period_misreads():
    with pytest.raises(reads.ReadFailed):
        reads.bisect_period(fake_reads(70e-9), 12e-9, 60e-9, 6)


def test_period_search_without_a_read_time_fails():
    def reads_right(tclk, label):
        return True, [{"errors": 0, "read_ns": []}]
    with pytest.raises(reads.ReadFailed):
        reads.bisect_period(reads_right, 12e-9, 60e-9, 6)


def test_tread_fails_a_period_on_any_mode_and_reads_that_mode_first(tmp_path, monkeypatch):
    limits = {"normal": 14e-9, "margin_blown": 17e-9, "margin_intact": 9e-9}
    calls = []

    def simulate(folder, name, modes, pattern, expected, tclk):
        calls.append((name, tclk))
        right = tclk >= limits[name]
        return {"errors": 0 if right else 1, "read_ns": [tclk * 1e9 + 2.0], "words": [], "idd_ua": None}

    monkeypatch.setattr(reads, "static_trips", lambda folder: {"normal": 1000, "margin_blown": 2000,
                                                               "margin_intact": 500})
    monkeypatch.setattr(reads, "simulate", simulate)
    figures = dict(line.split(" = ", 1) for line in reads.tread(tmp_path))
    assert 17 <= float(figures["t_clk_min_ns"]) <= 17 + 56 / 128 + 1e-6
    assert float(figures["static_mb_ohm"]) == 2000
    periods = {}
    for name, tclk in calls:
        periods.setdefault(tclk, []).append(name)
    blown_failed = False
    for tclk, names in periods.items():
        if blown_failed:
            assert names[0] == "margin_blown"
        failed = [name for name in names if tclk < limits[name]]
        assert failed == ([names[-1]] if tclk < 17e-9 else [])
        blown_failed = blown_failed or "margin_blown" in failed
    assert blown_failed


# INLINED DECK
def subcircuits_of(text):
    return sorted(reads.defined(text))


def test_deck_keeps_the_schematic_core_when_the_netlist_lacks_it():
    text = reads.inlined(reads.ROOT / "benches/reads.inc", reads.defined(".subckt fs_mirror a b\n.ends\n"))
    assert subcircuits_of(text) == ["fs_control", "fs_core", "fs_readpath"]


def test_deck_leaves_out_the_schematic_core_that_the_netlist_gives():
    netlist = "* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n"
    text = reads.inlined(reads.ROOT / "benches/reads.inc", reads.defined(netlist))
    assert subcircuits_of(text) == ["fs_control", "fs_readpath"]
    assert ".include" not in text.lower()
