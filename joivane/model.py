import math
from dataclasses import dataclass, fields

import numpy as np

STAGE1_CODES = 7    # stage-1 ones count N1, 0 to 6
FLASH_CODES = 32    # flash ones count N2, 0 to 31
FULL_SCALE = 0.5    # differential peak, V
UNITS = 4           # capacitor units per side: three DAC units and the feedback unit
LISTS = {"stage1_offsets": 6, "flash_shifts": 31}    # parameters with one value per comparator


class ParameterError(ValueError):
    """A model parameter that is missing, not a number, or out of its range."""


def correct(n1, n2):
    """Output code from the stage-1 and flash ones counts: 16 N1 + N2, which spans 0 to 127 exactly."""
    first, second = np.asarray(n1), np.asarray(n2)
    if np.any((first < 0) | (first >= STAGE1_CODES)) or np.any((second < 0) | (second >= FLASH_CODES)):
        raise ValueError(f"ones counts out of range: N1 = {n1}, N2 = {n2}")
    code = 16 * first + second
    return int(code) if code.ndim == 0 else code


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    vref: float            # on-chip vrefp - vrefn, V
    a0: float              # OTA open-loop DC gain, V/V
    beta: float            # feedback factor of the flip-around stage in amplify
    r_in: float            # whole array over the feedback unit, with the core's wiring (nominal 4)
    r_dac: float           # one DAC unit over the feedback unit (nominal 1)
    offset: float          # residue offset from the top-plate switches, V
    tau: float             # closed-loop time constant, s
    slew: float            # differential slew rate of the residue, V/s
    t_amplify: float       # phi2 rise to the flash decision, s
    cap_sigma: float       # relative sigma of one capacitor unit
    stage1_offsets: tuple  # systematic offset of each stage-1 threshold, V at the input
    stage1_sigma: float    # random offset of a stage-1 comparator, V at the input
    flash_shifts: tuple    # systematic shift of the trip points of slices 1 to 31, V at the residue
    flash_sigma: float     # random offset of a flash slice, V at the residue
    input_noise: float     # sampled kT/C and the OTA in amplify, V rms at the input
    flash_noise: float     # flash slice noise, V rms at the residue
    stage1_noise: float    # stage-1 comparator noise, V rms at the input

    @classmethod
    def from_dict(cls, values):
        missing = [field.name for field in fields(cls) if field.name not in values]
        if missing:
            raise ParameterError(f"model parameters missing: {', '.join(missing)}")
        taken = {}
        for field in fields(cls):
            value = values[field.name]
            try:
                taken[field.name] = (tuple(float(item) for item in value) if field.name in LISTS else float(value))
            except (TypeError, ValueError):
                raise ParameterError(f"model parameter {field.name} is not a number: {value!r}") from None
        parameters = cls(**taken)
        parameters.check()
        return parameters

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not np.all(np.isfinite(value)):
                raise ParameterError(f"model parameter {field.name} is not finite: {value}")
        for name, count in LISTS.items():
            if len(getattr(self, name)) != count:
                raise ParameterError(f"{name} needs {count} values, got {len(getattr(self, name))}")
        positive = ["vref", "a0", "beta", "r_in", "r_dac", "tau", "slew", "t_amplify"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"model parameter {name} must be positive, got {getattr(self, name)}")
        for name in ["cap_sigma", "stage1_sigma", "flash_sigma", "input_noise", "flash_noise", "stage1_noise"]:
            if getattr(self, name) < 0:
                raise ParameterError(f"model parameter {name} must not be negative, got {getattr(self, name)}")

    def as_dict(self):
        return {field.name: (list(getattr(self, field.name)) if field.name in LISTS else getattr(self, field.name))
                for field in fields(self)}


@dataclass(frozen=True)
class Mismatch:
    """Static errors of some converters, one row per draw."""
    stage1: np.ndarray     # (draws, 6) comparator offsets, V
    units: np.ndarray      # (draws, 4) relative unit errors, differential: DAC units 1 to 3, then feedback
    flash: np.ndarray      # (draws, 31) slice offsets, V


def draw_mismatch(parameters, draws, rng):
    """Draws of every static error. Each side has its own units, and the residue sees their mean."""
    sides = rng.normal(0.0, parameters.cap_sigma, (draws, 2, UNITS))
    return Mismatch(stage1=rng.normal(0.0, parameters.stage1_sigma, (draws, 6)), units=sides.mean(axis=1),
                    flash=rng.normal(0.0, parameters.flash_sigma, (draws, 31)))


def no_mismatch(draws=1):
    return Mismatch(stage1=np.zeros((draws, 6)), units=np.zeros((draws, UNITS)), flash=np.zeros((draws, 31)))


# STAGE 1

def stage1_thresholds(parameters):
    """Differential input thresholds of t[0] to t[5]: (j - 2.5) Vref / 4 plus each comparator's systematic offset."""
    return (np.arange(6) - 2.5) * parameters.vref / 4 + np.asarray(parameters.stage1_offsets)


def dac_units(n1):
    """State of DAC units 0 to 2 for each ones count: +1 up (vrefp on p), -1 down, 0 mid."""
    n1 = np.asarray(n1)[..., None]
    unit = np.arange(3)
    return np.where(n1 >= 4 + unit, 1, np.where(n1 <= 2 - unit, -1, 0))


# MDAC

def closed_loop_gain(parameters):
    """Settled gain error factor of the flip-around stage from the OTA's finite gain: 1 / (1 + 1 / (A0 beta))."""
    return 1.0 / (1.0 + 1.0 / (parameters.a0 * parameters.beta))


def settled_residue(vin, n1, parameters, units):
    """Vout = (C_all / Cf) Vin - sum(C_k / Cf d_k) Vref + offset, scaled by the OTA's finite gain.

    vin and n1 are (draws, samples), and units (draws, 4) holds each unit's relative error: DAC units 1 to 3, then
    the feedback unit."""
    feedback = 1 + units[:, 3:4]
    whole = parameters.r_in * (UNITS + units.sum(axis=1, keepdims=True)) / UNITS / feedback
    dac = parameters.r_dac * (1 + units[:, :3]) / feedback
    subtracted = (dac_units(n1) * dac[:, None, :]).sum(axis=-1) * parameters.vref
    return closed_loop_gain(parameters) * (whole * vin - subtracted + parameters.offset)


def settle(final, parameters, time=None):
    """Residue after time in amplify, from zero: slewing at the slew rate while the step exceeds slew * tau, then
    linear settling with tau."""
    time = parameters.t_amplify if time is None else time
    final = np.asarray(final, dtype=float)
    step = np.abs(final)
    knee = parameters.slew * parameters.tau
    slewing = np.maximum(step - knee, 0.0) / parameters.slew
    remaining = np.where(step > knee, knee, step) * np.exp(-np.maximum(time - slewing, 0.0) / parameters.tau)
    reached = np.where(time < slewing, parameters.slew * time, step - np.minimum(remaining, step))
    return np.sign(final) * reached


# FLASH

def flash_trips(parameters):
    """Trip points of slices 1 to 31 at the residue: (i - 16) Vref / 16 plus each slice's systematic shift."""
    ideal = (np.arange(1, 32) - 16) * parameters.vref / 16
    return ideal + np.asarray(parameters.flash_shifts)


# CONVERTER

def convert(vin, parameters, mismatch, rng=None):
    """Codes for held inputs vin (draws, samples) or (samples,), one draw of static errors per row.

    rng draws the noise of every sample; without it the model is noiseless."""
    vin = np.atleast_2d(np.asarray(vin, dtype=float))
    draws = mismatch.stage1.shape[0]
    if vin.shape[0] not in (1, draws):
        raise ValueError(f"{vin.shape[0]} input rows for {draws} draws")
    vin = np.broadcast_to(vin, (draws, vin.shape[1]))

    def noise(sigma, shape):
        return rng.normal(0.0, sigma, shape) if rng is not None and sigma > 0 else 0.0

    # Stage 1 reads the input pins; the MDAC holds the sampled charge with its kT/C
    thresholds = stage1_thresholds(parameters) + mismatch.stage1
    decided = vin[..., None] + noise(parameters.stage1_noise, vin.shape + (6,)) > thresholds[:, None, :]
    n1 = decided.sum(axis=-1)
    sampled = vin + noise(parameters.input_noise, vin.shape)

    # Residue at the flash decision
    final = settled_residue(sampled, n1, parameters, mismatch.units)
    residue = settle(final, parameters)

    # Back-end flash
    trips = flash_trips(parameters) + mismatch.flash
    above = residue[..., None] + noise(parameters.flash_noise, residue.shape + (31,)) > trips[:, None, :]
    n2 = above.sum(axis=-1)
    return correct(n1, n2)


def interleave(first, second):
    """One stream in sample order from the codes of two instances that sample in turn, the first instance first."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape:
        raise ValueError(f"instances of {first.shape} and {second.shape} codes do not interleave")
    stream = np.empty(first.shape[:-1] + (2 * first.shape[-1],), dtype=np.result_type(first, second))
    stream[..., 0::2] = first
    stream[..., 1::2] = second
    return stream


def tone(samples, tone_bin, amplitude_dbfs=-1.0, phase=0.3):
    """A coherent held tone at the converter's input, V differential."""
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(samples) / samples + phase)


def ramp(samples_per_code=64, overrange=0.02):
    """A slow ramp a little past both ends of the input range, about samples_per_code samples per code."""
    count = 128 * samples_per_code
    return np.linspace(-FULL_SCALE - overrange, FULL_SCALE + overrange, count)


def thermal_voltage(temperature_c):
    return 1.380649e-23 * (273.15 + temperature_c)


def input_noise(unit_cap, ota_density, tau, beta, temperature_c, gain=4.0):
    """Differential input-referred noise of one sample: kT/C of 4 units on each side, and the OTA's input density over
    the closed-loop noise bandwidth 1 / (4 tau), divided by the loop's gain to the input."""
    sampled = 2 * thermal_voltage(temperature_c) / (UNITS * unit_cap)
    amplify = ota_density ** 2 / (4 * tau) / (beta * gain) ** 2
    return math.sqrt(sampled + amplify)
