import io

import pytest

from joivane import ngspice


class Chunks(io.StringIO):
    """A stream that hands out a few characters at a time, as a pipe does."""

    def read(self, size=-1):
        return super().read(min(size, 7) if size > 0 else size)


def test_progress_follows_lines_rewritten_with_carriage_returns():
    output = "Circuit: test\n Reference value :  6.4e-08\r Reference value :  1.28000e-07\rpower = 1e-3\n"
    seen = []
    text = "".join(ngspice._follow(Chunks(output), seen.append))
    assert text == output
    assert seen == [pytest.approx(64e-9), pytest.approx(128e-9)]


def test_garbled_progress_is_ignored():
    seen = []
    "".join(ngspice._follow(Chunks(" Reference value :  abc\r Reference val 1e-9\r"), seen.append))
    assert seen == []


def test_measures_read_name_equals_number():
    assert ngspice.measures("power_vdda = -1.5e-3\nnote: x = y\n  vref_chip=0.4996\n") == {
        "power_vdda": -1.5e-3, "vref_chip": 0.4996}


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("broken\nv1 a 0 1\nr1 a 0\n.tran 1n 10n\n.end\n", tmp_path, "broken")


def test_progress_start_up_file_drops_only_norefvalue(tmp_path):
    signoff_init = tmp_path / "spice"
    signoff_init.mkdir()
    (signoff_init / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n")
    environment = ngspice._showing_progress({"SPICE_USERINIT_DIR": str(signoff_init)}, tmp_path / "run")
    written = (tmp_path / "run/spiceinit/.spiceinit").read_text()
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path / "run/spiceinit")
    assert written == "set num_threads=1\nset ngbehavior=hsa\n"


def test_progress_without_a_start_up_file_keeps_the_environment(tmp_path):
    assert ngspice._showing_progress({"PATH": "/bin"}, tmp_path) == {"PATH": "/bin"}
