import numpy as np

CODES = 128


class RecordError(ValueError):
    """A record that can't be measured."""


def _record(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise RecordError(f"{name}: needs a one-dimensional record, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise RecordError(f"{name}: holds a value that is not finite")
    return array


def sndr_db(samples, tone_bin):
    """SNDR of a coherent record: tone power at tone_bin over every other bin but DC."""
    record = _record(samples, "sndr_db")
    n = record.size
    if n < 8:
        raise RecordError(f"sndr_db: {n} samples is too short a record")
    if not 0 < tone_bin < n // 2:
        raise RecordError(f"sndr_db: tone bin {tone_bin} lies outside 1..{n // 2 - 1}")
    if np.gcd(int(tone_bin), n) != 1:
        raise RecordError(f"sndr_db: bin {tone_bin} shares a factor with {n} samples, so the record is not coherent")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("sndr_db: the record has no error power at all")
    return 10 * np.log10(signal / rest)


def spur_dbfs(samples, spur_bin, full=CODES):
    """Power in one bin of a coherent record over that of a full-scale sine (amplitude full / 2), in dB.

    The bin at half the record length holds a cosine at fs/2 alone, so it is not doubled as the others are."""
    record = _record(samples, "spur_dbfs")
    n = record.size
    if not 0 < spur_bin <= n // 2:
        raise RecordError(f"spur_dbfs: bin {spur_bin} lies outside 1..{n // 2}")
    spectrum = np.fft.rfft(record - record.mean())
    power = np.abs(spectrum[spur_bin]) ** 2 / n ** 2
    if 2 * spur_bin != n:
        power *= 2
    full_scale = (full / 2) ** 2 / 2
    return 10 * np.log10(max(power, 1e-30) / full_scale)


def codes_of_sine(n, tone_bin, amplitude_dbfs=-1.0, phase=0.0, bits=7):
    """Codes of an ideal mid-rise quantizer for a coherent sine, with full scale at 0 dBFS."""
    full = 2 ** bits
    amplitude = full / 2 * 10 ** (amplitude_dbfs / 20)
    time = np.arange(n)
    level = full / 2 + amplitude * np.sin(2 * np.pi * tone_bin * time / n + phase)
    return np.clip(np.floor(level), 0, full - 1).astype(int)


def dnl_lsb(codes, full=CODES):
    """DNL of each inner code from the histogram of a slow uniform ramp, and the codes that never occur."""
    record = _record(codes, "dnl_lsb")
    if np.any(record != np.round(record)) or record.min() < 0 or record.max() >= full:
        raise RecordError(f"dnl_lsb: codes must be whole numbers in 0..{full - 1}")
    counts = np.bincount(record.astype(int), minlength=full)
    inner = counts[1:-1]
    if inner.sum() < 4 * (full - 2):
        raise RecordError(f"dnl_lsb: {inner.sum()} inner hits are too few for {full - 2} inner codes")
    dnl = inner / inner.mean() - 1
    missing = [code + 1 for code in np.flatnonzero(inner == 0)]
    return dnl, missing


def ideal_residue(vin, d, vref):
    """Residue of the gain-of-4 MDAC: 4 Vin - D Vref."""
    return 4 * np.asarray(vin, dtype=float) - np.asarray(d, dtype=float) * vref


def worst_residue_error_mv(residue, vin, d, vref):
    """Largest absolute error of a measured residue against the ideal one, in mV, and its index."""
    residue = _record(residue, "residue")
    vin = _record(vin, "vin")
    d = _record(d, "d")
    if not residue.size == vin.size == d.size:
        raise RecordError("residue, vin and d must be of one length")
    if np.any(np.abs(d) > 3) or np.any(d != np.round(d)):
        raise RecordError("d must be a whole number in -3..3")
    if not np.isfinite(vref) or vref <= 0:
        raise RecordError(f"vref must be positive, got {vref}")
    error = 1000 * np.abs(residue - ideal_residue(vin, d, vref))
    index = int(np.argmax(error))
    return float(error[index]), index
