"""Phase interpolator model: branch phasors, their sum, the buffer and the jitter."""

import numpy as np

BRANCHES = 16
CODES = 32
STEP_DEG = 11.25


def code_branches(code):
    """Branches that carry tail A and tail B at a code."""
    return code // 2, (code + 1) // 2 % BRANCHES


def branch_phasor(phase_deg, amplitude):
    """Fundamental of a branch's output with both tails on it."""
    return amplitude * np.exp(1j * np.radians(phase_deg))


def unit_phasor(branch, split):
    """Fundamental of a branch with one tail on it.

    Half the branch's own phasor, scaled and turned by the split factor, which carries what a halved
    current does to the edges (the emitter node and the load settle differently at 1 mA).
    """
    return split * branch / 2


def code_phasor(code, branches, split):
    """Sum of the two tails' phasors at a code, by the code map."""
    a, b = code_branches(code)
    if a == b:
        return branches[..., a]
    return unit_phasor(branches[..., a], split) + unit_phasor(branches[..., b], split)


def code_phasors(branches, split):
    return np.stack([code_phasor(c, branches, split) for c in range(CODES)], axis=-1)


def buffer_output(phasor, buffer):
    """The buffer's output: a delay that moves with input amplitude, and a compressed amplitude."""
    amplitude = np.abs(phasor)
    delay = buffer["delay_deg"] + buffer["delay_deg_per_v"] * (amplitude - buffer["reference_v"])
    gain = buffer["gain"] * (amplitude / buffer["reference_v"]) ** (buffer["compression"] - 1)
    return gain * amplitude * np.exp(1j * (np.angle(phasor) + np.radians(delay)))


def wrap180(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def grid_error(phases_deg):
    """Each code's error from the 11.25 degree grid, common offset removed (last axis holds the codes)."""
    raw = wrap180(phases_deg - STEP_DEG * np.arange(CODES))
    common = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(raw)), axis=-1, keepdims=True)))
    return wrap180(raw - common)


def split_deg(errors):
    """Mean error of midpoint codes less that of native codes."""
    return np.mean(errors[..., 1::2], axis=-1) - np.mean(errors[..., 0::2], axis=-1)


def output_phases(branches, split, buffer):
    return np.degrees(np.angle(buffer_output(code_phasors(branches, split), buffer)))


def area_turns_deg(areas, sensitivity_deg):
    """Each branch's phase turn from the area draws of its instances.

    areas has the shape (..., branch, side, instance), p side first. Extra area on a p-side instance
    turns the branch by the sensitivity per unit area, and on an n-side instance by as much the other way.
    """
    excess = np.sum(areas - 1.0, axis=-1)
    return sensitivity_deg * (excess[..., 0] - excess[..., 1])


def turn_branches(branches, turns_deg):
    return branches * np.exp(1j * np.radians(turns_deg))


def integrated_rms(frequency, density, low=1e6, high=100e6):
    """Root of the integral of a density squared over [low, high], trapezoids on the given points."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, d = frequency[inside], density[inside]
    if len(f) < 2 or f[0] > low * (1 + 1e-6) or f[-1] < high * (1 - 1e-6):
        raise ValueError(f"the density does not cover {low:g} to {high:g} Hz")
    power = d ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(f)) / 2))


def jitter_density(noise, state, frequency_hz):
    """Output jitter density in s/rtHz at one state, by source.

    Each tail's own current noise and the reference's noise, common to every tail, move the output
    phase by the sensitivities of the state. The load's voltage noise at the crossing moves it by one
    over the slope there.
    """
    to_time = 1.0 / (360.0 * frequency_hz)
    tail = np.hypot(state["tail_a_deg_per_ua"], state["tail_b_deg_per_ua"]) * 1e6 * noise["tail"] * to_time
    reference = np.abs(state["common_deg_per_ua"]) * 1e6 * noise["reference"] * to_time
    load = noise["load"] / state["slope_v_per_s"]
    return {"tail": tail, "reference": reference, "load": load}


def jitter_rms(densities, frequency):
    """Integrated jitter from 1 to 100 MHz by source and in all, in seconds."""
    parts = {name: integrated_rms(frequency, density) for name, density in densities.items()}
    parts["total"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts
