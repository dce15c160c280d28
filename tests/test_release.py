import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import retime_pairs  # noqa: E402
import spicelib  # noqa: E402

RETIME = open(os.path.join(ROOT, "blocks", "retime.spice")).read()


def deck_pairs():
    lines = open(os.path.join(ROOT, "benches", "release.sp")).read().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("  foreach e "))
    end = start + 1
    while lines[end].startswith("+ "):
        end += 1
    return lines[start:end]


def test_deck_checks_every_retime_pair():
    # the release deck's list is the generator's output for this retime
    assert deck_pairs() == retime_pairs.foreach_lines(retime_pairs.pair_words(RETIME))


def test_pairs_of_a_known_inverter():
    # one inverter on the clock: gate to drain and source, drain to source; a pair at gnd is the node alone
    net = (".subckt retime ref_p a b c d e f vdd gnd\n"
           "xp1 y ref_p vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
           "xn1 y ref_p gnd gnd sg13_lv_nmos w=1u l=0.13u\n"
           ".ends retime\n")
    assert retime_pairs.pair_words(net) == ["abs(v(ref_e))", "abs(v(ref_e)-v(vdd))", "abs(v(ref_e)-v(xrt.y))",
                                            "abs(v(vdd)-v(xrt.y))", "abs(v(xrt.y))"]


def test_a_retime_of_other_ports_fails():
    with pytest.raises(spicelib.SimError):
        retime_pairs.pair_words(".subckt retime a b\nxp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends retime\n")
