import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import release_nodesets  # noqa: E402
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


def test_node_set_scales_each_node_by_its_supply():
    # a vcc node, a vdd node at each rail, a thermal node; internal nodes and branch currents left out
    text = ("xd1.nbb = 2.2412\nfb_p = 1.1400\nref_p = 1.8e-09\nd1p = 0.7580\nxd1.xqbb.t = 0.2764\n"
            "xd1.xrbt.dt = 2.2\nvcc#branch = -1.0e-03\nin_p = 1.6\n")
    line, = release_nodesets.nodeset_lines(text, 1.14, 2.375)
    assert line == (".nodeset v(xd1.nbb)={0.944*vcc} v(fb_p)={vdd} v(ref_p)=0 v(d1p)={0.665*vdd} "
                    "v(xd1.xqbb.t)=0.276")


def test_an_empty_operating_point_fails():
    with pytest.raises(ValueError):
        release_nodesets.nodeset_lines("Error: no simulations run\n", 1.14, 2.375)
