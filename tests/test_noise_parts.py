"""Noise contributors from ngspice's per-device print-out and the run's netlist."""
import pytest

from runners import run_cli
from tabwakelna import noise_parts
from tabwakelna.common import ExtractError

# A print-out in ngspice's form: device lines and their parts, names with spaces too.
# Powers (V^2/Hz, x1e-20): M1 cells 3 + 1 = 4 (rgate 1 of it), Lg 4, Rt's rppd 1.5 and
# rsil 0.5, a bench resistor 0 (a zero line), so the sum is 10.
TEXT = """frequency = 2.4400000000e+09
inoise_spectrum = 6.4e-10
onoise_spectrum = 3.0e-10
onoise_n.xdut.xcore.xm1a.nsg13_lv_nmos = {m1a:.10e}
onoise_n.xdut.xcore.xm1a.nsg13_lv_nmos_idid = {m1a_id:.10e}
onoise_n.xdut.xcore.xm1a.nsg13_lv_nmos_rgate = {m1a_rg:.10e}
onoise_n.xdut.xcore.xm1b.nsg13_lv_nmos = {m1b:.10e}
onoise_n.xdut.xcore.xm1b.nsg13_lv_nmos_rgate = 0.0
onoise_r.xdut.xlg.r1 = 2.0e-10
onoise_r.xdut.xlg.r1_thermal = 2.0e-10
onoise_n.xdut.xcore.xrt.nr1 = {rt:.10e}
onoise_n.xdut.xcore.xrt.nr1_body thermal noise = {rt:.10e}
onoise_n.xdut.xcore.xrts.nr1 = {rts:.10e}
onoise_n.xdut.xcore.xrts.nr1_body thermal noise = {rts:.10e}
onoise_rpre = 0.0
"""


# The run's netlist as signoff writes it (cells.spice): the schematic's names, and an
# extracted core whose fingers are X0, X1, ... in another order.
NETLIST = """.subckt lna_core lgo g src tank vcas vdd vss
XM1a mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
XM1b mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
XM2a tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
XRt tank rtm vss rppd w=4u l=2.72u b=0
XRts rtm vdd vss rsil w=2u l=34u b=0
XCex g src cap_cmim w=7.68u l=7.68u
.ends lna_core
.subckt lna_bias iref vbd vbf g vsd vbs vdd vss
XM3 vbd vbd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
.ends lna_bias
"""
EXTRACTED = """.subckt lna_core lgo g src tank vcas vdd vss
X0 tank vcas mid vss sg13_lv_nmos ad=0.7p w=2u l=0.13u pre_layout=0 rfmode=1
X7 net_43_13_22_29 tank vss rppd l=2.72u w=4u
X12 mid g src vss sg13_lv_nmos ad=0.39p w=2u l=0.13u pre_layout=0 rfmode=1
X13 src g mid vss sg13_lv_nmos ad=0.39p w=2u l=0.13u pre_layout=0 rfmode=1
X30 vss vss vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X31 vdd net_43_13_22_29 vss rsil l=34u w=2u
Cw12 net_43_13_22_29 vss 9.0e-16
.ends
"""
ROLES = noise_parts.core_roles(NETLIST)


def make(**kw):
    v = dict(m1a=(3e-20) ** 0.5, m1a_id=(2e-20) ** 0.5, m1a_rg=(1e-20) ** 0.5, m1b=(1e-20) ** 0.5,
             rt=(1.5e-20) ** 0.5, rts=(0.5e-20) ** 0.5)
    v.update(kw)
    return TEXT.format(**v)


def test_known_shares():
    figs = noise_parts.shares(noise_parts.parse(make()), ROLES)
    assert figs["noise_m1_pct"] == pytest.approx(40.0)
    assert figs["noise_lg_pct"] == pytest.approx(40.0)
    assert figs["noise_rt_pct"] == pytest.approx(20.0)
    assert figs["m1_rgate_pct"] == pytest.approx(10.0)
    assert figs["noise_other_pct"] == 0.0
    # shares of power, not of voltage: a factor of 2 in a voltage is 4 in power
    figs2 = noise_parts.shares(noise_parts.parse(make(rt=2 * (1.5e-20) ** 0.5, rts=2 * (0.5e-20) ** 0.5)), ROLES)
    assert figs2["noise_rt_pct"] == pytest.approx(50.0)


def test_parts_are_not_counted_twice():
    figs = noise_parts.shares(noise_parts.parse(make()), ROLES)
    assert sum(v for k, v in figs.items() if k.startswith("noise_")) == pytest.approx(100.0)


def extracted_names(text, m1a="x12"):
    return (text.replace("xcore.xm1a.", f"xcore.{m1a}.").replace("xcore.xm1b.", "xcore.x13.")
            .replace("xcore.xrts.", "xcore.x31.").replace("xcore.xrt.", "xcore.x7."))


def test_split_rt_by_nets():
    assert ROLES == {"xm1a": "m1", "xm1b": "m1", "xm2a": "m2", "xrt": "rt", "xrts": "rt"}
    # the single rppd across the tank still counts
    single = NETLIST.replace("XRt tank rtm vss rppd w=4u l=2.72u b=0\nXRts rtm vdd vss rsil w=2u l=34u b=0",
                             "XRt tank vdd vss rppd w=4u l=4.6u b=0")
    assert noise_parts.core_roles(single)["xrt"] == "rt" and "xrts" not in noise_parts.core_roles(single)
    # three in series, the last bridged by a switch (the low-power Rlp)
    three = NETLIST.replace("XRts rtm vdd vss rsil w=2u l=34u b=0",
                            "XRts rtm rx vss rsil w=2u l=34u b=0\nXRlp rx vdd vss rppd w=4u l=2u b=0\n"
                            "XMPR rx lpon vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16")
    roles = noise_parts.core_roles(three)
    assert [roles.get(n) for n in ("xrt", "xrts", "xrlp", "xmpr")] == ["rt", "rt", "rt", None]


def test_extracted_core_by_nets():
    roles = noise_parts.core_roles(EXTRACTED)
    assert roles == {"x0": "m2", "x7": "rt", "x12": "m1", "x13": "m1", "x31": "rt"}
    text = extracted_names(make())
    figs = noise_parts.shares(noise_parts.parse(text), roles)
    assert figs["noise_m1_pct"] == pytest.approx(40.0) and figs["noise_rt_pct"] == pytest.approx(20.0)
    assert figs["m1_rgate_pct"] == pytest.approx(10.0)
    # an M2 finger is not M1: its gate resistance must not count as M1's
    swapped = extracted_names(make(), m1a="x0")
    figs = noise_parts.shares(noise_parts.parse(swapped.replace("x13.nsg13_lv_nmos_rgate = 0.0", "x13.nsg13_lv_nmos_rgate = 1e-12")), roles)
    assert figs["noise_m2_pct"] == pytest.approx(30.0) and figs["noise_m1_pct"] == pytest.approx(10.0)
    assert figs["m1_rgate_pct"] < 1e-3


@pytest.mark.parametrize("netlist, says", [
    (NETLIST.replace("XM2a tank vcas", "XM2a tank vbias"), "no m2"),
    (NETLIST.replace("XRts rtm vdd", "XRts rtm vss"), "no rt"),
    (NETLIST.replace("XRts rtm vdd vss rsil w=2u l=34u b=0\n", ""), "no rt"),
    (NETLIST.replace("XRt tank rtm", "XRt tank src").replace("XRts rtm", "XRts src"), "no rt"),
    (NETLIST.replace("XCex", "XRx rtm vss vss rppd w=1u l=1u\nXCex"), "no rt"),
    (EXTRACTED.replace("X31 vdd", "X31 vss"), "no rt"),
    (NETLIST.replace("XRts rtm vdd", "XRts rtm rx").replace("XCex", "XRlp rx lpon vss rppd w=4u l=2u\nXCex")
     .replace("lna_core lgo g src tank vcas vdd vss", "lna_core lgo g src tank vcas lpon vdd vss"), "no rt"),
    (NETLIST.replace(".subckt lna_core", ".subckt lna_other"), "no m1, m2, rt"),
])
def test_netlist_without_a_role_fails(netlist, says):
    with pytest.raises(ExtractError, match=says):
        noise_parts.core_roles(netlist)


def test_cli(tmp_path):
    (tmp_path / "noise_parts.txt").write_text(make())
    (tmp_path / "cells.spice").write_text(NETLIST)
    res = run_cli("noise_parts", env={"SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    lines = dict(line.split(" = ") for line in res.stdout.split("\n") if line)
    assert float(lines["noise_lg_pct"]) == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("text, says", [
    (make().replace("onoise_spectrum = 3.0e-10\n", ""), "not a noise plot"),
    (make().replace("= 2.0e-10\nonoise_r.xdut.xlg.r1_thermal", "= 2.0e-1O\nonoise_r.xdut.xlg.r1_thermal"), "not a number"),
    (make() + "this line is garbled\n", "not 'name = value'"),
    ("frequency = 2.44e9\nonoise_spectrum = 1e-9\n", "no per-device noise"),
    (make().replace("_rgate", "_rgx"), "gate-resistance"),
])
def test_bad_input_fails(tmp_path, text, says):
    with pytest.raises(ExtractError, match=says):
        noise_parts.shares(noise_parts.parse(text), ROLES)
    (tmp_path / "p.txt").write_text(text)
    (tmp_path / "cells.spice").write_text(NETLIST)
    res = run_cli("noise_parts", tmp_path / "p.txt")
    assert res.returncode != 0 and res.stderr.startswith("error:") and res.stdout == ""


def test_missing_and_cut_file(tmp_path):
    res = run_cli("noise_parts", tmp_path / "absent.txt")
    assert res.returncode != 0 and "error:" in res.stderr
    (tmp_path / "noise_parts.txt").write_text(make())
    res = run_cli("noise_parts", tmp_path / "noise_parts.txt")              # no cells.spice beside it
    assert res.returncode != 0 and "cells.spice" in res.stderr and res.stdout == ""
    (tmp_path / "cut.txt").write_text(make().rstrip("\n"))
    res = run_cli("noise_parts", tmp_path / "cut.txt")
    assert res.returncode != 0 and "cut" in res.stderr
