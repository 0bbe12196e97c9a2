import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def _script():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "plots" / "datasheet.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _write(folder, body):
    path = folder / "span_summary_tt.csv"
    path.write_text("# make records at commit 1234abc: model (phologq/model.py), parameters at tt\n"
                    "tolerance_lsb,i_bottom_a,i_top_a,span_db,stop_rising_i_top_a,stop_rising_span_db\n"
                    + body)
    return path


def test_the_span_summary_is_read_with_its_run(tmp_path):
    _write(tmp_path, "2,3.357e-12,1.163e-07,90.79,7.77e-07,107.29\n")
    summary = _script().span_summary(tmp_path, "tt")
    assert summary["i_top_a"] == pytest.approx(116.3e-9)
    assert summary["span_db"] == pytest.approx(90.79)
    assert summary["run"] == "make records at commit 1234abc"


@pytest.mark.parametrize("body", [
    "",                                                     # no row
    "2,3.357e-12,,90.79,7.77e-07,107.29\n",                 # a missing number
    "2,3.357e-12,top,90.79,7.77e-07,107.29\n",              # a garbled one
    "2,1.163e-07,3.357e-12,90.79,7.77e-07,107.29\n",        # bottom above top
    "2,3.357e-12,1.163e-07,90.79,7.77e-07,107.29\n2,3.357e-12,1.163e-07,90.79,7.77e-07,107.29\n",
])
def test_a_missing_or_garbled_span_summary_fails(tmp_path, body):
    _write(tmp_path, body)
    with pytest.raises(SystemExit):
        _script().span_summary(tmp_path, "tt")


def test_a_missing_span_summary_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        _script().span_summary(tmp_path, "ss_cold")
