"""The probe's save script runs the analysis under its own save (kbias.probe.save_script)."""
from kbias.probe import save_script

VEC = "@m.xdut.xcore.xref.xmn1.msky130_fd_pr__nfet_01v8[id]"


def test_save_then_analysis_in_one_script():
    text = save_script(VEC, "dc vrs -0.4 1.0 0.1 vsup 1.62 1.98 0.06")
    assert text.splitlines() == ["*ng_script", f"save all {VEC}", "dc vrs -0.4 1.0 0.1 vsup 1.62 1.98 0.06"]


def test_without_analysis_only_the_save():
    assert save_script(VEC).splitlines() == ["*ng_script", f"save all {VEC}"]
    assert save_script(VEC, "  ").splitlines() == ["*ng_script", f"save all {VEC}"]
