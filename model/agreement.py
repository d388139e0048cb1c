"""Model against the transistors on the settled hold output"""
import dataclasses
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from measure import residue_transfer, stage_step, stage_transfer, waves
from model import parameters, stage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLE_LEAD = 3e-9
# The model reads only the first step, so stage_step leaves the rest out.
MODEL_RUNS = {"stage_step": {"model_runs": 1}}
# A singular matrix that ngspice only warns of during gmin stepping is recovered from, and the
# analysis goes on; one that stops an analysis ends in "simulation(s) aborted".
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|^(?!\s*warning).*singular matrix|"
                     r"no such vector", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise stage.ModelError(f"{name} is not set; run this through signoff")
    return value


def subcircuits(path):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", open(path).read(), re.MULTILINE | re.IGNORECASE)}


def compose(bench, header, netlist, values=None):
    """A bench deck with the corner's header and cells in place of its own cell files.

    Each of values replaces the default of the deck's parameter of that name.
    """
    values = values or {}
    source = os.path.join(ROOT, "benches", f"{bench}.sp")
    given = subcircuits(netlist)
    lines = open(source).read().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            path = os.path.normpath(os.path.join(os.path.dirname(source), include.group(1)))
            if not os.path.isfile(path):
                raise stage.ModelError(f"{source}: includes {include.group(1)}, which does not exist")
            # Drop the cells that the netlist brings
            if subcircuits(path) & given:
                continue
            line = f".include {path}"
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        else:
            parameter = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
            if parameter and parameter.group(1) in values:
                line = f".param {parameter.group(1)}={values[parameter.group(1)]:.9g}"
        deck.append(line.replace("$ROOT", ROOT))
    return "\n".join(deck) + "\n"


def simulate(bench, folder, header, netlist, kit_root, values=None):
    """Run one bench deck in its own folder and fail on any ngspice error."""
    run = os.path.join(folder, bench)
    os.makedirs(run, exist_ok=True)
    shutil.copy(os.path.join(kit_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), os.path.join(run, ".spiceinit"))
    with open(os.path.join(run, "run.sp"), "w") as handle:
        handle.write(compose(bench, header, netlist, values))
    print(f"model_agreement: running {bench}", flush=True)
    with open(os.path.join(run, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    failures = [line.strip() for line in open(os.path.join(run, "run.log")) if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit status {result.returncode}"
        raise stage.ModelError(f"{bench} failed in {run}: {detail}")
    return run


def step_figures(p, folder):
    """Model against transistors on the stretched -FS to +FS hold in stage_step.txt.

    Also returns the sampled input, the transistors' and the model's hold sample.
    """
    path = os.path.join(folder, "stage_step.txt")
    table = parameters.read_columns(path, stage_step.COLUMNS)
    time, phase = table["time"], table[waves.PHASE_COLUMN]
    starts = waves.crossings(time, phase, float(np.max(phase)) / 2)
    if starts.size < 3 or time[-1] - starts[-1] < stage_step.STRETCH:
        raise stage.ModelError(f"{path}: the last of at least three holds is not stretched")
    start = starts[-1]
    sampled = waves.at(time, table["v(inp)"] - table["v(inn)"], np.array([start - SAMPLE_LEAD]))
    output = table["v(outp)"] - table["v(outn)"]
    sampled_transistor = float(waves.at(time, output, start + waves.HOLD_DELAY))
    final_transistor = float(waves.at(time, output, time[-1] - stage_step.FINAL_MARGIN))
    if not (sampled[0] > 0 and final_transistor > 0):
        raise stage.ModelError(f"{path}: not a step to positive full scale ({sampled[0]:.4g} V in, "
                               f"{final_transistor:.4g} V out)")

    # Settle both against the end of the stretched hold
    modelled = float(stage.hold_output(p, sampled)[0])
    final = float(stage.hold_output(p, sampled, time=time[-1] - start - stage_step.FINAL_MARGIN)[0])
    settle_model = 100 * abs(modelled - final) / abs(final)
    settle_transistor = 100 * abs(sampled_transistor - final_transistor) / final_transistor
    return {
        "step_error_pct": 100 * abs(modelled - sampled_transistor) / waves.OUTPUT_FULL_SCALE,
        "settle_model_pct": settle_model,
        "settle_transistor_pct": settle_transistor,
        "settling_ratio": ratio(settle_model, settle_transistor, "the transistors' settling on stage_step.txt"),
    }, (float(sampled[0]), sampled_transistor, modelled)


def ratio(value, reference, name):
    """value over reference, both finite, the reference above zero."""
    if not (np.isfinite(value) and np.isfinite(reference)):
        raise stage.ModelError(f"{name}: a value that is not finite")
    if not reference > 0:
        raise stage.ModelError(f"{name} is {reference:g}, so there is nothing to compare against")
    return float(value / reference)


def unexplained_ratio(sampled, transistor, modelled):
    """Largest model difference from the transistors over the largest difference of an ideal gain of two.

    Both run over the same hold samples, so one means the model explains none of the
    transistors' hold error and zero means it explains all of it.
    """
    sampled, transistor, modelled = (np.asarray(values, dtype=float) for values in (sampled, transistor, modelled))
    if sampled.size == 0 or sampled.shape != transistor.shape or sampled.shape != modelled.shape:
        raise stage.ModelError(f"{sampled.size} inputs against {transistor.size} and {modelled.size} hold samples")
    for values in (sampled, transistor, modelled):
        if not np.all(np.isfinite(values)):
            raise stage.ModelError("a hold sample that is not finite")
    unexplained = float(np.max(np.abs(modelled - transistor)))
    ideal = float(np.max(np.abs(waves.CLOSED_LOOP_GAIN * sampled - transistor)))
    return ratio(unexplained, ideal, "the transistors' largest difference from a gain of two")


def figures(p, sampled, transistor):
    """Model against transistors on the staircase, and the model's own figures."""
    modelled = stage.hold_output(p, sampled)
    ideal = waves.CLOSED_LOOP_GAIN * sampled
    edge = np.array([-waves.OUTPUT_FULL_SCALE / 2, waves.OUTPUT_FULL_SCALE / 2])
    return {
        "staircase_error_pct": 100 * float(np.max(np.abs(modelled - transistor))) / waves.OUTPUT_FULL_SCALE,
        "ideal_error_pct": 100 * float(np.max(np.abs(ideal - transistor))) / waves.OUTPUT_FULL_SCALE,
        "model_hold_error_pct": 100 * float(np.max(np.abs(modelled - ideal))) / waves.OUTPUT_FULL_SCALE,
        "hold_samples": sampled.size,
        "capacitor_ratio": stage.capacitor_ratio(p),
        "top_plate_offset_uv": 1e6 * stage.top_plate_offset(p),
        "feedback_factor": stage.feedback_factor(p),
        "open_loop_gain_rest_db": 20 * np.log10(float(stage.open_loop_gain(p, [1e-3])[0])),
        "open_loop_gain_edge_db": 20 * np.log10(float(np.min(stage.open_loop_gain(p, edge)))),
        "crossover_mhz": p.crossover / 1e6,
        "phase_margin_deg": p.phase_margin,
        "nondominant_pole_mhz": stage.nondominant_pole(p) / (2 * np.pi * 1e6),
        "load_capacitance_ff": 1e15 * stage.load_capacitance(p),
        "slew_rate_v_per_us": 1e-6 * stage.slew_rate(p),
        "capacitor_sigma_pct": 100 * p.capacitor_sigma,
        "ktc_noise_mv": 1000 * stage.ktc_noise(p),
        "common_mode_error_mv": 1000 * p.common_mode_error,
        "common_mode_time_constant_ns": 1e9 * p.common_mode_time_constant,
        "common_mode_share": p.common_mode_share,
        "common_mode_conversion_per_v": p.common_mode_conversion,
    }


def residue_figures(p, path, thresholds):
    """Model against transistors on the hold samples of a residue_transfer wave file.

    thresholds are the high and low thresholds in V that the model's sub-converter takes. The
    model's residue takes the transistors' code of each hold, so a code that the two decide
    differently counts as a code mismatch, not as a residue error.
    """
    high, low = thresholds
    p = parameters.check(dataclasses.replace(p, threshold_high=high, threshold_low=low))
    _, _, sampled, transistor, _, codes = residue_transfer.hold_samples(path)
    modelled = stage.hold_output(p, sampled, codes=codes)
    ideal = waves.CLOSED_LOOP_GAIN * sampled - codes * p.reference_voltage
    scale = 100 / waves.OUTPUT_FULL_SCALE
    return {
        "residue_max_error_pct": scale * float(np.max(np.abs(modelled - transistor))),
        "residue_ideal_error_pct": scale * float(np.max(np.abs(ideal - transistor))),
        "residue_model_error_pct": scale * float(np.max(np.abs(modelled - ideal))),
        "residue_code_mismatches": int(np.count_nonzero(stage.sub_converter(p, sampled) != codes)),
        "residue_hold_samples": sampled.size,
    }


def found_thresholds(folder):
    """High and low thresholds that residue_transfer found in the running stage."""
    return residue_transfer.read_thresholds(os.path.join(folder, residue_transfer.LOG))


def largest_error(result):
    """The row's figure: the larger of the staircase and step differences."""
    return max(result["staircase_error_pct"], result["step_error_pct"])


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        kit_root = environment("PDK_ROOT")
        corner = environment("SIGNOFF_CORNER")
        temperature = waves.corner_temperature()

        # Run the loop in hold, then the OTA and capacitors at its top-plate level
        runs = {"loop_dm": simulate("loop_dm", folder, header, netlist, kit_root)}
        level = parameters.read_printed(os.path.join(runs["loop_dm"], "run.log"), ["xp_v"])["xp_v"]
        for bench in ("model_ota", "model_capacitance"):
            runs[bench] = simulate(bench, folder, header, netlist, kit_root, {"input_common": level})

        # Run the stage transients of both modes
        for bench in ("model_common", "stage_transfer", "stage_step", "residue_transfer"):
            runs[bench] = simulate(bench, folder, header, netlist, kit_root, MODEL_RUNS.get(bench))

        # Take the residue mode's thresholds and common mode by code
        common = parameters.common_mode(runs["model_common"])
        residue = dict(zip(("threshold_high", "threshold_low"), found_thresholds(runs["residue_transfer"])))
        residue.update(parameters.code_common_mode(runs["model_common"], common["error"]))

        # Fit the model and keep its parameters
        p = parameters.fit(runs, netlist, corner, temperature, kit_root, level, residue=residue)
        parameters.save(p, os.path.join(folder, "model_parameters.json"))

        # Compare the settled hold outputs
        _, _, sampled, transistor, _ = stage_transfer.hold_samples(runs["stage_transfer"])
        result = figures(p, sampled, transistor)
        step, (step_sampled, step_transistor, step_modelled) = step_figures(p, runs["stage_step"])
        result.update(step)
        result["max_error_pct"] = largest_error(result)

        for index, name in enumerate(("top", "bottom")):
            result[f"common_mode_error_{name}_mv"] = 1000 * common["errors"][index]
            result[f"common_mode_share_{name}"] = common["shares"][index]

        # Judge the model on the error it explains, staircase and step together
        result["unexplained_ratio"] = unexplained_ratio(
            np.append(sampled, step_sampled), np.append(transistor, step_transistor),
            np.append(stage.hold_output(p, sampled), step_modelled))

        # Compare the residue staircase at the sub-converter's own thresholds
        result.update(residue_figures(p, os.path.join(runs["residue_transfer"], residue_transfer.WAVE),
                                      (p.threshold_high, p.threshold_low)))
        waves.report(result)
    except (stage.ModelError, waves.MeasureError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
