"""Input-referred noise from the hold-phase .noise run plus sampled kT/C"""
import math
import os
import re

from measure import waves

BOLTZMANN = 1.380649e-23
LISTED = 6
PART = re.compile(r"_(idid|flicker|thermal|1overf|igig|igs|igd|igcs|igcd|shot|rg|rs|rd)$")


def read_noise(path):
    """Integrated output noise and each device's reported contribution."""
    if not os.path.isfile(path):
        raise waves.MeasureError(f"{path}: no such file")
    total, devices = None, {}
    for line in open(path):
        match = re.match(r"\s*onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise waves.MeasureError(f"{path}: unreadable value in '{line.strip()}'") from None
        name = match.group(1)
        if name is None:
            total = value
        elif name.startswith("n.") and not PART.search(name):
            devices[name[2:]] = value
    if total is None or not math.isfinite(total) or total <= 0:
        raise waves.MeasureError(f"{path}: no integrated output noise")
    return total, devices


def read_capacitance(path):
    """Top-plate and signal capacitance of one side in F, as the deck printed them in fF."""
    if not os.path.isfile(path):
        raise waves.MeasureError(f"{path}: no such file")
    values = {}
    for line in open(path):
        match = re.match(r"\s*(top_plate_ff|signal_ff)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2)) * 1e-15
            except ValueError:
                raise waves.MeasureError(f"{path}: unreadable value in '{line.strip()}'") from None
    for name in ("top_plate_ff", "signal_ff"):
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise waves.MeasureError(f"{path}: no positive {name}")
    if values["signal_ff"] > values["top_plate_ff"]:
        raise waves.MeasureError(f"{path}: signal capacitance exceeds the top-plate capacitance")
    return values["top_plate_ff"], values["signal_ff"]


def sampled_noise(temperature, top_plate, signal):
    """Differential kT/C of both sides, referred to the input.

    The charge sampled onto the whole top plate returns through Cs and Cf, so the
    parasitics raise the input-referred noise above kT over the signal capacitance.
    """
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) * top_plate) / signal


def figures(folder, temperature):
    total, devices = read_noise(os.path.join(folder, "noise_contributions.txt"))
    amplifier = total / waves.CLOSED_LOOP_GAIN
    top_plate, signal = read_capacitance(os.path.join(folder, "sampling_capacitance.txt"))
    sampled = sampled_noise(temperature, top_plate, signal)
    result = {
        "input_noise_mv": 1000 * math.hypot(amplifier, sampled),
        "hold_noise_mv": 1000 * amplifier,
        "ktc_noise_mv": 1000 * sampled,
        "top_plate_ff": 1e15 * top_plate,
        "signal_ff": 1e15 * signal,
    }

    # Rank the transistors by their share of the transistor total
    # ngspice reports the OSDI devices on a scale of its own, so only their ratios are used.
    whole = sum(devices.values())
    if whole > 0:
        ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:LISTED]
        for name, value in ranked:
            label = re.sub(r"\W+", "_", name.replace(".nsg13_lv_nmos", "").replace(".nsg13_lv_pmos", ""))
            result[f"noise_share_{label}_pct"] = 100 * value / whole
    return result


if __name__ == "__main__":
    waves.main(lambda folder: figures(folder, waves.corner_temperature()))
