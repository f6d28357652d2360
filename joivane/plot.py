import json
import sys
from pathlib import Path

import numpy as np

from joivane.measure import sndr_db


def tone_record(run_folder):
    """The coherent record of a tone run, its FFT bin and corner, from the codes.csv and record.json that it wrote."""
    found = sorted(Path(run_folder).rglob("codes.csv"))
    if len(found) != 1:
        raise SystemExit(f"plot: expected one codes.csv under {run_folder}, found {len(found)}")
    described = found[0].with_name("record.json")
    if not described.exists():
        raise SystemExit(f"plot: {described} is missing, so the record in {found[0]} cannot be placed")
    record = json.loads(described.read_text())
    codes = np.loadtxt(found[0], ndmin=1)
    first, samples = int(record["settling"]), int(record["samples"])
    if codes.size < first + samples:
        raise SystemExit(f"plot: {found[0]} holds {codes.size} codes, fewer than {first} settling and {samples} samples")
    return codes[first:first + samples], int(record["bin"]), record["corner"], found[0]


def spectrum(run_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, tone_bin, corner, source = tone_record(run_folder)
    samples = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power, 1e-12) / power[tone_bin])
    frequency = np.arange(power.size) * 15.625 / samples

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.stem(frequency[1:], power_db[1:], basefmt=" ", bottom=-80)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Power (dBc)")
    axis.set_ylim(-80, 5)
    axis.set_title(f"{samples}-sample conversion, transistors, {corner}: SNDR {sndr_db(codes, tone_bin):.1f} dB", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out} from {source}")


def transfer_record(run_folder):
    """The residue transfer of a run: its rows (vin_mv, d, residue_mv, ideal_mv, error_mv) and its corner."""
    found = sorted(Path(run_folder).rglob("transfer.csv"))
    if len(found) != 1:
        raise SystemExit(f"plot: expected one transfer.csv under {run_folder}, found {len(found)}")
    described = found[0].with_name("transfer.json")
    if not described.exists():
        raise SystemExit(f"plot: {described} is missing, so the corner of {found[0]} is not known")
    record = json.loads(described.read_text())
    rows = np.loadtxt(found[0], delimiter=",", skiprows=1, ndmin=2)
    if rows.shape != (int(record["points"]), 5):
        raise SystemExit(f"plot: {found[0]} holds {rows.shape[0]} rows of {rows.shape[1]}, not {record['points']} of 5")
    return rows, record["corner"], found[0]


def transfer(run_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows, corner, source = transfer_record(run_folder)
    vin, d, residue, ideal, error = rows.T
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.2]})
    for code in np.unique(d):
        segment = d == code
        top.plot(vin[segment], ideal[segment], color="0.6", linewidth=1)
    for axis in (top, bottom):
        for threshold in (-312.5, -187.5, -62.5, 62.5, 187.5, 312.5):
            axis.axvline(threshold, color="0.75", linestyle=":", linewidth=0.8)
    top.plot(vin, residue, "o", markersize=3, color="tab:blue")
    top.set_ylabel("Residue (mV)")
    top.set_title(f"Stage-1 residue transfer, transistors with the extracted core, {corner}", fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(vin, residue - ideal, "o-", markersize=3, linewidth=0.8, color="tab:red")
    bottom.set_xlabel("Held differential input (mV)")
    bottom.set_ylabel("Residue - (4 Vin - D Vref) (mV)", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out} from {source}")


def model_parameters(run_folder, corner="tt"):
    """The parameters that a model bench run wrote at one corner, with its random terms set to zero."""
    from joivane.model import Parameters

    found = [path for path in sorted(Path(run_folder).rglob("parameters.json"))
             if json.loads(path.read_text()).get("corner") == corner]
    if len(found) != 1:
        raise SystemExit(f"plot: expected one parameters.json of corner {corner} under {run_folder}, found {len(found)}")
    values = json.loads(found[0].read_text())["parameters"]
    values |= {name: 0.0 for name in ("cap_sigma", "stage1_sigma", "flash_sigma")}
    return Parameters.from_dict(values), found[0]


def dnl_inl(run_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from joivane.measure import dnl_lsb
    from joivane.model import convert, no_mismatch, ramp

    parameters, source = model_parameters(run_folder)
    dnl, missing = dnl_lsb(convert(ramp(256), parameters, no_mismatch())[0])
    inl = np.cumsum(dnl)
    codes = np.arange(1, 127)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    upper.step(codes, dnl, where="mid", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.step(codes, inl, where="mid", linewidth=0.8, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(f"Model, slow ramp, tt, systematic errors only: DNL {np.abs(dnl).max():.3f}, "
                    f"INL {np.abs(inl).max():.3f} LSB, {len(missing)} missing", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out} from {source}")


if __name__ == "__main__":
    plots = {"spectrum": spectrum, "transfer": transfer, "dnl_inl": dnl_inl}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        raise SystemExit("usage: python3 -m joivane.plot spectrum|transfer|dnl_inl RUN_FOLDER OUT.png")
    plots[sys.argv[1]](sys.argv[2], sys.argv[3])
