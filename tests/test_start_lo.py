import pytest

from measure.common import MeasureError
from runs import start_lo


@pytest.mark.parametrize("run", sorted(start_lo.RUNS))
def test_each_run_deck_is_made_from_its_bench(run):
    text = start_lo.body(run)
    assert f"write {run}.raw" in text
    assert ".tran 10p " in text
    # the cells come from signoff, the other includes from the repository
    assert "ip/bias.sp" not in text and "hbt_nodes.inc" in text


def test_hold_runs_stretch_the_hold_states():
    text = start_lo.body("hold_m3")
    assert ".param lo_skew_db=-3" in text and ".param plo=1" in text
    assert "pwl(0 {vdd} 310n {vdd} 312n 0)" in text
    assert ".tran 10p 610n 0 10p" in text


def test_sag_run_drives_the_lo_with_loss_on_the_i_port():
    text = start_lo.body("sags_p3")
    assert "rlo lo_open lo 50" in text and "rlo lo 0 50" not in text
    assert "loss_cpl_db=3 loss_thru_db=0" in text
    assert ".tran 10p 2850n 0 10p" in text


def test_a_changed_bench_line_fails(monkeypatch):
    original = start_lo.deck_text
    monkeypatch.setattr(start_lo, "deck_text", lambda deck: original(deck).replace("62n 0)", "80n 0)"))
    with pytest.raises(MeasureError, match="no longer has one line"):
        start_lo.body("hold_p3")
