"""Error budget of the stage at full scale, from the model"""
import argparse
import sys

import numpy as np

from measure import waves
from model import records, stage

DRAWS = 20000
SEED = 7
SIGMAS = 3
LIMIT_PCT = 0.39
NOISE_LIMIT_MV = 0.5


def static_terms(p, ripple_peak=records.RIPPLE_PEAK, draws=DRAWS, seed=SEED):
    """Each error of a full-scale hold sample, in percent of the output full scale."""
    edges = np.array([-waves.OUTPUT_FULL_SCALE / 4, waves.OUTPUT_FULL_SCALE / 4])
    gain = stage.capacitor_ratio(p)
    charged = gain * edges + stage.top_plate_offset(p)
    settled = stage.finite_gain(p, charged)
    sampled = stage.two_pole_settling(p, np.zeros(2), settled)
    rng = np.random.default_rng(seed)
    spread = np.std([stage.capacitor_mismatch(p, rng) for _ in range(draws)])
    scale = 100 / waves.OUTPUT_FULL_SCALE
    return {
        "finite gain": float(np.max(np.abs(settled - charged))) * scale,
        "settling and slewing at 28 ns": float(np.max(np.abs(sampled - settled))) * scale,
        "output common mode at 28 ns": float(np.max(np.abs(stage.common_mode_conversion(p, settled)))) * scale,
        "top-plate offset": abs(stage.top_plate_offset(p)) * scale,
        f"capacitor mismatch, {SIGMAS} sigma": SIGMAS * spread * gain * edges[1] * scale,
        "supply ripple, worst sample": gain * p.supply_coupling * ripple_peak * scale,
    }


def noise_terms(p):
    """Input-referred noise of each source, mV rms."""
    return {"kT/C": 1000 * stage.ktc_noise(p), "hold phase": 1000 * p.amplifier_noise}


def parameter_rows(p):
    """The model's parameters in the units of the datasheet."""
    edge = waves.OUTPUT_FULL_SCALE / 2
    return {
        "Cs, Cf (fF)": f"{1e15 * p.sampling_capacitance:.1f}, {1e15 * p.feedback_capacitance:.1f}",
        "Ctop in hold (fF)": f"{1e15 * p.hold_top_capacitance:.1f}",
        "OTA gain at rest, at 0.3 V (dB)": f"{20 * np.log10(stage.open_loop_gain(p, [1e-3])[0]):.1f}, "
                                           f"{20 * np.log10(np.min(stage.open_loop_gain(p, [-edge, edge]))):.1f}",
        "OTA peak current, transconductance (uA, uS)": f"{1e6 * np.min(np.abs(p.output_current[[0, -1]])):.1f}, "
                                                     f"{1e6 * stage.transconductance(p):.0f}",
        "crossover, phase margin (MHz, deg)": f"{p.crossover / 1e6:.1f}, {p.phase_margin:.1f}",
        "non-dominant pole, slew rate (MHz, V/us)": f"{stage.nondominant_pole(p) / (2e6 * np.pi):.0f}, "
                                                   f"{1e-6 * stage.slew_rate(p):.1f}",
        "output common mode at 28 ns, recovery (mV, ns)": f"{1e3 * p.common_mode_error:.2f}, "
                                                          f"{1e9 * p.common_mode_time_constant:.1f}",
        "common mode into differential, fixed and per volt (1, 1/V)": f"{p.common_mode_share:.4f}, "
                                                                      f"{p.common_mode_conversion:.4f}",
        "top-plate imbalance, move (fF, mV)": f"{1e15 * p.top_plate_imbalance:.3f}, {1e3 * p.top_plate_shift:.1f}",
        "capacitor sigma (%)": f"{100 * p.capacitor_sigma:.3f}",
        "hold-phase noise (mV rms)": f"{1e3 * p.amplifier_noise:.3f}",
        "supply coupling (dB)": f"{20 * np.log10(p.supply_coupling):.1f}" if p.supply_coupling > 0 else "none",
    }


def print_rows(title, rows, form="{}"):
    """A table with a column for each corner and a row for each name of the corners' rows."""
    print(f"| {title} | " + " | ".join(rows) + " |")
    print("|---|" + "---|" * len(rows))
    for name in next(iter(rows.values())):
        print(f"| {name} | " + " | ".join(form.format(rows[corner][name]) for corner in rows) + " |")


def print_table(title, rows, total, limit, unit):
    print_rows(title, rows, "{:.4f}")
    print("| total | " + " | ".join(f"{total(rows[corner]):.4f}" for corner in rows) + " |")
    print(f"| margin to {limit} {unit} | " + " | ".join(f"{limit - total(rows[corner]):.4f}" for corner in rows) + " |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=records.RUNS, help="spec folder of a signoff run")
    arguments = parser.parse_args()
    try:
        corners = {}
        for corner in records.CORNERS:
            coupling, where = records.supply_coupling(arguments.runs, corner)
            print(f"budget: {corner} at full-scale input, supply coupling from stage_ripple {where}")
            corners[corner] = records.corner_parameters(arguments.runs, corner, coupling)
        print_rows("parameter", {corner: parameter_rows(p) for corner, p in corners.items()})
        print()
        print_table("hold-sample error (% of output full scale)",
                    {corner: static_terms(p) for corner, p in corners.items()},
                    lambda values: sum(values.values()), LIMIT_PCT, "%")
        print()
        print_table("input-referred noise (mV rms)", {corner: noise_terms(p) for corner, p in corners.items()},
                    lambda values: float(np.sqrt(sum(value ** 2 for value in values.values()))), NOISE_LIMIT_MV, "mV")
    except stage.ModelError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
