"""Seven-bit pipeline from the model's residue mode"""
import argparse
import dataclasses
import json
import math
import os
import sys

import numpy as np

from model import parameters, records, spectra, stage

BITS = 7
BACK_END_BITS = 6
RECORD = 4096
TONE_BIN = 1021
RAMP_STEPS = 100
SEED = 20260311
REDUNDANCY = 0.0375



def edges(offset=0.0):
    """High and low thresholds in V, each at one edge of what the output offset leaves of the redundancy.

    An output offset Vos moves both edges of each threshold by -Vos / 2, since the residue
    2 vin + Vos - D Vref reaches Vref where 2 vin does Vref - Vos.
    """
    shift = 0.0 - offset / 2
    outer, inner = 2 * REDUNDANCY + shift, shift
    return ((outer, -2 * REDUNDANCY + shift), (outer, inner), (inner, inner), (inner, -2 * REDUNDANCY + shift))


EDGES = edges()


def back_end(residue, reference, bits=BACK_END_BITS):
    """Ideal quantizer over the next stage's input range of plus and minus Vref."""
    levels = 2 ** bits
    code = np.floor((np.asarray(residue, dtype=float) + reference) / (2 * reference) * levels)
    return np.clip(code, 0, levels - 1).astype(int)


def correct(codes, fine, bits=BACK_END_BITS):
    """Output code from the stage code and the back end's code, which overlap by one bit."""
    half = 2 ** (bits - 1)
    return np.clip(half * (np.asarray(codes) + 1) + np.asarray(fine), 0, 4 * half - 1)


def convert(p, sampled, noise=None, gain_factor=1.0, reference_factor=1.0, offset=0.0):
    """Output codes, stage codes and residues for each sampled input.

    The comparators decide on the input itself, and only the capacitors take the noise. The
    stage's output offset, in V, adds to every residue.
    """
    codes, residue = stage.residue_output(p, sampled, decided=sampled, noise=noise, gain_factor=gain_factor,
                                          reference_factor=reference_factor)
    residue = residue + offset
    return correct(codes, back_end(residue, p.reference_voltage)), codes, residue


def sine_input(p, length=RECORD, tone_bin=TONE_BIN):
    """A coherent sine of the full scale, plus and minus Vref."""
    return p.reference_voltage * np.sin(2 * math.pi * tone_bin * np.arange(length) / length + 0.3)


def sine_figures(output, tone_bin=TONE_BIN, bits=BITS):
    """SNDR and effective bits of a coherent record of output codes."""
    power = spectra.spectrum(np.asarray(output, dtype=float) / 2 ** bits)
    if not 0 < tone_bin < power.size - 1:
        raise stage.ModelError(f"tone bin {tone_bin} lies outside the band")
    rest = float(np.sum(power) - power[0] - power[tone_bin])
    if not rest > 0:
        raise stage.ModelError("the record holds nothing but the tone")
    sndr = 10 * math.log10(power[tone_bin] / rest)
    return {"sndr_db": sndr, "enob": (sndr - 1.76) / 6.02}


def ramp_input(p, steps=RAMP_STEPS, bits=BITS, shift=0.0):
    """A slow ramp across the full scale moved by shift in V, steps points to an LSB."""
    return np.linspace(-p.reference_voltage, p.reference_voltage, steps * 2 ** bits + 1) + shift


def code_density(output, bits=BITS):
    """DNL of every inner code and INL at each code's upper transition, in LSB.

    Each code's width is its share of the ramp, over the mean width of the inner codes, so the
    end-point line through the first and last transitions is the reference and the gain error
    drops out. The two end codes are open-ended and have no width.
    """
    output = np.asarray(output)
    if output.size < 2 ** bits or np.any(output < 0) or np.any(output >= 2 ** bits):
        raise stage.ModelError(f"a ramp needs at least {2 ** bits} codes from 0 to {2 ** bits - 1}")
    counts = np.bincount(output, minlength=2 ** bits)[1:-1].astype(float)
    if not np.sum(counts) > 0:
        raise stage.ModelError("the ramp never leaves the end codes")
    dnl = counts / np.mean(counts) - 1
    return dnl, np.cumsum(dnl)


def run(p, thresholds=None, gain_factor=1.0, reference_factor=1.0, offset=0.0, length=RECORD, tone_bin=TONE_BIN,
        steps=RAMP_STEPS, seed=SEED):
    """SNDR and effective bits of the noisy sine, DNL and INL of the quiet ramp.

    offset is the stage's output offset in V. It moves the converter's whole transfer by
    -offset / 2 at the input, so the ramp for DNL, INL and missing codes is moved with it, and
    lost_codes counts the codes that a ramp over the full scale never reaches.
    """
    if thresholds is not None:
        p = parameters.check(dataclasses.replace(p, threshold_high=thresholds[0], threshold_low=thresholds[1]))
    if not (math.isfinite(offset) and abs(offset) < p.reference_voltage):
        raise stage.ModelError(f"an output offset of {1e3 * offset:g} mV is not within +-Vref")
    factors = {"gain_factor": gain_factor, "reference_factor": reference_factor, "offset": offset}

    # Run the sine with the corner's sampled and hold noise
    sampled = sine_input(p, length, tone_bin)
    noise = stage.input_noise(p) * np.random.default_rng(seed).standard_normal(length)
    output, _, residue = convert(p, sampled, noise=noise, **factors)
    result = sine_figures(output, tone_bin)
    result["residue_pct"] = 100 * float(np.max(np.abs(residue))) / p.reference_voltage

    # Run the ramp without noise, over the transfer and over the full scale
    ramp, _, _ = convert(p, ramp_input(p, steps, shift=-offset / 2), **factors)
    dnl, inl = code_density(ramp)
    result["dnl_lsb"] = float(dnl[np.argmax(np.abs(dnl))])
    result["inl_lsb"] = float(inl[np.argmax(np.abs(inl))])
    result["missing_codes"] = int(np.count_nonzero(np.bincount(ramp, minlength=2 ** BITS) == 0))
    full_scale = ramp if offset == 0 else convert(p, ramp_input(p, steps), **factors)[0]
    result["lost_codes"] = int(np.count_nonzero(np.bincount(full_scale, minlength=2 ** BITS) == 0))
    return result


def residue_parameters(runs, corner):
    """The corner's parameters, which must carry the residue mode's own values."""
    p = records.corner_parameters(runs, corner, 0.0)
    path = os.path.join(runs, "model_agreement", corner, "model_parameters.json")
    with open(path) as handle:
        values = json.load(handle)
    missing = [name for name in parameters.RESIDUE_NAMES if values.get(name) is None]
    if missing:
        raise stage.ModelError(f"{path}: no {', '.join(missing)}, so the run has no residue-mode parameters")
    return p


def row(corner, thresholds, label, result):
    return (f"| {corner} | {1e3 * thresholds[0]:+.1f}, {1e3 * thresholds[1]:+.1f} {label} "
            f"| {result['sndr_db']:.2f} | {result['enob']:.2f} | {result['dnl_lsb']:+.3f} "
            f"| {result['inl_lsb']:+.3f} | {result['missing_codes']} | {result['lost_codes']} "
            f"| {result['residue_pct']:.1f} |")


def worst_line(offset, results):
    """The offset's run at the edges, worst over the corners and the edge settings."""
    sndr = min(results, key=lambda item: item[1]["sndr_db"])
    dnl = max(results, key=lambda item: abs(item[1]["dnl_lsb"]))
    inl = max(results, key=lambda item: abs(item[1]["inl_lsb"]))
    (outer_high, lowest), (_, inner) = edges(offset)[:2]
    return (f"converter: output offset {1e3 * offset:+.1f} mV, thresholds at the edges of what it leaves of the "
            f"redundancy (high {1e3 * inner:+.1f} to {1e3 * outer_high:+.1f} mV, low {1e3 * lowest:+.1f} "
            f"to {1e3 * inner:+.1f} mV): SNDR {sndr[1]['sndr_db']:.2f} dB ({sndr[0]}), "
            f"DNL {dnl[1]['dnl_lsb']:+.3f} LSB ({dnl[0]}), INL {inl[1]['inl_lsb']:+.3f} LSB ({inl[0]}), "
            f"missing codes {max(result['missing_codes'] for _, result in results)}, "
            f"codes lost at full scale {max(result['lost_codes'] for _, result in results)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=records.RUNS, help="spec folder of a signoff run")
    parser.add_argument("--offset-mv", type=float,
                        help="the stage's output offset, mV; by default the largest that stage_transfer printed in "
                             "the run, over its mismatch samples")
    arguments = parser.parse_args()
    try:
        if arguments.offset_mv is None:
            offset, where = records.worst_offset(arguments.runs)
            print(f"converter: output offset {1e3 * offset:+.2f} mV, the largest of stage_transfer ({where})")
        else:
            offset = 1e-3 * arguments.offset_mv
        print(f"converter: this stage in residue mode, an ideal {BACK_END_BITS}-bit back end over +-Vref, "
              f"output code 32 (D + 1) + b")
        print(f"converter: SNDR from a coherent full-scale sine of {RECORD} samples at bin {TONE_BIN} with the "
              f"corner's noise, DNL and INL from the code density of a ramp of {RAMP_STEPS} points an LSB "
              f"without noise, against the end-point line; with an output offset the ramp moves with the "
              f"transfer, and the codes lost are those a ramp over +-Vref never reaches")
        print("| corner | thresholds high, low (mV) | SNDR (dB) | ENOB | DNL (LSB) | INL (LSB) | missing codes "
              "| codes lost at full scale | largest residue (% of Vref) |")
        print("|---|---|---|---|---|---|---|---|---|")
        offset_results = []
        for corner in records.CORNERS:
            p = residue_parameters(arguments.runs, corner)
            found = (p.threshold_high, p.threshold_low)
            for thresholds, label in [(found, "as found")] + [(edge, "edge") for edge in EDGES]:
                print(row(corner, thresholds, label, run(p, thresholds)), flush=True)
            for thresholds, label in [(found, "as found")] + [(edge, "edge") for edge in edges(offset)]:
                result = run(p, thresholds, offset=offset)
                if label == "edge":
                    offset_results.append((corner, result))
                print(row(corner, thresholds, f"{label}, offset {1e3 * offset:+.1f} mV", result), flush=True)
        print(worst_line(offset, offset_results))
    except stage.ModelError as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
