import os

import pytest

from measure import (WaveformError, average, crossings, excursion, mean_frequency, periods,
                     read_wrdata, settle_cycles, settle_time, start_time)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def clock_edges(name, rising=True):
    time, (clk,) = read_wrdata(case(name), 1)
    return crossings(time, clk, 0.6, rising)


def step_deviations(name):
    edges = clock_edges(name)
    lengths = periods(edges)
    final = sum(lengths[:40]) / 40
    return [final / length - 1 for length in lengths[40:]], edges, final


def test_square_frequency():
    edges = clock_edges("square_2mhz.txt")
    assert len(edges) == 41
    assert mean_frequency(edges, 32) == pytest.approx(2.0e6, rel=1e-6)


def test_square_edges_keep_their_direction():
    rising = clock_edges("square_2mhz.txt", rising=True)
    falling = clock_edges("square_2mhz.txt", rising=False)
    assert rising[0] == pytest.approx(100e-9, abs=1e-12)
    assert falling[0] == pytest.approx(250e-9, abs=1e-12)


def test_too_few_cycles_fail():
    edges = clock_edges("square_2mhz.txt")
    with pytest.raises(WaveformError):
        mean_frequency(edges, 41)


@pytest.mark.parametrize("name", ["square_truncated.txt", "square_garbled.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(case(name), 1)


def test_data_ending_early_fails():
    with pytest.raises(WaveformError):
        read_wrdata(case("square_2mhz.txt"), 1, t_end=30e-6)


def test_wrong_signal_count_fails():
    with pytest.raises(WaveformError):
        read_wrdata(case("square_2mhz.txt"), 2)


def test_supply_average():
    time, (clk, current) = read_wrdata(case("clock_and_current.txt"), 2)
    edges = crossings(time, clk, 0.6)
    assert average(time, current, edges[5], edges[15]) == pytest.approx(2.3e-6, rel=1e-4)


def test_step_settle_and_excursion():
    deviations, edges, final = step_deviations("step_one_lobe.txt")
    assert excursion(deviations, +1) == pytest.approx(12.0, rel=1e-3)
    assert settle_cycles(edges, final, 0.002, edges[40]) == 8


def test_step_sign_matters():
    deviations, _, _ = step_deviations("step_one_lobe.txt")
    with pytest.raises(WaveformError):
        excursion(deviations, -1)


def test_first_opposite_lobe_only():
    deviations, _, _ = step_deviations("step_two_lobes.txt")
    assert excursion(deviations, +1) == pytest.approx(10.0, rel=1e-3)
    deviations, _, _ = step_deviations("step_two_lobes_reversed.txt")
    assert excursion(deviations, +1) == pytest.approx(30.0, rel=1e-3)


def test_no_opposite_excursion_is_zero():
    deviations, _, _ = step_deviations("step_one_lobe.txt")
    assert excursion(deviations[:4], +1) == 0


def test_current_that_settles_late():
    time, (current,) = read_wrdata(case("current_late.txt"), 1)
    settled = settle_time(time, current, 1.2e-6, 0.02, 0.0)
    assert settled == pytest.approx(760e-6, abs=0.5e-6)


def test_current_that_never_settles():
    time, (current,) = read_wrdata(case("current_late.txt"), 1)
    assert settle_time(time, current, 1.0e-6, 0.02, 0.0) is None


def test_already_settled_is_zero():
    time, (current,) = read_wrdata(case("current_late.txt"), 1)
    assert settle_time(time, current, 1.2e-6, 0.02, 800e-6) == 0


def test_start_time_counts_from_start():
    edges = clock_edges("square_2mhz.txt")
    assert start_time(edges, 500e-9, 0.01, 0.0) == pytest.approx(100e-9, abs=1e-12)
    assert start_time(edges, 250e-9, 0.01, 0.0) is None


def test_lock_check_refuses_a_moving_clock():
    from measure import locked_frequency
    edges = clock_edges("step_one_lobe.txt")
    with pytest.raises(WaveformError):
        locked_frequency(edges, tolerance=1e-3)
    with pytest.raises(WaveformError):
        locked_frequency(clock_edges("square_2mhz.txt"))
    assert locked_frequency(edges[-60:], cycles=16) == pytest.approx(2.0e6, rel=1e-6)


def test_period_scatter_ignores_a_steady_drift():
    from measure import period_scatter
    drifting = [k * 500e-9 + 1e-12 * k * k for k in range(70)]
    assert period_scatter(drifting, 32) == pytest.approx(0.0, abs=1e-9)
    jittered = [k * 500e-9 + (0.5e-9 if k % 2 else 0.0) for k in range(70)]
    assert period_scatter(jittered, 32) == pytest.approx(1.6e-3, rel=0.05)
