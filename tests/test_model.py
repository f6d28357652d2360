import math

import numpy as np
import pytest

from joivane.measure import dnl_lsb, sndr_db, spur_dbfs
from joivane.model import (Parameters, ParameterError, closed_loop_gain, convert, correct, dac_units, input_noise,
                           interleave, no_mismatch, ramp, settle, settled_residue, tone)

IDEAL = dict(vref=0.5, a0=1e12, beta=0.2, r_in=4.0, r_dac=1.0, offset=0.0, tau=1e-12, slew=1e15, t_amplify=30e-9,
             cap_sigma=0.0, stage1_offsets=[0.0] * 6, stage1_sigma=0.0, flash_shifts=[0.0] * 31,
             flash_sigma=0.0, input_noise=0.0, flash_noise=0.0, stage1_noise=0.0)
TRANSITION_CODES = [16 * k + code for k in range(6) for code in (23, 24)]


def parameters(**changes):
    return Parameters.from_dict(IDEAL | changes)


def ramp_codes(values, steps=400):
    return convert(ramp(steps), values, no_mismatch())[0]

# CORRECTION

def test_correction_of_scalars_stays_an_int():
    assert correct(3, 16) == 64 and isinstance(correct(3, 16), int)
    assert correct(0, 0) == 0 and correct(6, 31) == 127


@pytest.mark.parametrize("n1, n2", [(7, 0), (-1, 5), (3, 32), (0, -1)])
def test_correction_out_of_range_fails(n1, n2):
    with pytest.raises(ValueError):
        correct(n1, n2)


def test_dac_units_sum_to_d_and_are_exclusive():
    states = dac_units(np.arange(7))
    assert list(states.sum(axis=1)) == [-3, -2, -1, 0, 1, 2, 3]
    assert list(states[1]) == [-1, -1, 0] and list(states[5]) == [1, 1, 0]

# IDEAL CONVERTER

@pytest.mark.parametrize("phase", [0.0, 1.3])
def test_ideal_model_reaches_the_ideal_quantizer(phase):
    codes = convert(tone(4096, 655, phase=phase), parameters(), no_mismatch())[0]
    assert sndr_db(codes, 655) == pytest.approx(42.65, abs=0.05)


def test_ideal_ramp_has_every_code_once_per_lsb():
    dnl, missing = dnl_lsb(ramp_codes(parameters()))
    assert missing == [] and np.max(np.abs(dnl)) < 0.02

# STAGE GAIN

@pytest.mark.parametrize("error", [0.02, 0.04, -0.02])
def test_low_stage_gain_narrows_the_codes_where_n1_changes(error):
    # With gain G the two codes beside each stage-1 threshold are 8 - 7/G LSB wide against 1/G elsewhere
    gain = 1 - error
    dnl, missing = dnl_lsb(ramp_codes(parameters(r_in=4 * gain, r_dac=gain)))
    width = dnl + 1
    inner = [code for code in range(1, 127) if code not in TRANSITION_CODES and code not in (1, 126)]
    ratio = width[[code - 1 for code in TRANSITION_CODES]] / np.median(width[[code - 1 for code in inner]])
    assert missing == []
    assert ratio == pytest.approx(np.full(12, 8 * gain - 7), abs=0.015)


def test_finite_gain_scales_the_settled_residue():
    values = parameters(a0=1000.0, beta=0.25)
    assert closed_loop_gain(values) == pytest.approx(1 / 1.004)
    residue = settled_residue(np.array([[0.05]]), np.array([[3]]), values, np.zeros((1, 4)))
    assert residue[0, 0] == pytest.approx(0.2 / 1.004)

# REDUNDANCY

@pytest.mark.parametrize("sign", [1, -1])
def test_stage1_offset_within_redundancy_changes_nothing(sign):
    reference = ramp_codes(parameters())
    offsets = [sign * 0.05, -sign * 0.05, sign * 0.055, -sign * 0.04, sign * 0.06, -sign * 0.05]
    shifted = ramp_codes(parameters(stage1_offsets=offsets))
    assert np.array_equal(shifted, reference)


def test_stage1_offset_beyond_redundancy_shows():
    reference = ramp_codes(parameters())
    shifted = ramp_codes(parameters(stage1_offsets=[0.0, 0.0, 0.09, 0.0, 0.0, 0.0]))
    assert np.count_nonzero(shifted != reference) > 100
    assert dnl_lsb(shifted)[1] != []

# SETTLING

def test_doubled_time_constant_moves_the_error_by_its_exponential():
    final, time, tau = 0.2, 30e-9, 5e-9
    fast = parameters(tau=tau, slew=1e12, t_amplify=time)
    slow = parameters(tau=2 * tau, slew=1e12, t_amplify=time)
    error_fast = final - settle(final, fast)
    error_slow = final - settle(final, slow)
    assert error_fast == pytest.approx(final * math.exp(-time / tau), rel=1e-9)
    assert error_slow / error_fast == pytest.approx(math.exp(time / (2 * tau)), rel=1e-9)


@pytest.mark.parametrize("final", [0.4, -0.4])
def test_slewing_delays_linear_settling(final):
    tau, slew, time = 4e-9, 0.05e9, 30e-9
    values = parameters(tau=tau, slew=slew, t_amplify=time)
    slewing = (abs(final) - slew * tau) / slew
    expected = abs(final) - slew * tau * math.exp(-(time - slewing) / tau)
    assert settle(final, values) == pytest.approx(math.copysign(expected, final), rel=1e-9)


def test_decision_during_slewing_reads_the_ramp():
    values = parameters(tau=4e-9, slew=0.05e9, t_amplify=2e-9)
    assert settle(-0.4, values) == pytest.approx(-0.1, rel=1e-9)


def test_small_steps_do_not_slew():
    values = parameters(tau=4e-9, slew=0.05e9, t_amplify=8e-9)
    assert settle(0.1, values) == pytest.approx(0.1 * (1 - math.exp(-2)), rel=1e-9)

# NOISE

def test_sampled_noise_is_kt_over_c_of_both_sides():
    thermal = 1.380649e-23 * 300.15
    assert input_noise(50e-15, 0.0, 5e-9, 0.2, 27) == pytest.approx(math.sqrt(2 * thermal / 200e-15), rel=1e-9)


def test_ota_noise_over_the_closed_loop_bandwidth():
    # 10 nV/rtHz over 1 / (4 tau) = 50 MHz, times 1 / beta at the output, divided by the gain of 4
    sampled = input_noise(50e-15, 0.0, 5e-9, 0.2, 27)
    total = input_noise(50e-15, 10e-9, 5e-9, 0.2, 27)
    assert math.sqrt(total ** 2 - sampled ** 2) == pytest.approx(10e-9 * math.sqrt(50e6) / 0.8, rel=1e-9)

# PARAMETERS

def test_missing_parameter_is_named():
    values = dict(IDEAL)
    del values["tau"]
    with pytest.raises(ParameterError, match="tau"):
        Parameters.from_dict(values)


@pytest.mark.parametrize("name, value", [("tau", "fast"), ("a0", float("nan")), ("slew", -1.0), ("vref", 0.0),
                                         ("flash_sigma", -0.001), ("stage1_offsets", [0.0] * 5),
                                         ("flash_shifts", [0.0] * 30), ("flash_shifts", [0.0] * 30 + ["high"]),
                                         ("stage1_offsets", "none"), ("beta", None)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ParameterError, match=name):
        Parameters.from_dict(IDEAL | {name: value})


def test_parameters_survive_a_round_trip():
    values = parameters(stage1_offsets=[0.01, -0.02, 0.0, 0.0, 0.03, -0.01], flash_shifts=list(np.linspace(-0.01, 0.01, 31)))
    assert Parameters.from_dict(values.as_dict()) == values

def test_flash_shift_moves_its_own_slice():
    # Slice 20 trips at a residue of 125 mV, 31.25 mV at the input with N1 = 3, between codes 67 and 68. Moving it up
    # by 10 mV at the residue moves that edge up by 2.5 mV at the input, a third of an LSB.
    shifts = [0.0] * 31
    shifts[19] = 0.010
    plain, moved = ramp_codes(parameters()), ramp_codes(parameters(flash_shifts=shifts))
    lsb = np.count_nonzero(plain == 67)
    assert np.count_nonzero(moved == 67) == pytest.approx(lsb * (1 + 2.5 / 7.8125), rel=0.02)
    assert np.count_nonzero(moved == 68) == pytest.approx(lsb * (1 - 2.5 / 7.8125), rel=0.02)
    assert np.count_nonzero(moved == 66) == np.count_nonzero(plain == 66)

# BENCH FIGURES

def test_bench_figures_of_ideal_draws():
    from joivane.model_bench import figures
    sndr, missing, _ = figures(parameters(), draws=4)
    assert sndr == pytest.approx(np.full(4, 42.65), abs=0.05) and missing == [[]] * 4


def test_bench_figures_see_flash_offsets():
    from joivane.model_bench import figures
    sndr, _, _ = figures(parameters(flash_sigma=0.005), draws=20)
    assert 40.5 < np.median(sndr) < 42.2

# INTERLEAVING

def test_interleave_puts_a_first_in_sample_order():
    assert list(interleave([1, 2, 3], [10, 20, 30])) == [1, 10, 2, 20, 3, 30]
    rows = interleave(np.array([[1, 2], [5, 6]]), np.array([[3, 4], [7, 8]]))
    assert rows.tolist() == [[1, 3, 2, 4], [5, 7, 6, 8]]


def test_interleave_needs_equal_records():
    with pytest.raises(ValueError):
        interleave([1, 2, 3], [4, 5])


def pair(b_values, samples=8192, tone_bin=655):
    held = tone(samples, tone_bin)
    codes_a = convert(held[0::2], parameters(), no_mismatch())[0]
    codes_b = convert(held[1::2], b_values, no_mismatch())[0]
    return interleave(codes_a, codes_b)


def test_equal_instances_give_one_ideal_converter_at_twice_the_rate():
    stream = pair(parameters())
    assert sndr_db(stream, 655) == pytest.approx(42.65, abs=0.05)
    assert spur_dbfs(stream, 4096) < -100 and spur_dbfs(stream, 4096 - 655) < -80


def test_offset_of_one_code_puts_half_a_code_at_nyquist():
    # A residue offset of one flash step moves every code of B up by one, so the stream carries 0.5 (-1)^n
    stream = pair(parameters(offset=0.5 / 16))
    assert spur_dbfs(stream, 4096) == pytest.approx(10 * math.log10(0.5 ** 2 / (64 ** 2 / 2)), abs=0.01)
    assert spur_dbfs(stream, 4096 - 655) < -80


@pytest.mark.parametrize("vref", [0.49, 0.48, 0.475])
def test_gain_difference_puts_its_half_at_the_image(vref):
    # B's codes scale with 1 / Vref, and the stream's image at fs/2 - fin has half the difference of the amplitudes
    stream = pair(parameters(vref=vref))
    amplitude = 64 * 10 ** (-1 / 20)
    image = (0.5 / vref - 1) * amplitude / 2
    assert spur_dbfs(stream, 4096 - 655) == pytest.approx(20 * math.log10(image / 64), abs=0.3)
    assert spur_dbfs(stream, 4096) < -70


def test_pair_figures_of_ideal_draws():
    from joivane.model_bench import pair_figures, figures
    _, _, codes = figures(parameters(), draws=3)
    nyquist, image, sndr = pair_figures(parameters(), codes)
    assert np.all(nyquist < -100) and np.all(image < -80)
    assert sndr == pytest.approx(np.full(3, 42.65), abs=0.05)


def test_pair_figures_see_gain_mismatch():
    # Capacitor mismatch alone gives each instance its own gain, so the image rises above the ideal floor
    from joivane.model_bench import pair_figures, figures
    values = parameters(cap_sigma=0.01)
    _, _, codes = figures(values, draws=10)
    nyquist, image, _ = pair_figures(values, codes)
    assert np.median(image) > -70
