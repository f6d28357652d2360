import pytest

from joivane.flow_report import FlowError, count_drc, figures, main, read_report

REPORT = """[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
flow drc_report reports/check_drc.rpt
[INFO ANT-0002] Found 0 net violations.
flow antenna 0
flow setup slow 15.1940
flow hold slow 1.4983
Startpoint: flash[0] (input port clocked by clk)
           15.194   slack (MET)
flow setup fast 24.5554
flow hold fast 0.4401
flow period 64.0000
flow electrical 0
flow cells 149 256
flow done
"""

DRC = """violation type: Short
\tsrcs: net:_050_ net:net32
\tbbox = (13.9600, 15.0600) - (14.1000, 15.2000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_043_ net:net2
\tbbox = (29.1400, 13.3600) - (29.2800, 13.8400) on Layer met1
"""


def test_known_report():
    result = figures(REPORT, "")
    assert result["setup_slack_ns"] == pytest.approx(15.194)
    assert result["setup_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(0.4401)
    assert result["hold_corner"] == "fast"
    assert result["violations"] == 0
    assert result["period_ns"] == 64.0
    assert result["cells"] == (149, 256)


def test_worst_corner_in_both_orders():
    swapped = (REPORT.replace("setup slow 15.1940", "setup slow 24.5554").replace("setup fast 24.5554", "setup fast 15.1940")
               .replace("hold slow 1.4983", "hold slow 0.4401").replace("hold fast 0.4401", "hold fast 1.4983"))
    result = figures(swapped, "")
    assert (result["setup_slack_ns"], result["setup_corner"]) == (pytest.approx(15.194), "fast")
    assert (result["hold_slack_ns"], result["hold_corner"]) == (pytest.approx(0.4401), "slow")


def test_negative_slack_is_kept():
    result = figures(REPORT.replace("hold fast 0.4401", "hold fast -0.0200"), "")
    assert result["hold_slack_ns"] == pytest.approx(-0.02)


def test_drc_and_antenna_violations_add():
    assert count_drc("") == 0
    assert count_drc(DRC) == 2
    assert figures(REPORT.replace("antenna 0", "antenna 3"), DRC)["violations"] == 5


@pytest.mark.parametrize("text", [
    REPORT.replace("flow setup fast 24.5554\n", ""),
    REPORT.replace("flow hold slow 1.4983", "flow hold slow nan"),
    REPORT.replace("flow hold slow 1.4983", "flow hold slow 1.49e"),
    REPORT.replace("flow setup fast", "flow setup typical"),
    REPORT.replace("flow period 64.0000\n", ""),
    REPORT.replace("flow antenna 0\n", ""),
    REPORT.replace("flow done\n", ""),
    "",
])
def test_garbled_or_short_report_fails(text):
    with pytest.raises(FlowError):
        read_report(text)


def test_drc_report_without_records_fails():
    with pytest.raises(FlowError):
        count_drc("Segmentation fault\n")


def test_missing_files_fail(tmp_path, capsys):
    report = tmp_path / "report.log"
    report.write_text(REPORT)
    assert main([str(report), str(tmp_path / "check_drc.rpt")]) == 1
    drc = tmp_path / "check_drc.rpt"
    drc.write_text("")
    assert main([str(report), str(drc)]) == 0
    assert "setup_slack_ns = 15.1940" in capsys.readouterr().out
