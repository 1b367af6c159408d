from pathlib import Path

import numpy as np
import pytest

from prelna.noise_parts import (core_lines, core_parts, element_path, leaves, part_and_line_densities,
                                 part_densities, part_of, read_totals)
from prelna.table import MeasurementError

CASES = Path(__file__).parent / "cases"
PRINTED = (CASES / "noise_print.txt").read_text()
NETLIST = (CASES / "core_pieces.spice").read_text()


def test_element_paths():
    assert element_path("onoise_total.m.xdut.xcore.x23.msky130_fd_pr__nfet_01v8.id")[:3] == ["xdut", "xcore", "x23"]
    assert element_path("onoise_total_r.xdut.xbuf.xrg.x0.rbody")[:3] == ["xdut", "xbuf", "xrg"]
    assert element_path("onoise_total_rrf") == ["rrf"]
    assert element_path("onoise_total_rcode0_thermal") == ["rcode0"]


def test_core_parts_follow_the_nets():
    parts = core_parts(NETLIST)
    assert parts["x0"] == "cg"
    assert parts["x1"] == "input"
    # the far piece of the sink resistor reaches SSINK over an unnamed net
    assert parts["x3"] == "input"
    assert parts["x4"] == "load"


def test_leaves_are_the_generators():
    found = leaves(read_totals(PRINTED))
    assert "onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8.id" in found
    assert "onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8" not in found
    assert "onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8" in found


def test_part_densities_by_hand():
    densities = part_densities(PRINTED, NETLIST, 2e6)
    expected = {"cg": 4e-12, "input": 3e-12, "load": 9e-12, "buffer": 1e-12, "source": 4e-12}
    assert set(densities) == set(expected)
    for part, power in expected.items():
        assert densities[part] == pytest.approx(np.sqrt(power / 2e6), rel=1e-9)


def test_generators_that_do_not_add_up_fail():
    with pytest.raises(MeasurementError, match="add to"):
        part_densities(PRINTED.replace("onoise_total = 4.58", "onoise_total = 9.58"), NETLIST, 2e6)


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("onoise_total = ", "onoise_totalx = "), "no onoise_total"),
    (PRINTED.replace("x4.msky130_fd_pr__nfet_01v8 = 3.0", "x4.msky130_fd_pr__nfet_01v8 = 3.0x"), "not a number"),
    (PRINTED.replace("onoise_total_rrf", "onoise_total_rsrc"), "no source"),
    (PRINTED.replace("xdut.xbuf", "xdut.xnew"), "no part for the leaf xnew"),
    (PRINTED.replace("xcore.x4.", "xcore.x9."), "no instance"),
    ("", "no onoise_total"),
])
def test_garbled_noise_output_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        part_densities(text, NETLIST, 2e6)


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasurementError, match="no prelna_core"):
        core_parts(NETLIST.replace("prelna_core", "other"))
    with pytest.raises(MeasurementError, match="not positive"):
        part_densities(PRINTED, NETLIST, 0)


def test_bench_elements():
    assert part_of(["rrf"], {}) == "source"
    assert part_of(["rtestin"], {}) == "input"
    assert part_of(["rsupply"], {}) == "load"


LINES_NETLIST = (CASES / "core_lines.spice").read_text()


def test_core_lines_follow_the_nets():
    lines = core_lines(LINES_NETLIST)
    assert lines == {"x2": "cascode", "x3": "pair", "x4": "follower", "x5": "follower", "x6": "x",
                     "x7": "feeds", "x8": "feeds", "x9": "feeds"}
    # the CG and the sink are no load lines, and capacitors make no noise
    assert not {"x0", "x1", "x10", "c0"} & set(lines)


def test_a_load_device_on_no_line_fails():
    with pytest.raises(MeasurementError, match="on no load line"):
        core_lines(LINES_NETLIST.replace("X6 x g3 VSS VSS", "X6 other gother VSS VSS"))


def printed(values):
    """noise2 'print all' text of one generator per name, values in V."""
    total = np.sqrt(sum(value ** 2 for value in values.values()))
    lines = [f"onoise_total = {total:.15e}"]
    lines += [f"onoise_total{name} = {value:.15e}" for name, value in values.items()]
    return "\n".join(lines)


def test_line_densities_by_hand():
    text = printed({"_rrf": 2e-6, ".m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8": 1e-6,
                    ".m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8": 2e-6,
                    "_r.xdut.xcore.x4.rsky130_fd_pr__res_high_po_1p41": 1e-6,
                    "_r.xdut.xcore.x5.rsky130_fd_pr__res_high_po_1p41": 2e-6,
                    ".m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8": 3e-6,
                    "_r.xdut.xcore.x8.rsky130_fd_pr__res_generic_po": 1e-6,
                    "_rcode0": 2e-6, ".m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8": 1e-6})
    parts, lines = part_and_line_densities(text, LINES_NETLIST, 1e6)
    expected = {"cascode": 1, "pair": 4, "follower": 5, "x": 9, "feeds": 6}
    assert set(lines) == set(expected)
    for line, power in expected.items():
        assert lines[line] == pytest.approx(np.sqrt(power * 1e-12 / 1e6), rel=1e-9)
    # the lines split the load part and nothing else
    assert parts["load"] ** 2 == pytest.approx(sum(value ** 2 for value in lines.values()), rel=1e-9)


def test_a_noisy_core_device_without_a_line_fails():
    text = printed({"_rrf": 2e-6, "_r.xdut.xcore.x10.rsky130_fd_pr__cap_mim_m3_1": 1e-6})
    with pytest.raises(MeasurementError, match="on no load line"):
        part_and_line_densities(text, LINES_NETLIST, 1e6)
