import pytest

CORE = """* The cells of bench loop
* jiabuf_opamp, extracted by Magic
.subckt jiabuf_opamp vdd vss inp inn out vbp vrz rzen rzen_b
X30 n0 inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.465 pd=17.29 as=2.465 ps=17.29 w=17 l=3
Cw1 inn n0 7.5e-15
Cw2 tail inn
+ 6.0f
Cw3 n0 tail 40e-15
Cw4 inn inn 9e-15
C5 vss inn 0.0125p
.ends jiabuf_opamp
"""


def write(bench, text):
    (bench.folder / "cells.spice").write_text(text)


def test_sum_of_capacitors_on_the_net(bench):
    write(bench, CORE)
    result = bench.run("wiring", "jiabuf_opamp", "inn")
    assert result.returncode == 0
    assert result.figures["inn_wiring_ff"] == pytest.approx(7.5 + 6.0 + 12.5, abs=1e-9)


def test_other_net_gets_its_own_sum(bench):
    write(bench, CORE)
    result = bench.run("wiring", "jiabuf_opamp", "tail")
    assert result.figures["tail_wiring_ff"] == pytest.approx(6.0 + 40.0, abs=1e-9)


def test_schematic_core_prints_nothing(bench):
    write(bench, CORE.replace("* jiabuf_opamp, extracted by Magic\n", ""))
    result = bench.run("wiring", "jiabuf_opamp", "inn")
    assert result.returncode == 0
    assert not result.figures
    assert "not extracted" in result.stdout


def test_missing_file_fails(bench):
    assert bench.run("wiring", "jiabuf_opamp", "inn").failed


def test_garbled_value_fails(bench):
    write(bench, CORE.replace("7.5e-15", "7.5x-15"))
    assert bench.run("wiring", "jiabuf_opamp", "inn").failed


def test_missing_cell_fails(bench):
    write(bench, CORE.replace("jiabuf_opamp", "other_cell"))
    assert bench.run("wiring", "jiabuf_opamp", "inn").failed


def test_truncated_cell_fails(bench):
    write(bench, CORE[: CORE.index(".ends")])
    assert bench.run("wiring", "jiabuf_opamp", "inn").failed
