# ----------------------------------------------------------------------------
# test_model.py    Tests of the pseudo-static harvester model
# ----------------------------------------------------------------------------

import math
from fractions import Fraction

import numpy as np
import pytest

from fumsizer.model import (
    ModelError,
    Optimum,
    PullDownError,
    Source,
    operating_point,
    optimal_pair,
    optimal_ratios,
    peak,
    power_table,
    pump_resistance_from_multipliers,
    pump_resistance_from_ratio,
    round_to_available,
    series_parallel_point,
)

SOLAR       = Source(0.64, 22e3)
PIEZO       = Source(1.8, 96e3)
SOURCES     = (SOLAR, PIEZO)
LOAD        = 250e3
CAPACITANCE = 50e-12
SLOW        = 1e6        # C f = 50 uS
FAST        = 2e6        # C f = 100 uS
HAND_PAIR   = (Fraction(2), Fraction(4, 3))
TENTH       = 1e-3       # 0.1 percent

SOLAR_RATIOS = [Fraction(n, 3) for n in range(1, 12)]
PIEZO_RATIOS = [Fraction(n, 3) for n in range(1, 6)]


def hand_point(quiescent_power=0.0):
    return series_parallel_point(HAND_PAIR, SOURCES, LOAD, CAPACITANCE, SLOW,
                                 quiescent_power)


# ----------------------------------------------------------------------------
# Hand point
# ----------------------------------------------------------------------------

# C f = 50 pF x 1 MHz = 50 uS, pair (2, 4/3), R_CP from eq. 9.
#
#   Solar  R_CP  = 2 / 50 uS                         =  40    kOhm
#          CR^2 R_SOURCE = 4 x 22 k                  =  88    kOhm
#          Thevenin 2 x 0.64 V = 1.28 V behind 40 k + 88 k = 128 kOhm
#   Piezo  R_CP  = (4/3) / 50 uS                     =  26.67 kOhm
#          CR^2 R_SOURCE = (16/9) x 96 k             = 170.67 kOhm
#          Thevenin (4/3) x 1.8 V = 2.4 V behind 26.67 k + 170.67 k = 197.33 kOhm
#
#   I_L   = (1.28 + 2.4) / (250 k + 128 k + 197.33 k) = 3.68 V / 575.33 k = 6.396 uA
#   V_OUT = 6.396 uA x 250 k                                          = 1.599 V
#   R_L1  = 1.28 / 6.396 uA - 128 k    = 200.12 k - 128 k              = 72.12 kOhm
#   R_L2  = 2.4 / 6.396 uA - 197.33 k  = 375.22 k - 197.33 k           = 177.88 kOhm
#   R_IN1 = (40 k + 72.12 k) / 4                                      = 28.03 kOhm
#   R_IN2 = (26.67 k + 177.88 k) x 9/16                               = 115.1 kOhm

def test_hand_point_load_current_and_output_voltage():
    point = hand_point()
    assert point.load_current == pytest.approx(6.396e-6, rel=TENTH)
    assert point.output_voltage == pytest.approx(1.599, rel=TENTH)


def test_hand_point_input_resistances():
    point = hand_point()
    assert point.input_resistances[0] == pytest.approx(28.03e3, rel=TENTH)
    assert point.input_resistances[1] == pytest.approx(115.1e3, rel=TENTH)


def test_hand_point_port_load_resistances_and_voltages():
    point = hand_point()
    assert point.port_load_resistances[0] == pytest.approx(72.12e3, rel=TENTH)
    assert point.port_load_resistances[1] == pytest.approx(177.88e3, rel=TENTH)
    assert point.port_output_voltages[0] == pytest.approx(6.396e-6 * 72.12e3, rel=TENTH)
    assert point.port_output_voltages[1] == pytest.approx(6.396e-6 * 177.88e3, rel=TENTH)
    assert sum(point.port_output_voltages) == pytest.approx(point.output_voltage, rel=1e-12)


def test_hand_point_pump_resistances():
    point = hand_point()
    assert point.pump_resistances[0] == pytest.approx(40e3, rel=1e-12)
    assert point.pump_resistances[1] == pytest.approx(80e3 / 3, rel=1e-12)
    assert point.ratios == HAND_PAIR


def test_eq_16_and_eq_19_match_thevenin_figures():
    point = hand_point()
    assert point.output_power == pytest.approx(point.output_voltage ** 2 / LOAD, rel=1e-12)
    assert point.summed_output_voltage == pytest.approx(point.output_voltage, rel=1e-12)

    # Second calculation from the Thevenin sums above
    thevenin_current = 3.68 / (LOAD + 128e3 + 197333.3333333333)
    assert point.output_voltage == pytest.approx(thevenin_current * LOAD, rel=1e-12)


# P_Q = 1.2 uW at the hand point, I_L = 6.3963 uA.
#
#   P_OUT      = (6.3963 uA)^2 x 250 k                          = 10.228 uW
#   Solar port current 2 x 6.3963 uA                            = 12.793 uA
#              voltage 0.64 - 12.793 uA x 22 k = 0.64 - 0.28144 =  0.35856 V
#              P_IN,S  = 0.35856 V x 12.793 uA                  =  4.5870 uW
#   Piezo port current (4/3) x 6.3963 uA                        =  8.5284 uA
#              voltage 1.8 - 8.5284 uA x 96 k = 1.8 - 0.81873   =  0.98127 V
#              P_IN,P  = 0.98127 V x 8.5284 uA                  =  8.3687 uW
#   PCE        = 100 x 10.228 / (4.5870 + 8.3687 + 1.2)         = 72.25 %
#   P_IN,S,MAX = 0.64^2 / (4 x 22 k)                            =  4.6545 uW
#   P_IN,P,MAX = 1.8^2 / (4 x 96 k)                             =  8.4375 uW
#   PE         = 100 x 10.228 / (4.6545 + 8.4375 + 1.2)         = 71.57 %

def test_hand_point_efficiencies():
    point = hand_point(quiescent_power=1.2e-6)
    assert point.output_power == pytest.approx(10.228e-6, rel=TENTH)
    assert point.input_powers[0] == pytest.approx(4.5870e-6, rel=TENTH)
    assert point.input_powers[1] == pytest.approx(8.3687e-6, rel=TENTH)
    assert point.available_powers[0] == pytest.approx(4.6545e-6, rel=TENTH)
    assert point.available_powers[1] == pytest.approx(8.4375e-6, rel=TENTH)
    assert point.quiescent_power == 1.2e-6
    assert point.conversion_efficiency == pytest.approx(72.25, rel=TENTH)
    assert point.end_to_end_efficiency == pytest.approx(71.57, rel=TENTH)


def test_power_drawn_less_output_is_pump_loss():
    point = hand_point()
    loss = point.load_current ** 2 * sum(point.pump_resistances)
    assert sum(point.input_powers) - point.output_power == pytest.approx(loss, rel=1e-9)


def test_efficiency_without_quiescent_power():
    point = hand_point()
    expected = 100 * point.output_power / sum(point.input_powers)
    assert point.conversion_efficiency == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------------
# Pump resistance
# ----------------------------------------------------------------------------

def test_multipliers_of_four_thirds_equal_ratio_exactly():
    multipliers = [1, Fraction(1, 3), Fraction(1, 3), Fraction(1, 3)]
    capacitance = Fraction(50, 10 ** 12)
    by_multipliers = pump_resistance_from_multipliers(multipliers, capacitance, 10 ** 6)
    by_ratio = pump_resistance_from_ratio(Fraction(4, 3), capacitance, 10 ** 6)
    assert isinstance(by_multipliers, Fraction)
    assert by_multipliers == by_ratio == Fraction(80000, 3)


def test_multipliers_of_one_third_sum_to_one_third():
    assert pump_resistance_from_multipliers([Fraction(1, 3)] * 3, 1, 1) == Fraction(1, 3)


def test_multipliers_with_float_capacitance_equal_ratio():
    multipliers = [1, Fraction(1, 3), Fraction(1, 3), Fraction(1, 3)]
    by_multipliers = pump_resistance_from_multipliers(multipliers, CAPACITANCE, SLOW)
    assert by_multipliers == pump_resistance_from_ratio(Fraction(4, 3), CAPACITANCE, SLOW)


@pytest.mark.parametrize("multipliers", [[], [0, 0], [1, float("nan")], "1", [1, "1"], 3])
def test_bad_multipliers_fail(multipliers):
    with pytest.raises(ModelError):
        pump_resistance_from_multipliers(multipliers, CAPACITANCE, SLOW)


@pytest.mark.parametrize("ratio, capacitance, frequency", [
    (0, CAPACITANCE, SLOW),
    (-1, CAPACITANCE, SLOW),
    (1, 0, SLOW),
    (1, CAPACITANCE, 0),
    (1, CAPACITANCE, math.inf),
    (1, math.nan, SLOW),
    (1, CAPACITANCE, "1e6"),
])
def test_bad_pump_resistance_input_fails(ratio, capacitance, frequency):
    with pytest.raises(ModelError):
        pump_resistance_from_ratio(ratio, capacitance, frequency)


# ----------------------------------------------------------------------------
# Continuous optimum
# ----------------------------------------------------------------------------

def grid_power(solar_ratios, piezo_ratios, conductance):
    """Eq. 16 on a grid, with eq. 14 and 15 substituted and R_CP from eq. 9."""
    first, second = np.meshgrid(solar_ratios, piezo_ratios, indexing="ij")
    v1, r1 = SOLAR.open_circuit, SOLAR.resistance
    v2, r2 = PIEZO.open_circuit, PIEZO.resistance
    cp1 = first / conductance
    cp2 = second / conductance
    current = (first * v1 + second * v2) / (LOAD + cp1 + first ** 2 * r1 + cp2 + second ** 2 * r2)
    load1 = v1 * first / current - cp1 - first ** 2 * r1
    load2 = v2 * second / current - cp2 - second ** 2 * r2
    return (load1 * (first * v1) ** 2 / (cp1 + load1 + first ** 2 * r1) ** 2
            + load2 * (second * v2) ** 2 / (cp2 + load2 + second ** 2 * r2) ** 2)


# With R_L fixed, P_OUT = I_L^2 R_L, so the greatest P_OUT is the greatest I_L.
# Setting the derivative of I_L = sum(CR V) / (R_L + sum(CR / (C f) + CR^2 R))
# to zero in CR_k gives V_k = I_L (1 / (C f) + 2 CR_k R_k), which is exactly
# eq. 17 and 18 at the self-consistent I_L.
@pytest.mark.parametrize("frequency", [FAST, SLOW])
def test_closed_form_matches_grid_maximum(frequency):
    conductance = CAPACITANCE * frequency
    step = 0.0025
    axis = 0.05 + step * np.arange(2001)
    table = grid_power(axis, axis, conductance)
    i, j = np.unravel_index(np.argmax(table), table.shape)
    assert 0 < i < len(axis) - 1 and 0 < j < len(axis) - 1

    optimum = optimal_ratios(SOURCES, LOAD, CAPACITANCE, frequency)
    assert abs(axis[i] - optimum.ratios[0]) <= step
    assert abs(axis[j] - optimum.ratios[1]) <= step
    closed = series_parallel_point(optimum.ratios, SOURCES, LOAD, CAPACITANCE, frequency)
    assert table[i, j] == pytest.approx(closed.output_power, rel=1e-4)
    assert optimum.load_current == pytest.approx(closed.load_current, rel=1e-12)


def test_optimum_at_fast_clock():
    optimum = optimal_ratios(SOURCES, LOAD, CAPACITANCE, FAST)
    assert optimum.ratios == pytest.approx((1.9144, 1.3283), rel=1e-4)


def test_optimum_satisfies_eq_17_and_18():
    optimum = optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW)
    current = optimum.load_current
    conductance = CAPACITANCE * SLOW
    for ratio, source in zip(optimum.ratios, SOURCES):
        expected = (source.open_circuit - current / conductance) / (2 * current * source.resistance)
        assert ratio == pytest.approx(expected, rel=1e-10)


# A flipped sign of I_L / (f C) in eq. 17 raises the ratio by exactly 1 / (C f R_SOURCE)
def test_solar_optimum_below_flipped_sign_by_one_over_cfr():
    conductance = CAPACITANCE * FAST
    optimum = optimal_ratios(SOURCES, LOAD, CAPACITANCE, FAST)
    current = optimum.load_current
    flipped = (SOLAR.open_circuit + current / conductance) / (2 * current * SOLAR.resistance)
    assert 1 / (conductance * SOLAR.resistance) == pytest.approx(0.4545, rel=TENTH)
    assert flipped - optimum.ratios[0] == pytest.approx(5 / 11, rel=1e-9)


def reference_changes(count):
    """Greatest relative change of each iteration at the hand conditions."""
    conductance = CAPACITANCE * SLOW
    ratio = [1.0, 1.0]
    changes = []
    for _ in range(count):
        voltage = sum(r * s.open_circuit for r, s in zip(ratio, SOURCES))
        resistance = LOAD + sum(r / conductance + r * r * s.resistance
                                for r, s in zip(ratio, SOURCES))
        current = voltage / resistance
        update = [(s.open_circuit - current / conductance) / (2 * current * s.resistance)
                  for s in SOURCES]
        changes.append([abs(new - old) / new for new, old in zip(update, ratio)])
        ratio = update
    return changes


# At the hand conditions the relative changes of (solar, piezo) run
# (0.49, 0.32), (0.085, 0.073), (3.3e-3, 2.8e-3), (4.9e-6, 4.3e-6),
# (1.1e-11, 9.5e-12), then below 1e-15, so a tolerance of 1e-12 is met in 6.
def test_iteration_count_known():
    changes = reference_changes(6)
    assert all(max(c) >= 1e-12 for c in changes[:5])
    assert max(changes[5]) < 1e-12
    assert optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW).iterations == 6


def test_one_iteration_short_fails():
    with pytest.raises(ModelError, match="did not converge"):
        optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW, iterations=5)
    assert optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW, iterations=6).iterations == 6


def test_tolerance_needs_every_port():
    solar, piezo = reference_changes(5)[4]
    assert piezo < 1e-11 < solar
    assert optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW, tolerance=1e-11).iterations == 6
    assert optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW,
                          tolerance=solar * 1.01).iterations == 5
    assert optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW,
                          tolerance=solar * 0.99).iterations == 6


# Sources 0.5 V behind 20 k and 0.9 V behind 40 k, R_L = 60 k, C f = 100 uS.
# At CR = (1, 1), I_L = 1.4 V / (60 k + 2 x 10 k + 20 k + 40 k) = 10 uA, and
# eq. 17 gives (0.5 - 0.1) / 0.4 = 1 and (0.9 - 0.1) / 0.8 = 1.
def test_start_at_optimum_converges_in_one():
    sources = (Source(0.5, 20e3), Source(0.9, 40e3))
    optimum = optimal_ratios(sources, 60e3, 100e-12, 1e6, iterations=1)
    assert optimum.iterations == 1
    assert optimum.ratios == pytest.approx((1, 1), rel=1e-12)
    assert optimum.load_current == pytest.approx(10e-6, rel=1e-12)


def test_one_port_optimum():
    optimum = optimal_ratios([SOLAR], LOAD, CAPACITANCE, SLOW)
    assert isinstance(optimum, Optimum)
    assert len(optimum.ratios) == 1
    assert optimum.ratios[0] > 0


# The piezo optimum reaches CR = 0 where V_IN,2 = I_L / (C f), with I_L at the
# solar optimum alone.
def test_weak_port_either_side_of_zero_ratio():
    conductance = CAPACITANCE * SLOW
    alone = optimal_ratios([SOLAR], LOAD, CAPACITANCE, SLOW)
    limit = alone.load_current / conductance
    above = optimal_ratios([SOLAR, Source(limit * 1.001, 96e3)], LOAD, CAPACITANCE, SLOW)
    assert 0 < above.ratios[1] < 1e-3
    with pytest.raises(ModelError, match="port 2: optimal ratio .* not positive"):
        optimal_ratios([SOLAR, Source(limit * 0.999, 96e3)], LOAD, CAPACITANCE, SLOW)


@pytest.mark.parametrize("arguments", [
    dict(iterations=0),
    dict(iterations=2.5),
    dict(iterations=True),
    dict(tolerance=0),
    dict(tolerance=math.nan),
])
def test_bad_iteration_settings_fail(arguments):
    with pytest.raises(ModelError):
        optimal_ratios(SOURCES, LOAD, CAPACITANCE, SLOW, **arguments)


@pytest.mark.parametrize("sources, load, capacitance, frequency", [
    ([], LOAD, CAPACITANCE, SLOW),
    ([SOLAR, (1.8, 96e3)], LOAD, CAPACITANCE, SLOW),
    (SOURCES, 0, CAPACITANCE, SLOW),
    (SOURCES, LOAD, 0, SLOW),
    (SOURCES, LOAD, CAPACITANCE, -SLOW),
])
def test_bad_optimum_input_fails(sources, load, capacitance, frequency):
    with pytest.raises(ModelError):
        optimal_ratios(sources, load, capacitance, frequency)


# ----------------------------------------------------------------------------
# Limits of the operating point
# ----------------------------------------------------------------------------

def test_source_resistance_zero_fails_tiny_passes():
    with pytest.raises(ModelError, match="source resistance"):
        Source(0.64, 0)
    point = series_parallel_point(HAND_PAIR, (Source(0.64, 1e-9), PIEZO), LOAD,
                                  CAPACITANCE, SLOW)
    assert point.input_resistances[0] > 0


# Near a short, the pump of the weaker Thevenin current pulls the stack down,
# so the tiny load is tried on one port.
def test_load_resistance_zero_fails_tiny_passes():
    with pytest.raises(ModelError, match="load resistance"):
        series_parallel_point(HAND_PAIR, SOURCES, 0, CAPACITANCE, SLOW)
    point = series_parallel_point(HAND_PAIR[1:], [PIEZO], 1e-9, CAPACITANCE, SLOW)
    assert point.output_voltage == pytest.approx(2.4 / (80e3 / 3 + 16 / 9 * 96e3) * 1e-9,
                                                 rel=1e-9)


def test_pump_resistance_zero_fails_tiny_passes():
    with pytest.raises(ModelError, match="port 2: pump resistance"):
        operating_point(HAND_PAIR, SOURCES, LOAD, (40e3, 0))
    point = operating_point(HAND_PAIR, SOURCES, LOAD, (40e3, 1e-9))
    assert point.pump_resistances[1] == 1e-9


def test_ratio_zero_fails_tiny_passes():
    with pytest.raises(ModelError, match="port 2: conversion ratio"):
        operating_point((2, 0), SOURCES, LOAD, (40e3, 20e3))
    point = operating_point((2, 1e-9), SOURCES, LOAD, (40e3, 1e-9 / 50e-6))
    assert point.port_load_resistances[1] > 0


def test_quiescent_power_zero_passes_negative_fails():
    assert hand_point(quiescent_power=0).quiescent_power == 0
    with pytest.raises(ModelError, match="quiescent power"):
        hand_point(quiescent_power=-1e-15)


# Port 1 loads to R_L1 = 0 where I_L equals its Thevenin current 1.28 V / 128 k
# = 10 uA, that is at R_L = 2.4 x 128 k / 1.28 - 197.33 k = 42.67 k.
def test_port_load_resistance_either_side_of_zero():
    edge = 2.4 * 128e3 / 1.28 - (80e3 / 3 + 16 / 9 * 96e3)
    assert edge == pytest.approx(42.67e3, rel=TENTH)
    above = series_parallel_point(HAND_PAIR, SOURCES, edge * (1 + 1e-9), CAPACITANCE, SLOW)
    assert 0 <= above.port_load_resistances[0] < 1
    with pytest.raises(ModelError, match="port 1: R_L .* negative, the pump pulls its stack down"):
        series_parallel_point(HAND_PAIR, SOURCES, edge * (1 - 1e-9), CAPACITANCE, SLOW)


@pytest.mark.parametrize("open_circuit, resistance", [
    (0, 22e3), (-0.64, 22e3), (math.nan, 22e3), (0.64, math.inf), (0.64, -22e3),
    ("0.64", 22e3), (0.64, None), (True, 22e3),
])
def test_bad_source_fails(open_circuit, resistance):
    with pytest.raises(ModelError):
        Source(open_circuit, resistance)


@pytest.mark.parametrize("ratios, sources, pump_resistances", [
    ((2,), SOURCES, (40e3, 20e3)),
    (HAND_PAIR, SOURCES, (40e3,)),
    ((), (), ()),
    (HAND_PAIR, (SOLAR, "piezo"), (40e3, 20e3)),
    ((2, math.nan), SOURCES, (40e3, 20e3)),
    ((2, -1), SOURCES, (40e3, 20e3)),
    ((2, "4/3"), SOURCES, (40e3, 20e3)),
    (HAND_PAIR, SOURCES, (40e3, math.inf)),
    (HAND_PAIR, SOURCES, None),
])
def test_bad_operating_point_input_fails(ratios, sources, pump_resistances):
    with pytest.raises(ModelError):
        operating_point(ratios, sources, LOAD, pump_resistances)


def test_model_error_is_value_error():
    assert issubclass(ModelError, ValueError)


# ----------------------------------------------------------------------------
# Available ratios
# ----------------------------------------------------------------------------

THIRDS = [Fraction(1, 3), Fraction(2, 3)]


@pytest.mark.parametrize("available", [THIRDS, THIRDS[::-1]])
def test_tie_takes_lower_in_either_order(available):
    assert round_to_available(0.5, available) == Fraction(1, 3)
    assert round_to_available(Fraction(1, 2), available) == Fraction(1, 3)


@pytest.mark.parametrize("available", [THIRDS, THIRDS[::-1]])
def test_just_either_side_of_midpoint(available):
    assert round_to_available(0.5 - 1e-12, available) == Fraction(1, 3)
    assert round_to_available(0.5 + 1e-12, available) == Fraction(2, 3)


@pytest.mark.parametrize("available", [SOLAR_RATIOS, SOLAR_RATIOS[::-1]])
def test_unequal_distances_in_either_order(available):
    assert round_to_available(0.4, available) == Fraction(1, 3)
    assert round_to_available(0.6, available) == Fraction(2, 3)
    assert round_to_available(1.8163, available) == Fraction(5, 3)


# 5/6 is not a binary fraction, so the tie holds only with exact arithmetic
def test_tie_between_thirds_is_exact():
    available = [Fraction(2, 3), Fraction(1)]
    assert round_to_available(Fraction(5, 6), available) == Fraction(2, 3)
    assert round_to_available(Fraction(5, 6) + Fraction(1, 10 ** 15), available) == 1


def test_outside_range_takes_end():
    assert round_to_available(0.01, SOLAR_RATIOS) == Fraction(1, 3)
    assert round_to_available(9.0, SOLAR_RATIOS) == Fraction(11, 3)


@pytest.mark.parametrize("value, available", [
    (1.0, []), (math.nan, THIRDS), (0, THIRDS), (1.0, [Fraction(0), Fraction(1)]),
    ("1", THIRDS),
])
def test_bad_rounding_input_fails(value, available):
    with pytest.raises(ModelError):
        round_to_available(value, available)


def test_optimal_pair_at_hand_conditions():
    # Continuous optimum (1.8163, 1.3595) at C f = 50 uS
    pair = optimal_pair(SOURCES, LOAD, CAPACITANCE, SLOW, (SOLAR_RATIOS, PIEZO_RATIOS))
    assert pair == (Fraction(5, 3), Fraction(4, 3))


def test_optimal_pair_needs_list_per_port():
    with pytest.raises(ModelError):
        optimal_pair(SOURCES, LOAD, CAPACITANCE, SLOW, (SOLAR_RATIOS,))


# ----------------------------------------------------------------------------
# Power table and peak
# ----------------------------------------------------------------------------

def test_power_table_entries_are_eq_16():
    table, rows, columns = power_table(SOURCES, LOAD, CAPACITANCE, SLOW,
                                       (SOLAR_RATIOS, PIEZO_RATIOS))
    assert table.shape == (11, 5)
    assert rows == tuple(SOLAR_RATIOS) and columns == tuple(PIEZO_RATIOS)
    i, j = rows.index(Fraction(2)), columns.index(Fraction(4, 3))
    assert table[i, j] == pytest.approx(hand_point().output_voltage ** 2 / LOAD, rel=1e-12)


def test_power_table_peak_at_hand_conditions():
    found = peak(*power_table(SOURCES, LOAD, CAPACITANCE, SLOW, (SOLAR_RATIOS, PIEZO_RATIOS)))
    assert found == (Fraction(5, 3), Fraction(4, 3))


# A piezo source of 10 mV pulls the stack down at every pair
def test_power_table_pulling_down_at_every_pair_fails():
    with pytest.raises(ModelError, match="no pair of the power table has a value.* all 55 pairs"):
        power_table((SOLAR, Source(0.01, 96e3)), LOAD, CAPACITANCE, SLOW,
                    (SOLAR_RATIOS, PIEZO_RATIOS))


PULL_SOURCES     = (Source(0.8, 30e3), Source(1.5, 50e3))
PULL_LOAD        = 150e3
PULL_CAPACITANCE = 150e-12
PULL_PAIRS       = {(Fraction(3), Fraction(5, 3)),
                    (Fraction(10, 3), Fraction(4, 3)), (Fraction(10, 3), Fraction(5, 3)),
                    (Fraction(11, 3), Fraction(1)), (Fraction(11, 3), Fraction(4, 3)),
                    (Fraction(11, 3), Fraction(5, 3))}


def pull_table():
    return power_table(PULL_SOURCES, PULL_LOAD, PULL_CAPACITANCE, SLOW,
                       (SOLAR_RATIOS, PIEZO_RATIOS))


# C f = 150 pF x 1 MHz = 150 uS, solar 0.8 V behind 30 k, piezo 1.5 V behind 50 k.
#
#   Solar at 3   2.4 V behind 20 k + 9 x 30 k = 290 k, so it carries at most 8.276 uA
#   (3, 5/3)     piezo 2.5 V behind 11.11 k + 138.89 k = 150 k
#                I_L = 4.9 V / (150 k + 290 k + 150 k)    = 8.305 uA, R_L1 = -1.02 kOhm
#   (3, 4/3)     piezo 2.0 V behind 8.89 k + 88.89 k   = 97.78 k
#                I_L = 4.4 V / (150 k + 290 k + 97.78 k)  = 8.182 uA, R_L1 = +3.333 kOhm
def test_power_table_marks_pairs_pulling_down():
    table, rows, columns = pull_table()
    assert isinstance(table, np.ma.MaskedArray)
    assert table.mask.shape == table.shape == (11, 5)
    marked = {(rows[i], columns[j]) for i, j in np.argwhere(table.mask)}
    assert marked == PULL_PAIRS
    assert np.all(np.isnan(table.data[table.mask]))

    i, j = rows.index(Fraction(3)), columns.index(Fraction(4, 3))
    point = series_parallel_point((rows[i], columns[j]), PULL_SOURCES, PULL_LOAD,
                                  PULL_CAPACITANCE, SLOW)
    assert point.port_load_resistances[0] == pytest.approx(3.333e3, rel=TENTH)
    assert table[i, j] == pytest.approx(point.output_power, rel=1e-12)
    with pytest.raises(PullDownError, match="port 1: R_L = -1020.41 ohm is negative") as caught:
        series_parallel_point((Fraction(3), Fraction(5, 3)), PULL_SOURCES, PULL_LOAD,
                              PULL_CAPACITANCE, SLOW)
    assert caught.value.port == 1


def test_power_table_mask_is_whole_with_no_pair_marked():
    table, _, _ = power_table(SOURCES, LOAD, CAPACITANCE, SLOW, (SOLAR_RATIOS, PIEZO_RATIOS))
    assert table.mask.shape == (11, 5) and not table.mask.any()


def test_power_table_peak_passes_over_marks():
    assert peak(*pull_table()) == (Fraction(4, 3), Fraction(4, 3))


def test_pull_down_error_is_model_error_naming_port():
    assert issubclass(PullDownError, ModelError)
    with pytest.raises(PullDownError, match="^port 2: R_L .* negative") as caught:
        series_parallel_point(HAND_PAIR, (SOLAR, Source(0.01, 96e3)), LOAD, CAPACITANCE, SLOW)
    assert caught.value.port == 2
    assert caught.value.detail.startswith("R_L = ")


@pytest.mark.parametrize("sources, available", [
    ((SOLAR,), (SOLAR_RATIOS,)),
    ((SOLAR, PIEZO, PIEZO), (SOLAR_RATIOS, PIEZO_RATIOS, PIEZO_RATIOS)),
    (SOURCES, (SOLAR_RATIOS,)),
    (SOURCES, (SOLAR_RATIOS, [])),
])
def test_bad_power_table_input_fails(sources, available):
    with pytest.raises(ModelError):
        power_table(sources, LOAD, CAPACITANCE, SLOW, available)


ROWS    = (Fraction(1, 3), Fraction(2, 3), Fraction(1))
COLUMNS = (Fraction(1, 3), Fraction(4, 3))


def test_peak_greatest_first():
    table = np.array([[9.0, 1.0], [2.0, 3.0], [4.0, 5.0]])
    assert peak(table, ROWS, COLUMNS) == (Fraction(1, 3), Fraction(1, 3))


def test_peak_greatest_last():
    table = np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 9.0]])
    assert peak(table, ROWS, COLUMNS) == (Fraction(1), Fraction(4, 3))


def test_peak_of_transposed_table_swaps_pair():
    table = np.array([[1.0, 2.0], [7.0, 4.0], [5.0, 6.0]])
    assert peak(table, ROWS, COLUMNS) == (Fraction(2, 3), Fraction(1, 3))
    assert peak(table.T, COLUMNS, ROWS) == (Fraction(1, 3), Fraction(2, 3))


def test_peak_just_past_a_tie():
    table = np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 5.0]])
    with pytest.raises(ModelError, match="not decided"):
        peak(table, ROWS, COLUMNS)
    table[2, 0] = np.nextafter(5.0, 6.0)
    assert peak(table, ROWS, COLUMNS) == (Fraction(1), Fraction(1, 3))


@pytest.mark.parametrize("table, rows, columns", [
    (np.array([[1.0, np.nan], [2.0, 3.0], [4.0, 5.0]]), ROWS, COLUMNS),
    (np.array([[1.0, np.inf], [2.0, 3.0], [4.0, 5.0]]), ROWS, COLUMNS),
    (np.empty((0, 0)), (), ()),
    (np.ones((2, 3)) * np.arange(6).reshape(2, 3), ROWS, COLUMNS),
    (np.arange(6.0), ROWS, COLUMNS),
    ([["a", "b"], ["c", "d"], ["e", "f"]], ROWS, COLUMNS),
])
def test_bad_table_fails(table, rows, columns):
    with pytest.raises(ModelError):
        peak(table, rows, columns)


def marked_table(values, places):
    table = np.ma.masked_array(np.array(values, dtype=float), mask=False, shrink=False)
    for place in places:
        table[place] = np.ma.masked
    return table


# The greatest entry under the mark is 99, the greatest unmarked is 5
@pytest.mark.parametrize("values, mark, expected", [
    ([[1.0, 2.0], [3.0, 99.0], [5.0, 4.0]], (1, 1), (Fraction(1), Fraction(1, 3))),
    ([[1.0, 2.0], [3.0, 5.0], [99.0, 4.0]], (2, 0), (Fraction(2, 3), Fraction(4, 3))),
])
def test_peak_passes_over_marked_greatest(values, mark, expected):
    assert peak(marked_table(values, [mark]), ROWS, COLUMNS) == expected


@pytest.mark.parametrize("mark", [(0, 1), (2, 1)])
def test_peak_with_mark_before_or_after(mark):
    values = [[1.0, 2.0], [9.0, 3.0], [4.0, 5.0]]
    values[mark[0]][mark[1]] = np.nan
    assert peak(marked_table(values, [mark]), ROWS, COLUMNS) == (Fraction(2, 3), Fraction(1, 3))


@pytest.mark.parametrize("mark, expected", [
    ((1, 1), (Fraction(1), Fraction(1, 3))),
    ((2, 0), (Fraction(2, 3), Fraction(4, 3))),
])
def test_peak_mark_breaks_a_tie(mark, expected):
    values = [[1.0, 2.0], [3.0, 5.0], [5.0, 4.0]]
    with pytest.raises(ModelError, match="not decided"):
        peak(np.array(values), ROWS, COLUMNS)
    assert peak(marked_table(values, [mark]), ROWS, COLUMNS) == expected


def test_peak_of_every_pair_marked_fails():
    values = np.arange(6.0).reshape(3, 2)
    places = [(i, j) for i in range(3) for j in range(2)]
    with pytest.raises(ModelError, match="every pair of the table is marked"):
        peak(marked_table(values, places), ROWS, COLUMNS)
    assert peak(marked_table(values, places[1:]), ROWS, COLUMNS) == (Fraction(1, 3), Fraction(1, 3))


# NaN under a mark is a marked pair, NaN or infinity beside it is garbage
@pytest.mark.parametrize("garbage", [np.nan, np.inf, -np.inf])
def test_peak_refuses_non_finite_beside_a_mark(garbage):
    values = [[1.0, np.nan], [2.0, 3.0], [4.0, 5.0]]
    assert peak(marked_table(values, [(0, 1)]), ROWS, COLUMNS) == (Fraction(1), Fraction(4, 3))
    values[1][0] = garbage
    with pytest.raises(ModelError, match=r"NaN or not finite at \(2/3, 1/3\)"):
        peak(marked_table(values, [(0, 1)]), ROWS, COLUMNS)
    with pytest.raises(ModelError, match="NaN or not finite"):
        peak(np.array(values), ROWS, COLUMNS)
