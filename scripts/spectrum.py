"""Spectrum and peak output of an rf_out record."""

import argparse
import math
import sys

import numpy as np

LOAD = 50.0
MILLIWATT = 1e-3
SIDEBAND_OFFSET = -250e6
RESOLUTION = 1e6
MINIMUM_ROWS = 100
MINIMUM_SAMPLES_PER_PERIOD = 8


class MeasurementError(Exception):
    pass


def read_record(path, minimum_rows=MINIMUM_ROWS):
    """Time, value and the `# name = value` lines of a record of rf_out."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    rows = []
    info = {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            name, equals, value = line[1:].partition(" = ")
            if equals:
                info[name.strip()] = value.strip()
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line[:60]}")
    if len(rows) < minimum_rows:
        raise MeasurementError(f"{path}: only {len(rows)} rows, needs {minimum_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    time, value = data[:, 0], data[:, 1]
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasurementError(f"{path}: time is not increasing")
    if np.max(np.abs(steps - np.mean(steps))) > 1e-3 * np.mean(steps):
        raise MeasurementError(f"{path}: the time step is not fixed")
    return time, value, info


def info_numbers(info, name, count):
    """Numbers of one `# name = value` line, or None when the line is absent."""
    if name not in info:
        return None
    try:
        numbers = [float(field) for field in info[name].split()]
    except ValueError:
        raise MeasurementError(f"record line {name} is not a number: {info[name][:60]}")
    if len(numbers) != count:
        raise MeasurementError(f"record line {name} needs {count} values, has {len(numbers)}")
    return numbers


def check_sampling(time, flo):
    step = time[1] - time[0]
    if not flo > 0:
        raise MeasurementError(f"LO frequency {flo} is not positive")
    if step * flo > 1.0 / MINIMUM_SAMPLES_PER_PERIOD:
        raise MeasurementError(f"the record holds {1 / (step * flo):.1f} samples per LO period, "
                               f"needs {MINIMUM_SAMPLES_PER_PERIOD}")


def tone(time, value, flo, start, end):
    """Complex amplitude c of value = |c| sin(2 pi flo t + arg c), over whole periods from start."""
    check_sampling(time, flo)
    periods = math.floor((end - start) * flo + 1e-9)
    if periods < 1:
        raise MeasurementError(f"window {start:.4g} to {end:.4g} s holds no whole LO period")
    stop = start + periods / flo
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")

    # integrate by trapezoids over the samples inside, with both ends interpolated
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    product = samples * np.exp(-2j * np.pi * flo * grid)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid))
    return 2j * integral / (stop - start)


def peak_dbm(amplitude):
    """Power of a sine of this amplitude into 50 ohm, in dBm."""
    if not amplitude > 0:
        raise MeasurementError("no output in the window")
    return 10.0 * math.log10(amplitude ** 2 / 2.0 / LOAD / MILLIWATT)


def energy_spectral_density(time, value, resolution=RESOLUTION):
    """One-sided energy spectral density in V^2 s/Hz, zero-padded to the resolution or finer."""
    step = time[1] - time[0]
    size = 1 << math.ceil(math.log2(max(len(value), 1.0 / (resolution * step))))
    spectrum = step * np.fft.rfft(value, size)
    frequency = np.fft.rfftfreq(size, step)
    return frequency, 2.0 * np.abs(spectrum) ** 2


def density_at(time, value, frequency):
    """One-sided energy spectral density at one frequency, by direct transform."""
    step = time[1] - time[0]
    transform = step * np.sum(value * np.exp(-2j * np.pi * frequency * time))
    return 2.0 * abs(transform) ** 2


def subtract_leakage(time, value, flo, window):
    """The record less the LO tone measured in a window before the pulse, and its amplitude."""
    leakage = tone(time, value, flo, *window)
    return value - np.imag(leakage * np.exp(2j * np.pi * flo * time)), abs(leakage)


def sideband_rejection(time, value, flo, leakage_window=None, offset=SIDEBAND_OFFSET, resolution=RESOLUTION):
    """Peak energy spectral density of the record against its density at flo + offset."""
    check_sampling(time, flo)
    leakage = 0.0
    if leakage_window is not None:
        value, leakage = subtract_leakage(time, value, flo, leakage_window)
    frequency, density = energy_spectral_density(time, value, resolution)
    band = frequency > 0
    index = np.argmax(np.where(band, density, -np.inf))
    peak = density[index]
    sideband = density_at(time, value, flo + offset)
    if not peak > 0:
        raise MeasurementError("the record holds no signal")
    if not sideband > 0:
        raise MeasurementError(f"no density at {(flo + offset) / 1e9:.4g} GHz")
    return {
        "rejection_db": 10.0 * math.log10(peak / sideband),
        "peak_density": peak,
        "peak_frequency": frequency[index],
        "sideband_density": sideband,
        "leakage": leakage,
    }


def static_peaks(time, value, flo, window_i, window_q):
    """Peak output of the I and the Q window of a static record, in dBm."""
    return (peak_dbm(abs(tone(time, value, flo, *window_i))),
            peak_dbm(abs(tone(time, value, flo, *window_q))))


def record_flo(options, info):
    if options.flo is not None:
        return options.flo
    numbers = info_numbers(info, "flo", 1)
    if numbers is None:
        raise MeasurementError("no LO frequency: the record has no flo line and --flo is not given")
    return numbers[0]


def record_window(option, info, name):
    if option is not None:
        return option
    numbers = info_numbers(info, name, 2)
    if numbers is None:
        raise MeasurementError(f"no {name}: the record has none and no option gives it")
    return numbers


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sideband rejection or static peak output of rf_out records")
    parser.add_argument("measurement", choices=["rejection", "peak"])
    parser.add_argument("records", nargs="+", help="records of time and rf_out; the worst is printed")
    parser.add_argument("--flo", type=float, help="LO frequency, Hz (default: the record's flo line)")
    parser.add_argument("--leakage", type=float, nargs=2, metavar=("FROM", "TO"),
                        help="window of the LO leakage that is subtracted, s (default: the record's leakage_window)")
    parser.add_argument("--window-i", type=float, nargs=2, metavar=("FROM", "TO"))
    parser.add_argument("--window-q", type=float, nargs=2, metavar=("FROM", "TO"))
    options = parser.parse_args(arguments)

    try:
        figures = []
        for path in options.records:
            print(f"spectrum: reading {path}", file=sys.stderr)
            time, value, info = read_record(path)
            flo = record_flo(options, info)
            if options.measurement == "rejection":
                window = record_window(options.leakage, info, "leakage_window")
                result = sideband_rejection(time, value, flo, window)
                print(f"spectrum: {path}: {result['rejection_db']:.2f} dB at {flo / 1e9:.4g} GHz", file=sys.stderr)
                figures.append(result)
            else:
                window_i = record_window(options.window_i, info, "window_i")
                window_q = record_window(options.window_q, info, "window_q")
                peaks = static_peaks(time, value, flo, window_i, window_q)
                print(f"spectrum: {path}: I {peaks[0]:.2f} dBm, Q {peaks[1]:.2f} dBm", file=sys.stderr)
                figures.append(peaks)
    except MeasurementError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1

    if options.measurement == "rejection":
        worst = min(figures, key=lambda result: result["rejection_db"])
        print(f"rejection_db = {worst['rejection_db']:.4g}")
        print(f"peak_frequency_ghz = {worst['peak_frequency'] / 1e9:.6g}")
        print(f"leakage_mv = {1e3 * worst['leakage']:.4g}")
    else:
        print(f"peak_i_dbm = {min(peaks[0] for peaks in figures):.4g}")
        print(f"peak_q_dbm = {min(peaks[1] for peaks in figures):.4g}")
        print(f"peak_dbm = {min(min(peaks) for peaks in figures):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
