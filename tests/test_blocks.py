import numpy as np
import pytest

from joivane import blocks
from joivane.measure import RecordError

VDD = 1.8
PERIOD = 64e-9


def amplify_waves(inputs, r_in=3.98, r_dac=0.99, beta=0.16, offset=0.001, tau=4e-9, vref=0.5, step=0.05e-9):
    """Waveforms of the MDAC record with linear settling, the summing node following charge conservation."""
    time = np.arange(0, (len(inputs) + 1) * PERIOD, step)
    phase = time % PERIOD
    sample = np.floor((time - 33.5e-9) / PERIOD).astype(int)
    elapsed = time - 33.5e-9 - sample * PERIOD
    amplifying = (sample >= 0) & (sample < len(inputs)) & (elapsed < 32e-9)
    wave = {"phi2": np.where(amplifying, VDD, 0.0), "phi1e": np.where((phase > 2.5e-9) & (phase < 32.2e-9), VDD, 0.0),
            "cmp2": np.where(phase < 10e-9, VDD, 0.0), "vrefp": np.full(time.size, 0.9 + vref / 2),
            "vrefn": np.full(time.size, 0.9 - vref / 2)}
    held = np.array(inputs)[np.minimum((time // PERIOD).astype(int), len(inputs) - 1)]
    sampled = np.array(inputs)[np.clip(sample, 0, len(inputs) - 1)]
    wave["vinp"], wave["vinn"] = 0.9 + held / 2, 0.9 - held / 2
    thresholds = (np.arange(6) - 2.5) * vref / 4
    ones = (sampled[:, None] > thresholds).sum(axis=1)
    for bit in range(6):
        wave[f"t{bit}"] = np.where(ones > bit, VDD, 0.0)
    charge = r_in * sampled - r_dac * (ones - 3) * vref + offset
    vout = np.where(amplifying, charge / (1 + 1 / (2000 * beta)) * (1 - np.exp(-elapsed / tau)), 0.0)
    vx = np.where(amplifying, (vout - charge) * beta, 0.0)
    wave |= {"outp": 0.9 + vout / 2, "outn": 0.9 - vout / 2, "sump": 0.9 + vx / 2, "sumn": 0.9 - vx / 2}
    return time, wave


@pytest.mark.parametrize("beta, tau", [(0.16, 4e-9), (0.08, 8e-9)])
def test_fit_recovers_the_mdac(beta, tau):
    time, wave = amplify_waves(blocks.MDAC_INPUTS, beta=beta, tau=tau)
    found = blocks.mdac_fit(time, wave, VDD)
    assert found["r_in"] == pytest.approx(3.98, abs=1e-3)
    assert found["r_dac"] == pytest.approx(0.99, abs=1e-3)
    assert found["beta"] == pytest.approx(beta, rel=1e-3)
    assert found["offset"] == pytest.approx(0.001, abs=1e-4)
    assert found["tau"] == pytest.approx(tau, rel=0.02)
    assert found["t_amplify"] == pytest.approx(30.5e-9, abs=0.1e-9)
    assert [check[1] for check in found["checks"]] == [0, 3, -1]


def test_fit_needs_three_different_phases():
    time, wave = amplify_waves([0.03, 0.03, 0.03])
    with pytest.raises(RecordError):
        blocks.mdac_fit(time, wave, VDD)


def test_slow_settling_is_not_taken_for_fast():
    time, wave = amplify_waves(blocks.MDAC_INPUTS, tau=16e-9)
    assert blocks.mdac_fit(time, wave, VDD)["tau"] == pytest.approx(16e-9, rel=0.02)


def test_residue_that_does_not_move_fails():
    time, wave = amplify_waves(blocks.MDAC_INPUTS)
    wave["outp"], wave["outn"] = np.full(time.size, 0.9), np.full(time.size, 0.9)
    with pytest.raises(RecordError):
        blocks.mdac_fit(time, wave, VDD)


def test_missing_figure_is_named():
    with pytest.raises(RecordError, match="trip_f1"):
        blocks.need({"trip_f0": 0.001}, ["trip_f0", "trip_f1"], "flash")


def test_flash_seed_goes_ahead_of_the_header():
    # ngspice keeps the first seed it reads, and the header carries signoff's own
    corner = {"header": "header.spice", "netlist": "cells.spice", "vrefp": 1.15, "vrefn": 0.65}
    lines = blocks.flash_deck(corner, 2, True, seed=3).split("\n")
    assert lines[1] == ".option seed=3"
    assert lines.index(".option seed=3") < lines.index(".include header.spice")
    assert ".option seed" not in blocks.flash_deck(corner, 2, True)
