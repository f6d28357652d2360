import numpy as np
import pytest

from joivane import residue, transfer
from joivane.measure import RecordError


def test_levels_cover_the_range_off_every_threshold():
    levels = transfer.levels(64)
    assert levels.size == 64
    assert levels[0] == pytest.approx(-0.4921875) and levels[-1] == pytest.approx(0.4921875)
    assert np.diff(levels) == pytest.approx(np.full(63, 0.015625))
    assert np.abs(levels[:, None] - residue.THRESHOLDS[None, :]).min() > 0.005


def test_input_steps_four_ns_after_clk_rise():
    text = transfer.points_of([0.0, 0.2], 0.9, 1)
    words = [float(word) for word in text.replace("\n+ ", " ").split()]
    assert words == pytest.approx([0.0, 0.9, 68e-9, 0.9, 69e-9, 1.0])


def judged(vin, gain=4.0, step=0.5, offset=0.0, vref=0.4995):
    vin = np.asarray(vin)
    d = np.searchsorted(residue.THRESHOLDS, vin) - 3
    instants = (np.arange(vin.size) + 2) * residue.PERIOD + 33.5e-9 + residue.JUDGE_DELAY
    return {"time": instants, "vin": vin, "d": d, "residue": gain * vin - d * step + offset,
            "vref": np.full(vin.size, vref)}


def test_fit_finds_gain_step_and_offset():
    at = judged(transfer.levels(32), gain=3.98, step=0.497, offset=0.001)
    gain, step, offset, misfit = transfer.fit(at["vin"], at["d"], at["residue"])
    assert (gain, step, offset) == pytest.approx((3.98, 0.497, 0.001), abs=1e-9)
    assert misfit < 1e-9


def test_fit_needs_more_than_one_segment():
    with pytest.raises(RecordError):
        transfer.fit([0.01, 0.02, 0.03, 0.04], [0, 0, 0, 0], [0.04, 0.08, 0.12, 0.16])


def test_figures_against_the_on_chip_vref():
    # a residue built on the nominal 0.5 V step is off by |D| x 0.5 mV against Vref = 0.4995 V
    at = judged(transfer.levels(16), step=0.5)
    rows, printed, worst = transfer.figures(at, 2, 16)
    assert printed["error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert printed["d_errors"] == 0 and abs(worst) > 0.3125
    assert printed["gain"] == pytest.approx(4.0) and printed["dac_step_mv"] == pytest.approx(500.0)
    assert rows.shape == (16, 5) and rows[0, 0] == pytest.approx(-468.75)


def test_a_wrong_decision_is_counted():
    at = judged(transfer.levels(16))
    at["d"][5] += 1
    assert transfer.figures(at, 2, 16)[1]["d_errors"] == 1


def test_a_missing_residue_fails():
    at = judged(transfer.levels(16))
    at = {name: values[1:] for name, values in at.items()}
    with pytest.raises(RecordError):
        transfer.figures(at, 2, 16)
