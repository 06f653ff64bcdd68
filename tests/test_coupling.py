# ==============================================================================
# test_coupling.py  Known answers for the extracted coupling
# ==============================================================================

import pytest

from ophrys.coupling import CouplingError, coupling, main, spice_value

PAIRS = (("outn", "gp"), ("outp", "gn"))

CORE = """* extracted core
.subckt ophrys_core inp inn outp outn vss
C0 outn gp 1.5f
C1 gp outn 0.5f
C2 outp gn 2e-15
C3 outp gp 7f
C4 gn vss 3f
+
X1 gp outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
.subckt other outn gp
C9 outn gp 100f
.ends
"""


def test_sums_both_orders():
    totals = coupling(CORE, PAIRS)
    assert totals[("outn", "gp")] == pytest.approx(2.0e-15)
    assert totals[("outp", "gn")] == pytest.approx(2.0e-15)


def test_unequal_sides():
    text = CORE.replace("C2 outp gn 2e-15", "C2 gn outp 9a")
    totals = coupling(text, PAIRS)
    assert totals[("outp", "gn")] == pytest.approx(9e-18)
    assert totals[("outn", "gp")] == pytest.approx(2.0e-15)


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3FF", 3e-15),
                                         ("1meg", 1e6), ("4m", 4e-3), (".5p", 0.5e-12)])
def test_values(text, value):
    assert spice_value(text) == pytest.approx(value)


def test_garbled_value():
    with pytest.raises(CouplingError, match="not a SPICE number"):
        coupling(CORE.replace("1.5f", "1..5f"), PAIRS)


def test_missing_net():
    with pytest.raises(CouplingError, match="net gn"):
        coupling(CORE.replace("gn", "gx"), PAIRS)


def test_missing_cell():
    with pytest.raises(CouplingError, match="no subcircuit"):
        coupling(CORE.replace("ophrys_core", "core"), PAIRS)


def test_unterminated_cell():
    with pytest.raises(CouplingError, match="no .ends"):
        coupling(CORE.split(".ends")[0], PAIRS)


def test_command(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("outp gp 7f", "outp gp 7f\nCx outp gn 1f"))
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["c_outn_gp_ff = 2", "c_outp_gn_ff = 3"]


def test_command_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err
