"""Current-density check of the drawn detector (layout/density.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import density  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "layout")


def case(name):
    return os.path.join(CASES, name)


def test_limits_follow_the_process_specification():
    # a cut carries 0.4 mA, Metal2 0.6 mA up to 0.3 um and 2 mA/um above, Metal1 1 mA/um, all over the margin
    assert density.limit_ma("cut", "via2", 1) == pytest.approx(0.4 / 1.5)
    assert density.limit_ma("cut", "via2", 4) == pytest.approx(1.6 / 1.5)
    assert density.limit_ma("wire", "m2", 0.3) == pytest.approx(0.6 / 1.5)
    assert density.limit_ma("wire", "m2", 1.0) == pytest.approx(2.0 / 1.5)
    assert density.limit_ma("wire", "m1", 3.0) == pytest.approx(3.0 / 1.5)


def test_known_nets_pass(capsys):
    assert density.main(["density", case("wires_ok.csv")]) == 0
    out = capsys.readouterr().out
    assert "OVER" not in out and "MISSING" not in out
    assert "icp   wire    m3" in out


def test_a_net_over_its_limit_fails(capsys):
    assert density.main(["density", case("wires_over.csv")]) == 1
    assert any(line.startswith("icp") and line.endswith("OVER") for line in capsys.readouterr().out.splitlines())


def test_the_tail_on_one_cut_fails(capsys):
    assert density.main(["density", case("wires_tail_one_cut.csv")]) == 1
    assert any(line.startswith("tc    cut") and line.endswith("OVER") for line in capsys.readouterr().out.splitlines())


def test_the_weakest_element_is_kept_in_either_order():
    weak = ("icp", 2.0, "wire", "m3", 0.65)
    strong = ("icp", 2.0, "wire", "m3", 1.2)
    for records in ([weak, strong], [strong, weak]):
        rows, _ = density.check(records)
        assert [row[3] for row in rows if row[:2] == ("icp", "wire")] == [0.65]


def test_a_checked_net_with_no_record_fails(capsys):
    assert density.main(["density", case("wires_no_vdd.csv")]) == 1
    assert "vdd   nothing recorded  MISSING" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["wires_garbled.csv", "wires_empty.csv", "no_such_file.csv"])
def test_a_missing_or_garbled_input_fails(name):
    assert density.main(["density", case(name)]) == 2
