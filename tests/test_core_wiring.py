import pytest

from conftest import ROOT

CASE = ROOT / "tests/cases/core_wiring.spice"


def test_known_answers(script):
    code, found, errors = script("core_wiring.py", CASE)
    assert code == 0, errors
    assert found["sum1_sum2_ff"] == pytest.approx(0.25)
    assert found["sum3_sum4_ff"] == pytest.approx(0.5)
    assert found["sum5_sum6_ff"] == pytest.approx(0.125)
    assert found["sum_coupling_pair_ff"] == pytest.approx(0.0625)
    assert found["sum_coupling_ff"] == pytest.approx(0.75)
    assert found["out_wiring_ff"] == pytest.approx(120.5)
    assert found["vcm_wiring_ff"] == pytest.approx(200.0)


def test_missing_summing_net(tmp_path, script):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CASE.read_text().replace("xpair2_xcell1_sum", "xpair2_xcell1_other"))
    code, found, errors = script("core_wiring.py", netlist)
    assert code == 2 and not found and "xpair2_xcell1_sum" in errors


@pytest.mark.parametrize("text", ["Cw11 out\n", ""])
def test_unreadable_netlist(tmp_path, script, text):
    netlist = tmp_path / "core.spice"
    body = CASE.read_text()
    netlist.write_text(body.replace(".ends spemux_core", text + ".ends spemux_core") if text else "* no core\n")
    code, found, errors = script("core_wiring.py", netlist)
    assert code == 2 and not found, errors


def test_no_netlist(script):
    code, found, errors = script("core_wiring.py")
    assert code == 2 and "SIGNOFF_NETLIST" in errors
