from pathlib import Path

import numpy as np
import pytest

from joivane import stress

CASES = Path(__file__).parent / "cases"
DECK = CASES / "stress_deck.sp"
STEP = 0.01e-9


def write_raw(path, time, nodes, binary=True):
    names = ["time"] + [f"v({name})" for name in nodes]
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([time] + list(nodes.values()))
    if binary:
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = [f" {point}\t{row[0]:.12e}\n" + "".join(f"\t{value:.12e}\n" for value in row[1:])
                for point, row in enumerate(table)]
        Path(path).write_text("\n".join(header) + "\nValues:\n" + "".join(rows))


def pulse(time, level, start, width, base=0.0):
    return np.where((time >= start) & (time < start + width), level, base)


def one_nfet(tmp_path, drain, gate, source):
    deck = tmp_path / "one.sp"
    deck.write_text("one device\nxm d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.end\n")
    time = np.arange(0, 20e-9, STEP)
    raw = tmp_path / "one.raw"
    write_raw(raw, time, {"d": drain(time), "g": gate(time), "s": source(time)})
    return deck, raw


def test_flatten_names_nodes_as_ngspice_does():
    devices = {device.name: device.nodes for device in stress.flatten(stress.read_deck(DECK))}
    assert devices == {
        "xdut.xone.xn": ("top", "bottom", "top", "0"),
        "xdut.xone.xc": ("top", "xdut.xone.inner"),
        "xdut.xone.xr": ("xdut.xone.inner", "vdd", "0"),
        "xdut.xtwo.xn": ("bottom", "top", "0", "0"),
        "xdut.xtwo.xc": ("bottom", "xdut.xtwo.inner"),
        "xdut.xtwo.xr": ("xdut.xtwo.inner", "vdd", "0"),
        "xload": ("bottom", "top", "0", "0"),
    }


def test_short_spike_counts_in_peak_not_in_held(tmp_path):
    # drain at 1.98 V throughout, gate spiking to 2.3 V for 0.5 ns: the spike is the peak, the drain the held value
    deck, raw = one_nfet(tmp_path, lambda t: np.full(t.size, 1.98), lambda t: pulse(t, 2.3, 5e-9, 0.5e-9),
                         lambda t: np.zeros(t.size))
    peak, held, worst_peaks, worst_helds = stress.scan(stress.flatten(stress.read_deck(deck)), *stress.read_raw(raw))
    assert peak == pytest.approx(2.3)
    assert held == pytest.approx(1.98)
    assert worst_peaks[0][2] == "xm (g-s)"
    assert worst_peaks[0][1] == pytest.approx(5e-9, abs=STEP)


def test_level_held_over_a_nanosecond_is_held(tmp_path):
    deck, raw = one_nfet(tmp_path, lambda t: np.full(t.size, 1.98), lambda t: pulse(t, 2.1, 5e-9, 1.5e-9),
                         lambda t: np.zeros(t.size))
    _, held, _, worst_helds = stress.scan(stress.flatten(stress.read_deck(deck)), *stress.read_raw(raw))
    assert held == pytest.approx(2.1)
    assert worst_helds[0][2] == "xm (g-s)"


def test_below_ground_counts_by_magnitude(tmp_path):
    # a source kicked 0.2 V below ground under a drain at 1.98 V reads 2.18 V, not 1.78 V
    deck, raw = one_nfet(tmp_path, lambda t: np.full(t.size, 1.98), lambda t: np.zeros(t.size),
                         lambda t: pulse(t, -0.2, 8e-9, 0.3e-9))
    peak, _, worst_peaks, _ = stress.scan(stress.flatten(stress.read_deck(deck)), *stress.read_raw(raw))
    assert peak == pytest.approx(2.18)
    assert worst_peaks[0][2] == "xm (d-s)"


@pytest.mark.parametrize("order", [(2.25, 2.05), (2.05, 2.25)])
def test_worst_device_in_both_orders(tmp_path, order):
    deck = tmp_path / "two.sp"
    deck.write_text("two devices\nxa a 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\nxb b 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.end\n")
    time = np.arange(0, 10e-9, STEP)
    raw = tmp_path / "two.raw"
    write_raw(raw, time, {"a": pulse(time, order[0], 2e-9, 2e-9), "b": pulse(time, order[1], 2e-9, 2e-9)})
    peak, held, worst_peaks, worst_helds = stress.scan(stress.flatten(stress.read_deck(deck)), *stress.read_raw(raw))
    assert peak == pytest.approx(2.25)
    assert held == pytest.approx(2.25)
    expected = "xa" if order[0] > order[1] else "xb"
    assert worst_peaks[0][2].startswith(expected) and worst_helds[0][2].startswith(expected)


def test_window_leaves_out_the_start(tmp_path):
    deck, raw = one_nfet(tmp_path, lambda t: np.full(t.size, 1.8), lambda t: pulse(t, 2.5, 1e-9, 0.2e-9),
                         lambda t: np.zeros(t.size))
    peak, _, _, _ = stress.scan(stress.flatten(stress.read_deck(deck)), *stress.read_raw(raw), start=4e-9)
    assert peak == pytest.approx(1.8)


def test_ascii_raw_reads_as_binary(tmp_path):
    time = np.arange(0, 2e-9, 0.1e-9)
    wave = {"a": np.sin(time * 1e9), "b.c": np.cos(time * 1e9)}
    write_raw(tmp_path / "binary.raw", time, wave)
    write_raw(tmp_path / "ascii.raw", time, wave, binary=False)
    binary, ascii_ = stress.read_raw(tmp_path / "binary.raw"), stress.read_raw(tmp_path / "ascii.raw")
    assert np.allclose(binary[0], ascii_[0])
    for name in wave:
        assert np.allclose(binary[1][name], ascii_[1][name])


def test_missing_node_fails(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("one device\nxm d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.end\n")
    time = np.arange(0, 5e-9, STEP)
    write_raw(tmp_path / "one.raw", time, {"d": np.ones(time.size), "g": np.ones(time.size)})
    with pytest.raises(stress.StressError, match="not in the raw file"):
        stress.scan(stress.flatten(stress.read_deck(deck)), *stress.read_raw(tmp_path / "one.raw"))


def test_truncated_raw_fails(tmp_path):
    time = np.arange(0, 5e-9, STEP)
    write_raw(tmp_path / "full.raw", time, {"d": np.ones(time.size)})
    data = (tmp_path / "full.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(stress.StressError, match="bytes of data"):
        stress.read_raw(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_text("Title: nothing here\n")
    with pytest.raises(stress.StressError, match="no Binary or Values"):
        stress.read_raw(tmp_path / "garbled.raw")


@pytest.mark.parametrize("body, message", [
    ("xu a b missing_cell\n", "doesn't define"),
    (".subckt two a b\nxm a b a b sky130_fd_pr__nfet_01v8\n.ends\nxu a two\n", "has 1 nodes"),
    ("r1 a b 1k\n", "no kit device"),
])
def test_bad_deck_fails(tmp_path, body, message):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\n" + body + ".end\n")
    time = np.arange(0, 5e-9, STEP)
    write_raw(tmp_path / "bad.raw", time, {"a": np.ones(time.size), "b": np.ones(time.size)})
    with pytest.raises(stress.StressError, match=message):
        stress.scan(stress.flatten(stress.read_deck(deck)), *stress.read_raw(tmp_path / "bad.raw"))


def test_command_prints_figures_and_fails_on_error(tmp_path, capsys):
    deck, raw = one_nfet(tmp_path, lambda t: np.full(t.size, 1.98), lambda t: np.zeros(t.size),
                         lambda t: np.zeros(t.size))
    assert stress.main(["--deck", str(deck), "--raw", str(raw)]) == 0
    printed = capsys.readouterr().out
    assert "peak_v = 1.9800" in printed and "held_v = 1.9800" in printed and "devices_scanned = 1" in printed
    assert stress.main(["--deck", str(deck), "--raw", str(tmp_path / "none.raw")]) == 1
    assert stress.main(["--deck", str(deck), "--raw", str(raw), "--within", "xnothing"]) == 1


def test_block_of_joins_repeated_instances():
    assert stress.block_of("xadc.xcore.xflash.xs12.xc.xmlp1", 4) == "xadc.xcore.xflash.xs*"
    assert stress.block_of("xadc.xcore.xstage1.xbootp.xmswitch1", 4) == "xadc.xcore.xstage1.xbootp"
    assert stress.block_of("xadc.xcore.xclock.xmphi1drvp", 4) == "xadc.xcore.xclock"
    assert stress.block_of("xload", 2) == "(top)"
