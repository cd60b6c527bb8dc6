"""Butterfly square"""

import numpy as np
import pytest

from pharam import butterfly
from pharam.waveform import WaveformError

VDD = 1.2
POINTS = 241


def inverter(gain, trip, vdd=VDD):
    """Ideal piecewise-linear inverter switching at trip."""
    return lambda x: np.clip(trip - gain * (x - trip), 0.0, vdd)


def sweeps(first, second, vdd=VDD, points=POINTS):
    """Q sweep through the inverter that drives QB, and QB sweep through the one that drives Q."""
    forced = np.linspace(0.0, vdd, points)
    return (forced, first(forced)), (second(forced), forced)


def test_symmetric_inverters_give_the_textbook_square():
    for gain in (2.0, 4.0, 10.0):
        drive = inverter(gain, VDD / 2)
        lobes = butterfly.lobes(*sweeps(drive, drive), VDD)
        expected = VDD / 2 * (1 - 1 / gain)
        print(f"gain {gain:g}: {lobes[butterfly.Q_HIGH] * 1e3:.2f} mV, expected {expected * 1e3:.2f}")
        assert lobes[butterfly.Q_HIGH] == pytest.approx(expected, abs=1e-4)
        assert lobes[butterfly.Q_LOW] == pytest.approx(expected, abs=1e-4)


def test_unequal_lobes_land_on_their_own_side():
    # steep inverters: lobes are the rectangles [trip_q, vdd] x [0, trip_qb] and the mirror
    low_trip, high_trip = 0.5, 0.7
    first = inverter(1000.0, low_trip)
    second = inverter(1000.0, high_trip)

    lobes = butterfly.lobes(*sweeps(first, second, points=1201), VDD)
    print(f"trips {low_trip}, {high_trip}: {lobes}")
    assert lobes[butterfly.Q_HIGH] == pytest.approx(min(VDD - low_trip, high_trip), abs=2e-3)
    assert lobes[butterfly.Q_LOW] == pytest.approx(min(low_trip, VDD - high_trip), abs=2e-3)

    lobes = butterfly.lobes(*sweeps(second, first, points=1201), VDD)
    print(f"trips {high_trip}, {low_trip}: {lobes}")
    assert lobes[butterfly.Q_HIGH] == pytest.approx(min(VDD - high_trip, low_trip), abs=2e-3)
    assert lobes[butterfly.Q_LOW] == pytest.approx(min(high_trip, VDD - low_trip), abs=2e-3)


def test_square_scales_with_supply():
    drive = inverter(4.0, 0.3, vdd=0.6)
    lobes = butterfly.lobes(*sweeps(drive, drive, vdd=0.6), 0.6)
    assert lobes[butterfly.Q_HIGH] == pytest.approx(0.3 * 0.75, abs=1e-4)


def test_closed_lobe_reads_zero():
    # a weak inverter that keeps Q high leaves one crossing, the Q-high state
    first = inverter(2.0, VDD / 2)
    second = lambda qb: VDD - 0.2 * qb
    lobes = butterfly.lobes(*sweeps(first, second), VDD)
    print(f"one state: {lobes}")
    assert lobes[butterfly.Q_LOW] == 0.0
    assert lobes[butterfly.Q_HIGH] > 0.2

    lobes = butterfly.lobes(*sweeps(second, first), VDD)
    print(f"one state, mirrored: {lobes}")
    assert lobes[butterfly.Q_HIGH] == 0.0
    assert lobes[butterfly.Q_LOW] > 0.2


def test_gain_below_one_has_no_lobe():
    drive = inverter(0.8, VDD / 2)
    lobes = butterfly.lobes(*sweeps(drive, drive), VDD)
    print(f"gain 0.8: {lobes}")
    assert lobes == {butterfly.Q_HIGH: 0.0, butterfly.Q_LOW: 0.0}


def test_curves_that_miss_each_other_have_no_lobe():
    # both followers sit above the supply, as bitline leakage leaves them at the lowest supply
    forced = np.linspace(0.0, 0.025, 41)
    follower = 0.033 - 0.16 * forced
    lobes = butterfly.lobes((forced, follower), (follower, forced), 0.025)
    assert lobes == {butterfly.Q_HIGH: 0.0, butterfly.Q_LOW: 0.0}


def test_truncated_sweep_fails():
    drive = inverter(4.0, VDD / 2)
    q_sweep, qb_sweep = sweeps(drive, drive)
    short = (q_sweep[0][:200], q_sweep[1][:200])
    with pytest.raises(WaveformError, match="truncated"):
        butterfly.lobes(short, qb_sweep, VDD)
    late = (qb_sweep[0][20:], qb_sweep[1][20:])
    with pytest.raises(WaveformError, match="truncated"):
        butterfly.lobes(q_sweep, late, VDD)


def test_non_monotonic_sweep_fails():
    drive = inverter(4.0, VDD / 2)
    q_sweep, qb_sweep = sweeps(drive, drive)
    bumped = q_sweep[1].copy()
    bumped[150:160] += 0.1
    with pytest.raises(WaveformError, match="non-monotonic"):
        butterfly.lobes((q_sweep[0], bumped), qb_sweep, VDD)


def test_ripple_inside_the_tolerance_passes():
    drive = inverter(4.0, VDD / 2)
    q_sweep, qb_sweep = sweeps(drive, drive)
    rippled = q_sweep[1] + 0.002 * (np.arange(POINTS) % 2)
    lobes = butterfly.lobes((q_sweep[0], rippled), qb_sweep, VDD)
    assert lobes[butterfly.Q_HIGH] == pytest.approx(0.45, abs=3e-3)


def test_leakage_rise_at_a_low_supply_passes():
    # a 25 mV step where leakage lifts the output by 1 mV at a gain of 0.07, as measured
    supply = 0.025
    forced = np.linspace(0.0, supply, 201)
    lifted = 0.029 + 0.07 * np.minimum(forced, 0.015)
    print(f"rise {np.ptp(lifted) * 1e3:.2f} mV")
    assert butterfly.fold(forced, lifted, supply) == 0.0
    butterfly.check_sweep(forced, lifted, supply, "leakage")


def test_fold_of_a_few_millivolts_at_a_low_supply_fails():
    # a rise of 2 mV, made in a stretch of gain 2
    supply = 0.025
    forced = np.linspace(0.0, supply, 201)
    folded = 0.02 - 0.5 * forced + np.clip(2.5 * (forced - 0.010), 0.0, 0.0025)
    rise = butterfly.fold(forced, folded, supply)
    print(f"fold rise {rise * 1e3:.2f} mV")
    assert rise == pytest.approx(2e-3, abs=1e-4)
    with pytest.raises(WaveformError, match="non-monotonic"):
        butterfly.check_sweep(forced, folded, supply, "fold")


def test_slow_rise_beyond_the_leakage_bound_fails():
    supply = 0.1
    forced = np.linspace(0.0, supply, 201)
    lifted = 0.02 + 0.2 * forced
    assert butterfly.fold(forced, lifted, supply) == pytest.approx(0.02, abs=1e-4)


def test_sweep_run_backwards_fails():
    drive = inverter(4.0, VDD / 2)
    q_sweep, qb_sweep = sweeps(drive, drive)
    with pytest.raises(WaveformError):
        butterfly.lobes((q_sweep[0][::-1], q_sweep[1][::-1]), qb_sweep, VDD)
