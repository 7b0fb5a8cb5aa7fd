import numpy as np
import pytest

from wardedrows import measure
from wardedrows.measure import MeasureError, OutsideRunError

VDD = 3.3


def ramp(start, duration, rising=True, stop=10.0, points=2001, low=0.0, high=VDD):
    time = np.linspace(0.0, stop, points)
    share = np.clip((time - start) / duration, 0.0, 1.0)
    voltage = low + (high - low) * (share if rising else 1.0 - share)
    return time, voltage


# READING BY TIME

def test_a_read_just_inside_each_end_of_the_run_passes():
    time = np.linspace(0.0, 10.0, 101)
    wave = 0.1 * time
    assert measure.value(time, wave, 10.009, "case") == pytest.approx(1.0)
    assert measure.value(time, wave, -0.009, "case") == pytest.approx(0.0)


def test_a_read_just_outside_each_end_of_the_run_fails():
    time = np.linspace(0.0, 10.0, 101)
    wave = 0.1 * time
    with pytest.raises(OutsideRunError, match=r"case: read at 10\.011 s, outside the simulated 0 to 10 s"):
        measure.value(time, wave, 10.011, "case")
    with pytest.raises(OutsideRunError, match=r"case: read at -0\.011 ns, outside the simulated 0 to 10 ns"):
        measure.value(time, wave, -0.011, "case", "ns")


def test_settled_and_crossing_past_the_run_fail():
    time, voltage = ramp(2.0, 1.0)
    assert measure.settled(time, voltage, VDD, VDD, 10.0, label="ramp") == pytest.approx(VDD)
    with pytest.raises(OutsideRunError, match=r"ramp: read at 10\.1 s"):
        measure.settled(time, voltage, VDD, VDD, 10.1, label="ramp")
    with pytest.raises(OutsideRunError, match=r"ramp: read at 10\.1 ns"):
        measure.crossing(time, voltage, 0.5 * VDD, True, after=10.1, label="ramp", unit="ns")


def test_a_read_of_a_single_sample_fails():
    with pytest.raises(MeasureError, match="case: needs two or more samples"):
        measure.value([0.0], [1.0], 0.0, "case")


# CROSSINGS

def test_crossing_of_a_straight_ramp_is_exact():
    time, voltage = ramp(2.0, 1.0)
    assert measure.crossing(time, voltage, 0.5 * VDD, True) == pytest.approx(2.5, abs=1e-9)
    time, voltage = ramp(2.0, 1.0, rising=False)
    assert measure.crossing(time, voltage, 0.2 * VDD, False) == pytest.approx(2.8, abs=1e-9)


def test_a_waveform_that_never_crosses_fails():
    time = np.linspace(0.0, 10.0, 101)
    flat = np.full_like(time, 1.0)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(time, flat, 0.5 * VDD, True, label="flat")


def test_a_crossing_in_the_wrong_sense_is_not_taken():
    time, voltage = ramp(2.0, 1.0, rising=False)
    with pytest.raises(MeasureError, match="rising"):
        measure.crossing(time, voltage, 0.5 * VDD, True)


def test_a_crossing_before_the_window_is_not_taken():
    time, voltage = ramp(2.0, 1.0)
    with pytest.raises(MeasureError):
        measure.crossing(time, voltage, 0.5 * VDD, True, after=2.6)
    assert measure.crossing(time, voltage, 0.5 * VDD, True, after=2.4) == pytest.approx(2.5)


def test_garbled_samples_fail():
    time, voltage = ramp(2.0, 1.0)
    voltage[700] = np.nan
    with pytest.raises(MeasureError, match="not numbers"):
        measure.crossing(time, voltage, 0.5 * VDD, True)
    with pytest.raises(MeasureError, match="matching"):
        measure.crossing(time[:-1], voltage, 0.5 * VDD, True)
    with pytest.raises(MeasureError, match="matching"):
        measure.crossing([], [], 0.5 * VDD, True)


# DELAY AND SLEW

def test_delay_between_two_ramps():
    time, source = ramp(1.0, 0.5)
    _, target = ramp(1.4, 0.3, rising=False)
    # 50 % points at 1.25 and 1.55
    assert measure.delay(time, source, target, VDD, True, False) == pytest.approx(0.30, abs=1e-9)


def test_delay_is_negative_when_the_output_switches_first():
    time, source = ramp(1.0, 2.0)
    _, target = ramp(1.2, 0.2, rising=False)
    assert measure.delay(time, source, target, VDD, True, False, after=0.5) == pytest.approx(-0.7, abs=1e-9)


def test_delay_fails_when_the_output_stays():
    time, source = ramp(1.0, 0.5)
    stays = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="output"):
        measure.delay(time, source, stays, VDD, True, False)


def test_slew_of_a_straight_ramp_is_sixty_percent_of_it():
    time, voltage = ramp(1.0, 1.0)
    assert measure.slew(time, voltage, VDD, True) == pytest.approx(0.6, abs=1e-9)
    time, voltage = ramp(1.0, 1.0, rising=False)
    assert measure.slew(time, voltage, VDD, False) == pytest.approx(0.6, abs=1e-9)


def test_slew_needs_the_upper_threshold():
    time, short = ramp(1.0, 1.0, high=0.79 * VDD)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.slew(time, short, VDD, True)
    time, enough = ramp(1.0, 1.0, high=0.81 * VDD)
    assert measure.slew(time, enough, VDD, True) > 0


# SETTLING AND ENERGY

def test_settled_just_inside_and_just_past_its_tolerance():
    time = np.linspace(0.0, 10.0, 11)
    assert measure.settled(time, np.full_like(time, VDD - 0.049 * VDD), VDD, VDD, 9.0, tolerance=0.05)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled(time, np.full_like(time, VDD - 0.051 * VDD), VDD, VDD, 9.0, tolerance=0.05)


def test_integral_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 0.0])
    assert measure.integral(time, values, 0.0, 3.0) == pytest.approx(2.0)
    assert measure.integral(time, values, 0.5, 1.5) == pytest.approx(1.5)


def test_integral_outside_the_run_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(time, time, 0.5, 1.01)
    with pytest.raises(MeasureError, match="empty"):
        measure.integral(time, time, 0.5, 0.5)
