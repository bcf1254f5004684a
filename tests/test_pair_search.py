import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pair_search  # noqa: E402
import runs  # noqa: E402

FIGURES = {"ts_ns": 12.89, "tf_ns": 12.496, "th_ns": 6.42, "mismatch_ps": 2.7,
           "ts_high_ns": 12.936, "tf_high_ns": 12.269, "ts_low_ns": 12.269, "tf_low_ns": 12.936}
LOG = "\n".join(f"{name} = {value}" for name, value in FIGURES.items())


def tau(ctl_s, ctl_f, figures=FIGURES):
    found = pair_search.pair_model(figures, runs.DEFAULT_CODES, ctl_s, ctl_f)
    return found.slow.periods[0] - found.fast.periods[0]


def test_pair_model_meets_the_printed_codes():
    assert tau(*runs.DEFAULT_CODES) == pytest.approx(0.394e-9)
    assert tau(15, 0) == pytest.approx(0.667e-9)
    assert tau(0, 15) == pytest.approx(-0.667e-9)
    # one CTL_F code between the default and the top moves tau by a tenth of that span
    assert tau(runs.DEFAULT_CODES[0], runs.DEFAULT_CODES[1] + 1) == pytest.approx(0.394e-9 - 0.044e-9)


def test_search_of_a_sample(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pair_search.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (int(printed["search_ctl_s"]), int(printed["search_ctl_f"])) == runs.DEFAULT_CODES
    assert printed["search_in_window"] == "1"
    assert abs(float(printed["search_lsb_ps"]) - 394) < 1


@pytest.mark.parametrize("log", ["", LOG.replace("tf_low_ns", "tf_lo_ns"), LOG + "\nts_ns = 12.9"])
def test_missing_or_repeated_figure_fails(tmp_path, monkeypatch, log):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        pair_search.main()
