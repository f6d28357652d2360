import numpy as np
import pytest

from joivane import conversion, interleaved
from joivane.measure import RecordError

VDD = 1.8
PERIOD = interleaved.PERIOD
FIRST = interleaved.first_sample_time()


def stream_waveform(codes, step=0.5e-9):
    """Output pins as joivane2x_logic drives them: sample k's code from clk2 rise k + 3 to rise k + 4."""
    stop = FIRST + (len(codes) + interleaved.LATENCY + 2) * PERIOD
    time = np.arange(0, stop, step)
    sample = np.floor((time - FIRST) / PERIOD).astype(int) - interleaved.LATENCY
    value = np.array([codes[k] if 0 <= k < len(codes) else 0 for k in sample])
    bits = [(value >> bit & 1) * VDD for bit in range(7)]
    return np.column_stack([time] + bits)


def clka_waveform(time, delay=0.4e-9):
    """clka high in reset, falling just after the first sampling edge and toggling at every clk2 rise."""
    edges = np.floor((time - FIRST - delay) / PERIOD)
    return np.where(time < FIRST + delay, VDD, np.where(edges % 2 == 0, 0.0, VDD))


def test_stream_read_at_the_latency():
    codes = [3, 100, 64, 127, 0, 42, 17, 90]
    data = stream_waveform(codes)
    assert list(conversion.codes_at(data, interleaved.read_times(len(codes)), VDD)) == codes


def test_read_a_period_early_gives_the_previous_sample():
    codes = [5, 9, 17, 33]
    early = interleaved.read_times(len(codes)) - PERIOD
    assert list(conversion.codes_at(stream_waveform(codes), early, VDD))[1:] == codes[:-1]


def test_input_holds_each_value_over_its_sampling_edge():
    values = np.array([0.1, -0.2, 0.3, -0.4])
    points = np.array(interleaved.pwl(values, 0.9, 1).split(), dtype=float).reshape(-1, 2)
    for sample, value in enumerate(values):
        edge = FIRST + sample * PERIOD
        held = np.interp([edge - 20e-9 + interleaved.STEP_DELAY + interleaved.EDGE, edge, edge + interleaved.STEP_DELAY],
                         points[:, 0], points[:, 1])
        if sample > 0:
            assert held[0] == pytest.approx(0.9 + value / 2)
        assert held[1:] == pytest.approx(0.9 + value / 2)


def test_input_steps_after_the_hold():
    values = np.array([0.0, 0.4])
    points = np.array(interleaved.pwl(values, 0.9, -1).split(), dtype=float).reshape(-1, 2)
    step = FIRST + interleaved.STEP_DELAY
    assert np.interp(step, points[:, 0], points[:, 1]) == pytest.approx(0.9)
    assert np.interp(step + interleaved.EDGE, points[:, 0], points[:, 1]) == pytest.approx(0.7)


def test_settling_samples_precede_the_record():
    values = interleaved.held_inputs(0.0, 16, 3)
    assert values.size == 16 + interleaved.SETTLING_SAMPLES
    amplitude = 0.5 * 10 ** (-1 / 20)
    record = values[interleaved.SETTLING_SAMPLES:]
    assert record == pytest.approx(amplitude * np.sin(2 * np.pi * 3 * np.arange(16) / 16 + 0.3))


def test_spur_of_an_offset_between_instances():
    n, tone_bin = 64, 5
    record = 64 + 40 * np.sin(2 * np.pi * tone_bin * np.arange(n) / n)
    record[1::2] += 0.4
    # An offset of 0.4 between the instances is a tone of 0.2 at fs/2, against the tone's amplitude of 40
    assert interleaved.spur_dbc(record, tone_bin, n // 2) == pytest.approx(20 * np.log10(0.2 * 2 / 40), abs=0.05)


def test_first_edge_must_be_a_falling_clka():
    time = np.arange(0, FIRST + 4 * PERIOD, 0.1e-9)
    columns = np.zeros((time.size, 10))
    columns[:, 0] = time
    columns[:, 9] = clka_waveform(time)
    assert interleaved.first_edge_check(columns, VDD) == pytest.approx(0.4e-9, abs=0.15e-9)


def test_a_late_first_edge_fails():
    time = np.arange(0, FIRST + 4 * PERIOD, 0.1e-9)
    columns = np.zeros((time.size, 10))
    columns[:, 0] = time
    columns[:, 9] = clka_waveform(time, delay=PERIOD + 0.4e-9)
    with pytest.raises(RecordError):
        interleaved.first_edge_check(columns, VDD)
