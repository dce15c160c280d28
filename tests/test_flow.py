"""grelock flow script: its readers of slack, cell and DRC reports"""
import os
import sys
from xml.etree.ElementTree import ParseError

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow  # noqa: E402

STA = """Startpoint: u_fb.u_rst.q$_DFF_PN0_
            1.480   slack (MET)
worst slack max 1.4801
worst slack min -0.0948
"""

CELLS = """Cell type report:                       Count       Area
  Fill cell                                10    40.00
  Clock buffer                              2     7.50
  Sequential cell                           3    90.25
  Multi-Input combinational cell            5    20.00
  Total                                    20   157.75
"""


def test_slack_known():
    assert flow.worst_slack(STA, "max") == pytest.approx(1.4801)
    assert flow.worst_slack(STA, "min") == pytest.approx(-0.0948)


@pytest.mark.parametrize("values", [[1.48, 2.28], [2.28, 1.48]])
def test_worst_either_order(values):
    assert flow.worst(values) == 1.48


def test_worst_negative():
    assert flow.worst([0.2, -0.05]) == -0.05
    assert flow.worst([-0.05, 0.2]) == -0.05


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max 1.0\nworst slack max 2.0\n",
                                  "worst slack min 0.1\n"])
def test_slack_missing_or_garbled(text):
    with pytest.raises(ValueError):
        flow.worst_slack(text, "max")


def test_slack_unconstrained():
    with pytest.raises(ValueError):
        flow.worst_slack("worst slack max INF\n", "max")


POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.73e-03   3.04e-05   3.40e-07   1.76e-03  52.5%
Clock                  9.87e-04   4.52e-04   1.80e-07   1.44e-03  42.8%
----------------------------------------------------------------
Total                  2.78e-03   5.83e-04   1.06e-06   3.36e-03 100.0%
                          82.6%      17.3%       0.0%
"""


def test_power_known():
    assert flow.total_power(POWER) == pytest.approx(3.36e-3)


def test_power_missing_or_garbled():
    with pytest.raises(ValueError):
        flow.total_power(POWER.replace("Total  ", "Sum    "))
    with pytest.raises(ValueError):
        flow.total_power(POWER + POWER)


def test_worst_empty():
    with pytest.raises(ValueError):
        flow.worst([])


def test_drc_known():
    assert flow.drc_count(os.path.join(CASES, "drc_two.lyrdb")) == 2
    assert flow.drc_count(os.path.join(CASES, "drc_clean.lyrdb")) == 0


def test_drc_missing(tmp_path):
    with pytest.raises(OSError):
        flow.drc_count(str(tmp_path / "none.lyrdb"))


def test_drc_garbled(tmp_path):
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(open(os.path.join(CASES, "drc_two.lyrdb")).read()[:400])
    with pytest.raises(ParseError):
        flow.drc_count(str(cut))
    other = tmp_path / "other.lyrdb"
    other.write_text("<report><items/></report>")
    with pytest.raises(ValueError):
        flow.drc_count(str(other))


def test_cells_known():
    count, area = flow.cell_count(CELLS)
    assert count == 10
    assert area == pytest.approx(117.75)


def test_cells_missing():
    with pytest.raises(ValueError):
        flow.cell_count("no report here")
    with pytest.raises(ValueError):
        flow.cell_count("Cell type report:\n  Fill cell  10  40.00\n")


def test_design_area():
    assert flow.design_area("Design area 37573 um^2 56% utilization.\n") == (37573.0, 56.0)
    with pytest.raises(ValueError):
        flow.design_area("Design area um^2 utilization.\n")
