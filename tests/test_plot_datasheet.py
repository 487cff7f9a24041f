"""Readers of the datasheet's plot script against known and bad run figures."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import plot_datasheet as plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def test_row_points_are_grouped_by_corner_and_sorted_by_temperature():
    points = plots.row_points(CASES / "values.csv", "trip_ohm_temperature")
    assert points["tt"] == [(-40.0, 971.68), (27.0, 997.85), (125.0, 1054.5)]
    assert points["fast"] == [(-40.0, 831.45)]


def test_a_row_without_values_or_with_a_garbled_place_fails():
    with pytest.raises(plots.PlotFailed):
        plots.row_points(CASES / "values.csv", "trip_normal")
    with pytest.raises(plots.PlotFailed):
        plots.row_points(CASES / "values_garbled.csv", "trip_ohm_temperature")


def test_command_figures_and_read_path_take_units_back_to_si():
    figures = plots.command_figures((CASES / "command.log").read_text())
    path, sigma, noise = plots.read_path(figures)
    assert path.i_fuse["t2k"] == pytest.approx(202.279e-6)
    assert path.offset["t2k"] == pytest.approx(0.5e-3)
    assert path.offset["top"] == pytest.approx(-0.2e-3)
    assert sigma["top"] == pytest.approx(1.31e-3)
    assert noise == pytest.approx(56e-6)


def test_a_log_without_figures_or_missing_one_fails():
    with pytest.raises(plots.PlotFailed):
        plots.command_figures("model: failed: ngspice exited 1\n")
    figures = plots.command_figures((CASES / "command.log").read_text())
    del figures["vos_t1k_mv"]
    with pytest.raises(plots.PlotFailed):
        plots.read_path(figures)


# OFFSET HISTOGRAM
# Four samples a corner: tt -1, 1, -1, 1 mV; slow 0.5 to 3.5 mV; fast -2, 1, 3, 0 mV
OFFSET_SPEC = CASES / "offset_spec"


def offset_copy(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(OFFSET_SPEC, spec)
    return spec


def test_offsets_are_read_from_every_sample_folder():
    offsets = plots.sample_offsets(OFFSET_SPEC)
    assert offsets["tt"].tolist() == [-1.0, 1.0, -1.0, 1.0]
    assert offsets["fast"].tolist() == [-2.0, 1.0, 3.0, 0.0]


def test_the_worst_corner_has_the_largest_sigma():
    offsets = plots.sample_offsets(OFFSET_SPEC)
    corner = plots.worst_corner(offsets)
    assert corner == "fast"
    assert offsets[corner].mean() == pytest.approx(0.5)
    assert np.std(offsets[corner], ddof=1) == pytest.approx(math.sqrt(13 / 3))


def test_the_worst_corner_follows_the_data_in_either_order():
    narrow, wide = np.array([-1.0, 1.0, 0.0]), np.array([-3.0, 3.0, 0.0])
    assert plots.worst_corner({"tt": narrow, "fast": wide}) == "fast"
    assert plots.worst_corner({"tt": wide, "fast": narrow}) == "tt"
    assert plots.worst_corner({"fast": narrow, "tt": wide}) == "tt"
    assert plots.worst_corner({"fast": wide, "tt": narrow}) == "fast"


def test_a_missing_sample_fails(tmp_path):
    spec = offset_copy(tmp_path)
    shutil.rmtree(spec / "offset" / "slow_sample_2")
    with pytest.raises(plots.PlotFailed, match="missing"):
        plots.sample_offsets(spec)


@pytest.mark.parametrize("change", ["none", "twice", "absent", "other_value"])
def test_a_garbled_sample_fails(tmp_path, change):
    spec = offset_copy(tmp_path)
    log = spec / "offset" / "fast_sample_3" / "run.log"
    if change == "none":
        shutil.copy(CASES / "offset_none.log", log)
    elif change == "twice":
        log.write_text(log.read_text() + "offset_mv = 3\n")
    elif change == "absent":
        log.write_text(log.read_text().replace("offset_mv = 3\n", ""))
    else:
        log.write_text(log.read_text().replace("offset_mv = 3\n", "offset_mv = 1.5\n"))
    with pytest.raises(plots.PlotFailed):
        plots.sample_offsets(spec)


def test_a_garbled_sample_count_fails(tmp_path):
    spec = offset_copy(tmp_path)
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("sigma of 4 samples", "sigma of four samples"))
    with pytest.raises(plots.PlotFailed):
        plots.sample_offsets(spec)


def test_the_histogram_and_the_misread_panels_are_drawn(tmp_path):
    spec = offset_copy(tmp_path)
    for corner in plots.CORNERS:
        (spec / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "command.log", spec / "model" / corner / "command.log")
    assert plots.main([str(spec), str(tmp_path), "--only", "offset_histogram", "misread"]) == 0
    assert (tmp_path / "offset_histogram.png").stat().st_size > 0
    assert (tmp_path / "misread.png").stat().st_size > 0
    assert not (tmp_path / "trip_temperature.png").exists()
    shutil.rmtree(spec / "offset" / "tt_sample_1")
    assert plots.main([str(spec), str(tmp_path), "--only", "offset_histogram"]) == 1


# OFFSET SIGMA BOUNDS
def test_the_upper_bound_of_a_30_sample_sigma_is_1_28_times_it():
    # chi2(0.05, 29) = 17.708
    assert math.isclose(plots.sigma_upper_bound(1.0, 30), math.sqrt(29 / 17.7084), rel_tol=1e-4)
    assert math.isclose(plots.sigma_upper_bound(2.0, 30), 2.5594, rel_tol=1e-3)
    # two samples, one degree of freedom: chi2(0.05, 1) = 0.0039321
    assert math.isclose(plots.sigma_upper_bound(1.0, 2), math.sqrt(1 / 0.0039321), rel_tol=1e-4)


def test_a_bound_without_samples_or_with_a_bad_sigma_fails():
    for sigma, samples in ((1.0, 1), (1.0, 0), (-1.0, 30), (float("nan"), 30)):
        with pytest.raises(plots.PlotFailed):
            plots.sigma_upper_bound(sigma, samples)


def test_sigma_bounds_are_read_from_each_row_and_corner():
    table = plots.sigma_bounds([CASES / "values.csv", CASES / "offset_spec" / "values.csv"], rows=("offset_sigma",))
    assert [(row, corner, count) for row, corner, count, _, _ in table] == \
        [("offset_sigma", "fast", 4), ("offset_sigma", "slow", 4), ("offset_sigma", "tt", 4)]
    # three degrees of freedom: chi2(0.05, 3) = 0.35185
    for _, _, _, sigma, bound in table:
        assert math.isclose(bound, sigma * math.sqrt(3 / 0.35185), rel_tol=1e-4)


def test_a_sigma_row_in_no_file_or_a_garbled_place_fails(tmp_path):
    with pytest.raises(plots.PlotFailed, match="no values of offset_sigma_top"):
        plots.sigma_bounds([CASES / "offset_spec" / "values.csv"], rows=("offset_sigma", "offset_sigma_top"))
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\noffset_sigma,\"tt, sigma of some samples\",1.2,mV,schematic\n")
    with pytest.raises(plots.PlotFailed, match="can't read the place"):
        plots.sigma_bounds([garbled], rows=("offset_sigma",))
