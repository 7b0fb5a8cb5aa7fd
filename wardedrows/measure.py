import numpy as np

READ_SLACK = 0.1            # of the run's mean time step, for the rounding of the written times


class MeasureError(Exception):
    pass


class OutsideRunError(MeasureError):
    pass


# READING BY TIME

def check_time(time, moment, label, unit="s"):
    """Fails for a time before the first or after the last sample, since interpolation would return that
    sample for it. The written times are rounded, so a tenth of the mean time step is allowed."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError(f"{label}: needs two or more samples")
    slack = READ_SLACK * (time[-1] - time[0]) / (time.size - 1)
    if not time[0] - slack <= moment <= time[-1] + slack:
        raise OutsideRunError(f"{label}: read at {moment:.6g} {unit}, outside the simulated "
                              f"{time[0]:.6g} to {time[-1]:.6g} {unit}")


def value(time, values, moment, label, unit="s"):
    """The waveform at a time within its run."""
    check_time(time, moment, label, unit)
    return float(np.interp(moment, time, values))


# CROSSINGS

def crossing(time, voltage, level, rising, after=0.0, label="waveform", unit="s"):
    """Time of the first crossing of level in the given sense at or after 'after'."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size:
        raise MeasureError(f"{label}: needs matching time and voltage samples")
    if not np.all(np.isfinite(voltage)):
        raise MeasureError(f"{label}: holds values that are not numbers")
    check_time(time, after, label, unit)

    below = voltage < level if rising else voltage > level
    for index in np.nonzero(below[:-1] & ~below[1:])[0]:
        start, end = time[index], time[index + 1]
        if end < after:
            continue
        share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
        moment = start + share * (end - start)
        if moment >= after:
            return float(moment)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"{label}: never crosses {level:.4g} V {sense} after {after:.4g} {unit}")


def delay(time, source, target, vdd, source_rising, target_rising, after=0.0, label="delay"):
    """From the input's to the output's 50 % crossing; negative where the output switches first."""
    middle = 0.5 * vdd
    start = crossing(time, source, middle, source_rising, after, f"{label} input")
    return crossing(time, target, middle, target_rising, after, f"{label} output") - start


def slew(time, voltage, vdd, rising, after=0.0, lower=0.2, upper=0.8, label="slew"):
    """Transition time between the lower and upper shares of the swing."""
    first, second = (lower, upper) if rising else (upper, lower)
    start = crossing(time, voltage, first * vdd, rising, after, label)
    end = crossing(time, voltage, second * vdd, rising, start, label)
    return end - start


def settled(time, voltage, level, vdd, at, tolerance=0.05, label="waveform"):
    """Fails when the waveform at time 'at' is not within tolerance * vdd of level."""
    found = value(time, voltage, at, label)
    if abs(found - level) > tolerance * vdd:
        raise MeasureError(f"{label}: {found:.4g} V at {at:.4g} s, not settled at {level:.4g} V")
    return found


def integral(time, values, start, end, label="integral"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < end:
        raise MeasureError(f"{label}: empty window {start:.4g} to {end:.4g} s")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"{label}: window {start:.4g} to {end:.4g} s is outside the "
                           f"simulated {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))
