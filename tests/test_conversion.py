import numpy as np
import pytest

from joivane import conversion
from joivane.measure import RecordError

VDD = 1.8
PERIOD = conversion.PERIOD


def code_waveform(codes, step=0.5e-9):
    """Output pins as the logic drives them: the code of sample k from CLK fall k+1 to CLK fall k+2."""
    stop = (len(codes) + 3) * PERIOD
    time = np.arange(0, stop, step)
    sample = np.floor((time - PERIOD / 2) / PERIOD).astype(int) - 1
    value = np.array([codes[k] if 0 <= k < len(codes) else 0 for k in sample])
    bits = [(value >> bit & 1) * VDD for bit in range(7)]
    return np.column_stack([time] + bits)


def test_codes_read_in_sample_order():
    codes = [3, 100, 64, 127, 0, 42]
    data = code_waveform(codes)
    assert list(conversion.codes_at(data, conversion.sample_times(len(codes)), VDD)) == codes


def test_bit_order_is_lsb_first():
    data = code_waveform([1, 64])
    assert list(conversion.codes_at(data, conversion.sample_times(2), VDD)) == [1, 64]


def test_a_period_early_reads_the_previous_code():
    codes = [5, 9, 17, 33]
    early = conversion.sample_times(len(codes)) - PERIOD
    assert list(conversion.codes_at(code_waveform(codes), early, VDD))[1:] == codes[:-1]


def test_reading_past_the_run_fails():
    data = code_waveform([1, 2])
    with pytest.raises(RecordError):
        conversion.codes_at(data, conversion.sample_times(6), VDD)


def test_edges_follow_the_crossings():
    time = np.linspace(0, 100e-9, 1001)
    level = np.where((time > 20e-9) & (time < 60e-9), VDD, 0.0)
    points = [float(word) for word in conversion.edges(time, level, VDD, 10e-9, 90e-9).split()]
    times, values = points[0::2], points[1::2]
    assert values[0] == 0.0
    assert times[1] == pytest.approx(10e-9, abs=0.2e-9) and values[2] == VDD
    assert times[3] == pytest.approx(50e-9, abs=0.2e-9) and values[4] == 0.0


def test_edges_outside_the_run_fail():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(RecordError):
        conversion.edges(time, np.zeros(101), VDD, 50e-9, 150e-9)


def test_sampled_noise_is_kt_over_c_of_both_sides(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "26.85")
    # 2 kT / C at 300 K and 200 fF is 0.2035 mV rms; the OTA adds nothing with a zero density
    assert conversion.input_noise_v(0.0, 300e6) == pytest.approx(0.2035e-3, rel=1e-3)
    with_ota = conversion.input_noise_v(10e-9, 300e6)
    amplify = (10e-9) ** 2 * (np.pi / 2) * 0.2 * 300e6 / (0.2 * 4) ** 2
    assert with_ota ** 2 == pytest.approx(0.2035e-3 ** 2 + amplify, rel=1e-3)


def test_held_tone_is_one_db_below_full_scale():
    values = conversion.held_inputs(0.0)
    assert values.size == conversion.SETTLING_PERIODS + conversion.SAMPLES
    assert np.abs(values).max() == pytest.approx(0.5 * 10 ** (-1 / 20), rel=0.01)


def test_short_tone_is_coherent():
    values = conversion.held_inputs(0.0, samples=32, tone_bin=5)
    record = values[conversion.SETTLING_PERIODS:]
    power = np.abs(np.fft.rfft(record)) ** 2
    assert record.size == 32 and np.argmax(power) == 5
    assert power[5] / power.sum() == pytest.approx(1.0, abs=1e-9)


def test_edge_inputs_sit_at_the_code_centres():
    values = conversion.edge_inputs()
    settling = conversion.EDGE_SETTLING_PERIODS
    assert values.size == settling + 16 and not values[:settling].any()
    # code 0 is centred 63.5 LSB below mid-scale, with 1/128 V per LSB of the 1 V differential range
    assert values[settling] == pytest.approx(-63.5 / 128)
    assert values[settling + 7] == pytest.approx(-56.5 / 128)
    assert values[settling + 8] == pytest.approx(56.5 / 128)
    assert values[-1] == pytest.approx(63.5 / 128)


def test_deck_sets_xtrtol_only_when_asked():
    c = {"header": "h.spice", "netlist": "n.spice", "vcm": 0.9}
    values = conversion.edge_inputs()
    assert ".option klu method=trap xtrtol=7\n" in conversion.deck(values, c, "logic.vvp")
    assert "xtrtol" not in conversion.deck(values, c, "logic.vvp", xtrtol=False)
    stop = (values.size + conversion.TAIL_PERIODS) * PERIOD
    assert f".tran 0.5n {stop:.4e} 0 2n" in conversion.deck(values, c, "logic.vvp")


def test_deck_takes_the_method_and_a_reltol_of_its_own():
    c = {"header": "h.spice", "netlist": "n.spice", "vcm": 0.9}
    text = conversion.deck(conversion.edge_inputs(), c, "logic.vvp", method="gear", reltol=1e-4)
    assert ".option klu method=gear xtrtol=7\n.options reltol=0.0001\n" in text
    assert "reltol" not in conversion.deck(conversion.edge_inputs(), c, "logic.vvp")


def test_shorter_settling_keeps_the_record_and_its_noise_draw(monkeypatch):
    record = conversion.held_inputs(1e-3)[conversion.SETTLING_PERIODS:]
    monkeypatch.setattr(conversion, "SETTLING_PERIODS", conversion.NOISE_LEAD)
    assert np.array_equal(conversion.held_inputs(1e-3)[conversion.NOISE_LEAD:], record)


def test_power_is_averaged_over_the_record_only():
    text = conversion.power_lines(4, 68)
    assert f"from={4 * PERIOD:.4e} to={68 * PERIOD:.4e}" in text
    assert "power_vdda" in text and "vref_chip" in text


def test_progress_reports_each_period_once(capsys):
    progress = conversion.Progress("edge", 5)
    for time in (10e-9, 63e-9, 64.5e-9, 65e-9, 200e-9, 1e-6):
        progress(time)
    assert capsys.readouterr().err.split("\n")[:-1] == ["edge: period 1 of 5", "edge: period 3 of 5", "edge: period 5 of 5"]


def test_transient_counts_are_read_and_required():
    text = "Transient timepoints = 3034\n\nTransient iterations = 13310\n"
    assert conversion.transient_counts(text) == {"timepoints": 3034, "iterations": 13310}
    with pytest.raises(RecordError):
        conversion.transient_counts("Transient timepoints = 3034\n")


@pytest.mark.parametrize("arguments", [["tone", "--samples", "32", "--bin", "4"], ["tone", "--bin", "40"],
                                       ["tone", "--samples", "4", "--bin", "1"], ["noise"], ["trtol", "--periods", "0"]])
def test_bad_arguments_are_refused(arguments):
    with pytest.raises(SystemExit):
        conversion.main(arguments)


def test_running_outside_signoff_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="is not set"):
        conversion.main(["edge"])
