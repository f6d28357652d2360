from pathlib import Path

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


CORNER = {"name": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8, "vcm": 0.9, "vrefp": 1.15,
          "vrefn": 0.65}
SETTLING = {"slew": 1e12, "tau": 4e-9}


def test_flash_seed_goes_ahead_of_the_header():
    # ngspice keeps the first seed it reads, and the header carries signoff's own
    lines = blocks.flash_deck(CORNER, True, SETTLING, seed=3).split("\n")
    assert lines[1] == ".option seed=3"
    assert lines.index(".option seed=3") < lines.index(".include header.spice")
    assert ".option seed" not in blocks.flash_deck(CORNER, True, SETTLING)


def test_flash_residue_starts_at_the_deck_own_phi2():
    lines = blocks.flash_deck(CORNER, False, SETTLING).split("\n")
    source = next(line for line in lines if line.startswith("vp_f31 "))
    assert source.split("pwl(")[1].startswith("0 {vcm} {phi2_at} {vcm} {phi2_at + 2.5000e-10}")
    assert "residue_at((15/16*(vrefp - vrefn) + off_f31), 2.5000e-10)" in source
    assert "residue_at((-7/16*(vrefp - vrefn) + off_f9)" in next(line for line in lines if line.startswith("vn_f9 "))

    # phi2_at is measured and set before the search starts
    assert lines.index("alterparam phi2_at = $phi2_found") < next(index for index, line in enumerate(lines)
                                                                   if line.startswith("repeat"))


def test_flash_slices_pair_on_their_taps():
    lines = blocks.flash_deck(CORNER, False, SETTLING).split("\n")
    assert sum(line.startswith("xlad_") for line in lines) == len(blocks.FLASH_SLICES) // 2
    assert " res_p_f5 res_n_f5 tap5_5 tap27_5 " in next(line for line in lines if line.startswith("xin_f5 "))
    assert " res_p_f27 res_n_f27 tap27_5 tap5_5 " in next(line for line in lines if line.startswith("xin_f27 "))


def test_settled_residue_follows_the_model():
    # Slews at 0.1 V/ns until 0.4 V remain, then settles with 4 ns
    assert blocks.settled(0.6, 1e8, 4e-9, 1e-9) == pytest.approx(0.1)
    assert blocks.settled(0.6, 1e8, 4e-9, 10e-9) == pytest.approx(0.6 - 0.4 * np.exp(-2))
    assert blocks.settled(-0.2, 1e8, 4e-9, 4e-9) == pytest.approx(-0.2 * (1 - np.exp(-1)))


LEVELS = (np.array(blocks.FLASH_SLICES) - 16) / 16 * 0.5


def flash_printout(searched, thresholds=LEVELS, phi2=37e-9, cmp2=61e-9):
    lines = [f"trip_f{index} = {value}" for index, value in zip(blocks.FLASH_SLICES, searched)]
    lines += [f"threshold_f{index} = {value}" for index, value in zip(blocks.FLASH_SLICES, thresholds)]
    return "\n".join(lines + [f"phi2_at = {phi2}", f"cmp2_at = {cmp2}"])


def test_flash_trips_are_the_residue_at_the_decision(monkeypatch, tmp_path):
    # cmp2 rises two time constants after phi2, so a residue aimed at level + 10 mV stands at 0.8647 of it
    monkeypatch.setattr(blocks.ngspice, "run", lambda *arguments: flash_printout(np.full(8, 0.010)))
    found = blocks.flash(CORNER, tmp_path, SETTLING | {"tau": 12e-9}, mismatch=False)
    expected = (LEVELS + 0.010) * (1 - np.exp(-2)) - LEVELS
    assert found["flash_measured"] == pytest.approx(list(expected), abs=1e-9)
    assert found["flash_window"] == pytest.approx(24e-9)


def test_flash_shifts_are_taken_against_each_threshold(monkeypatch, tmp_path):
    # Outward by 1 mV per 100 mV of threshold, with each ladder tap 2 mV inside its nominal level
    searched = LEVELS * 0.01
    thresholds = LEVELS - np.sign(LEVELS) * 0.002
    monkeypatch.setattr(blocks.ngspice, "run", lambda *arguments: flash_printout(searched, thresholds, cmp2=66e-9))
    measured = blocks.flash(CORNER, tmp_path, SETTLING, mismatch=False)["flash_measured"]
    settled_share = 1 - np.exp(-29 / 4)
    assert measured == pytest.approx(list(LEVELS * 1.01 * settled_share - thresholds), abs=1e-9)
    assert measured[-1] > measured[-2] > 0 > measured[1] > measured[0]


def test_flash_spread_is_about_each_slice_own_mean(monkeypatch, tmp_path):
    # A run without mismatch first, then two draws of each slice 3 mV either side of a mean of their own
    runs = iter([flash_printout(LEVELS * 0.01), flash_printout(LEVELS * 0.02 + 0.003), flash_printout(LEVELS * 0.02 - 0.003)])
    decks = []
    monkeypatch.setattr(blocks.ngspice, "run", lambda text, *arguments: decks.append(text) or next(runs))
    found = blocks.flash(CORNER, tmp_path, SETTLING | {"slew": 1e15, "tau": 1e-12}, mismatch=True, runs=2)
    assert found["flash_sigma"] == pytest.approx(0.003 * np.sqrt(2), rel=1e-6)
    assert found["flash_measured"] == pytest.approx(list(LEVELS * 0.01), abs=1e-9)
    assert found["flash_draw_mean"] == pytest.approx(list(LEVELS * 0.02), abs=1e-9)
    assert "MC_MM_SWITCH=1" not in decks[0] and all("MC_MM_SWITCH=1" in deck for deck in decks[1:])


def test_flash_shifts_interpolate_between_slices():
    measured = [-0.004, -0.003, -0.002, -0.001, 0.001, 0.002, 0.003, 0.004]
    shifts = blocks.flash_shifts(measured)
    assert len(shifts) == 31
    assert shifts[0] == -0.004 and shifts[30] == 0.004 and shifts[4] == -0.003
    assert shifts[2] == pytest.approx(-0.0035) and shifts[15] == pytest.approx(0.0)


@pytest.mark.parametrize("printout", [flash_printout(np.zeros(8), cmp2=45e-9), flash_printout(np.zeros(8), cmp2=72e-9),
                                      flash_printout(np.zeros(8)).replace("cmp2_at", "cmp2_late"),
                                      flash_printout(np.zeros(8)).replace("trip_f23", "trip_missing")])
def test_flash_decision_outside_amplify_or_unread_fails(monkeypatch, tmp_path, printout):
    monkeypatch.setattr(blocks.ngspice, "run", lambda *arguments: printout)
    with pytest.raises(RecordError):
        blocks.flash(CORNER, tmp_path, SETTLING, mismatch=False)


def stage1_printout(offsets_mv):
    names = ["offset_mv", "offset_t2_mv", "offset_t4_mv"]
    return "\n".join(f"{name} = {value}" for name, value in zip(names, offsets_mv))


def test_stage1_runs_the_bench_deck_under_the_corner_header(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(blocks.ngspice, "run", lambda text, *arguments: decks.append(text) or stage1_printout([1] * 3))
    blocks.stage1(CORNER, tmp_path, mismatch=True, runs=2)
    bench = (Path(blocks.ROOT) / blocks.STAGE1_BENCH).read_text().split("\n", 1)[1]
    assert len(decks) == 3 and all(deck.endswith(bench) for deck in decks)
    assert ".include header.spice" in decks[0] and "MC_MM_SWITCH=1" not in decks[0]
    assert decks[2].split("\n")[1] == ".option seed=2" and "MC_MM_SWITCH=1" in decks[2]


def test_stage1_offsets_mirror_the_searched_comparators(monkeypatch, tmp_path):
    # Nominal t0, t2 and t4 at -3, -1 and +2 mV; t5, t3 and t1 are their mirror images
    runs = iter([stage1_printout([-3, -1, 2]), stage1_printout([10, 4, 0]), stage1_printout([2, -4, -8])])
    monkeypatch.setattr(blocks.ngspice, "run", lambda *arguments: next(runs))
    found = blocks.stage1(CORNER, tmp_path, mismatch=True, runs=2)
    assert found["stage1_offsets"] == pytest.approx([-0.003, -0.002, -0.001, 0.001, 0.002, 0.003])

    # Two draws 4 mV either side of each comparator's own mean
    assert found["stage1_sigma"] == pytest.approx(0.004 * np.sqrt(2), rel=1e-9)
    assert found["stage1_draw_mean"] == pytest.approx([0.006, 0.0, -0.004])


def test_stage1_comparator_that_printed_nothing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.ngspice, "run", lambda *arguments: stage1_printout([1, 2]))
    with pytest.raises(RecordError, match="offset_t4_mv"):
        blocks.stage1(CORNER, tmp_path, mismatch=False)
