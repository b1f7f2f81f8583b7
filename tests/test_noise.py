# ============================================================================
# test_noise.py     tests of the ENC split by source
# ============================================================================

import math

import pytest

from goslope import noise

SCALE = 3.75e-7


def vectors(extra=None, total=None):
    parts = {
        "v(onoise_total_r.xtube.rseries)": 1110 * SCALE,
        "v(onoise_total_r.xtube.rseries_thermal)": 1110 * SCALE,
        "v(onoise_total.m.xch.xclosed.xcsa.xm1.msky130_fd_pr__nfet_01v8.id)": 1000 * SCALE,
        "v(onoise_total.m.xch.xclosed.xcsa.xm1.msky130_fd_pr__nfet_01v8.1overf)": 700 * SCALE,
        "v(onoise_total.m.xch.xclosed.xcsa.xm1.msky130_fd_pr__nfet_01v8)": 1221 * SCALE,
        "v(onoise_total_r.xch.xclosed.xcsa.xrf.rbody)": 600 * SCALE,
        "v(onoise_total_r.xch.xclosed.xcsa.xrf.rhead)": 800 * SCALE,
        "v(onoise_total.m.xch.xclosed.xshaper.xm1.msky130_fd_pr__nfet_01v8.id)": 1200 * SCALE,
        "v(onoise_total_r.xch.xclosed.xcore.x37.x0.rbody)": 48 * SCALE,
    }
    parts.update(extra or {})
    squares = sum(value ** 2 for name, value in parts.items()
                  if not name.endswith(("_thermal)", "8)")))
    table = {name: [value] for name, value in parts.items()}
    table["v(onoise_total)"] = [math.sqrt(squares) if total is None else total]
    table["volt_per_electron"] = [SCALE]
    return table


def test_split_by_source():
    shares = noise.split(vectors(), "xch.xclosed.xcore.x37")
    assert shares["source"] == pytest.approx(1110)
    assert shares["input_thermal"] == pytest.approx(1000)
    assert shares["input_flicker"] == pytest.approx(700)
    assert shares["rf"] == pytest.approx(1000)
    assert shares["shaper"] == pytest.approx(1200)
    assert shares["r_w"] == pytest.approx(48)
    assert shares["core_other"] == 0
    assert shares["total"] == pytest.approx(math.sqrt(1110**2 + 1000**2 + 700**2 + 1000**2 + 1200**2 + 48**2))


def test_split_catches_a_halved_gain():
    table = vectors()
    table["volt_per_electron"] = [SCALE / 2]
    assert noise.split(table, "xch.xclosed.xcore.x37")["source"] == pytest.approx(2220)


def test_split_that_does_not_add_up_fails():
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.split(vectors(total=3000 * SCALE), "xch.xclosed.xcore.x37")


def test_split_without_its_gain_fails():
    table = vectors()
    del table["volt_per_electron"]
    with pytest.raises(noise.NoiseError, match="volt_per_electron"):
        noise.split(table, "xch.xclosed.xcore.x37")


NETLIST = """* extracted core
.subckt wilkinson SH VBL INTEG RUN CLAMP VCL CW X XS IB VDD VSS
X8 VDD pass_src VSS sky130_fd_pr__res_high_po_1p41 l=20
X37 {a} {b} VSS sky130_fd_pr__res_high_po_1p41 l=101
.ends
"""


@pytest.mark.parametrize("a, b", [("X", "SH"), ("SH", "X")])
def test_r_w_found_between_sh_and_x(tmp_path, a, b):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(a=a, b=b))
    assert noise.find_r_w(str(path)) == "xch.xclosed.xcore.x37"


def test_r_w_missing_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(a="X", b="VBL"))
    with pytest.raises(noise.NoiseError):
        noise.find_r_w(str(path))


def test_missing_run_exits_non_zero(tmp_path):
    assert noise.main([str(tmp_path)]) == 1
