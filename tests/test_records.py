import pytest

from wralin import records


def test_statuses_keep_every_run_in_order(tmp_path):
    (tmp_path / "status.txt").write_text("power tt: exit 0\npower ss_cold: exit 1\nretrim ff_hot: exit 0\n")
    runs = records.statuses(tmp_path)
    assert list(runs) == [("power", "tt"), ("power", "ss_cold"), ("retrim", "ff_hot")]
    assert runs[("power", "ss_cold")] == 1


@pytest.mark.parametrize("text", ["power tt: exit\n", "power: exit 0\n", "power tt exit 0\n", "power tt: exit -1\n"])
def test_garbled_status_fails(tmp_path, text):
    (tmp_path / "status.txt").write_text(text)
    with pytest.raises(ValueError, match="unreadable"):
        records.statuses(tmp_path)


def test_empty_or_missing_status_fails(tmp_path):
    with pytest.raises(OSError):
        records.statuses(tmp_path)
    (tmp_path / "status.txt").write_text("")
    with pytest.raises(ValueError, match="no runs"):
        records.statuses(tmp_path)


def test_figures_read_only_figure_lines():
    text = "code 13: -74.25 dBc\nretrim_code = 13\ndc_pick_loss_db = 6.918\nsecond_order tt: best_code=13\n"
    assert records.figures(text, "log") == [("retrim_code", 13.0), ("dc_pick_loss_db", 6.918)]


def test_figure_that_is_no_number_fails():
    with pytest.raises(ValueError, match="imd3_dbc is not a number"):
        records.figures("imd3_dbc = -7x.1\n", "log")


def test_no_figures_fail():
    with pytest.raises(ValueError, match="no figures"):
        records.figures("nothing here\n", "log")
