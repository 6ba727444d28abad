import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lecsa_post import Refused, check_ngspice_log, run_parameter  # noqa: E402


def test_parameter_default_and_value():
    assert run_parameter({}, "amp", 0.25, 0.0, 1.0) == 0.25
    assert run_parameter({"SIGNOFF_AMP": "0.5"}, "amp", 0.25, 0.0, 1.0) == 0.5
    assert run_parameter({"SIGNOFF_RELTOL": "1e-5"}, "reltol", 1e-4, 1e-8, 1e-3) == 1e-5


@pytest.mark.parametrize("text", ["", "half", "0.3V", "nan", "inf", "0", "1", "-0.1", "2"])
def test_parameter_outside_or_garbled_refused(text):
    with pytest.raises(Refused):
        run_parameter({"SIGNOFF_AMP": text}, "amp", 0.25, 0.0, 1.0)


def test_parameter_open_above():
    assert run_parameter({"SIGNOFF_AMP": "40"}, "amp", 0.25, 0.0, math.inf) == 40.0


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\nNo. of Data Rows : 120\n")
    assert "Data Rows" in check_ngspice_log(log)


@pytest.mark.parametrize("text", ["", "Error: no such vector v(x)\n", "doAnalyses: TRAN:  Timestep too small\n",
                                  "run simulation(s) aborted\n", "  error: unknown subckt\n"])
def test_failed_or_empty_log_refused(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(Refused):
        check_ngspice_log(log)


def test_missing_log_refused(tmp_path):
    with pytest.raises(Refused):
        check_ngspice_log(tmp_path / "none.log")
