"""Model parameters from the block runs, and their file"""
import dataclasses
import json
import math
import os
import re

import numpy as np

from measure import loop_gain, waves
from model.stage import HOLD_TIME, ModelError, Parameters

TABLES = ("output_levels", "input_levels", "drive_levels", "output_current")
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
COMMON_MODE_HOLD = 100e-9
COMMON_MODE_FINAL = 5e-9
COMMON_MODE_SHIFT = 2e-3
CAPACITANCE_NAMES = ("sample_top_ff", "sample_signal_ff", "hold_top_ff", "hold_feedback_ff", "hold_imbalance_ff",
                     "sample_level")
CODE_ERRORS = ("common_mode_error_minus", "common_mode_error_zero", "common_mode_error_plus")
RESIDUE_NAMES = ("threshold_high", "threshold_low") + CODE_ERRORS


# Parameter file

def save(p, path):
    values = dataclasses.asdict(p)
    for name in TABLES:
        values[name] = [float(value) for value in values[name]]
    with open(path, "w") as handle:
        json.dump(values, handle, indent=1)
        handle.write("\n")


def load(path):
    """Read a parameter file and check every value before the model uses it."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file")
    try:
        with open(path) as handle:
            values = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: not a parameter file")
    fields = {field.name: field for field in dataclasses.fields(Parameters)}
    unknown = sorted(set(values) - set(fields))
    if unknown:
        raise ModelError(f"{path}: unknown parameter {', '.join(unknown)}")
    missing = [name for name, field in fields.items()
               if name not in values and field.default is dataclasses.MISSING]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    try:
        return check(Parameters(**{name: convert(name, value) for name, value in values.items()}))
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def convert(name, value):
    if name == "corner":
        if not isinstance(value, str) or not value:
            raise ModelError("corner is not a name")
        return value
    if name in TABLES:
        if not isinstance(value, list) or not all(isinstance(item, (int, float)) for item in value):
            raise ModelError(f"{name} is not a list of numbers")
        return np.array(value, dtype=float)
    if name in CODE_ERRORS and value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number")
    return float(value)


def check(p):
    """Reject values that no working stage has."""
    for name in TABLES:
        table = getattr(p, name)
        if table.size < 5 or not np.all(np.isfinite(table)):
            raise ModelError(f"{name} needs at least five finite values")
    if p.output_levels.size != p.input_levels.size or p.drive_levels.size != p.output_current.size:
        raise ModelError("a transfer table has columns of unequal length")
    if np.any(np.diff(p.output_levels) <= 0) or np.any(np.diff(p.drive_levels) <= 0):
        raise ModelError("a transfer table does not rise monotonically in its first column")
    for name in ("temperature", "sampling_capacitance", "feedback_capacitance", "hold_top_capacitance",
                 "sample_top_capacitance", "capacitor_sigma", "top_plate_imbalance", "top_plate_shift",
                 "crossover", "phase_margin", "common_mode_error", "common_mode_time_constant",
                 "common_mode_share", "common_mode_conversion", "supply_coupling", "amplifier_noise"):
        if not math.isfinite(getattr(p, name)):
            raise ModelError(f"{name} is not finite")
    for name in ("threshold_high", "threshold_low", "reference_voltage"):
        if not math.isfinite(getattr(p, name)):
            raise ModelError(f"{name} is not finite")
    for name in CODE_ERRORS:
        if getattr(p, name) is not None and not math.isfinite(getattr(p, name)):
            raise ModelError(f"{name} is not finite")
    for name in ("sampling_capacitance", "feedback_capacitance", "hold_top_capacitance",
                 "sample_top_capacitance", "crossover", "common_mode_time_constant", "reference_voltage"):
        if not getattr(p, name) > 0:
            raise ModelError(f"{name} is not positive")
    if p.threshold_low > p.threshold_high:
        raise ModelError(f"threshold_low of {1e3 * p.threshold_low:g} mV lies above threshold_high "
                         f"of {1e3 * p.threshold_high:g} mV")
    signal = p.sampling_capacitance + p.feedback_capacitance
    if p.hold_top_capacitance < signal or p.sample_top_capacitance < signal:
        raise ModelError("a top plate holds less than its sampling and feedback capacitors")
    if not 0 < p.phase_margin < 90:
        raise ModelError(f"phase_margin of {p.phase_margin:g} deg is not between 0 and 90")
    if p.capacitor_sigma < 0 or p.supply_coupling < 0 or p.amplifier_noise < 0:
        raise ModelError("a sigma, coupling or noise is negative")
    return p


# Block runs

def read_printed(path, names):
    """Values that a deck printed as 'name = number'."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    values = {}
    for line in open(path):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: unreadable value in '{line.strip()}'") from None
            if not math.isfinite(values[match.group(1)]):
                raise ModelError(f"{path}: value that is not finite in '{line.strip()}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


def read_columns(path, columns):
    try:
        return waves.read_table(path, columns)
    except waves.MeasureError as error:
        raise ModelError(str(error)) from None


def capacitor_size(netlist, instance="XCsp"):
    """Width and length in um of one sampling capacitor, as the netlist draws it."""
    if not os.path.isfile(netlist):
        raise ModelError(f"{netlist}: no such netlist")
    pattern = re.compile(rf"^{instance}\s.*\bcap_cmim\b.*\bw=([0-9.eE+-]+)u\s+l=([0-9.eE+-]+)u", re.IGNORECASE)
    for line in open(netlist):
        match = pattern.match(line.strip())
        if match:
            return float(match.group(1)), float(match.group(2))
    raise ModelError(f"{netlist}: no cap_cmim instance {instance} with w and l in um")


def capacitor_sigma(netlist, kit_root):
    """Relative sigma of one capacitor from the kit's cap_cmim mismatch model.

    The kit scales a unit gaussian by one over the root of the area in um2.
    """
    path = os.path.join(kit_root, KIT_MISMATCH)
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such kit file")
    text = open(path).read()
    body = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", text, re.IGNORECASE | re.DOTALL)
    if not body:
        raise ModelError(f"{path}: no cap_cmim subcircuit")
    spread = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(", body.group(1))
    scale = re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", body.group(1))
    if not spread or not scale:
        raise ModelError(f"{path}: the cap_cmim mismatch is not a unit gaussian over the root of the area")
    width, length = capacitor_size(netlist)
    return float(spread.group(1)) / math.sqrt(width * length)


def hold_wave(path):
    """Time into the last hold, output common mode and differential output of a stretched hold."""
    table = read_columns(path, ["time", "v(outp)", "v(outn)", waves.PHASE_COLUMN])
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    starts = waves.crossings(time, phase, float(np.max(phase)) / 2, rising=True)
    if starts.size < 2 or time[-1] - starts[-1] < COMMON_MODE_HOLD:
        raise ModelError(f"{path}: the last hold is not stretched to {1e9 * COMMON_MODE_HOLD:g} ns")
    return (time - starts[-1], (table["v(outp)"] + table["v(outn)"]) / 2, table["v(outp)"] - table["v(outn)"])


def common_mode_recovery(into, error):
    """Time constant of the common-mode error from a quarter of the hold instant until it first changes sign."""
    into, error = np.asarray(into), np.asarray(error)
    window = (into >= HOLD_TIME / 4) & (into <= HOLD_TIME)
    into, error = into[window], error[window]
    if into.size == 0 or not np.all(np.isfinite(error)):
        raise ModelError("no finite common-mode error between a quarter of the hold instant and the hold instant")
    turns = np.nonzero((np.sign(error) != np.sign(error[0])) | (error == 0))[0]
    last = turns[0] if turns.size else error.size
    if last < 5:
        raise ModelError("the common-mode error vanishes or changes sign within a quarter of the hold instant")
    slope = np.polyfit(into[:last], np.log(np.abs(error[:last])), 1)[0]
    if not slope < 0:
        raise ModelError("the output common mode does not recover in hold")
    return -1 / slope


def common_mode(folder):
    """Common-mode error at the hold instant, its time constant, and its conversion into differential output.

    Each level runs with vocm at its value and shifted, and the differential move over the
    common-mode move at the end of the stretched hold is fitted as a line against the output.
    """
    shares, signals, errors, constants = [], [], [], []
    for level in ("top", "bottom"):
        into, common, differential = hold_wave(os.path.join(folder, f"model_common_{level}.txt"))
        shifted_into, shifted_common, shifted_differential = hold_wave(
            os.path.join(folder, f"model_common_{level}_shift.txt"))
        final = into[-1] - COMMON_MODE_FINAL
        settled_common = float(np.interp(final, into, common))
        errors.append(float(np.interp(HOLD_TIME, into, common)) - settled_common)
        constants.append(common_mode_recovery(into, common - settled_common))
        moved = float(np.interp(final, shifted_into, shifted_common)) - settled_common
        if abs(moved) < COMMON_MODE_SHIFT:
            raise ModelError(f"{folder}: the vocm shift moves the {level} output common mode by only "
                             f"{1e3 * moved:.3g} mV")
        signals.append(float(np.interp(final, into, differential)))
        shares.append((float(np.interp(final, shifted_into, shifted_differential)) - signals[-1]) / moved)
    if not signals[0] - signals[1] > 0.1:
        raise ModelError(f"{folder}: the top and bottom holds settle at {signals[0]:.3g} and {signals[1]:.3g} V")
    conversion = (shares[0] - shares[1]) / (signals[0] - signals[1])
    return {
        "error": float(np.mean(errors)),
        "time_constant": float(np.mean(constants)),
        "share": shares[0] - conversion * signals[0],
        "conversion": conversion,
        "shares": shares,
        "errors": errors,
        "time_constants": constants,
    }


def code_common_mode(folder, gain_of_two):
    """Output common-mode error at the hold instant of each code of the residue mode.

    D = +1 and D = -1 come from the residue-mode holds at the top and bottom of the full
    scale. D = 0 switches exactly as the gain-of-two stage, so it takes that error.
    """
    found = {"common_mode_error_zero": gain_of_two}
    for name, level in (("common_mode_error_plus", "plus"), ("common_mode_error_minus", "minus")):
        into, common, _ = hold_wave(os.path.join(folder, f"model_common_{level}.txt"))
        settled = float(np.interp(into[-1] - COMMON_MODE_FINAL, into, common))
        found[name] = float(np.interp(HOLD_TIME, into, common)) - settled
    return found


def fit(folders, netlist, corner, temperature, kit_root, hold_level, residue=None):
    """Parameters from the folders of the OTA, capacitance and loop runs.

    hold_level is the top-plate level in hold that the loop run found. residue maps any of
    RESIDUE_NAMES to the value that the residue-mode runs found at the corner.
    """
    residue = dict(residue or {})
    unknown = sorted(set(residue) - set(RESIDUE_NAMES))
    if unknown:
        raise ModelError(f"no residue-mode parameter {', '.join(unknown)}")
    gain = read_columns(os.path.join(folders["model_ota"], "model_ota_gain.txt"), ["out_diff", "in_diff"])
    current = read_columns(os.path.join(folders["model_ota"], "model_ota_current.txt"), ["in_drive", "out_current"])
    capacitance = read_printed(os.path.join(folders["model_capacitance"], "model_capacitance.txt"), CAPACITANCE_NAMES)
    try:
        margin, crossing = loop_gain.margin(os.path.join(folders["loop_dm"], "loop_dm.txt"))
    except waves.MeasureError as error:
        raise ModelError(str(error)) from None
    common = common_mode(folders["model_common"])
    feedback = 1e-15 * capacitance["hold_feedback_ff"]
    return check(Parameters(
        corner=corner,
        temperature=temperature,
        sampling_capacitance=1e-15 * capacitance["sample_signal_ff"] - feedback,
        feedback_capacitance=feedback,
        hold_top_capacitance=1e-15 * capacitance["hold_top_ff"],
        sample_top_capacitance=1e-15 * capacitance["sample_top_ff"],
        capacitor_sigma=capacitor_sigma(netlist, kit_root),
        top_plate_imbalance=1e-15 * capacitance["hold_imbalance_ff"],
        top_plate_shift=hold_level - capacitance["sample_level"],
        output_levels=gain["out_diff"],
        input_levels=gain["in_diff"],
        drive_levels=current["in_drive"],
        output_current=current["out_current"],
        crossover=crossing,
        phase_margin=margin,
        common_mode_error=common["error"],
        common_mode_time_constant=common["time_constant"],
        common_mode_share=common["share"],
        common_mode_conversion=common["conversion"],
        **residue,
    ))
