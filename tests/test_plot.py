import json

import numpy as np
import pytest

from joivane import plot


def write_run(folder, codes, record):
    run = folder / "spec/tone/tt"
    run.mkdir(parents=True)
    (run / "codes.csv").write_text("\n".join(map(str, codes)) + "\n")
    if record is not None:
        (run / "record.json").write_text(json.dumps(record))


def test_record_skips_the_settling_codes(tmp_path):
    codes = [0, 1, 2, 3] + list(range(100, 132))
    write_run(tmp_path, codes, {"settling": 4, "samples": 32, "bin": 5, "corner": "tt"})
    record, tone_bin, corner, _ = plot.tone_record(tmp_path)
    assert list(record) == list(range(100, 132)) and tone_bin == 5 and corner == "tt"


def test_short_or_undescribed_records_fail(tmp_path):
    write_run(tmp_path / "short", [1, 2, 3], {"settling": 4, "samples": 32, "bin": 5, "corner": "tt"})
    with pytest.raises(SystemExit):
        plot.tone_record(tmp_path / "short")
    write_run(tmp_path / "bare", list(range(36)), None)
    with pytest.raises(SystemExit):
        plot.tone_record(tmp_path / "bare")


def test_garbled_codes_fail(tmp_path):
    write_run(tmp_path, ["12", "x7"], {"settling": 0, "samples": 2, "bin": 1, "corner": "tt"})
    with pytest.raises(ValueError):
        plot.tone_record(tmp_path)


def write_transfer(folder, rows, record):
    run = folder / "spec/residue_transfer/tt"
    run.mkdir(parents=True)
    lines = ["vin_mv,d,residue_mv,ideal_mv,error_mv"] + [",".join(map(str, row)) for row in rows]
    (run / "transfer.csv").write_text("\n".join(lines) + "\n")
    if record is not None:
        (run / "transfer.json").write_text(json.dumps(record))


def test_transfer_rows_and_corner(tmp_path):
    rows = [[-100.0, -1, 100.0, 100.5, 0.5], [100.0, 1, -100.0, -100.5, 0.5]]
    write_transfer(tmp_path, rows, {"corner": "tt", "points": 2})
    found, corner, _ = plot.transfer_record(tmp_path)
    assert found.shape == (2, 5) and found[1, 1] == 1 and corner == "tt"


def test_transfer_without_its_record_or_short_fails(tmp_path):
    rows = [[-100.0, -1, 100.0, 100.5, 0.5]]
    write_transfer(tmp_path / "bare", rows, None)
    with pytest.raises(SystemExit):
        plot.transfer_record(tmp_path / "bare")
    write_transfer(tmp_path / "short", rows, {"corner": "tt", "points": 64})
    with pytest.raises(SystemExit):
        plot.transfer_record(tmp_path / "short")


def write_parameters(folder, corner, values):
    run = folder / f"spec/model/{corner}"
    run.mkdir(parents=True)
    (run / "parameters.json").write_text(json.dumps({"corner": corner, "parameters": values}))


def test_model_plot_takes_the_typical_run_without_mismatch(tmp_path):
    from test_model import IDEAL
    write_parameters(tmp_path, "tt", IDEAL | {"flash_sigma": 0.005, "cap_sigma": 0.001})
    write_parameters(tmp_path, "ss_hot", IDEAL | {"tau": 2e-9})
    parameters, source = plot.model_parameters(tmp_path)
    assert parameters.flash_sigma == 0 and parameters.cap_sigma == 0 and "tt" in str(source)


def test_model_plot_without_a_typical_run_fails(tmp_path):
    from test_model import IDEAL
    write_parameters(tmp_path, "ss_hot", IDEAL)
    with pytest.raises(SystemExit):
        plot.model_parameters(tmp_path)
