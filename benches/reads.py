#!/usr/bin/env python3
"""Whole-circuit reads through the sequencer in d_cosim, for the top and tread benches of both builds."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pairs_patterns  # noqa: E402


# BUILDS
class Build(NamedTuple):
    fuses: int
    pairs: int
    reads: str  # fuses, read path, wiring and sequencer of the whole-circuit deck
    readpath: str  # the read path's netlist, for the static trips
    bench: str  # its idle selects and resting fuses
    compiled: str


EIGHT = Build(8, 0, "reads8.inc", "../cells/fs_readpath.spice", "readpath8.inc", "build/rtl/fs_seq.vvp")
SIXTEEN = Build(16, 1, "reads16.inc", "../cells/fs_readpath16.spice", "readpath16.inc", "build/rtl/fs_seq_pairs.vvp")

# PATTERNS AND MODES
PATTERN_A = (150, 4000, 1500, 700, 1500, 150, 700, 4000)
PATTERN_B = (4000, 150, 1500, 4000, 700, 150, 700, 1500)
MODE_PINS = {"normal": (0, 0), "margin_blown": (0, 1), "margin_intact": (1, 0), "reserved": (1, 1)}
NOMINAL_TRIP = {"normal": 1000, "margin_blown": 2000, "margin_intact": 500, "reserved": 1000}
EXPECTED = {("a", "normal"): 0x96, ("a", "margin_blown"): 0x82, ("a", "margin_intact"): 0xDE,
            ("b", "reserved"): 0x8D}
PATTERNS = {"a": PATTERN_A, "b": PATTERN_B, "p": pairs_patterns.P_PATTERN, "q": pairs_patterns.Q_PATTERN,
            "q2": pairs_patterns.Q2_PATTERN}

# SEQUENCER TIMING, IN CLOCK EDGES FROM THE FIRST
# re rises at edge 3.5 and en at edge 6. With a wake of W cycles and N fuses, fuse i's slot opens at
# edge 6 + W + 2i, its strobe rises one edge later and shadow takes q at the next; done rises at edge
# 6 + W + 2N. re falls 2.5 cycles after done and is low at four rising edges, so a read takes
# W + 2N + 9 cycles from release to release.
WAKE = 16  # the sequencer's default, 640 ns at 25 MHz
WAKE_TIME = 600e-9  # least bias settling before fuse 0 is strobed
RELEASE = 3.5


class Timing(NamedTuple):
    wake: int
    read_cycles: int
    slot: int
    sample: float
    idd_window: tuple


def timing(wake=WAKE, fuses=8):
    return Timing(wake, wake + 2 * fuses + 9, wake + 6, wake + 2 * fuses + 7.5, (7, wake + 2 * fuses + 5))


def wake_for(tclk):
    """Wake cycles for a clock period: at least WAKE_TIME of bias settling, never under the default."""
    return max(WAKE, math.ceil(WAKE_TIME / tclk - 1e-6))


TRAMP = 1.0e-6
TSTART = 1.5e-6
TEDGE = 1.0e-9

# The transient's step ceiling. ngspice would take the 0.1 ns print step as its ceiling and spend
# most of a run on the supply ramp and the wake, where nothing moves. At 1 ns a read one step from
# the shortest period decided differently from the 0.1 ns ceiling, and at 0.5 ns it did not. The top
# bench reads fuses at least 10 % from every trip at 25 MHz, where 1 ns reads as 0.1 ns does.
STEP_CEILING = 0.5e-9
TOP_STEP_CEILING = 1.0e-9


class ReadFailed(Exception):
    """A simulation that did not run, or a log that can't be read."""


def expected_word(pattern, mode):
    return word_above(pattern, NOMINAL_TRIP[mode])


def word_above(pattern, trip):
    """The word that a pattern reads with a trip of trip ohms, fuse 0 in bit 0."""
    return sum(1 << bit for bit, ohms in enumerate(pattern) if ohms > trip)


def expected_read(pattern, mode, trip=None):
    """(word, split) that a pattern reads in a mode; split is None in the eight-fuse build."""
    trip = NOMINAL_TRIP[mode] if trip is None else trip
    if len(pattern) == 8:
        return word_above(pattern, trip), None
    if len(pattern) != 16:
        raise ReadFailed(f"a pattern of {len(pattern)} fuses belongs to no build")
    return tuple(pairs_patterns.vote_bits([ohms > trip for ohms in pattern], mode))


def word_from_levels(levels, half):
    """Shadow levels, fuse 0 first, as a word with fuse 0 in bit 0."""
    if len(levels) != 8:
        raise ReadFailed(f"8 shadow levels expected, got {len(levels)}")
    return sum(1 << bit for bit, level in enumerate(levels) if level > half)


def bit_errors(word, expected, done):
    """Bits read wrong; a read that never raised done counts all eight."""
    return 8 if not done else bin((word ^ expected) & 0xFF).count("1")


# DECK
def deck_text(header, netlist, reads, pattern, tclk, name, wake=WAKE, build=EIGHT, ceiling=STEP_CEILING):
    """The deck of one power-up: reads is a list of mode names, read in order."""
    if len(pattern) != build.fuses:
        raise ReadFailed(f"a pattern of {len(pattern)} fuses for the {build.fuses}-fuse build")
    steps = timing(wake, build.fuses)
    modes = list(reads) + [reads[-1]] * (3 - len(reads))
    params = {"tclk": tclk, "tstart": TSTART, "tramp": TRAMP, "tedge": TEDGE, "read_cycles": steps.read_cycles}
    params |= {f"fuse{bit}": ohms for bit, ohms in enumerate(pattern)}
    for read, mode in enumerate(modes):
        params[f"mode1_read{read}"], params[f"mode0_read{read}"] = MODE_PINS[mode]
    stop = TSTART + ((len(reads) - 1) * steps.read_cycles + steps.sample + 0.5) * tclk

    def edge(count):
        return TSTART + count * tclk

    given = defined(Path(netlist).read_text())
    lines = [f"fusesense {name}", f'.include "{header}"', f'.include "{netlist}"',
             ".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items()),
             inlined(ROOT / "benches/reads.inc", given), inlined(ROOT / "benches" / build.reads, given),
             f".tran 0.1n {stop:.6g} 0 {ceiling:.6g}"]
    for read in range(len(reads)):
        base = read * steps.read_cycles
        sample = edge(base + steps.sample)
        lines.append(f".meas tran level{read} find v(vdd) at={sample:.6g}")
        lines.append(f".meas tran done{read} find v(done) at={sample:.6g}")
        if build.pairs:
            lines.append(f".meas tran split{read} find v(split) at={sample:.6g}")
        for bit in range(build.fuses):
            if bit < 8:
                lines.append(f".meas tran shadow{read}_{bit} find v(shadow{bit}) at={sample:.6g}")
            if bit:
                lines.append(f".meas tran select{read}_{bit} when v(s{bit})={{vdd/2}} rise={read + 1}")
            lines.append(f".meas tran q{read}_{bit} when v(q)={{vdd/2}} cross=1 td={edge(base + steps.slot + 2 * bit):.6g}")
    first, last = steps.idd_window
    lines.append(f".meas tran idd_read avg i(vsupply) from={edge(first):.6g} to={edge(last):.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def defined(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


COMPILED_RTL = re.compile(r"\$ROOT/build/rtl/fs_seq\w*\.vvp")


def inlined(path, given=frozenset(), text=None):
    """A project file with its own includes written out. An included file whose subcircuits are all
    given already is left out, since ngspice would keep the first definition and only warn. The compiled
    RTL is named as linked here."""
    lines = []
    for line in (path.read_text() if text is None else text).splitlines():
        match = re.match(r"""\s*\.include\s+["']?([^"'\s]+)""", line, re.I)
        if match:
            included = (path.parent / match[1]).resolve()
            own = defined(included.read_text())
            if not own or not own <= given:
                lines.append(inlined(included, given))
        else:
            lines.append(COMPILED_RTL.sub("./fs_seq.vvp", line))
    return "\n".join(lines)


def link_sequencer(folder, compiled=None):
    """d_cosim takes the compiled RTL by a lower-case path, so it is linked into the run folder."""
    compiled = compiled or ROOT / EIGHT.compiled
    if not compiled.is_file():
        raise ReadFailed(f"{compiled} is missing: run make rtl")
    place = folder / "fs_seq.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(compiled)


def compiled_parameter(path, name):
    """The value of a parameter that a compiled sequencer holds, or None."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return None
    match = re.search(rf'^\S+ \.param/l "{name}" .*\+C4<([01]+)>;', text, re.M)
    return int(match[1], 2) if match else None


def compiled_wake(path):
    return compiled_parameter(path, "WAKE")


def compile_sequencer(folder, wake, build=EIGHT):
    """The sequencer of a build compiled with its own wake, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"fs_seq_pairs{build.pairs}_wake{wake}.vvp"
    compiled.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", f"-Pfs_seq.WAKE={wake}", f"-Pfs_seq.PAIRS={build.pairs}", "-o", str(compiled),
               str(ROOT / "rtl/fs_seq.sv")]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ReadFailed(f"iverilog did not start: {error}") from None

    # iverilog exits 0 when -P names no parameter or gives a bad value, so both are read back.
    if done.returncode or compiled_wake(compiled) != wake or compiled_parameter(compiled, "PAIRS") != build.pairs:
        said = " ".join((done.stdout + done.stderr).split())[:200]
        raise ReadFailed(f"the sequencer with a wake of {wake} cycles and PAIRS = {build.pairs} did not compile: "
                         f"{said or 'a parameter is missing from the output'}")
    return compiled


# LOG
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$")
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!|^\s*Error: measure\s+(\w+)", re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such command|Too (few|many) parameters")


def read_log(text):
    """({measure: value}, [failed measures]). Any other error in the log fails the read."""
    values, failed = {}, []
    for line in text.splitlines():
        if (match := FAILED.match(line)):
            failed.append((match[1] or match[2] or match[3]).lower())
        elif ERROR.search(line):
            raise ReadFailed(f"ngspice: {line.strip()}")
        elif (match := MEASURE.match(line)):
            values[match[1].lower()] = float(match[2])
    if not values:
        raise ReadFailed("the log holds no measure")
    return values, failed


def expected_words(pattern_name, reads):
    """Expected (word, split) of a named pattern in each read, the eight-fuse words checked against
    the nominal trips."""
    expected = []
    for mode in reads:
        found = expected_read(PATTERNS[pattern_name], mode)
        written = EXPECTED.get((pattern_name, mode)), pairs_patterns.EXPECTED.get((pattern_name, mode))
        if written[0] is not None and written[0] != found[0] or written[1] is not None and tuple(written[1]) != found:
            raise ReadFailed(f"expected word of pattern {pattern_name} in {mode} disagrees with the trips")
        expected.append(found)
    return expected


def outcome(values, expected, tclk, wake=WAKE, fuses=8):
    """Words, split flags, bit and split errors and select-to-q times of one power-up, one expected
    (word, split) a read; split None where the build has none."""
    result = {"words": [], "splits": [], "errors": 0, "split_errors": 0, "read_ns": [], "idd_ua": None}
    if "idd_read" in values:
        result["idd_ua"] = -values["idd_read"] * 1e6
    for read, (wanted_word, wanted_split) in enumerate(expected):
        wanted = [f"level{read}", f"done{read}"] + [f"shadow{read}_{bit}" for bit in range(8)]
        wanted += [f"split{read}"] if wanted_split is not None else []
        if missing := [name for name in wanted if name not in values]:
            raise ReadFailed(f"measures missing from the log: {', '.join(missing)}")
        half = values[f"level{read}"] / 2
        done = values[f"done{read}"] > half
        word = word_from_levels([values[f"shadow{read}_{bit}"] for bit in range(8)], half)
        result["words"].append(word)
        result["errors"] += bit_errors(word, wanted_word, done)
        if wanted_split is not None:
            split = int(values[f"split{read}"] > half)
            result["splits"].append(split)
            result["split_errors"] += int(not done or split != wanted_split)
        result["read_ns"] += select_to_q(values, read, tclk, wake, fuses)
    return result


def wrong(result):
    return result["errors"] + result["split_errors"]


def select_to_q(values, read, tclk, wake=WAKE, fuses=8):
    """Select to q of every fuse whose q moved inside its own slot.

    Fuse 0 is selected through the wake, so it counts from where its select would have risen: its
    slot's clock edge plus the edge-to-select delay of fuse 1 in the same read, which holds the
    sequencer's clock-to-output and select buffer. Without fuse 1's select, fuse 0 is not timed."""
    steps = timing(wake, fuses)

    def slot(bit):
        return TSTART + (read * steps.read_cycles + steps.slot + 2 * bit) * tclk

    times = []
    for bit in range(fuses):
        if bit:
            start = values.get(f"select{read}_{bit}")
        elif f"select{read}_1" in values:
            start = slot(0) + values[f"select{read}_1"] - slot(1)
        else:
            start = None
        moved = values.get(f"q{read}_{bit}")
        if start is not None and moved is not None and start <= moved < slot(bit) + 2 * tclk:
            times.append((moved - start) * 1e9)
    return times


def run_deck(folder, name, text, environment=None):
    """Runs one deck in its own folder and returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode:
        raise ReadFailed(f"ngspice exited {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def schedule_fault(values, reads, tclk, wake=WAKE, fuses=8):
    """What shows the co-simulated sequencer off its own schedule in a log, or None.

    The sequencer's selects and done follow the clock alone (q moves only the shadow register), so a
    done low at the end of a read, or a select missing or away from its edge, is the co-simulation's
    fault and not the circuit's."""
    steps = timing(wake, fuses)
    for read in range(reads):
        if values.get(f"done{read}", 0) <= values.get(f"level{read}", 0) / 2:
            return f"done low at the end of read {read}"
        for bit in range(1, fuses):
            edge = TSTART + (read * steps.read_cycles + steps.slot + 2 * bit) * tclk
            select = values.get(f"select{read}_{bit}")
            if select is None or not edge <= select < edge + tclk / 2:
                return f"select {bit} of read {read} not within half a cycle after its edge"
    return None


COSIM_ATTEMPTS = 3


def moved_start_up(folder, attempt):
    """An environment whose ngspice start-up file is a copy in a folder of the run's own."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    place = folder / f"start_up{attempt}"
    place.mkdir(exist_ok=True)
    if given and (Path(given) / ".spiceinit").is_file():
        shutil.copy(Path(given) / ".spiceinit", place / ".spiceinit")
    return os.environ | {"SPICE_USERINIT_DIR": str(place)}


def simulate(folder, name, reads, pattern, expected, tclk, wake=WAKE, compiled=None, build=EIGHT,
             ceiling=STEP_CEILING):
    """One power-up.

    With ngspice 45's d_cosim and Icarus, a few decks leave the sequencer off its schedule (it never
    starts the read, or starts it one release late) when ngspice's start-up file lies in one folder,
    and read right with the same file in another; the same deck and folder fail every time. A
    power-up whose sequencer leaves its schedule is therefore run again with its start-up file copied
    into a folder of the run's own, at most twice, and each such log is kept beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    link_sequencer(folder, compiled or ROOT / build.compiled)
    text = deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], reads, pattern, tclk, name, wake,
                     build, ceiling)
    environment = None
    for attempt in range(COSIM_ATTEMPTS):
        values, _ = read_log(run_deck(folder, name, text, environment))
        fault = schedule_fault(values, len(reads), tclk, wake, build.fuses)
        if fault is None:
            return outcome(values, expected, tclk, wake, build.fuses)
        (folder / f"{name}.log").replace(folder / f"{name}.cosim_fault{attempt + 1}.log")
        print(f"{folder.name}: the co-simulated sequencer left its schedule ({fault})", flush=True)
        environment = moved_start_up(folder, attempt + 1)
    raise ReadFailed(f"{folder.name}: the co-simulated sequencer left its schedule in {COSIM_ATTEMPTS} runs ({fault})")


# STATIC TRIPS
STATIC_FIGURES = {"normal": "static_normal_ohm", "margin_blown": "static_mb_ohm", "margin_intact": "static_mi_ohm"}


def static_deck_text(header, netlist, build=EIGHT):
    """One strobe a fuse value, select settled in the operating point, as in the seqtrip bench."""
    benches = ROOT / "benches"
    includes = "\n".join(f".include {name}" for name in (build.readpath, "readpath_bench.inc", build.bench, "trips.inc"))
    return "\n".join(["fusesense static trips", f'.include "{header}"', f'.include "{netlist}"',
                      inlined(benches / "trips.inc", defined(Path(netlist).read_text()), includes), ".end"]) + "\n"


def trips_from(values):
    """Static trip of each mode in ohms; a search that stayed at its bracket's end prints 0."""
    trips = {}
    for mode, name in STATIC_FIGURES.items():
        trip = values.get(name)
        if trip is None or trip <= 0:
            raise ReadFailed(f"no static trip for {mode}")
        trips[mode] = trip
    return trips


def static_trips(folder, build=EIGHT):
    text = static_deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], build)
    values, _ = read_log(run_deck(folder, "static", text))
    return trips_from(values)


# NEAR-TRIP PATTERNS
# Fuse 0's select is high through the wake, so f1 follows a bitline and tap settled at f0's value.
# Each mode gets two power-ups, one with each far fuse at f0, and every near-trip fuse follows the
# largest opposite step of its mode. In the sixteen-fuse build both fuses of a pair are alike, so a
# single wrong fuse shows as split and two as a wrong bit, whatever the vote.
NEAR_BELOW, NEAR_ABOVE = 0.97, 1.03
FAR_FUSES = (150, 4000)


class NearTripRead(NamedTuple):
    mode: str
    power_up: str
    pattern: tuple
    expected: tuple  # (word, split)

    @property
    def name(self):
        return f"{self.mode}_{self.power_up}"


def near_trip_patterns(trip, fuses=8):
    """The two power-ups of one mode, by the fuse at f0."""
    below, above = round(NEAR_BELOW * trip, 1), round(NEAR_ABOVE * trip, 1)
    for ohms in FAR_FUSES:
        if abs(ohms / trip - 1) <= NEAR_ABOVE - 1:
            raise ReadFailed(f"a {ohms} ohm fuse is within 3 % of the {trip:.4g} ohm trip")
    repeats = fuses // 4
    return {"f0_4k": (4000, below, 150, above) * repeats, "f0_150": (150, above, 4000, below) * repeats}


def near_trip_reads(trips, build=EIGHT):
    """Every power-up of every mode, each read once in its own mode."""
    runs = []
    for mode, trip in trips.items():
        for power_up, pattern in near_trip_patterns(trip, build.fuses).items():
            runs.append(NearTripRead(mode, power_up, pattern, expected_read(pattern, mode, trip)))
    return runs


def read_period(runs, read_one, jobs):
    """(run, result) of the runs read, in the order they finished. Runs start in the given order, at
    most jobs at a time, and none starts after a wrong read or an error. An error is raised once
    every run that started has ended."""
    waiting, running, finished, errors = list(enumerate(runs)), {}, [], []
    with ThreadPoolExecutor(jobs) as pool:
        while waiting or running:
            stopped = errors or any(wrong(result) for _, result in finished)
            while waiting and not stopped and len(running) < jobs:
                index, run = waiting.pop(0)
                running[pool.submit(read_one, run)] = (index, run)
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in sorted(done, key=lambda future: running[future][0]):
                _, run = running.pop(future)
                try:
                    finished.append((run, future.result()))
                except Exception as error:
                    errors.append(error)
    if errors:
        raise errors[0]
    return finished


def failure_line(tclk, wake, run, result):
    word, split = run.expected
    line = (f"period {tclk * 1e9:.4g} ns, wake {wake} cycles: {run.mode} power-up {run.power_up} "
            f"read {result['words'][0]:#04x} for {word:#04x}, {result['errors']} of 8 bits wrong")
    if split is not None:
        line += f", split {result['splits'][0]} for {split}"
    return line


# BENCHES
TOP_RUNS = {EIGHT: (("a", ("normal", "margin_blown", "margin_intact")), ("b", ("reserved",))),
            SIXTEEN: pairs_patterns.POWER_UPS}
# From 32 ns down to 4 ns in 6 steps of bisection: the grid and the periods tried are those of a
# search from 60 ns in 7 steps, less its first period, which every read passes.
TREAD_FLOOR = 4e-9
TREAD_CEILING = 32e-9
TREAD_STEPS = 6
TREAD_JOBS = 3  # ngspice runs side by side, one thread each


def top(folder, build=EIGHT):
    """Each power-up of the build's patterns, its reads in order."""
    errors, split_errors, lines, idd = 0, 0, [], None
    for pattern_name, reads in TOP_RUNS[build]:
        result = simulate(folder / f"pattern_{pattern_name}", f"pattern_{pattern_name}", reads,
                          PATTERNS[pattern_name], expected_words(pattern_name, reads), 40e-9, build=build,
                          ceiling=TOP_STEP_CEILING)
        errors += result["errors"]
        split_errors += result["split_errors"]
        lines += [f"word_{pattern_name}_{mode} = {word}" for mode, word in zip(reads, result["words"])]
        lines += [f"split_{pattern_name}_{mode} = {split}" for mode, split in zip(reads, result["splits"])]
        idd = idd if idd is not None else result["idd_ua"]
    if idd is None:
        raise ReadFailed("the supply current was not measured")
    lines.append(f"bit_errors = {errors}")
    if build.pairs:
        lines.append(f"split_errors = {split_errors}")
    return lines + [f"idd_read_ua = {idd:.4g}"]


def tread(folder, low=TREAD_FLOOR, high=TREAD_CEILING, steps=TREAD_STEPS, jobs=TREAD_JOBS, build=EIGHT):
    """Shortest clock period at which fuses 3 % from each mode's static trip read right."""
    trips = static_trips(folder / "static", build)
    order = near_trip_reads(trips, build)
    sequencers = {}

    # A period stops at its first wrong read, so the power-up that failed last is read first.
    def reads_right(tclk, label):
        wake = wake_for(tclk)
        if wake not in sequencers:
            sequencers[wake] = compile_sequencer(folder, wake, build)

        def read_one(run):
            return simulate(folder / label / run.name, run.name, (run.mode,), run.pattern, [run.expected],
                            tclk, wake, sequencers[wake], build)

        outcomes = []
        for run, result in read_period(order, read_one, jobs):
            outcomes.append(result)
            if wrong(result):
                order.remove(run)
                order.insert(0, run)
                print(failure_line(tclk, wake, run, result), flush=True)
        right = not any(wrong(result) for result in outcomes)
        if right:
            print(f"period {tclk * 1e9:.4g} ns, wake {wake} cycles: every read right", flush=True)
        return right, outcomes

    lines = [f"{STATIC_FIGURES[mode]} = {trip:.5g}" for mode, trip in trips.items()]
    return lines + bisect_period(reads_right, low, high, steps)


def bisect_period(reads_right, low, high, steps):
    right, outcomes = reads_right(high, "period_high")
    if not right:
        raise ReadFailed(f"bits are wrong even at a {high * 1e9:.3g} ns clock")
    best, floor, failed = outcomes, low, False
    for step in range(steps):
        middle = (low + high) / 2
        right, outcomes = reads_right(middle, f"period_{step}")
        if right:
            high, best = middle, outcomes
        else:
            low, failed = middle, True
    times = [time for result in best for time in result["read_ns"]]
    if not times:
        raise ReadFailed("q never moved inside a bit's slot, so no read time was seen")
    if failed:
        clock = f"t_clk_min_ns = {high * 1e9:.4g}"
    else:
        clock = (f"t_clk_min_ns = none: every period down to {high * 1e9:.4g} ns read right, "
                 f"the floor of the search is {floor * 1e9:.4g} ns")
    return [clock, f"t_read_ns = {max(times):.4g}", f"wake_cycles = {wake_for(high)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("top", "tread"))
    parser.add_argument("--pairs", action="store_true", help="the sixteen-fuse build")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/reads"))
    build = SIXTEEN if args.pairs else EIGHT
    try:
        lines = top(folder, build) if args.bench == "top" else tread(folder, build=build)
    except (ReadFailed, KeyError) as error:
        print(f"reads: {args.bench} failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
