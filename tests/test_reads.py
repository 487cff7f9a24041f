"""The whole-circuit read script: words, bit errors, select-to-q times and the period search."""

import re
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reads  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "reads"
TCLK = 40e-9


def log_of(words, done=True, supply=1.8, read_ns=None, wake=reads.WAKE):
    """A log as ngspice prints it for reads of the given words, q moving read_ns after each select."""
    steps = reads.timing(wake)
    lines = []
    for read, word in enumerate(words):
        lines.append(f"level{read}              =  {supply:.6e}")
        lines.append(f"done{read}               =  {supply if done else 0.0:.6e}")
        for bit in range(8):
            lines.append(f"shadow{read}_{bit}           =  {supply if word >> bit & 1 else 0.0:.6e}")
            slot = reads.TSTART + (read * steps.read_cycles + steps.slot + 2 * bit) * TCLK
            select = slot + 0.3e-9
            if bit:
                lines.append(f"select{read}_{bit}          =  {select:.6e}")
            if read_ns is not None:
                lines.append(f"q{read}_{bit}              =  {select + read_ns[bit] * 1e-9:.6e}")
    lines.append("idd_read            =  -3.681520e-04 from=  1.780000e-06 to=  2.980010e-06")
    return "\n".join(lines)


# EXPECTED WORDS
def test_expected_words_follow_the_trips():
    assert reads.expected_word(reads.PATTERN_A, "normal") == 0x96
    assert reads.expected_word(reads.PATTERN_A, "margin_blown") == 0x82
    assert reads.expected_word(reads.PATTERN_A, "margin_intact") == 0xDE
    assert reads.expected_word(reads.PATTERN_B, "reserved") == 0x8D


def test_expected_words_of_a_named_pattern():
    assert reads.expected_words("a", ("normal", "margin_blown", "margin_intact")) == [(0x96, None), (0x82, None),
                                                                                       (0xDE, None)]
    assert reads.expected_words("b", ("reserved",)) == [(0x8D, None)]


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
    result = reads.outcome(values, [(0x96, None), (0x82, None), (0xDE, None)], TCLK)
    assert result["words"] == [0x96, 0x82, 0xDE] and result["errors"] == 0
    assert result["idd_ua"] == pytest.approx(368.152)
    values, _ = reads.read_log(log_of([0x96, 0x96, 0xDE]))
    result = reads.outcome(values, [(0x96, None), (0x82, None), (0xDE, None)], TCLK)
    assert result["errors"] == 2 and result["split_errors"] == 0


def test_mode_ten_read_as_normal_is_caught():
    values, _ = reads.read_log(log_of([0x96, 0x82, 0x96]))
    assert reads.outcome(values, reads.expected_words("a", ("normal", "margin_blown", "margin_intact")),
                         TCLK)["errors"] == 2


def test_read_without_done_counts_eight():
    values, _ = reads.read_log(log_of([0x8D], done=False))
    assert reads.outcome(values, [(0x8D, None)], TCLK)["errors"] == 8


# SELECT TO Q
def test_select_to_q_takes_the_slowest_bit_in_either_order():
    rising = [41.0, 42.0, 43.0, 44.0, 45.0, 46.0, 47.0, 48.5]
    for order in (rising, rising[::-1]):
        values, _ = reads.read_log(log_of([0x96], read_ns=order))
        times = reads.select_to_q(values, 0, TCLK)
        assert max(times) == pytest.approx(48.5, abs=0.01)
        assert min(times) == pytest.approx(41.0, abs=0.01)


def test_select_to_q_follows_the_wake():
    values, _ = reads.read_log(log_of([0x99], read_ns=[12.0] * 7 + [14.5], wake=35))
    assert max(reads.select_to_q(values, 0, TCLK, 35)) == pytest.approx(14.5, abs=0.01)
    assert reads.select_to_q(values, 0, TCLK, 16) == []


def test_q_moving_after_its_slot_is_not_a_read_time():
    values, _ = reads.read_log(log_of([0x96], read_ns=[41.0] * 7 + [90.0]))
    assert len(reads.select_to_q(values, 0, TCLK)) == 7


# LOGS
def test_garbled_log_fails():
    with pytest.raises(reads.ReadFailed):
        values, _ = reads.read_log((CASES / "garbled.log").read_text())
        reads.outcome(values, [(0x96, None)], TCLK)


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
TRIPS = {"normal": 1103.32, "margin_blown": 2210.14, "margin_intact": 551.135}


def test_near_trip_patterns_of_a_known_trip():
    assert reads.near_trip_patterns(1000) == {"f0_4k": (4000, 970, 150, 1030, 4000, 970, 150, 1030),
                                              "f0_150": (150, 1030, 4000, 970, 150, 1030, 4000, 970)}
    assert reads.near_trip_patterns(551.135) == {"f0_4k": (4000, 534.6, 150, 567.7, 4000, 534.6, 150, 567.7),
                                                 "f0_150": (150, 567.7, 4000, 534.6, 150, 567.7, 4000, 534.6)}


def test_near_trip_reads_give_every_mode_two_power_ups_and_their_words():
    runs = reads.near_trip_reads(TRIPS)
    assert [(run.mode, run.power_up, run.expected) for run in runs] == [
        ("normal", "f0_4k", (0x99, None)), ("normal", "f0_150", (0x66, None)),
        ("margin_blown", "f0_4k", (0x99, None)), ("margin_blown", "f0_150", (0x66, None)),
        ("margin_intact", "f0_4k", (0x99, None)), ("margin_intact", "f0_150", (0x66, None))]
    assert runs[2].pattern == (4000, 2143.8, 150, 2276.4, 4000, 2143.8, 150, 2276.4)
    assert runs[5].pattern == (150, 567.7, 4000, 534.6, 150, 567.7, 4000, 534.6)
    assert len({run.name for run in runs}) == 6


def test_near_trip_words_follow_the_trip():
    patterns = reads.near_trip_patterns(1000)
    assert reads.word_above(patterns["f0_4k"], 1000) == 0x99
    assert reads.word_above(patterns["f0_150"], 1000) == 0x66
    assert reads.word_above(patterns["f0_4k"], 2000) == 0x11
    assert reads.word_above(patterns["f0_150"], 500) == 0x66 | 0x88


def test_each_near_trip_fuse_follows_the_largest_opposite_step():
    for trip in TRIPS.values():
        patterns = reads.near_trip_patterns(trip)
        assert {pattern[0] for pattern in patterns.values()} == {150, 4000}
        for pattern in patterns.values():
            near = [bit for bit, ohms in enumerate(pattern) if abs(ohms / trip - 1) < 0.05]
            assert near == [1, 3, 5, 7]
            for bit in near:
                below = pattern[bit] < trip
                assert pattern[bit] == pytest.approx((0.97 if below else 1.03) * trip, abs=0.05)
                assert pattern[bit - 1] == (4000 if below else 150)
                assert (reads.word_above(pattern, trip) >> bit & 1) == (0 if below else 1)


def test_trip_next_to_a_far_fuse_fails():
    for trip in (152, 145.7, 3890, 4120):
        with pytest.raises(reads.ReadFailed):
            reads.near_trip_patterns(trip)
    for trip in (3880, 4130, 1500):
        assert reads.near_trip_patterns(trip)["f0_4k"][1] == round(0.97 * trip, 1)
    with pytest.raises(reads.ReadFailed):
        reads.near_trip_reads({"normal": 1000, "margin_blown": 3950, "margin_intact": 500})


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
    assert int(figures["wake_cycles"]) == 25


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


# WAKE
def test_wake_for_known_periods():
    assert reads.wake_for(60e-9) == 16
    assert reads.wake_for(40e-9) == 16
    assert reads.wake_for(37.5e-9) == 16
    assert reads.wake_for(35e-9) == 18
    assert reads.wake_for(17.56e-9) == 35
    assert reads.wake_for(7e-9) == 86
    assert reads.wake_for(6e-9) == 100
    assert reads.wake_for(4e-9) == 150


def test_timing_follows_the_wake():
    assert reads.timing(16) == (16, 41, 22, 39.5, (7, 37))
    assert reads.timing(35) == (35, 60, 41, 58.5, (7, 56))


def test_sequencer_compiles_with_its_wake(tmp_path):
    compiled = reads.compile_sequencer(tmp_path / "bench", 35)
    assert compiled.parent == tmp_path / "bench" and compiled.name == compiled.name.lower()
    assert reads.compiled_wake(compiled) == 35
    assert reads.compiled_wake(reads.compile_sequencer(tmp_path / "bench", 150)) == 150


def test_sequencer_whose_wake_did_not_take_fails(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    source = (reads.ROOT / "rtl/fs_seq.sv").read_text()
    (tmp_path / "rtl/fs_seq.sv").write_text(source.replace("module fs_seq", "module fs_sequencer"))
    monkeypatch.setattr(reads, "ROOT", tmp_path)
    with pytest.raises(reads.ReadFailed):
        reads.compile_sequencer(tmp_path / "bench", 35)


def test_sequencer_without_its_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reads, "ROOT", tmp_path)
    with pytest.raises(reads.ReadFailed):
        reads.compile_sequencer(tmp_path / "bench", 35)


def test_compiled_wake_of_a_garbled_file_is_none(tmp_path):
    (tmp_path / "garbled.vvp").write_text('P_0x1 .param/l "WAKE" 0 3 5, +C4<0010x>;\n')
    assert reads.compiled_wake(tmp_path / "garbled.vvp") is None
    assert reads.compiled_wake(tmp_path / "missing.vvp") is None


def test_sequencer_is_linked_under_a_lower_case_name(tmp_path):
    compiled = tmp_path / "Bench" / "fs_seq_wake35.vvp"
    compiled.parent.mkdir()
    compiled.write_text("vvp")
    reads.link_sequencer(tmp_path, compiled)
    assert (tmp_path / "fs_seq.vvp").resolve() == compiled.resolve()


# DECK TIMING
def timing_lines(text):
    """The deck's parameters, transient, measures and re and mode sources, each expression evaluated."""
    lines, inside = [], False
    for line in text.splitlines():
        if re.match(r"(?i)^v(re|mode[01])\s", line):
            inside = True
        elif not (inside and line.startswith("+")):
            inside = False
            if not re.match(r"(?i)^\.(param|tran|meas)\b", line):
                continue
        lines.append(" ".join(line.split()[:3]) if line.startswith(".tran") else line)
    scope = {"vdd": 1.8}
    for line in lines:
        if line.startswith(".param"):
            scope |= {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}
    evaluated = [re.sub(r"\{([^}]*)\}", lambda match: repr(eval(match[1], {}, scope)), line)
                 for line in lines if not line.startswith(".param")]
    return scope, evaluated


def numbers_of(line):
    return [float(word) for word in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", line)]


def test_deck_at_the_default_wake_keeps_the_present_timing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n")
    text = reads.deck_text("/corner/header.spice", str(netlist), ("normal", "margin_blown", "margin_intact"),
                           reads.PATTERN_A, 40e-9, "pattern_a")
    scope, lines = timing_lines(text)
    present_scope, present = timing_lines((CASES / "pattern_a_wake16.sp").read_text())
    assert scope.pop("read_cycles") == 41 and scope == present_scope
    assert len(lines) == len(present) == 89
    for line, expected in zip(lines, present):
        assert re.sub(r"[-+\d.eE]+", "#", line) == re.sub(r"[-+\d.eE]+", "#", expected)
        assert numbers_of(line) == pytest.approx(numbers_of(expected), rel=1e-12, abs=0)


def test_deck_timing_follows_the_wake(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n")
    tclk = 17.56e-9
    text = reads.deck_text("/corner/header.spice", str(netlist), ("margin_blown",),
                           (4000, 2143.8, 150, 2276.4, 4000, 2143.8, 150, 2276.4), tclk, "margin_blown_f0_4k", 35)
    scope, lines = timing_lines(text)
    assert scope["read_cycles"] == 60

    def edge(count):
        return reads.TSTART + count * tclk

    def measure(name):
        return numbers_of(next(line for line in lines if re.match(rf"\.meas tran {name} ", line)))[-1]

    assert numbers_of(next(line for line in lines if line.startswith(".tran")))[1] == pytest.approx(edge(59), rel=1e-5)
    assert measure("q0_0") == pytest.approx(edge(41), rel=1e-5)
    assert measure("q0_7") == pytest.approx(edge(55), rel=1e-5)
    assert measure("shadow0_3") == pytest.approx(edge(58.5), rel=1e-5)
    idd = next(line for line in lines if line.startswith(".meas tran idd_read"))
    assert numbers_of(idd)[-2:] == pytest.approx([edge(7), edge(56)], rel=1e-5)
    release = next(line for line in lines if line.startswith("+") and "1.8" in line.split()[-1] and
                   numbers_of(line)[0] > edge(10))
    assert numbers_of(release)[0] == pytest.approx(edge(63.5), rel=1e-9)


def test_simulate_runs_the_deck_and_reads_the_log_at_its_wake(tmp_path, monkeypatch):
    compiled, runs = fake_power_up(tmp_path, monkeypatch, [log_of([0x99], read_ns=[12.0] * 7 + [14.5], wake=35)])
    result = reads.simulate(tmp_path / "run", "margin_blown_f0_4k", ("margin_blown",), (4000,) * 8, [(0x99, None)],
                            TCLK, 35, compiled)
    assert result["errors"] == 0 and max(result["read_ns"]) == pytest.approx(14.5, abs=0.01)
    assert timing_lines((tmp_path / "run/margin_blown_f0_4k.sp").read_text())[0]["read_cycles"] == 60
    assert (tmp_path / "run/fs_seq.vvp").resolve() == compiled.resolve()
    assert len(runs) == 1


# ONE PERIOD, SIDE BY SIDE
def fake_result(wrong=0):
    return {"errors": wrong, "split_errors": 0, "words": [0x99 ^ ((1 << wrong) - 1)], "splits": [], "read_ns": [19.0],
            "idd_ua": None}


def test_one_at_a_time_stops_at_the_first_wrong_read():
    started = []

    def read_one(run):
        started.append(run)
        return fake_result(wrong=2 if run == "b" else 0)

    finished = reads.read_period(["a", "b", "c", "d"], read_one, 1)
    assert started == ["a", "b"]
    assert [(run, result["errors"]) for run, result in finished] == [("a", 0), ("b", 2)]


def test_running_reads_finish_after_a_wrong_read_and_no_new_one_starts(monkeypatch):
    started, release, calls = [], threading.Event(), []
    real_wait = reads.wait

    # The right reads are held until the wrong one has been seen, so the order is fixed.
    def wait(futures, return_when):
        calls.append(len(futures))
        if len(calls) > 1:
            release.set()
        return real_wait(futures, return_when=return_when)

    def read_one(run):
        started.append(run)
        if run != "a":
            release.wait()
        return fake_result(wrong=1 if run == "a" else 0)

    monkeypatch.setattr(reads, "wait", wait)
    finished = reads.read_period(list("abcdef"), read_one, 3)
    assert sorted(started) == ["a", "b", "c"]
    assert finished[0][0] == "a" and sorted(run for run, _ in finished) == ["a", "b", "c"]


def test_an_error_fails_the_period_after_the_running_reads_end():
    started = []

    def read_one(run):
        started.append(run)
        if run == "b":
            raise reads.ReadFailed("ngspice exited 1")
        return fake_result()

    with pytest.raises(reads.ReadFailed, match="ngspice"):
        reads.read_period(list("abcdef"), read_one, 1)
    assert started == ["a", "b"]


def test_failure_line_names_the_read():
    run = reads.NearTripRead("margin_blown", "f0_4k", (4000,) * 8, (0x99, None))
    line = reads.failure_line(17.56e-9, 35, run, {"errors": 1, "words": [0x9B]})
    assert line == ("period 17.56 ns, wake 35 cycles: margin_blown power-up f0_4k read 0x9b for 0x99, "
                    "1 of 8 bits wrong")
    assert "=" not in line


# WHOLE SEARCH
LIMITS = {("normal", "f0_4k"): 14e-9, ("normal", "f0_150"): 11e-9, ("margin_blown", "f0_4k"): 17e-9,
          ("margin_blown", "f0_150"): 12e-9, ("margin_intact", "f0_4k"): 9e-9, ("margin_intact", "f0_150"): 15.5e-9}


def fake_tread(tmp_path, monkeypatch, jobs):
    calls, compiled = [], []

    def simulate(folder, name, modes, pattern, expected, tclk, wake, sequencer, build):
        mode, power_up = name.split("_f0_")[0], "f0_" + name.split("_f0_")[1]
        assert modes == (mode,) and wake == reads.wake_for(tclk) and sequencer == f"wake{wake}"
        assert build == reads.EIGHT
        trip = {"normal": 1000, "margin_blown": 2000, "margin_intact": 500}[mode]
        assert expected == [(reads.word_above(pattern, trip), None)]
        calls.append(((mode, power_up), tclk))
        right = tclk >= LIMITS[(mode, power_up)]
        return {"errors": 0 if right else 1, "split_errors": 0, "words": [expected[0][0] ^ (0 if right else 2)],
                "read_ns": [tclk * 1e9 + (2.0 if power_up == "f0_4k" else 1.0)], "idd_ua": None}

    def compile_sequencer(folder, wake, build):
        compiled.append(wake)
        return f"wake{wake}"

    monkeypatch.setattr(reads, "static_trips", lambda folder, build: {"normal": 1000, "margin_blown": 2000,
                                                                      "margin_intact": 500})
    monkeypatch.setattr(reads, "simulate", simulate)
    monkeypatch.setattr(reads, "compile_sequencer", compile_sequencer)
    figures = dict(line.split(" = ", 1) for line in reads.tread(tmp_path, jobs=jobs) if " = " in line)
    return figures, calls, compiled


def test_tread_fails_a_period_on_any_read_and_reads_that_one_first(tmp_path, monkeypatch, capsys):
    figures, calls, compiled = fake_tread(tmp_path, monkeypatch, 1)
    assert 17 <= float(figures["t_clk_min_ns"]) <= 17 + 56 / 128 + 1e-6
    assert float(figures["t_read_ns"]) == pytest.approx(float(figures["t_clk_min_ns"]) + 2.0, abs=1e-3)
    assert int(figures["wake_cycles"]) == reads.wake_for(float(figures["t_clk_min_ns"]) * 1e-9) == 36
    assert float(figures["static_mb_ohm"]) == 2000
    assert len(compiled) == len(set(compiled))

    periods = {}
    for run, tclk in calls:
        periods.setdefault(tclk, []).append(run)
    last_failed = None
    for tclk, runs in periods.items():
        if last_failed:
            assert runs[0] == last_failed
        failed = [run for run in runs if tclk < LIMITS[run]]
        assert failed == ([runs[-1]] if failed else [])
        assert len(runs) == 6 or failed
        last_failed = failed[-1] if failed else last_failed
    assert last_failed == ("margin_blown", "f0_4k")

    printed = capsys.readouterr().out
    assert "margin_blown power-up f0_4k" in printed and "1 of 8 bits wrong" in printed


def test_tread_side_by_side_gives_the_same_figures(tmp_path, monkeypatch):
    serial, _, _ = fake_tread(tmp_path / "serial", monkeypatch, 1)
    parallel, _, _ = fake_tread(tmp_path / "parallel", monkeypatch, reads.TREAD_JOBS)
    assert parallel == serial
    assert reads.TREAD_JOBS == 3


# INLINED DECK
def subcircuits_of(text):
    return sorted(reads.defined(text))


def test_deck_keeps_the_schematic_core_when_the_netlist_lacks_it():
    text = reads.inlined(reads.ROOT / "benches/reads8.inc", reads.defined(".subckt fs_mirror a b\n.ends\n"))
    assert subcircuits_of(text) == ["fs_control", "fs_core", "fs_readpath"]


def test_deck_leaves_out_the_schematic_core_that_the_netlist_gives():
    netlist = "* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n"
    text = reads.inlined(reads.ROOT / "benches/reads8.inc", reads.defined(netlist))
    assert subcircuits_of(text) == ["fs_control", "fs_readpath"]
    assert ".include" not in text.lower()


# SIXTEEN-FUSE BUILD
def test_timing_of_the_sixteen_fuse_build():
    assert reads.timing(16, 16) == (16, 57, 22, 55.5, (7, 53))
    assert reads.timing(35, 16) == (35, 76, 41, 74.5, (7, 72))


def test_expected_reads_of_the_pairs_patterns():
    assert reads.expected_words("p", ("normal", "margin_blown", "margin_intact")) == [(0xE7, 1), (0x00, 1), (0xFF, 1)]
    assert reads.expected_words("q", ("reserved", "margin_blown", "margin_intact")) == [(0xD8, 0), (0x50, 0), (0xFA, 0)]
    assert reads.expected_words("q2", ("reserved",)) == [(0xE4, 0)]
    assert [reads for _, reads in reads.TOP_RUNS[reads.SIXTEEN]][1][0] == "reserved"


def test_pairs_expectation_that_disagrees_with_the_vote_fails(monkeypatch):
    monkeypatch.setitem(reads.pairs_patterns.EXPECTED, ("q", "reserved"), reads.pairs_patterns.Read(0xD8, 1))
    with pytest.raises(reads.ReadFailed):
        reads.expected_words("q", ("reserved",))


def pairs_log(word, split, done=True, supply=1.62):
    lines = [f"level0 = {supply}", f"done0 = {supply if done else 0}", f"split0 = {supply if split else 0}"]
    lines += [f"shadow0_{bit} = {supply if word >> bit & 1 else 0}" for bit in range(8)]
    return "\n".join(lines)


def test_split_errors_both_ways_and_a_missing_done():
    for split, wanted in ((1, 0), (0, 1)):
        values, _ = reads.read_log(pairs_log(0xD8, split))
        result = reads.outcome(values, [(0xD8, wanted)], TCLK, fuses=16)
        assert result["errors"] == 0 and result["split_errors"] == 1 and reads.wrong(result) == 1
    values, _ = reads.read_log(pairs_log(0xD9, 1))
    result = reads.outcome(values, [(0xD8, 1)], TCLK, fuses=16)
    assert (result["errors"], result["split_errors"], result["splits"]) == (1, 0, [1])
    values, _ = reads.read_log(pairs_log(0xD8, 0, done=False))
    result = reads.outcome(values, [(0xD8, 0)], TCLK, fuses=16)
    assert (result["errors"], result["split_errors"]) == (8, 1)


def test_pairs_log_without_split_fails():
    values, _ = reads.read_log(pairs_log(0xD8, 0).replace("split0", "spilt0"))
    with pytest.raises(reads.ReadFailed):
        reads.outcome(values, [(0xD8, 0)], TCLK, fuses=16)


def test_near_trip_pairs_agree_so_one_wrong_fuse_splits():
    patterns = reads.near_trip_patterns(1000, 16)
    for pattern in patterns.values():
        assert len(pattern) == 16 and pattern[:8] == pattern[8:]
    runs = reads.near_trip_reads({"normal": 1000, "margin_blown": 2000, "margin_intact": 500}, reads.SIXTEEN)
    assert [run.expected for run in runs] == [(0x99, 0), (0x66, 0)] * 3
    for run in runs:
        trip = {"normal": 1000, "margin_blown": 2000, "margin_intact": 500}[run.mode]
        bits = [ohms > trip for ohms in run.pattern]
        for fuse in range(16):
            wrong = list(bits)
            wrong[fuse] = not wrong[fuse]
            assert reads.pairs_patterns.vote_bits(wrong, run.mode).split == 1


def test_deck_of_the_sixteen_fuse_build(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n")
    text = reads.deck_text("/corner/header.spice", str(netlist), ("reserved", "margin_blown", "margin_intact"),
                           reads.pairs_patterns.Q_PATTERN, 40e-9, "pattern_q", build=reads.SIXTEEN)
    assert sum(1 for line in text.splitlines() if re.match(r"\.meas tran q\d+_\d+ ", line)) == 3 * 16
    assert sum(1 for line in text.splitlines() if re.match(r"\.meas tran select2_\d+ ", line)) == 15
    assert sum(1 for line in text.splitlines() if re.match(r"\.meas tran split\d ", line)) == 3
    assert "fuse15=1500" in text and "fs_readpath16" in text and "./fs_seq.vvp" in text
    assert subcircuits_of(text) == ["fs_control16", "fs_readpath16"]
    scope, lines = timing_lines(text)
    assert scope["read_cycles"] == 57
    with pytest.raises(reads.ReadFailed):
        reads.deck_text("/corner/header.spice", str(netlist), ("normal",), reads.PATTERN_A, 40e-9, "a",
                        build=reads.SIXTEEN)


def test_step_ceiling_is_written_on_the_transient(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n")
    text = reads.deck_text("/corner/header.spice", str(netlist), ("normal",), reads.PATTERN_A, 40e-9, "a")
    tran = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert tran[1] == "0.1n" and tran[3] == "0" and float(tran[4]) == reads.STEP_CEILING == 0.5e-9
    text = reads.deck_text("/corner/header.spice", str(netlist), ("normal",), reads.PATTERN_A, 40e-9, "a",
                           ceiling=reads.TOP_STEP_CEILING)
    tran = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(tran[4]) == reads.TOP_STEP_CEILING == 1e-9


def test_period_search_from_32_ns_tries_the_periods_of_the_search_from_60_ns():
    def periods(high, steps):
        tried = []

        def reads_right(tclk, label):
            tried.append(round(tclk * 1e9, 6))
            right = tclk >= 18.6e-9
            return right, [{"errors": 0 if right else 1, "read_ns": [20.0]}]

        figures = dict(line.split(" = ", 1) for line in reads.bisect_period(reads_right, 4e-9, high, steps))
        return tried, figures

    old, old_figures = periods(60e-9, 7)
    new, new_figures = periods(reads.TREAD_CEILING, reads.TREAD_STEPS)
    assert old[0] == 60 and new == old[1:] and new_figures == old_figures


def test_fuse_zero_counts_from_where_its_select_would_rise():
    # q of every fuse 20 ns after its slot's edge; the selects of fuses 1 to 7 cross 1.3 ns after theirs
    steps = reads.timing()
    values = {}
    for bit in range(8):
        slot = reads.TSTART + (steps.slot + 2 * bit) * TCLK
        values[f"q0_{bit}"] = slot + 20e-9
        if bit:
            values[f"select0_{bit}"] = slot + 1.3e-9
    assert reads.select_to_q(values, 0, TCLK) == pytest.approx([18.7] * 8, abs=1e-6)
    values["q0_0"] += 2e-9
    assert max(reads.select_to_q(values, 0, TCLK)) == pytest.approx(20.7, abs=1e-6)
    del values["select0_1"]
    assert len(reads.select_to_q(values, 0, TCLK)) == 6


# CO-SIMULATION SCHEDULE
def test_schedule_of_a_right_log_and_of_each_fault():
    values, _ = reads.read_log(log_of([0x96, 0x82]))
    assert reads.schedule_fault(values, 2, TCLK) is None
    values, _ = reads.read_log(log_of([0x96], done=False))
    assert "done low" in reads.schedule_fault(values, 1, TCLK)
    values, _ = reads.read_log(log_of([0x96, 0x82]))
    del values["select1_4"]
    assert "select 4 of read 1" in reads.schedule_fault(values, 2, TCLK)
    for shift in (-1e-9, TCLK / 2 + 1e-9, 2 * TCLK):
        values, _ = reads.read_log(log_of([0x96]))
        values["select0_7"] += shift
        assert "select 7" in reads.schedule_fault(values, 1, TCLK)


def fake_power_up(tmp_path, monkeypatch, logs):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT fs_core vdd vss bl\n.ends\n")
    compiled = tmp_path / "fs_seq.vvp"
    compiled.write_text("vvp")
    runs = []

    def run_deck(folder, name, text, environment=None):
        runs.append(environment and environment["SPICE_USERINIT_DIR"])
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.log").write_text(logs[len(runs) - 1])
        return logs[len(runs) - 1]

    start_up = tmp_path / "spice"
    start_up.mkdir()
    (start_up / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start_up))
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(reads, "run_deck", run_deck)
    return compiled, runs


def test_power_up_off_its_schedule_runs_once_more(tmp_path, monkeypatch, capsys):
    compiled, runs = fake_power_up(tmp_path, monkeypatch, [log_of([0x96], done=False), log_of([0x96])])
    result = reads.simulate(tmp_path / "run", "normal_f0_150", ("normal",), reads.PATTERN_A, [(0x96, None)],
                            TCLK, compiled=compiled)
    assert result["errors"] == 0 and len(runs) == 2
    assert "left its schedule (done low at the end of read 0)" in capsys.readouterr().out
    assert (tmp_path / "run/normal_f0_150.cosim_fault1.log").read_text().count("done0") == 1
    assert runs[0] is None and runs[1] == str(tmp_path / "run/start_up1")
    assert (tmp_path / "run/start_up1/.spiceinit").read_text() == "set num_threads=1\n"


def test_power_up_off_its_schedule_in_every_run_fails(tmp_path, monkeypatch):
    compiled, runs = fake_power_up(tmp_path, monkeypatch, [log_of([0x96], done=False)] * 3)
    with pytest.raises(reads.ReadFailed, match="in 3 runs"):
        reads.simulate(tmp_path / "run", "normal_f0_150", ("normal",), reads.PATTERN_A, [(0x96, None)],
                       TCLK, compiled=compiled)
    assert len(runs) == reads.COSIM_ATTEMPTS == 3 and len(set(runs)) == 3


def test_wrong_bits_on_schedule_are_not_run_again(tmp_path, monkeypatch):
    compiled, runs = fake_power_up(tmp_path, monkeypatch, [log_of([0x97])])
    result = reads.simulate(tmp_path / "run", "normal_f0_150", ("normal",), reads.PATTERN_A, [(0x96, None)],
                            TCLK, compiled=compiled)
    assert result["errors"] == 1 and len(runs) == 1
