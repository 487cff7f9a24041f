"""Error and noise model of the fuse read path."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.stats import norm

BOLTZMANN = 1.380649e-23

# Tap of each mode, and the trip that each mode's trip is compared with
TAPS = {"normal": "t2k", "margin_blown": "top", "margin_intact": "t1k"}
MARGIN_RATIO = {"margin_blown": 2.0, "margin_intact": 0.5}


class ModelError(Exception):
    """A parameter or a spectrum that the model can't use."""


@dataclass(frozen=True)
class ReadPath:
    """DC parameters of the path at one corner. Currents in A, resistances in ohm, offsets in V.
    i_fuse and offset are keyed by tap, because the fuse current is taken at each mode's own bitline
    level and the comparator's offset at each tap voltage."""
    i_fuse: dict
    i_ladder: float
    r_switch: float
    r_dummy: float
    r_tap: dict
    offset: dict

    def __post_init__(self):
        for tap in TAPS.values():
            for table in (self.i_fuse, self.r_tap, self.offset):
                if tap not in table or not math.isfinite(table[tap]):
                    raise ModelError(f"no usable value at tap {tap}")
        if min(self.i_ladder, *self.i_fuse.values()) <= 0:
            raise ModelError("a read current is not positive")


# TRIP RESISTANCE
# The latch flips where the bitline meets the tap plus the comparator's offset:
#   I_F (R_trip + R_sw) = I_L (R_tap + R_dmy) + V_os
def trip_resistance(path, mode):
    tap = TAPS[mode]
    return (path.i_ladder * (path.r_tap[tap] + path.r_dummy) + path.offset[tap]) / path.i_fuse[tap] - path.r_switch


def trip_error_pct(path):
    """Normal trip against the 1 kOhm tap's own resistance."""
    return (trip_resistance(path, "normal") / path.r_tap["t1k"] - 1) * 100


def margin_error_pct(path, mode):
    """Margin trip against its ratio times the normal trip."""
    return (trip_resistance(path, mode) / (MARGIN_RATIO[mode] * trip_resistance(path, "normal")) - 1) * 100


# OFFSET SIGMA FROM THE SPLIT BUDGET
# Vos^2 = dVT1^2 + (gm3/gm1)^2 dVT3^2 + (I_D/gm1)^2 (dB1^2 + dB3^2) + (Vos,latch / A)^2
# A pair's dVT is sqrt(2) A_VT / sqrt(W L). The kit draws no beta mismatch, so dB1 and dB3 default
# to zero and the Monte Carlo can't show them either.
def pair_sigma(a_vt, width, length):
    """Threshold difference sigma of a matched pair, in the unit of a_vt (V um), W and L in um."""
    return math.sqrt(2) * a_vt / math.sqrt(width * length)


def offset_terms(pair, load, gm1, gm3, id_over_gm1, latch, gain, beta_pair=0.0, beta_load=0.0):
    """The budget's four terms, in V, keyed by name; pair, load and latch are pair sigmas."""
    if gm1 <= 0 or gain <= 0:
        raise ModelError("gm1 and the preamp gain must be positive")
    return {"pair": pair,
            "load": gm3 / gm1 * load,
            "beta": id_over_gm1 * math.hypot(beta_pair, beta_load),
            "latch": latch / gain}


def offset_sigma(terms):
    return math.sqrt(sum(term ** 2 for term in terms.values()))


# LADDER MATCHING
# A res_high_po unit's sigma adds its body's, A_body / sqrt(W L) of the body resistance, and its
# head's, A_head / sqrt(W) of the head resistance. The normal trip follows R(t2k) / 2 R(t1k), whose
# error is half the difference of two units.
def unit_sigma(r_body, r_head, a_body, a_head, width, length):
    """Relative sigma of one unit, with the kit's coefficients as fractions and W, L in um."""
    return math.hypot(r_body * a_body / math.sqrt(width * length), r_head * a_head / math.sqrt(width)) / (r_body + r_head)


def ladder_ratio_sigma(unit):
    return unit / math.sqrt(2)


# NOISE ESTIMATE
# ngspice's input-referred total grows with the stop frequency, because above the preamp's pole the
# gain and the output noise fall together. The output noise is integrated instead and referred to
# the input through the DC gain of the same run.
def input_noise(frequency, output_density, input_density):
    """RMS input noise in V from output and input-referred densities in V/sqrt(Hz)."""
    frequency, output_density, input_density = (np.asarray(values, float)
                                                 for values in (frequency, output_density, input_density))
    if frequency.size < 3 or not (frequency.shape == output_density.shape == input_density.shape):
        raise ModelError("a noise spectrum needs at least three points of each density")
    if not np.all(np.isfinite(output_density)) or not np.all(np.isfinite(input_density)):
        raise ModelError("a noise density is not finite")
    if np.any(np.diff(frequency) <= 0) or input_density[0] <= 0:
        raise ModelError("a noise spectrum must rise in frequency and have a positive input density")
    gain = output_density[0] / input_density[0]
    return math.sqrt(trapezoid(output_density ** 2, frequency)) / gain, gain


def thermal_density(resistance, temp_celsius):
    """4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_celsius + 273.15) * resistance


# MISREAD PROBABILITY
# The comparator's random offset v is drawn once on a die, and its noise n anew at every read. A
# fuse is misread when m - v + n and m differ in sign, with m the margin at nominal matching:
#   m = I_F (R + R_sw) - I_L (R_tap + R_dmy) - V_os
# Share of dies that misread the fuse at a read, over offset and noise:
#   P_die = Phi(-|m| / sqrt(sigma_os^2 + sigma_n^2))
# Misread at each read on one die of offset v, noise alone:
#   P_read = Phi(-(|m| - sign(m) v) / sigma_n)
def read_margin(path, mode, resistance):
    """Bitline voltage past the trip, in V, for fuse resistances in ohm."""
    tap = TAPS[mode]
    return (path.i_fuse[tap] * (np.asarray(resistance, float) + path.r_switch)
            - path.i_ladder * (path.r_tap[tap] + path.r_dummy) - path.offset[tap])


def spread(sigma_offset, sigma_noise):
    total = math.hypot(sigma_offset, sigma_noise)
    if not total > 0:
        raise ModelError("the offset and noise sigmas can't both be zero")
    return total


def noise_sigma(sigma_noise):
    if not sigma_noise > 0:
        raise ModelError("the noise sigma must be positive")
    return sigma_noise


def die_distance(path, mode, resistance, sigma_offset, sigma_noise):
    return np.abs(read_margin(path, mode, resistance)) / spread(sigma_offset, sigma_noise)


def read_distance(path, mode, resistance, die_offset, sigma_noise):
    margin = read_margin(path, mode, resistance)
    return (np.abs(margin) - np.sign(margin) * die_offset) / noise_sigma(sigma_noise)


def die_misread_fraction(path, mode, resistance, sigma_offset, sigma_noise):
    return norm.cdf(-die_distance(path, mode, resistance, sigma_offset, sigma_noise))


def read_misread_probability(path, mode, resistance, die_offset, sigma_noise):
    return norm.cdf(-read_distance(path, mode, resistance, die_offset, sigma_noise))


# log10 of both stays finite far from the trip, where P itself underflows
def die_misread_log10(path, mode, resistance, sigma_offset, sigma_noise):
    return norm.logcdf(-die_distance(path, mode, resistance, sigma_offset, sigma_noise)) / math.log(10)


def read_misread_log10(path, mode, resistance, die_offset, sigma_noise):
    return norm.logcdf(-read_distance(path, mode, resistance, die_offset, sigma_noise)) / math.log(10)


def die_guard_band(path, mode, sigma_offset, sigma_noise, fraction):
    """Distance in ohm from the trip beyond which fewer than this fraction of dies misread."""
    return -norm.ppf(fraction) * spread(sigma_offset, sigma_noise) / path.i_fuse[TAPS[mode]]


def read_guard_band(path, mode, die_offset, sigma_noise, probability):
    """Distance in ohm from the trip beyond which a die whose offset works against the margin
    misreads less often than this probability per read."""
    return (abs(die_offset) - norm.ppf(probability) * noise_sigma(sigma_noise)) / path.i_fuse[TAPS[mode]]
