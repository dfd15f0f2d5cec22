import pytest

from measure.cli import fail, figure, figures


def test_figure_format(capsys):
    figure("gain_db", 17.123456789)
    figure("f0_hz", 2.4e9)
    assert capsys.readouterr().out == "gain_db = 17.1235\nf0_hz = 2.4e+09\n"


def test_fail(capsys):
    with pytest.raises(SystemExit) as stop:
        fail("tank peak lies at the sweep edge")
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.err == "tank peak lies at the sweep edge\n"
    assert captured.out == ""


def test_no_figure_when_one_is_bad(capsys):
    with pytest.raises(SystemExit) as stop:
        figures({"gain_db": 17.0, "nf_db": float("nan")})
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "nf_db" in captured.err


def test_figures_keep_repeated_names_in_order(capsys):
    figures([("gain_db", 17.5), ("gain_db", 24.25)])
    assert capsys.readouterr().out == "gain_db = 17.5\ngain_db = 24.25\n"


def test_no_figure_when_a_later_pair_is_bad(capsys):
    with pytest.raises(SystemExit):
        figures([("decay", 1e-5), ("decay", float("inf"))])
    assert capsys.readouterr().out == ""
