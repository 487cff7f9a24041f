"""The model's equations against known answers, and the model bench's readers against bad input."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import fs_model as model  # noqa: E402
import model as bench  # noqa: E402
from reads import ReadFailed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def path_with(offset_t2k=0.0, i_fuse=200e-6, i_ladder=100e-6, offsets=None):
    offset = offsets or {"t1k": 0.0, "t2k": offset_t2k, "top": 0.0}
    return model.ReadPath(i_fuse={"t1k": i_fuse, "t2k": i_fuse, "top": i_fuse}, i_ladder=i_ladder,
                          r_switch=40.0, r_dummy=80.0, r_tap={"t1k": 1000.0, "t2k": 2000.0, "top": 4000.0},
                          offset=offset)


# TRIPS
def test_trip_is_half_the_tap_plus_the_offset_over_the_fuse_current():
    # (100 uA x 2080 ohm + 2 mV) / 200 uA - 40 ohm
    assert model.trip_resistance(path_with(2e-3), "normal") == pytest.approx(1010.0)
    assert model.trip_resistance(path_with(-2e-3), "normal") == pytest.approx(990.0)


def test_each_mode_reads_its_own_tap():
    path = path_with()
    assert model.trip_resistance(path, "margin_blown") == pytest.approx(2000.0)
    assert model.trip_resistance(path, "margin_intact") == pytest.approx(500.0)


def test_a_ladder_current_of_80_percent_moves_the_trip_error_by_20_percent():
    assert model.trip_error_pct(path_with()) == pytest.approx(0.0, abs=1e-9)
    assert model.trip_error_pct(path_with(i_ladder=80e-6)) == pytest.approx(-20.8, abs=0.05)


def test_margin_errors_follow_the_offset_combinations():
    # 1 mV at t1k moves the margin-intact trip by 5 ohm, 1 % of 500 ohm
    path = path_with(offsets={"t1k": 1e-3, "t2k": 0.0, "top": 0.0})
    assert model.margin_error_pct(path, "margin_intact") == pytest.approx(1.0)
    assert model.margin_error_pct(path, "margin_blown") == pytest.approx(0.0, abs=1e-9)
    path = path_with(offsets={"t1k": 0.0, "t2k": 0.0, "top": -2e-3})
    assert model.margin_error_pct(path, "margin_blown") == pytest.approx(-0.5)


def test_a_path_without_a_tap_or_with_a_dead_current_is_refused():
    with pytest.raises(model.ModelError):
        model.ReadPath(i_fuse={"t2k": 200e-6}, i_ladder=100e-6, r_switch=40.0, r_dummy=80.0,
                       r_tap={"t1k": 1e3, "t2k": 2e3, "top": 4e3}, offset={"t1k": 0, "t2k": 0, "top": 0})
    with pytest.raises(model.ModelError):
        path_with(i_ladder=0.0)
    with pytest.raises(model.ModelError):
        path_with(offsets={"t1k": math.nan, "t2k": 0.0, "top": 0.0})


# OFFSET BUDGET
def test_pair_sigma_is_root_two_a_vt_over_root_area():
    assert model.pair_sigma(10e-3, 20, 5) == pytest.approx(math.sqrt(2) * 1e-3)


def test_offset_terms_scale_the_load_by_gm3_over_gm1_and_the_latch_by_the_gain():
    terms = model.offset_terms(pair=1e-3, load=1e-3, gm1=400e-6, gm3=200e-6, id_over_gm1=0.06,
                               latch=10e-3, gain=20)
    assert terms["load"] == pytest.approx(0.5e-3)
    assert terms["latch"] == pytest.approx(0.5e-3)
    assert terms["beta"] == 0
    assert model.offset_sigma(terms) == pytest.approx(math.sqrt(1.5) * 1e-3)


def test_beta_mismatch_enters_through_id_over_gm1():
    terms = model.offset_terms(1e-3, 0, 1e-3, 1e-3, 0.05, 0, 10, beta_pair=0.03, beta_load=0.04)
    assert terms["beta"] == pytest.approx(2.5e-3)


# LADDER
def test_unit_sigma_adds_body_and_head_by_their_shares():
    # body 900 ohm at 2 % / sqrt(4 x 25) = 0.2 %, head 100 ohm at 6 % / sqrt(4) = 3 %
    sigma = model.unit_sigma(r_body=900.0, r_head=100.0, a_body=0.02, a_head=0.06, width=4.0, length=25.0)
    assert sigma == pytest.approx(math.hypot(1.8, 3.0) / 1000)
    assert model.ladder_ratio_sigma(sigma) == pytest.approx(sigma / math.sqrt(2))


def test_a_wider_unit_matches_better():
    narrow = model.unit_sigma(900.0, 100.0, 0.02, 0.06, 2.0, 25.0)
    wide = model.unit_sigma(900.0, 100.0, 0.02, 0.06, 8.0, 25.0)
    assert wide == pytest.approx(narrow / 2)


# NOISE
def one_pole(stop, white=20e-9, gain=50.0, pole=10e6, points=2000):
    frequency = np.logspace(3, math.log10(stop), points)
    output = white * gain / np.sqrt(1 + (frequency / pole) ** 2)
    return frequency, output, np.full_like(frequency, white)


def test_noise_of_a_one_pole_spectrum_is_the_white_density_over_its_noise_bandwidth():
    noise, gain = model.input_noise(*one_pole(10e9))
    assert gain == pytest.approx(50.0)
    assert noise == pytest.approx(20e-9 * math.sqrt(math.pi / 2 * 10e6), rel=0.01)


def test_integrated_output_noise_holds_when_the_stop_frequency_doubles():
    low, _ = model.input_noise(*one_pole(10e9))
    high, _ = model.input_noise(*one_pole(20e9))
    assert abs(high / low - 1) < 0.05
    # the input-referred total, by contrast, keeps growing with the band
    frequency, _, density = one_pole(10e9)
    assert math.sqrt(np.trapezoid(density ** 2, frequency)) > 10 * low


@pytest.mark.parametrize("change", ["nan", "short", "falling", "zero_input"])
def test_a_garbled_spectrum_is_refused(change):
    frequency, output, density = one_pole(10e9, points=50)
    if change == "nan":
        output[10] = math.nan
    elif change == "short":
        output = output[:-1]
    elif change == "falling":
        frequency = frequency[::-1]
    else:
        density[0] = 0.0
    with pytest.raises(model.ModelError):
        model.input_noise(frequency, output, density)


def test_thermal_density_is_four_k_t_r():
    assert model.thermal_density(1000.0, 26.85) == pytest.approx(1.6563e-17, rel=1e-3)


# MISREAD OVER DIES
def test_a_fuse_at_the_trip_is_misread_by_half_the_dies_and_half_the_reads():
    path = path_with()
    assert model.die_misread_fraction(path, "normal", 1000.0, 1e-3, 50e-6) == pytest.approx(0.5)
    assert model.read_misread_probability(path, "normal", 1000.0, 0.0, 50e-6) == pytest.approx(0.5)


def test_dies_spread_by_offset_and_noise_together():
    # 5 ohm at 200 uA is 1 mV, one sigma when offset and noise are 0.6 and 0.8 mV
    path = path_with()
    assert model.die_misread_fraction(path, "normal", 1005.0, 0.6e-3, 0.8e-3) == pytest.approx(0.158655, rel=1e-4)
    # twice the offset sigma, or twice the noise sigma
    assert model.die_misread_fraction(path, "normal", 1005.0, 1.2e-3, 0.8e-3) == pytest.approx(0.244037, rel=1e-4)
    assert model.die_misread_fraction(path, "normal", 1005.0, 0.6e-3, 1.6e-3) == pytest.approx(0.279205, rel=1e-4)


def test_die_fraction_falls_on_both_sides_of_the_trip_in_either_order():
    path = path_with()
    below, above = model.die_misread_fraction(path, "normal", np.array([990.0, 1010.0]), 1e-3, 0)
    assert below == pytest.approx(above)
    near, far = model.die_misread_fraction(path, "normal", np.array([1004.0, 1012.0]), 1e-3, 0)
    assert near > far
    far, near = model.die_misread_fraction(path, "normal", np.array([988.0, 996.0]), 1e-3, 0)
    assert near > far


def test_die_fraction_follows_the_systematic_offset():
    path = path_with(2e-3)
    assert model.die_misread_fraction(path, "normal", 1010.0, 1e-3, 0) == pytest.approx(0.5)
    assert model.die_misread_fraction(path, "normal", 990.0, 1e-3, 0) == pytest.approx(3.1671e-5, rel=1e-4)
    assert model.die_misread_fraction(path_with(-2e-3), "normal", 990.0, 1e-3, 0) == pytest.approx(0.5)


def test_die_guard_band_inverts_the_fraction_and_its_log_matches():
    path = path_with()
    assert float(model.die_misread_log10(path, "margin_intact", 520.0, 1e-3, 0)) == pytest.approx(
        math.log10(model.die_misread_fraction(path, "margin_intact", 520.0, 1e-3, 0)))
    band = model.die_guard_band(path, "normal", 1e-3, 0, 1e-9)
    assert band == pytest.approx(5.998 * 5, rel=1e-3)
    assert model.die_misread_fraction(path, "normal", 1000 + band, 1e-3, 0) == pytest.approx(1e-9, rel=1e-6)


def test_zero_spread_is_refused():
    with pytest.raises(model.ModelError):
        model.die_misread_fraction(path_with(), "normal", 1000.0, 0, 0)


# MISREAD AT EACH READ ON ONE DIE
def norm_tail_log10(distance):
    """log10 Phi(-distance) far out, where Phi underflows, from the first terms of its asymptotic series."""
    return (-distance ** 2 / 2 - math.log(distance * math.sqrt(2 * math.pi)) + math.log(1 - 1 / distance ** 2)) / math.log(10)


# A die 3 sigma out, sigma 1 mV, sees noise of 0.1 mV. A fuse 16 ohm above the trip has a margin
# of 3.2 mV, 0.2 mV past that die's own trip.
def test_an_offset_against_the_margin_leaves_noise_alone_to_cover_the_rest():
    path = path_with()
    assert model.read_misread_probability(path, "normal", 1016.0, 3e-3, 0.1e-3) == pytest.approx(0.0227501, rel=1e-4)
    assert model.read_misread_probability(path, "normal", 984.0, -3e-3, 0.1e-3) == pytest.approx(0.0227501, rel=1e-4)
    # a die exactly at its own trip misreads every other read
    assert model.read_misread_probability(path, "normal", 1015.0, 3e-3, 0.1e-3) == pytest.approx(0.5)


def test_the_same_offset_with_the_margin_keeps_the_fuse_far_from_a_misread():
    path = path_with()
    assert float(model.read_misread_log10(path, "normal", 984.0, 3e-3, 0.1e-3)) == pytest.approx(
        norm_tail_log10(62.0), rel=1e-6)
    assert float(model.read_misread_log10(path, "normal", 1016.0, -3e-3, 0.1e-3)) < -800


def test_the_offset_does_not_widen_the_noise_of_a_read():
    # the root-sum-square of 3 and 0.1 mV would give 0.46 here, not 0.023
    path = path_with()
    assert model.read_misread_probability(path, "normal", 1016.0, 3e-3, 0.1e-3) < 0.03
    assert model.read_misread_probability(path, "normal", 1016.0, 3e-3, 0.2e-3) == pytest.approx(0.158655, rel=1e-4)


def test_a_die_inside_its_offset_misreads_at_almost_every_read():
    path = path_with()
    assert model.read_misread_probability(path, "normal", 1010.0, 3e-3, 0.1e-3) > 1 - 1e-9
    assert model.read_misread_probability(path, "margin_blown", 2010.0, 3e-3, 0.1e-3) > 1 - 1e-9


def test_read_guard_band_inverts_the_probability():
    path = path_with()
    band = model.read_guard_band(path, "normal", -3e-3, 0.1e-3, 1e-9)
    assert band == pytest.approx(15.0 + 5.998 * 0.5, rel=1e-4)
    assert model.read_misread_probability(path, "normal", 1000 - band, -3e-3, 0.1e-3) == pytest.approx(1e-9, rel=1e-6)


def test_a_read_without_noise_is_refused():
    with pytest.raises(model.ModelError):
        model.read_misread_probability(path_with(), "normal", 1010.0, 3e-3, 0.0)


# BENCH READERS
def test_placeholders_are_filled_and_ngspice_parameters_stay():
    text = bench.filled("ifuse vdd f0 {i_fuse}\nvsupply supply 0 {vdd}\n", {"i_fuse": 2e-4})
    assert text == "ifuse vdd f0 0.0002\nvsupply supply 0 {vdd}\n"


def test_device_size_reads_w_and_l_of_the_right_cell():
    netlist = (CASES / "sizes.spice").read_text()
    assert bench.device_size(netlist, "fs_preamp", "xinf") == (160.0, 2.0)
    assert bench.device_size(netlist, "fs_latch", "xinp") == (2.0, 0.5)


@pytest.mark.parametrize("cell, device", [("fs_preamp", "xmissing"), ("fs_other", "xinf"), ("fs_latch", "xnosize")])
def test_device_size_fails_without_the_cell_device_or_size(cell, device):
    with pytest.raises(ReadFailed):
        bench.device_size((CASES / "sizes.spice").read_text(), cell, device)


def test_kit_mismatch_is_read_from_the_header_models(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n")
    header = f".include {models}\n"
    assert bench.kit_avt(header, "nfet_01v8_lvt") == pytest.approx(5.456e-3)
    with pytest.raises(ReadFailed):
        bench.kit_avt(header, "pfet_01v8_lvt")
    with pytest.raises(ReadFailed):
        bench.kit_mismatch(header, "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    with pytest.raises(ReadFailed):
        bench.kit_avt(".include /nonexistent/models_global.spice\n", "nfet_01v8_lvt")


def test_spectrum_reads_wrdata_columns():
    frequency, output, density = bench.spectrum(CASES / "noise_wrdata.txt")
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert output[0] == pytest.approx(3.7e-6)
    assert density[2] == pytest.approx(2.3e-8)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_columns.txt", "noise_absent.txt"])
def test_a_garbled_or_missing_spectrum_fails(name):
    with pytest.raises(ReadFailed):
        bench.spectrum(CASES / name)


def test_a_missing_figure_fails():
    assert bench.needed({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(ReadFailed):
        bench.needed({"a": 1.0}, "a", "b")
