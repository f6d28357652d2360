import pytest

from joivane import block_power
from joivane.measure import RecordError

NETLIST = """* two levels
.subckt stage1 vinp vrefp vcm ibias vdd vss
xbootp vinp b1 b2 b3 b4 phi1 phi1b vdd vss bootstrap
xcore b1 b2 sump sumn
+ vrefp vcm ibias vdd vss mdac_core
xother vinp vdd vss inverter
cw_vinp vinp vss 20f
.ends stage1
.subckt joivane_core vinp vrefp vrefn vcm ibias vdda vssa
xladder vrefp vrefn tap1 vssa ladder
xclock clk phi1 vdda vssa clockgen
xcdec vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends joivane_core
"""


def test_pins_of_tracked_instances_move_to_their_block():
    text, moved = block_power.split_supplies(NETLIST)
    assert "xbootp vinp b1 b2 b3 b4 phi1 phi1b vdd_bootstrap vss bootstrap" in text
    assert "xcore b1 b2 sump sumn vrefp_mdac_core vcm_mdac_core ibias vdd_mdac_core vss mdac_core" in text
    assert "xladder vrefp_ladder vrefn_ladder tap1 vssa ladder" in text
    assert "xclock clk phi1 vdd_clockgen vssa clockgen" in text
    assert moved == {"bootstrap": {"vdd"}, "mdac_core": {"vdd", "vrefp", "vcm"}, "ladder": {"vrefp", "vrefn"},
                     "clockgen": {"vdd"}}


def test_untracked_instances_and_parameters_stay():
    text, _ = block_power.split_supplies(NETLIST)
    assert "xother vinp vdd vss inverter" in text
    assert "xcdec vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11" in text
    assert "cw_vinp vinp vss 20f" in text


def test_project_levels_split_every_block(tmp_path):
    paths, moved = block_power.split_levels(tmp_path)
    assert moved["mdac_core"] == ["vdd", "vrefp", "vrefn", "vcm"]
    assert moved["ladder"] == ["vrefp", "vrefn"]
    assert moved["flash_input"] == ["vdd", "vcm"]
    text = "\n".join(path.read_text() for path in paths)
    assert text.count("vdd_flash_comparators") == 1
    assert text.count("vdd_stage1_comparators") == 6
    assert text.count("vdd_bootstrap") == 2
    assert text.count("vcm_flash_input") == 1
    assert text.count("flash_slice") == 31 + 2


def test_a_block_that_is_never_found_fails(tmp_path, monkeypatch):
    level = tmp_path / "only_stage1.spice"
    level.write_text(NETLIST)
    monkeypatch.setattr(block_power, "LEVELS", [str(level)])
    with pytest.raises(RecordError, match="flash_input"):
        block_power.split_levels(tmp_path)


def test_an_instance_without_a_cell_fails():
    with pytest.raises(RecordError):
        block_power.split_supplies(".subckt stage1 a vdd\nxbroken\n.ends\n")


def test_tally_adds_pins_and_keeps_the_rest():
    moved = {"ladder": ["vrefp", "vrefn"], "clockgen": ["vdd"]}
    found = {"power_vrefp_ladder": 10e-6, "power_vrefn_ladder": -6e-6, "power_vdd_clockgen": 50e-6,
             "power_vdda": 53e-6, "power_vrefp": 11e-6, "power_vrefn": -6e-6, "power_vcm": 1e-6}
    blocks, rest = block_power.tally(found, moved)
    assert blocks == {"ladder": pytest.approx(4e-6), "clockgen": pytest.approx(50e-6)}
    assert rest == {"vdd": pytest.approx(3e-6), "vrefp": pytest.approx(1e-6), "vrefn": pytest.approx(0),
                    "vcm": pytest.approx(1e-6)}


def test_tally_fails_on_a_missing_measure():
    with pytest.raises(RecordError):
        block_power.tally({"power_vdda": 1e-3}, {"clockgen": ["vdd"]})
