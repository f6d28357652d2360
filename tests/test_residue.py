import numpy as np
import pytest

from joivane import ngspice, residue
from joivane.measure import RecordError

VDD = 1.8
STEP = 0.05e-9


def square(time, rise, fall):
    """A 0/VDD wave, high from rise to fall within each 64 ns period, with 0.1 ns edges."""
    phase = np.mod(time, residue.PERIOD)
    return VDD * np.clip(np.minimum(phase - rise, fall - phase) / 0.1e-9 + 0.5, 0, 1)


def waves(periods, vin_of_period, residue_of_period, d_of_period, phi2_fall=64.5e-9):
    time = np.arange(0, periods * residue.PERIOD, STEP)
    period = np.floor(time / residue.PERIOD).astype(int)
    # the held input changes 4 ns after CLK rise and is sampled when phi1e falls at 32.2 ns
    held = np.floor((time - 4e-9) / residue.PERIOD).astype(int)
    vin = np.array([vin_of_period(p) for p in held])
    amplified = np.floor((time - 33.5e-9) / residue.PERIOD).astype(int)
    res = np.array([residue_of_period(p) for p in amplified])
    d = np.array([d_of_period(p) for p in amplified])
    wave = {"phi2": square(time - 33.5e-9, 0, phi2_fall - 33.5e-9), "phi1e": square(time, 1.5e-9, 32.2e-9),
            "outp": 0.9 + res / 2, "outn": 0.9 - res / 2, "vinp": 0.9 + vin / 2, "vinn": 0.9 - vin / 2,
            "vrefp": np.full(time.size, 1.15), "vrefn": np.full(time.size, 0.65)}
    for bit in range(6):
        wave[f"t{bit}"] = VDD * (d + 3 > bit)
    return time, wave


def write(path, time, wave):
    columns = [time] + [wave[name] for name in residue.COLUMNS]
    np.savetxt(path, np.column_stack(columns))


def test_judged_at_phi2_rise_plus_28ns(tmp_path):
    # the residue ramps with time inside amplify, so a wrong instant or edge reads another value
    time, wave = waves(4, lambda p: 0.1, lambda p: 0.0, lambda p: 0)
    ramp = 0.001 * (np.mod(time - 33.5e-9, residue.PERIOD) / 1e-9)
    wave["outp"], wave["outn"] = 0.9 + ramp / 2, 0.9 - ramp / 2
    at = residue.judged(time, wave, VDD)
    assert at["residue"] == pytest.approx(0.028, abs=2e-4)
    assert at["time"][0] == pytest.approx(33.5e-9 + 28e-9, abs=0.1e-9)


def test_vin_is_taken_where_phi1e_falls():
    # the input jumps 0.2 ns after phi1e falls; the sampled value must still be read
    time, wave = waves(4, lambda p: 0.1 * p, lambda p: 0.0, lambda p: 0)
    late = np.mod(time, residue.PERIOD) > 32.4e-9
    wave["vinp"][late] += 0.3
    at = residue.judged(time, wave, VDD)
    assert at["vin"][:3] == pytest.approx([0.0, 0.1, 0.2], abs=1e-6)


def test_phi2_falling_before_judging_fails():
    time, wave = waves(3, lambda p: 0.1, lambda p: 0.0, lambda p: 0, phi2_fall=60e-9)
    with pytest.raises(RecordError):
        residue.judged(time, wave, VDD)


def test_settling_error_and_sign_of_d(tmp_path, capsys):
    vin = {0: 0.0, 1: 0.0, 2: 0.3, 3: -0.3, 4: 0.0, 5: 0.0}
    d = {p: {2: 2, 3: -2}.get(p, 0) for p in range(-1, 7)}
    offset = {2: 0.003, 3: -0.006}
    time, wave = waves(6, lambda p: vin.get(p, 0.0), lambda p: 4 * vin.get(p, 0.0) - d[p] * 0.5 + offset.get(p, 0.0),
                       lambda p: d[p])
    write(tmp_path / "residue.txt", time, wave)
    residue.settling(tmp_path, VDD, 2)
    printed = capsys.readouterr().out
    assert "error_mv = 6.0000" in printed
    assert "vref_mv = 500.000" in printed


@pytest.mark.parametrize("first, second", [(0.002, 0.004), (0.004, 0.002)])
def test_memory_picks_the_worst_shift(tmp_path, capsys, first, second):
    levels = [0, 0, 0.45, 0, -0.45, 0, 0.45, 0, 0]
    shift = {3: first, 5: second}
    for name, train in (("alternating", 1), ("constant", 0)):
        time, wave = waves(len(levels), lambda p: train * levels[p] if 0 <= p < len(levels) else 0.0,
                           lambda p: 0.001 + train * shift.get(p, 0.0), lambda p: 0)
        write(tmp_path / f"{name}.txt", time, wave)
    residue.memory(tmp_path, VDD, 2)
    assert "error_mv = 4.0000" in capsys.readouterr().out



def test_memory_takes_the_last_residue_of_a_shorter_constant_train(tmp_path, capsys):
    levels = [0, 0, 0.45, 0, -0.45, 0, 0.45, 0, 0]
    time, wave = waves(len(levels), lambda p: levels[p] if 0 <= p < len(levels) else 0.0,
                       lambda p: 0.001 + {5: 0.003}.get(p, 0.0), lambda p: 0)
    write(tmp_path / "alternating.txt", time, wave)
    time, wave = waves(4, lambda p: 0.0, lambda p: 0.001 + {2: 0.002}.get(p, 0.0), lambda p: 0)
    write(tmp_path / "constant.txt", time, wave)
    residue.memory(tmp_path, VDD, 2)
    assert "error_mv = 3.0000" in capsys.readouterr().out


def test_memory_needs_a_judged_constant_period(tmp_path):
    levels = [0, 0, 0.45, 0, -0.45, 0, 0.45, 0, 0]
    time, wave = waves(len(levels), lambda p: levels[p] if 0 <= p < len(levels) else 0.0, lambda p: 0.001, lambda p: 0)
    write(tmp_path / "alternating.txt", time, wave)
    time, wave = waves(2, lambda p: 0.0, lambda p: 0.001, lambda p: 0)
    write(tmp_path / "constant.txt", time, wave)
    with pytest.raises(RecordError):
        residue.memory(tmp_path, VDD, 2)

def test_startup_counts_cycles(tmp_path, capsys):
    settle = 0.100 * np.exp(-np.arange(40) / 2.0)
    time, wave = waves(40, lambda p: 0.1, lambda p: -0.098 + settle[p] if 0 <= p < 40 else 0.0, lambda p: 1)
    write(tmp_path / "residue.txt", time, wave)
    residue.startup(tmp_path, VDD, 5 * residue.PERIOD)
    # 100 mV e^(-n/2) is within 4 mV from period 7 on, so periods 5 and 6 after the ramp lie outside
    assert "cycles = 2" in capsys.readouterr().out


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises((OSError, ngspice.SimulationError)):
        residue.settling(tmp_path, VDD, 2)
    (tmp_path / "residue.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ngspice.SimulationError):
        residue.settling(tmp_path, VDD, 2)


def test_timing_counts_wrong_decisions(tmp_path, capsys):
    # period 3 decided on the level that followed (D = +3 for a sampled 0.125 V, whose D is +1)
    vin = {2: 0.125, 3: 0.125, 4: -0.45}
    d = {2: 1, 3: 3, 4: -3}
    time, wave = waves(6, lambda p: vin.get(p, 0.0), lambda p: 4 * vin.get(p, 0.0) - d.get(p, 0) * 0.5,
                       lambda p: d.get(p, 0))
    write(tmp_path / "residue.txt", time, wave)
    residue.timing(tmp_path, VDD, 2)
    printed = capsys.readouterr().out
    assert "d_errors = 1" in printed and "error_mv = 0.0000" in printed


def test_startup_stuck_at_a_wrong_residue_fails(tmp_path):
    # settled, but 30 mV away from 4 Vin - D Vref
    time, wave = waves(20, lambda p: 0.1, lambda p: -0.07, lambda p: 1)
    write(tmp_path / "residue.txt", time, wave)
    with pytest.raises(RecordError):
        residue.startup(tmp_path, VDD, 5 * residue.PERIOD)
