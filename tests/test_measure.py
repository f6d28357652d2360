import numpy as np
import pytest

from joivane.measure import (RecordError, codes_of_sine, dnl_lsb, ideal_residue, sndr_db, spur_dbfs,
                             worst_residue_error_mv)

# SNDR

@pytest.mark.parametrize("phase", [0.0, 1.3])
def test_ideal_quantizer_long_record(phase):
    codes = codes_of_sine(4096, 655, -1.0, phase)
    assert sndr_db(codes, 655) == pytest.approx(42.65, abs=0.05)


def test_two_tone_ratio_is_exact():
    time = np.arange(64)
    record = np.sin(2 * np.pi * 11 * time / 64) + 0.1 * np.sin(2 * np.pi * 5 * time / 64)
    assert sndr_db(record, 11) == pytest.approx(20.0, abs=1e-9)


def test_power_not_amplitude():
    # A spur at half the tone amplitude is 6.02 dB down, not 3.01 dB
    time = np.arange(256)
    record = np.sin(2 * np.pi * 13 * time / 256) + 0.5 * np.sin(2 * np.pi * 40 * time / 256)
    assert sndr_db(record, 13) == pytest.approx(6.0206, abs=1e-3)


def test_wrong_bin_is_caught():
    codes = codes_of_sine(64, 11)
    assert sndr_db(codes, 11) > 40
    assert sndr_db(codes, 21) < 0


def test_sign_of_record_does_not_matter():
    codes = codes_of_sine(64, 11)
    assert sndr_db(-codes, 11) == pytest.approx(sndr_db(codes, 11))


@pytest.mark.parametrize("bad, tone_bin", [([], 11), ([1.0, np.nan] * 32, 11), ("abc", 11),
                                           (np.ones((8, 8)), 3), (list(range(64)), 40), (list(range(64)), 16)])
def test_garbled_record_fails(bad, tone_bin):
    with pytest.raises(RecordError):
        sndr_db(bad, tone_bin)

# SPURS

def test_full_scale_sine_is_zero_dbfs():
    time = np.arange(1024)
    assert spur_dbfs(64 + 64 * np.sin(2 * np.pi * 37 * time / 1024 + 0.4), 37) == pytest.approx(0.0, abs=1e-9)


def test_nyquist_cosine_is_not_doubled():
    # 0.5 (-1)^n has a power of 0.25 against 2048 for the full-scale sine of 128 codes
    record = 64 + 0.5 * (-1.0) ** np.arange(1024)
    assert spur_dbfs(record, 512) == pytest.approx(10 * np.log10(0.25 / 2048), abs=1e-9)


def test_spur_below_the_tone():
    time = np.arange(2048)
    record = 64 + 57 * np.sin(2 * np.pi * 101 * time / 2048) + 0.064 * np.sin(2 * np.pi * 923 * time / 2048)
    assert spur_dbfs(record, 923) == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("spur_bin", [0, 513, -1])
def test_spur_outside_the_record_fails(spur_bin):
    with pytest.raises(RecordError):
        spur_dbfs(np.zeros(1024), spur_bin)

# DNL

def test_ramp_of_ideal_quantizer_has_no_dnl():
    codes = np.repeat(np.arange(128), 16)
    dnl, missing = dnl_lsb(codes)
    assert np.allclose(dnl, 0) and missing == []


def test_wide_and_missing_codes():
    counts = np.full(128, 16)
    counts[40], counts[41] = 32, 0
    codes = np.repeat(np.arange(128), counts)
    dnl, missing = dnl_lsb(codes)
    assert dnl[40 - 1] == pytest.approx(1.0) and dnl[41 - 1] == pytest.approx(-1.0)
    assert missing == [41]


@pytest.mark.parametrize("bad", [[], [0.5] * 1000, [128] * 1000, [1, 2, 3]])
def test_bad_codes_fail(bad):
    with pytest.raises(RecordError):
        dnl_lsb(bad)

# RESIDUE

def test_residue_on_chip_reference():
    # The ladder current pulls Vref below 0.5 V; the error is judged against the Vref measured on chip
    vref = 0.4875
    vin = np.array([0.49, -0.49, 0.07, -0.07])
    d = np.array([3, -3, 1, -1])
    residue = ideal_residue(vin, d, vref)
    assert worst_residue_error_mv(residue, vin, d, vref)[0] == pytest.approx(0.0, abs=1e-9)
    assert worst_residue_error_mv(residue, vin, d, 0.5)[0] == pytest.approx(37.5, abs=1e-9)


def test_residue_sign_of_d():
    vin, d = np.array([0.3]), np.array([2])
    assert worst_residue_error_mv(ideal_residue(vin, -d, 0.5), vin, d, 0.5)[0] == pytest.approx(2000.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_residue_both_orders(order):
    vin = np.array([0.1, 0.1])
    d = np.array([0, 0])
    offsets = np.array([0.002, -0.005])[list(order)]
    error, index = worst_residue_error_mv(ideal_residue(vin, d, 0.5) + offsets, vin, d, 0.5)
    assert error == pytest.approx(5.0)
    assert offsets[index] == pytest.approx(-0.005)


@pytest.mark.parametrize("residue, vin, d, vref", [([0.1], [0.1, 0.2], [0, 0], 0.5), ([0.1], [0.1], [4], 0.5),
                                                   ([0.1], [0.1], [0.5], 0.5), ([0.1], [0.1], [0], 0.0),
                                                   ([], [], [], 0.5)])
def test_garbled_residue_fails(residue, vin, d, vref):
    with pytest.raises(RecordError):
        worst_residue_error_mv(residue, vin, d, vref)
