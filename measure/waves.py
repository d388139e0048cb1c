"""Waveform tables and hold-phase sampling"""
import math
import os
import sys

import numpy as np

HOLD_DELAY = 28e-9
OUTPUT_FULL_SCALE = 0.6
CLOSED_LOOP_GAIN = 2.0
PHASE_COLUMN = "v(xdut.p2)"


class MeasureError(Exception):
    """A waveform file that is missing, garbled or too short to measure."""


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header:
        raise MeasureError(f"{path}: empty file")
    index = {name.lower(): position for position, name in enumerate(header)}
    missing = [name for name in columns if name.lower() not in index]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(rows)} rows of unequal or too few values")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: data[:, index[name.lower()]] for name in columns}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[edges], value[edges + 1]
    return time[edges] + (level - start) / (stop - start) * (time[edges + 1] - time[edges])


def hold_times(time, phase, high, delay=HOLD_DELAY, after=0.0):
    """Sample instants a fixed delay after each rising 50% crossing of the hold phase."""
    instants = crossings(time, phase, high / 2, rising=True) + delay
    return instants[(instants >= after) & (instants <= time[-1])]


def at(time, value, instants):
    return np.interp(instants, time, value)


def gain_slope(inputs, outputs):
    """Least-squares slope and intercept of outputs against inputs."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise MeasureError("a slope needs at least two distinct input levels")
    matrix = np.column_stack([inputs, np.ones_like(inputs)])
    (slope, intercept), *_ = np.linalg.lstsq(matrix, outputs, rcond=None)
    return slope, intercept


def sine_amplitude(instants, values, frequency):
    """Amplitude of one sine of known frequency fitted with an offset."""
    instants, values = np.asarray(instants), np.asarray(values)
    if instants.size < 4:
        raise MeasureError("a sine fit needs at least four samples")
    phase = 2 * math.pi * frequency * instants
    matrix = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return math.hypot(sine, cosine)


def worst(values, key=abs):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=key)


def phase_margin(frequency, real, imaginary):
    """Phase margin and crossover of a return ratio T, which is positive at low frequency."""
    frequency = np.asarray(frequency)
    gain = np.asarray(real) + 1j * np.asarray(imaginary)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    step = below[0]
    low, high = math.log(magnitude[step - 1]), math.log(magnitude[step])
    fraction = low / (low - high)
    crossing_phase = phase[step - 1] + fraction * (phase[step] - phase[step - 1])
    crossing = math.exp(math.log(frequency[step - 1]) + fraction * math.log(frequency[step] / frequency[step - 1]))
    return 180 + math.degrees(crossing_phase), crossing


def report(figures):
    """Print figures in the form that the signoff command reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def corner_temperature():
    """The corner's temperature in C, as signoff sets it for a post script."""
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP is not a temperature: {text!r}") from None


def main(measure):
    """Run one post script and turn every measurement failure into a non-zero exit."""
    try:
        report(measure(run_folder()))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
