import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tia.ngspice import Session, SimulationError
from tools import kit

CASES = Path(__file__).parent / "cases"
BUILD = Path(__file__).parents[1] / "build" / "tests" / "ngspice"
BOLTZMANN = 1.380649e-23


def deck(name):
    return (CASES / name).read_text().splitlines()


@pytest.fixture
def run_folder(request):
    folder = BUILD / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def divider(run_folder):
    session = Session(deck("ngspice_divider.sp"), run_folder)
    yield session
    session.close()


def test_one_thread(divider):
    assert divider.command("echo $num_threads") == ["1"]


def test_op_reads_fresh_values(divider):
    first = divider.run("op")
    assert first.scalar("mid") == pytest.approx(0.5, rel=1e-9)
    assert first.scalar("v(mid)") == pytest.approx(0.5, rel=1e-9)
    # Current into the source's positive terminal.
    assert first.scalar("i(vin)") == pytest.approx(-0.5e-3, rel=1e-9)

    divider.alter("vin dc=2")
    second = divider.run("op")
    assert second.names != first.names
    assert second.scalar("mid") == pytest.approx(1.0, rel=1e-9)
    assert first.scalar("mid") == pytest.approx(0.5, rel=1e-9)


def test_failed_op_raises_and_returns_no_stale_plot(divider):
    good = divider.run("op")
    assert good.scalar("mid") == pytest.approx(0.5, rel=1e-9)

    divider.alter("vcontrol dc=1")
    with pytest.raises(SimulationError, match="could not be simulated|failed"):
        divider.run("op")
    with pytest.raises(SimulationError, match="[Tt]imestep too small"):
        divider.run("tran 1n 10n")

    divider.alter("vcontrol dc=0")
    divider.alter("vin dc=3")
    again = divider.run("op")
    assert again.scalar("mid") == pytest.approx(1.5, rel=1e-9)


def test_command_that_makes_no_plot_is_not_a_run(divider):
    divider.run("op")
    with pytest.raises(SimulationError, match="made no new plot"):
        divider.run("echo op")


def test_aborted_noise_after_good_ac_raises(divider):
    divider.run("ac lin 1 1e3 1e3")
    with pytest.raises(SimulationError, match="not in circuit|aborted"):
        divider.run("noise v(mid) vnone lin 1 1e3 1e3")
    with pytest.raises(SimulationError, match="TSTOP"):
        divider.run("tran 1n")
    with pytest.raises(SimulationError, match="default parameter"):
        divider.run("ac dec 10 1")


def test_singular_matrix_fails_although_ngspice_makes_a_plot(run_folder):
    with Session(deck("ngspice_floating.sp"), run_folder) as session:
        with pytest.raises(SimulationError, match="singular"):
            session.run("op")


def test_unrecoverable_ngspice_ends_the_session(run_folder):
    session = Session(deck("ngspice_divider.sp"), run_folder)
    try:
        session.run("op")
        with pytest.raises(SimulationError, match="cannot recover"):
            session.run("noise v(nowhere) vin lin 1 1e3 1e3")
        with pytest.raises(SimulationError, match="unusable"):
            session.run("op")
    finally:
        session.close()

    with Session(deck("ngspice_divider.sp"), run_folder) as fresh:
        assert fresh.run("op").scalar("mid") == pytest.approx(0.5, rel=1e-9)


def test_missing_vector_raises(divider):
    op = divider.run("op")
    with pytest.raises(SimulationError, match="not in plot"):
        op.vector("nowhere")
    divider.run("ac lin 1 1e3 1e3")
    with pytest.raises(SimulationError, match="not in plot"):
        op.vector("frequency")


def test_closed_session_plot_cannot_be_read(run_folder):
    with Session(deck("ngspice_divider.sp"), run_folder) as session:
        op = session.run("op")
    with pytest.raises(SimulationError, match="closed"):
        op.scalar("mid")


def test_ac_vector_is_complex_with_the_pole_phase(divider):
    pole = 1 / (2 * math.pi * 500 * 1e-9)
    ac = divider.run(f"ac lin 1 {pole!r} {pole!r}")
    gain = ac.vector("mid")
    assert np.iscomplexobj(gain)
    assert abs(gain[0]) == pytest.approx(0.5 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(gain[0])) == pytest.approx(-45.0, abs=1e-4)


def test_scalar_needs_one_value(divider):
    sweep = divider.run("ac lin 3 1e3 1e4")
    with pytest.raises(SimulationError, match="3 values, not one"):
        sweep.scalar("mid")


def test_noise_reads_both_plots(divider):
    noise = divider.run("noise v(mid) vin lin 2 1 10")
    assert len(noise.names) == 2
    resistance = 500.0
    density = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert noise.vector("onoise_spectrum") == pytest.approx([density, density], rel=1e-6)
    assert noise.scalar("onoise_total") == pytest.approx(density * 3.0, rel=1e-6)


def test_temperature_takes_effect(divider):
    divider.set_temperature(127)
    hot = divider.run("op")
    assert hot.temperature == 127.0
    # rtop = 1k * (1 + 0.01 * 100) at 127 C
    assert hot.scalar("mid") == pytest.approx(1 / 3, rel=1e-9)

    divider.set_temperature(27)
    assert divider.run("op").scalar("mid") == pytest.approx(0.5, rel=1e-9)

    divider.command("option temp=50")
    with pytest.raises(SimulationError, match="not at 27.0 C"):
        divider.run("op")


def test_kit_resistor_follows_temperature(run_folder):
    lines = [line.replace("{kit}", str(kit())) for line in deck("ngspice_rppd.sp")]
    with Session(lines, run_folder) as session:
        session.set_temperature(27)
        cool = -session.run("op").scalar("i(vin)")
        session.set_temperature(85)
        hot = -session.run("op").scalar("i(vin)")
    assert cool > 0
    coefficient = (cool / hot - 1) / 58.0
    assert 50e-6 < coefficient < 500e-6


def test_bad_commands_raise(divider):
    with pytest.raises(SimulationError, match="no such device"):
        divider.alter("rnowhere 1k")
    with pytest.raises(SimulationError, match="no such parameter"):
        divider.alter("vin nonsense=2")
    with pytest.raises(SimulationError, match="no such command"):
        divider.command("nonsense")
    with pytest.raises(ValueError):
        divider.set_temperature(float("nan"))


def test_garbled_netlists_fail(run_folder):
    with pytest.raises(ValueError, match=r"\.end"):
        Session(deck("ngspice_divider.sp")[:-1], run_folder)
    with pytest.raises(SimulationError, match="loading the netlist failed"):
        Session(["* garbled", "vin in 0 dc 1", "xamp in out noamplifier", ".end"], run_folder)
    with pytest.raises(SimulationError, match="loading the netlist failed"):
        Session(["* missing library", ".lib /nokit/models.lib typ", "vin in 0 dc 1", ".end"],
                run_folder)
    with Session(deck("ngspice_divider.sp"), run_folder) as session:
        assert session.run("op").scalar("mid") == pytest.approx(0.5, rel=1e-9)


def test_second_session_is_refused(divider, run_folder):
    with pytest.raises(SimulationError, match="already open"):
        Session(deck("ngspice_divider.sp"), run_folder)
    assert divider.run("op").scalar("mid") == pytest.approx(0.5, rel=1e-9)
