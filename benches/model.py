#!/usr/bin/env python3
"""Block simulations at one corner, the error and noise model built on them, and a transistor trip to judge it."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import fs_model as model  # noqa: E402
from reads import ReadFailed, defined, inlined, read_log  # noqa: E402

DECKS = ROOT / "benches" / "model"
PLACEHOLDER = re.compile(r"\{(\w+)\}")

# NOISE BAND
# The preamp's pole sits near 10 MHz, so 10 GHz is three decades past it. 1 kHz reaches well below
# the 1.3 us of a whole read, where the pair's flicker noise acts as offset.
NOISE_LOW = 1e3
NOISE_STOP = 10e9

# MISREAD FIGURES
# The weak fuse and the 700 ohm fuse of the test patterns sit closest to the trips. The die guard
# band is the distance from a trip inside which more than 1e-9 of dies misread a fuse. The read
# guard band is the distance inside which a die whose offset is 3 sigma against the margin misreads
# more often than once in 1e9 reads.
MISREAD_POINTS = {"normal": (700, 1500), "margin_blown": (1500,), "margin_intact": (700,)}
GUARD_PROBABILITY = 1e-9
DIE_SIGMAS = 3


# DECKS
def filled(text, values):
    """Deck text with the model's placeholders written out. ngspice's own parameters, such as {vdd}, stay."""
    return PLACEHOLDER.sub(lambda match: f"{values[match[1]]:.9g}" if match[1] in values else match[0], text)


def deck_body(path, given):
    """A deck without its title line, its cell includes left out where the netlist gives the cells."""
    return inlined(path, given).split("\n", 1)[1]


def simulate(folder, name, path, values=None):
    """Runs one deck through signoff's header and netlist; returns the figures that it printed."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = filled(deck_body(path, defined(Path(netlist).read_text())), values or {})
    deck = folder / f"{name}.sp"
    deck.write_text(f"fusesense model {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ReadFailed(f"ngspice exited {done.returncode} on {name}; see {log}")
    figures, failed = read_log(log.read_text(errors="replace"))
    if failed:
        raise ReadFailed(f"{name}: measures failed: {', '.join(failed)}")
    return figures


def needed(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReadFailed(f"figures missing from a block deck: {', '.join(missing)}")
    return [figures[name] for name in names]


# KIT AND NETLIST FACTS
def kit_mismatch(header_text, name):
    """A mismatch coefficient of the kit (sw_mm_...), from the models that the header includes."""
    pattern = re.compile(rf"{name}\s*=\s*([-+0-9.eE]+)")
    for include in re.findall(r"(?im)^\s*\.include\s+\"?([^\"\s]+)", header_text):
        if Path(include).name == "models_global.spice" and Path(include).is_file():
            if match := pattern.search(Path(include).read_text()):
                return float(match[1])
    raise ReadFailed(f"the header's models give no {name}")


def kit_avt(header_text, device):
    """Threshold mismatch coefficient (V um) of a kit MOS device."""
    return kit_mismatch(header_text, f"sw_mm_vth0_sky130_fd_pr__{device}")


def device_size(netlist_text, cell, device):
    """(W, L) in um of one device of one subcircuit."""
    block = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\b(.*?)^\s*\.ends", netlist_text)
    if not block:
        raise ReadFailed(f"the netlist has no subcircuit {cell}")
    line = re.search(rf"(?im)^\s*{device}\s.*$", block[1])
    if not line:
        raise ReadFailed(f"{cell} has no device {device}")
    width, length = (re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", line[0]) for key in ("w", "l"))
    if not width or not length:
        raise ReadFailed(f"{cell}.{device} gives no w and l")
    return float(width[1]), float(length[1])


# NOISE SPECTRA
def spectrum(path):
    """Frequency, output density and input density from ngspice's wrdata of onoise and inoise."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadFailed(f"noise spectrum {path.name}: {error}") from error
    if table.shape[1] != 4 or table.shape[0] < 3 or not np.allclose(table[:, 0], table[:, 2]):
        raise ReadFailed(f"noise spectrum {path.name} is not frequency, onoise, frequency, inoise")
    return table[:, 0], table[:, 1], table[:, 3]


# BLOCK SIMULATIONS
def block_parameters(folder):
    temp = float(os.environ["SIGNOFF_TEMP"])
    values = {}

    # tap voltages at the nominal currents, then the offsets at those taps
    ladder = simulate(folder, "ladder_nominal", DECKS / "ladder.sp",
                      {"i_fuse": 200e-6, "i_ladder": 100e-6, "v_bitline": 0.2})
    offsets = simulate(folder, "offset", ROOT / "benches" / "offset.sp")
    offset = dict(zip(("t2k", "top", "t1k"),
                      (value / 1000 for value in needed(offsets, "offset_mv", "offset_top_mv", "offset_t1k_mv"))))
    tap_level = dict(zip(("t1k", "t2k", "top"), needed(ladder, "v_t1k", "v_t2k", "v_top")))

    # mirror currents at each mode's bitline trip level and at the ladder top
    mirror = simulate(folder, "mirror", DECKS / "mirror.sp",
                      {f"v_bitline_{tap}": tap_level[tap] + offset[tap] for tap in tap_level} | {"v_top": tap_level["top"]})
    i_fuse = dict(zip(("t1k", "t2k", "top"), needed(mirror, "i_fuse_t1k", "i_fuse_t2k", "i_fuse_top")))
    (i_ladder,) = needed(mirror, "i_ladder")

    # resistances at those currents, and the poly's thermal noise at the normal tap
    ladder = simulate(folder, "ladder", DECKS / "ladder.sp",
                      {"i_fuse": i_fuse["t2k"], "i_ladder": i_ladder, "v_bitline": tap_level["t2k"]})
    r_switch, r_dummy, r_t1k, r_t2k, r_top, tap_noise = needed(
        ladder, "r_switch", "r_dummy", "r_t1k", "r_t2k", "r_top", "tap_noise")
    path = model.ReadPath(i_fuse=i_fuse, i_ladder=i_ladder, r_switch=r_switch, r_dummy=r_dummy,
                          r_tap={"t1k": r_t1k, "t2k": r_t2k, "top": r_top}, offset=offset)
    values["tap_noise_ratio"] = tap_noise ** 2 / model.thermal_density(r_t2k + r_dummy, temp)

    # head and body of one ladder unit, for the ladder's matching
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    width, length = device_size(netlist, "fs_ladder", "xunit1")
    unit = simulate(folder, "resistor", DECKS / "resistor.sp", {"i_ladder": i_ladder, "w_unit": width, "l_unit": length})
    r_head, r_body = needed(unit, "r_head", "r_body")
    values["unit"] = {"r_head": r_head, "r_body": r_body, "width": width, "length": length}

    # preamp at the three tap voltages
    preamp = simulate(folder, "preamp", DECKS / "preamp.sp", {f"v_{tap}": level for tap, level in tap_level.items()})
    small_signal = {}
    for index, tap in enumerate(("t1k", "t2k", "top")):
        gain, gm1, gm3, id1 = needed(preamp, *(f"{name}_tap{index}" for name in ("gain", "gm1", "gm3", "id1")))
        small_signal[tap] = {"gain": gain, "gm1": gm1, "gm3": gm3, "id_over_gm1": id1 / gm1}

    # preamp noise of the core at the normal tap, to the stop frequency and to twice it
    for name in ("noise_stop.txt", "noise_double.txt"):
        (folder / name).unlink(missing_ok=True)
    simulate(folder, "noise", DECKS / "noise.sp",
             {"f_low": NOISE_LOW, "f_stop": NOISE_STOP, "f_double": 2 * NOISE_STOP})
    noise, noise_gain = model.input_noise(*spectrum(folder / "noise_stop.txt"))
    noise_double, _ = model.input_noise(*spectrum(folder / "noise_double.txt"))
    values |= {"noise": noise, "noise_gain": noise_gain, "noise_double": noise_double}
    return path, small_signal, values


def ladder_sigma(unit):
    """Relative sigma of one unit and of R(t2k) / 2 R(t1k), from the kit's coefficients."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    sigma = model.unit_sigma(unit["r_body"], unit["r_head"],
                             kit_mismatch(header, "sw_mm_sky130_fd_pr__res_high_po"),
                             kit_mismatch(header, "sw_mm_sky130_fd_pr__res_generic_po_head"),
                             unit["width"], unit["length"])
    return sigma, model.ladder_ratio_sigma(sigma)


def offset_budget(small_signal):
    """The split budget at each tap, from the kit's mismatch and the schematic sizes, which LVS holds to the drawing."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    pair = model.pair_sigma(kit_avt(header, "pfet_01v8_lvt"), *device_size(netlist, "fs_preamp", "xinf"))
    load = model.pair_sigma(kit_avt(header, "nfet_01v8_lvt"), *device_size(netlist, "fs_preamp", "xdiode"))
    latch = model.pair_sigma(kit_avt(header, "pfet_01v8_lvt"), *device_size(netlist, "fs_latch", "xinp"))
    return {tap: model.offset_terms(pair, load, point["gm1"], point["gm3"], point["id_over_gm1"], latch, point["gain"])
            for tap, point in small_signal.items()}


# REPORT
def report(folder):
    path, small_signal, values = block_parameters(folder)
    budget = offset_budget(small_signal)
    trip_figures = simulate(folder, "trip", ROOT / "benches" / "trip.sp")
    (transistor_trip,) = needed(trip_figures, "trip_ohm")

    lines = {
        "i_fuse_ua": path.i_fuse["t2k"] * 1e6,
        "i_ladder_ua": path.i_ladder * 1e6,
        "r_switch_ohm": path.r_switch,
        "r_dummy_ohm": path.r_dummy,
        "r_t1k_ohm": path.r_tap["t1k"],
        "r_t2k_ohm": path.r_tap["t2k"],
        "r_top_ohm": path.r_tap["top"],
        "vos_t1k_mv": path.offset["t1k"] * 1e3,
        "vos_t2k_mv": path.offset["t2k"] * 1e3,
        "vos_top_mv": path.offset["top"] * 1e3,
        "gm1_us": small_signal["t2k"]["gm1"] * 1e6,
        "gm3_us": small_signal["t2k"]["gm3"] * 1e6,
        "id_over_gm1_mv": small_signal["t2k"]["id_over_gm1"] * 1e3,
        "preamp_gain": small_signal["t2k"]["gain"],
        "noise_gain": values["noise_gain"],
        "tap_noise_ratio": values["tap_noise_ratio"],
        "noise_band_low_hz": NOISE_LOW,
        "noise_band_high_hz": NOISE_STOP,
        "model_trip_ohm": model.trip_resistance(path, "normal"),
        "model_trip_mb_ohm": model.trip_resistance(path, "margin_blown"),
        "model_trip_mi_ohm": model.trip_resistance(path, "margin_intact"),
        "model_trip_err_pct": model.trip_error_pct(path),
        "model_mb_err_pct": model.margin_error_pct(path, "margin_blown"),
        "model_mi_err_pct": model.margin_error_pct(path, "margin_intact"),
    }
    unit, ratio = ladder_sigma(values["unit"])
    lines["model_unit_sigma_pct"] = unit * 100
    lines["model_ladder_sigma_pct"] = ratio * 100
    for tap, terms in budget.items():
        lines[f"model_offset_sigma_{tap}_mv"] = model.offset_sigma(terms) * 1e3
    for name, term in budget["t2k"].items():
        lines[f"model_offset_{name}_mv"] = term * 1e3
    lines["model_noise_estimate_uv"] = values["noise"] * 1e6
    lines["model_noise_band_change_pct"] = abs(values["noise_double"] / values["noise"] - 1) * 100
    for mode, resistances in MISREAD_POINTS.items():
        sigma = model.offset_sigma(budget[model.TAPS[mode]])
        die_offset = DIE_SIGMAS * sigma
        lines[f"model_die_guard_{mode}_ohm"] = model.die_guard_band(path, mode, sigma, values["noise"], GUARD_PROBABILITY)
        lines[f"model_read_guard_{mode}_ohm"] = model.read_guard_band(path, mode, die_offset, values["noise"],
                                                                      GUARD_PROBABILITY)
        for resistance in resistances:
            against = die_offset if model.read_margin(path, mode, resistance) > 0 else -die_offset
            lines[f"model_die_misread_log10_{mode}_{resistance}"] = float(
                model.die_misread_log10(path, mode, resistance, sigma, values["noise"]))
            lines[f"model_read_misread_log10_{mode}_{resistance}"] = float(
                model.read_misread_log10(path, mode, resistance, against, values["noise"]))
    lines["trip_ohm"] = transistor_trip
    lines["model_err_pct"] = (lines["model_trip_ohm"] / transistor_trip - 1) * 100
    return [f"{name} = {value:.6g}" for name, value in lines.items()]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model/run"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = report(folder)
    except (ReadFailed, model.ModelError, KeyError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
