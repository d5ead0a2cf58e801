import numpy as np
import pytest

from conftest import CASES

NETLIST = "supply_netlist.txt"
CURRENTS = "supply_currents.dat"
TOTAL = "supply_total.txt"

PFET = "msky130_fd_pr__pfet_01v8"
LVT = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8"

# device currents in uA, some of them negative, as ngspice may give them
DEVICES = {
    f"@m.xdut.xcore.xbias.xm11.{LVT}[id]": 4.0,
    f"@m.xdut.xcore.xbias.xm10.{LVT}[id]": 4.1,
    f"@m.xdut.xcore.xbias.xmref.{LVT}[id]": 3.9,
    f"@m.xdut.xcore.xbias.xm13.{NFET}[id]": 4.0,
    f"@m.xdut.xcore.xbias.xms1.{PFET}[id]": 0.02,
    f"@m.xdut.xcore.xbias.xms2.{PFET}[id]": 0.02,
    "@r.xdut.xcore.xbias.xrb.x0.rbody[i]": 8.1,
    f"@m.xdut.xcore.xmir.xms0.{NFET}[id]": 1.8,
    f"@m.xdut.xcore.xmir.xmp0.{PFET}[id]": 1.8,
    f"@m.xdut.xcore.xmir.xmp3.{PFET}[id]": 3.7,
    f"@m.xdut.xcore.xmir.xmpb.{PFET}[id]": 0.8,
    f"@m.xdut.xcore.xamp.x0.{NFET}_lvt[id]": 59.0,
    f"@m.xdut.xcore.xamp.x7.{PFET}[id]": 1.7,
    f"@m.xdut.xcore.xamp.x10.{PFET}[id]": 4.5,
    f"@m.xdut.xcore.xamp.x12.{LVT}[id]": 0.05,
    f"@m.xdut.xcore.xamp.x14.{PFET}[id]": 20.0,
    f"@m.xdut.xcore.xamp.x15.{PFET}[id]": -4.5,
    f"@m.xdut.xcore.xamp.x17.{LVT}[id]": 2.25,
    f"@m.xdut.xcore.xamp.x25.{PFET}[id]": -20.0,
    f"@m.xdut.xcore.xamp.x28.{PFET}[id]": 20.0,
    f"@m.xdut.xcore.xamp.x30.{PFET}[id]": 1.6,
    "@d.xdut.xcore.xdiv.xdw.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]": 1e-6,
    f"@m.xload.xminvp.{PFET}[id]": 5.0,
}

SHARES = {
    "idd_reference_ua": 12.02,
    "idd_mirrors_ua": 6.3,
    "idd_servo_ua": 0.0,
    "idd_opamp_ua": 72.35,
    "idd_tail_ua": 9.0,
    "idd_folding_ua": 3.3,
    "idd_second_stage_ua": 60.0,
}
IDD = 90.67

SERVO_LINES = (
    f"  3212 : m.xdut.xcore.xmir.xmv1.{PFET} xdut.xcore.xmir.vs xdut.xcore.xmir.vs vdd vdd xdut.xcore.xmir.xmv1:pshort_model l=1\n"
    f"  3212 : m.xdut.xcore.xmir.xmv2.{PFET} vdd xdut.xcore.xmir.vs xdut.xcore.xmir.vt vdd xdut.xcore.xmir.xmv2:pshort_model l=1\n"
)
SERVO_DEVICES = {f"@m.xdut.xcore.xmir.xmv1.{PFET}[id]": 1.5, f"@m.xdut.xcore.xmir.xmv2.{PFET}[id]": -1.0}


def write_netlist(bench, extra=""):
    text = (CASES / NETLIST).read_text()
    anchor = "  7875 : .option seed=1\n"
    (bench.folder / NETLIST).write_text(text.replace(anchor, extra + anchor))


def write_currents(bench, devices, before=10.0, end=9.99024e-6):
    """Rows from 7.9 us, each current held at its value in the window and at before times it earlier."""
    time = np.arange(7.90024e-6, end + 1e-12, 10e-9)
    early = np.where(time < 8e-6, before, 1.0)
    names = ["time", *devices, "vsupply#branch", "out", "time"]
    columns = [time, *(1e-6 * value * early for value in devices.values())]
    columns += [np.full_like(time, -1e-6 * IDD), np.full_like(time, 1.3), time]
    bench.write(CURRENTS, names, columns)


def write_total(bench, idd=IDD, vout=1.299909):
    (bench.folder / TOTAL).write_text(f"idd_mean = {idd:.10e}\nvout_mean = {vout:.10e}\n")


def run(bench, devices=DEVICES, extra="", idd=IDD, vout=1.299909, before=10.0):
    write_netlist(bench, extra)
    write_currents(bench, devices, before)
    write_total(bench, idd, vout)
    return bench.run("supply")


def test_shares_of_each_block_and_branch(bench):
    result = run(bench)
    assert result.returncode == 0
    assert result.figures == pytest.approx(SHARES, abs=1e-4)
    assert list(result.figures) == list(SHARES)


def test_servo_devices_leave_the_mirror_bank(bench):
    result = run(bench, {**DEVICES, **SERVO_DEVICES}, SERVO_LINES, idd=IDD + 2.5)
    assert result.returncode == 0
    assert result.figures == pytest.approx({**SHARES, "idd_servo_ua": 2.5}, abs=1e-4)


@pytest.mark.parametrize("before", [0.0, 1.0, 10.0])
def test_rows_before_the_window_do_not_count(bench, before):
    result = run(bench, before=before)
    assert result.figures == pytest.approx(SHARES, abs=1e-4)


def test_sign_of_the_device_currents_does_not_matter(bench):
    result = run(bench, {name: -value for name, value in DEVICES.items()})
    assert result.figures == pytest.approx(SHARES, abs=1e-4)


@pytest.mark.parametrize("factor", [0.996, 1.004])
def test_shares_within_half_a_percent_print(bench, factor):
    result = run(bench, idd=factor * IDD)
    assert result.figures == pytest.approx(SHARES, abs=1e-4)


@pytest.mark.parametrize("factor", [0.994, 1.006, 0.5, 2.0])
def test_shares_that_do_not_add_up_print_nothing(bench, factor):
    result = run(bench, idd=factor * IDD)
    assert result.returncode == 0
    assert not result.figures
    assert "add up" in result.stdout


@pytest.mark.parametrize("vout", [0.0, 0.3, 1.28, 1.32, 1.8])
def test_output_away_from_the_top_prints_nothing(bench, vout):
    result = run(bench, vout=vout)
    assert result.returncode == 0
    assert not result.figures
    assert "output sits" in result.stdout


@pytest.mark.parametrize("vout", [1.285, 1.315])
def test_output_near_the_top_prints_the_shares(bench, vout):
    result = run(bench, vout=vout)
    assert result.figures == pytest.approx(SHARES, abs=1e-4)


@pytest.mark.parametrize("name", [NETLIST, CURRENTS, TOTAL])
def test_missing_file_fails(bench, name):
    run(bench)
    (bench.folder / name).unlink()
    assert bench.run("supply").failed


def test_garbled_currents_fail(bench):
    run(bench)
    bench.garble(CURRENTS)
    assert bench.run("supply").failed


def test_truncated_currents_fail(bench):
    run(bench)
    bench.truncate(CURRENTS)
    assert bench.run("supply").failed


def test_rows_that_stop_short_of_the_window_fail(bench):
    write_netlist(bench)
    write_currents(bench, DEVICES, end=9.5e-6)
    write_total(bench)
    assert bench.run("supply").failed


def test_missing_device_current_fails(bench):
    devices = dict(DEVICES)
    del devices[f"@m.xdut.xcore.xamp.x25.{PFET}[id]"]
    assert run(bench, devices).failed


def test_current_in_two_columns_fails(bench):
    run(bench)
    path = bench.folder / CURRENTS
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("vsupply#branch", f"@m.xdut.xcore.xmir.xmp0.{PFET}[id]")
    path.write_text("\n".join(lines) + "\n")
    assert bench.run("supply").failed


def test_garbled_netlist_fails(bench):
    run(bench)
    path = bench.folder / NETLIST
    text = path.read_text()
    path.write_text(text.replace("  3212 : m.xdut.xcore.xamp.x14.", "m.xdut.xcore.xamp.x14."))
    assert bench.run("supply").failed


def test_truncated_netlist_fails(bench):
    run(bench)
    path = bench.folder / NETLIST
    path.write_text(path.read_text()[:-200])
    assert bench.run("supply").failed


def test_netlist_without_a_branch_fails(bench):
    run(bench)
    path = bench.folder / NETLIST
    path.write_text(path.read_text().replace("xdut.xcore.xamp.tail", "xdut.xcore.xamp.net7"))
    assert bench.run("supply").failed


def test_element_with_no_current_on_vdd_fails(bench):
    extra = "  8100 : b.xdut.xcore.xmir.b1 vdd 0 i=1u\n"
    assert run(bench, extra=extra).failed


@pytest.mark.parametrize("text", ["", "idd_mean = 9.067e+01\n", "idd_mean = 9.067e+01\nvout_mean = 1.3OO\n"])
def test_unreadable_total_fails(bench, text):
    run(bench)
    (bench.folder / TOTAL).write_text(text)
    assert bench.run("supply").failed

