"""Figures of the bias bench, checked against a stand-in bias with known start-up and supply current."""

from pathlib import Path

import pytest

from loupe_lock.spice import ROOT, Context

CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "bias.sp"
VDD = 0.70
STUB = {"ibn_level": 0.4, "ibp_level": 0.4, "ibn_delay": 20e-9, "ibp_delay": 35e-9, "supply_ua": 10.0}


def run_bench(folder, **changes):
    """The bias bench at tt around the stand-in bias, with its parameters changed as given."""
    values = {**STUB, **changes}
    context = Context(folder=folder, corner="tt")
    stub = folder / "bias_stub.spice"
    stub.write_text("".join(f".param {name}={value:g}\n" for name, value in values.items())
                    + (CASES / "bias_stub.sp").read_text())
    context.netlist = stub
    return context.run("bias", BENCH.read_text().split("\n", 1)[1])


def unit_currents(folder, ibn_level, ibp_level):
    """Currents in uA of one NMOS unit and one PMOS unit at the given gate drives, drains at 0.35 V."""
    context = Context(folder=folder, corner="tt")
    values = context.run("units", f"""vdd vdd 0 {VDD}
vgn gn 0 {ibn_level}
vgp gp 0 {VDD - ibp_level}
vunitn unitn 0 0.35
Nun1 unitn gn un1 0 nmos_lvt l=21n nfin=1
Nun2 un1 gn 0 0 nmos_lvt l=21n nfin=1
vunitp unitp 0 0.35
Nup1 unitp gp up1 vdd pmos_lvt l=21n nfin=1
Nup2 up1 gp vdd vdd pmos_lvt l=21n nfin=1
.control
op
let reference_n = -i(vunitn)*1e6
let reference_p = i(vunitp)*1e6
print reference_n reference_p
.endc""")
    return values["reference_n"], values["reference_p"]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    return run_bench(folder), unit_currents(folder, STUB["ibn_level"], STUB["ibp_level"])


def test_unit_currents_and_power(nominal):
    values, (reference_n, reference_p) = nominal
    assert reference_n > 1 and reference_p > 1
    assert values["ibn_ua"] == pytest.approx(reference_n, rel=1e-3)
    assert values["ibp_ua"] == pytest.approx(reference_p, rel=1e-3)
    assert values["power_uw"] == pytest.approx(STUB["supply_ua"] * VDD, rel=1e-3)


def test_start_of_each_line_and_the_later_one(nominal):
    values, _ = nominal
    assert values["ibn_start_ns"] == pytest.approx(20, abs=1)
    assert values["ibp_start_ns"] == pytest.approx(35, abs=1)
    assert values["start_ns"] == pytest.approx(35, abs=1)


def test_later_line_first(tmp_path):
    values = run_bench(tmp_path, ibn_delay=35e-9, ibp_delay=20e-9)
    assert values["ibn_start_ns"] == pytest.approx(35, abs=1)
    assert values["ibp_start_ns"] == pytest.approx(20, abs=1)
    assert values["start_ns"] == pytest.approx(35, abs=1)


@pytest.mark.parametrize("line", ["ibn_level", "ibp_level"])
def test_a_line_that_never_comes_up_gives_no_start(tmp_path, line):
    values = run_bench(tmp_path, **{line: 0.0})
    assert "start_ns" not in values
    assert "ibn_start_ns" not in values and "ibp_start_ns" not in values


def test_a_late_start_is_timed_to_the_end_of_the_run(tmp_path):
    # The stand-in's edge is an RC crossing, which takes a few ns at this delay.
    values = run_bench(tmp_path, ibn_delay=250e-9)
    assert values["ibn_start_ns"] == pytest.approx(252, abs=3)
    assert values["start_ns"] == values["ibn_start_ns"]


def test_a_line_still_moving_at_the_end_gives_no_start(tmp_path):
    values = run_bench(tmp_path, ibp_delay=370e-9)
    assert values["ibp_ua"] > 2.5
    assert "start_ns" not in values and "ibp_start_ns" not in values
    assert "did not settle" in (tmp_path / "bias.log").read_text()
