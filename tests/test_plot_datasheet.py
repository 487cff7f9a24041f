"""Readers of the datasheet's plot script against known and bad run figures."""

import sys
from pathlib import Path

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
