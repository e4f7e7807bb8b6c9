import pytest

from wincyc.measure import MeasurementError
from wincyc.ngspice import run_deck

GOOD = """divider
v1 top 0 1.2
r1 top middle 1k
r2 middle 0 3k
.control
op
echo "middle_v = $&v(middle)"
.endc
.end
"""


def test_a_good_deck_leaves_its_log(tmp_path):
    log = run_deck(tmp_path, "divider", GOOD)
    assert "middle_v = 0.9" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_an_ngspice_error_voids_the_run(tmp_path):
    with pytest.raises(MeasurementError, match="divider"):
        run_deck(tmp_path, "divider", GOOD.replace("r2 middle 0 3k", "r2 middle 0 3k\nxmissing middle 0 nosuchcell"))
