"""Error model of the stage in both modes"""
import math
from dataclasses import dataclass
from typing import Optional

import numpy as np
from scipy.integrate import solve_ivp

from measure.stage_noise import sampled_noise

HOLD_TIME = 28e-9
CODES = (-1, 0, 1)


class ModelError(Exception):
    """A parameter set that is missing, garbled or outside what the model can use."""


@dataclass(frozen=True)
class Parameters:
    """The stage at one corner, each value from a block simulation at that corner."""

    corner: str
    temperature: float  # C
    sampling_capacitance: float  # Cs of one side, F
    feedback_capacitance: float  # Cf of one side, F
    hold_top_capacitance: float  # whole top plate of one side in hold, F
    sample_top_capacitance: float  # whole top plate of one side as sampling ends, F
    capacitor_sigma: float  # relative sigma of one sampling or feedback capacitor
    top_plate_imbalance: float  # top-plate capacitance of the p side over the n side, F
    top_plate_shift: float  # common-mode move of the top plates from sampling into hold, V
    output_levels: np.ndarray  # differential OTA output, V
    input_levels: np.ndarray  # differential OTA input that holds each output level, V
    drive_levels: np.ndarray  # differential OTA input of the output-current sweep, V
    output_current: np.ndarray  # current into one output at each drive level, A
    crossover: float  # loop crossover, Hz
    phase_margin: float  # loop phase margin, deg
    common_mode_error: float  # output common mode less its settled level at the hold instant, V
    common_mode_time_constant: float  # recovery of the output common mode in hold, s
    common_mode_share: float  # differential error per volt of common-mode error at zero signal
    common_mode_conversion: float  # differential error per volt of common-mode error and of signal, 1/V
    supply_coupling: float = 0.0  # input-referred ripple per volt of supply ripple
    amplifier_noise: float = 0.0  # input-referred noise of the hold phase, V rms
    threshold_high: float = 0.0375  # differential input above which dhi rises, V
    threshold_low: float = -0.0375  # differential input above which dlo rises, V
    reference_voltage: float = 0.15  # vrefp less vrefn, V
    # Output common-mode error at the hold instant in residue mode for D = -1, 0 and +1, V
    # None takes common_mode_error, the gain-of-two state, for that code.
    common_mode_error_minus: Optional[float] = None
    common_mode_error_zero: Optional[float] = None
    common_mode_error_plus: Optional[float] = None


# Capacitors

def capacitor_ratio(p):
    """Gain that the charge on the top plates gives with an ideal amplifier."""
    return (p.sampling_capacitance + p.feedback_capacitance) / p.feedback_capacitance


def feedback_factor(p):
    return p.feedback_capacitance / p.hold_top_capacitance


def reference_gain(p):
    """Gain from the reference onto the output with an ideal amplifier, Cs over Cf."""
    return p.sampling_capacitance / p.feedback_capacitance


def capacitor_draw(p, rng):
    """Signal and reference gains over their nominal values for one draw of the four capacitors.

    Each side's signal gain is 1 + Cs/Cf and its reference gain Cs/Cf, and the differential
    output takes the mean of the two sides.
    """
    sample_p, feedback_p, sample_n, feedback_n = 1 + p.capacitor_sigma * rng.standard_normal(4)
    ratio = reference_gain(p)
    side_p = 1 + ratio * sample_p / feedback_p
    side_n = 1 + ratio * sample_n / feedback_n
    return (side_p + side_n) / 2 / (1 + ratio), (sample_p / feedback_p + sample_n / feedback_n) / 2


def capacitor_mismatch(p, rng):
    """Differential gain over its nominal value for one draw of the four capacitors."""
    return capacitor_draw(p, rng)[0]


def top_plate_offset(p):
    """Output offset from top plates of unequal parasitic capacitance.

    The top plates move together from their sampling level to their hold level, and the
    side with more parasitic capacitance takes more charge from its feedback capacitor.
    """
    return p.top_plate_imbalance * p.top_plate_shift / p.feedback_capacitance


# Finite gain

def amplifier_input(p, output):
    """OTA input that holds a given output, from the DC transfer across the swing."""
    output = np.asarray(output, dtype=float)
    if np.any(output < p.output_levels[0]) or np.any(output > p.output_levels[-1]):
        raise ModelError(f"an output of {np.max(np.abs(output)):.3g} V lies outside the OTA transfer table")
    return np.interp(output, p.output_levels, p.input_levels)


def open_loop_gain(p, output):
    """Large-signal OTA gain, output over the input that holds it."""
    return -np.asarray(output, dtype=float) / amplifier_input(p, output)


def finite_gain(p, charged):
    """Settled hold output for the output that the top-plate charge gives an ideal amplifier.

    Charge on the top plates gives vout = charged + x(vout) / beta, where x is the OTA input
    that holds vout. The correction is a part in 10^4, so a few passes converge.
    """
    charged = np.asarray(charged, dtype=float)
    output = charged.copy()
    for _ in range(50):
        updated = charged + amplifier_input(p, output) / feedback_factor(p)
        if np.max(np.abs(updated - output)) < 1e-13:
            return updated
        output = updated
    raise ModelError("the finite-gain solution does not converge, so the loop gain is too low for the model")


# Settling and slewing

def transconductance(p):
    """Current into one output per volt of differential input, about zero drive."""
    small = np.abs(p.drive_levels) <= 0.01
    if np.count_nonzero(small) < 3:
        raise ModelError("the output-current sweep has too few points within 10 mV of zero drive")
    slope = np.polyfit(p.drive_levels[small], p.output_current[small], 1)[0]
    if not slope < 0:
        raise ModelError("the OTA output current does not fall as its input rises")
    return -slope


def load_capacitance(p):
    """Load of one output that puts the loop crossover where the loop bench finds it."""
    return 2 * transconductance(p) * feedback_factor(p) / (2 * math.pi * p.crossover)


def slew_rate(p):
    """Fastest differential output ramp, both outputs driven by the OTA's peak current."""
    return 2 * float(np.min(np.abs(p.output_current[[0, -1]]))) / load_capacitance(p)


def slewing(p, error, gm=None):
    """Drive of the loop for an output-referred error, limited by the OTA's output current.

    The drive is scaled to equal the error while the OTA is linear. gm, when given, is the
    transconductance already fitted, so the settling integration fits it only once.
    """
    gm = transconductance(p) if gm is None else gm
    current = np.interp(-feedback_factor(p) * np.asarray(error, dtype=float), p.drive_levels, p.output_current)
    return current / (gm * feedback_factor(p))


def nondominant_pole(p):
    """Second pole in rad/s of a two-pole loop with the measured crossover and margin."""
    if not 0 < p.phase_margin < 90:
        raise ModelError(f"a phase margin of {p.phase_margin:.4g} deg has no two-pole equivalent")
    return 2 * math.pi * p.crossover / math.tan(math.radians(90 - p.phase_margin))


def two_pole_settling(p, start, target, time=HOLD_TIME):
    """Output a time into hold, from its start level towards its settled level.

    The output integrates the drive at the crossover frequency, and the non-dominant pole
    filters the drive before it, so the slewing limit falls on the output ramp.
    """
    start = np.atleast_1d(np.asarray(start, dtype=float))
    target = np.atleast_1d(np.asarray(target, dtype=float))
    crossover = 2 * math.pi * p.crossover
    pole = nondominant_pole(p)
    gm = transconductance(p)
    count = target.size

    def derivative(_, state):
        output, drive = state[:count], state[count:]
        return np.concatenate([crossover * drive, pole * (slewing(p, target - output, gm) - drive)])

    state = np.concatenate([start, np.zeros(count)])
    solution = solve_ivp(derivative, (0.0, time), state, method="RK45", rtol=1e-9, atol=1e-12)
    if not solution.success:
        raise ModelError(f"settling integration failed: {solution.message}")
    return solution.y[:count, -1]


# Output common mode

def common_mode_conversion(p, settled, time=HOLD_TIME, error=None):
    """Differential error from the output common mode that is still recovering in hold.

    The common mode starts each hold off its level and recovers with its own time constant,
    and a share of it, part fixed and part growing with the signal, appears between the outputs:
    verr = (s + k vout) vcm(t), vcm(t) = vcm(thold) exp(-(t - thold) / tcm).
    error, when given, is vcm(thold) of each sample in place of the gain-of-two one.
    """
    error = p.common_mode_error if error is None else np.asarray(error, dtype=float)
    common = error * math.exp(-(time - HOLD_TIME) / p.common_mode_time_constant)
    return (p.common_mode_share + p.common_mode_conversion * np.asarray(settled, dtype=float)) * common


def code_common_mode(p, codes):
    """Output common-mode error at the hold instant of each sample, from its code."""
    codes = np.asarray(codes)
    errors = [p.common_mode_error if value is None else value
              for value in (p.common_mode_error_minus, p.common_mode_error_zero, p.common_mode_error_plus)]
    return np.select([codes == code for code in CODES], errors, default=math.nan)


# Noise and supply

def ktc_noise(p):
    """Input-referred kT/C of both sides, V rms."""
    return sampled_noise(p.temperature, p.sample_top_capacitance,
                         p.sampling_capacitance + p.feedback_capacitance)


def input_noise(p):
    """Input-referred noise of sampling and hold together, V rms."""
    return math.hypot(ktc_noise(p), p.amplifier_noise)


def supply_coupling(p, ripple):
    """Input-referred error for the supply ripple at each hold instant."""
    return p.supply_coupling * np.asarray(ripple, dtype=float)


# Sub-converter

def sub_converter(p, sampled):
    """Code D of each differential input, from the comparators' thresholds."""
    sampled = np.asarray(sampled, dtype=float)
    return (sampled > p.threshold_high).astype(int) + (sampled > p.threshold_low).astype(int) - 1


# Whole stage

def hold_output(p, sampled, time=HOLD_TIME, gain_factor=1.0, ripple=None, noise=None, codes=None,
                reference_factor=1.0):
    """Differential output at the hold instant for each sampled differential input.

    Every hold starts from the output reset of the sampling phase. Without codes this is the
    gain-of-two mode. With codes, the residue mode, each hold also takes D Vref Cs/Cf off the
    charge and carries the common-mode error of its code.
    """
    referred = np.asarray(sampled, dtype=float)
    if ripple is not None:
        referred = referred + supply_coupling(p, ripple)
    if noise is not None:
        referred = referred + noise
    charged = gain_factor * capacitor_ratio(p) * referred + top_plate_offset(p)
    error = None
    if codes is not None:
        codes = np.broadcast_to(np.asarray(codes), charged.shape)
        if not np.all(np.isin(codes, CODES)):
            raise ModelError("a code outside -1, 0 and +1")
        charged = charged - codes * p.reference_voltage * reference_factor * reference_gain(p)
        error = code_common_mode(p, codes)
    settled = finite_gain(p, charged)
    return (two_pole_settling(p, np.zeros_like(settled), settled, time)
            + common_mode_conversion(p, settled, time, error))


def residue_output(p, sampled, decided=None, **options):
    """Codes and residues of the residue mode for each sampled differential input.

    decided is the input that the comparators see, when it differs from the sampled one.
    """
    codes = sub_converter(p, sampled if decided is None else decided)
    return codes, hold_output(p, sampled, codes=codes, **options)
