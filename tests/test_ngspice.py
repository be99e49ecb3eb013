import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pare.ngspice import (
    Circuit,
    Job,
    NgspiceError,
    Session,
    crossing,
    first_moment,
    run_pool,
    simulate,
    spice_value,
    transient_card,
)

TAU = 1e-9      # 1 kohm x 1 pF
RISE = 1e-12


def rc_deck(title, resistance="1k", source="pwl(0 0 1p 1)", extra=(), time_constant=TAU):
    return "\n".join([
        title,
        f"V1 in 0 {source}",
        f"R1 in n1 {resistance}",
        "C1 n1 0 1p",
        *extra,
        transient_card(time_constant, RISE),
        ".end",
    ])


@pytest.fixture(scope="module")
def session():
    return Session()


# SINGLE RUNS

def test_one_section_rc_matches_hand_calculation(session):
    wave = session.run("rc1", rc_deck("one-section RC"), ["in", "n1"])

    delay = (crossing(wave["time"], wave["n1"], 0.5, "rc1", "n1")
             - crossing(wave["time"], wave["in"], 0.5, "rc1", "in"))
    moment = first_moment(wave["time"], wave["in"], wave["n1"], "rc1", "n1")

    assert delay == pytest.approx(math.log(2) * TAU, rel=1e-3)
    assert moment == pytest.approx(TAU, rel=1e-3)


def test_ladder_reads_two_sinks_from_one_transient(session):
    deck = rc_deck("two-node ladder", extra=["R2 n1 n2 1k", "C2 n2 0 1p"], time_constant=3 * TAU)
    wave = session.run("ladder", deck, ["in", "v(n1)", "n2"])

    assert set(wave) == {"time", "in", "v(n1)", "n2"}
    assert len(wave["v(n1)"]) == len(wave["n2"]) == len(wave["time"])
    assert first_moment(wave["time"], wave["in"], wave["v(n1)"], "ladder", "n1") == pytest.approx(2 * TAU, rel=1e-3)
    assert first_moment(wave["time"], wave["in"], wave["n2"], "ladder", "n2") == pytest.approx(3 * TAU, rel=1e-3)
    assert (crossing(wave["time"], wave["n2"], 0.5, "ladder", "n2")
            > crossing(wave["time"], wave["v(n1)"], 0.5, "ladder", "n1"))


BAD_DECKS = {
    "syntax": ["C2 n1 0"],
    "subcircuit": ["X1 n1 0 nosub"],
    "include": [".include missing.inc"],
    "timestep": ["B1 n2 0 V = sqrt(v(in) - 0.5)", "R2 n2 0 1k"],
}


@pytest.mark.parametrize("fault", sorted(BAD_DECKS))
def test_bad_deck_raises_and_library_recovers(session, fault):
    net = f"bad_{fault}"
    with pytest.raises(NgspiceError, match=f"net {net}") as caught:
        session.run(net, rc_deck(f"faulty {fault}", extra=BAD_DECKS[fault]), ["n1"])
    assert caught.value.lines

    wave = session.run("good", rc_deck("good after fault"), ["n1"])
    assert wave["n1"][-1] == pytest.approx(1.0, abs=1e-6)


def test_node_held_at_zero_never_crosses(session):
    wave = session.run("stuck", rc_deck("held at zero", source="0"), ["n1"])
    with pytest.raises(NgspiceError, match="net stuck, sink u7:A"):
        crossing(wave["time"], wave["n1"], 0.5, "stuck", "u7:A")

    wave = session.run("good", rc_deck("good after stuck"), ["n1"])
    assert wave["n1"][-1] == pytest.approx(1.0, abs=1e-6)


# An unqualified pi would resolve to the constant in the const plot.
@pytest.mark.parametrize("name", ["n9", "pi"])
def test_missing_vector_raises(session, name):
    with pytest.raises(NgspiceError, match=f"net rc1: vector {name} does not exist"):
        session.run("rc1", rc_deck("one-section RC"), [name])


# CROSSING

TIME = np.array([0.0, 1.0, 2.0, 3.0])


def test_crossing_interpolates_between_samples():
    assert crossing(TIME, [0.0, 0.2, 0.6, 1.0], 0.5, "n", "s") == pytest.approx(1.75, abs=1e-12)


def test_crossing_falling():
    values = [1.0, 0.8, 0.4, 0.0]
    assert crossing(TIME, values, 0.5, "n", "s", rising=False) == pytest.approx(1.75, abs=1e-12)
    with pytest.raises(NgspiceError, match="never rises"):
        crossing(TIME, values, 0.5, "n", "s")


def test_crossing_level_past_last_sample_raises():
    with pytest.raises(NgspiceError, match=r"net n, sink s: waveform never rises through 1\.000001"):
        crossing(TIME, [0.0, 0.2, 0.6, 1.0], 1.000001, "n", "s")


def test_crossing_reached_at_last_sample():
    assert crossing(TIME, [0.0, 0.2, 0.6, 1.0], 1.0, "n", "s") == 3.0


# FIRST MOMENT

def ramp_response(time, rise, tau):
    early = (time - tau * (1 - np.exp(-time / tau))) / rise
    late = 1 - (tau / rise) * (np.exp(rise / tau) - 1) * np.exp(-time / tau)
    return np.where(time < rise, early, late)


def test_first_moment_of_exponential_is_time_constant():
    time = np.linspace(0, 30 * TAU, 30001)
    rise = 0.5 * TAU
    vin = np.minimum(time / rise, 1.0)
    vout = ramp_response(time, rise, TAU)
    assert first_moment(time, vin, vout, "n", "s") == pytest.approx(TAU, rel=1e-6)


def test_first_moment_not_settled_raises():
    time = np.linspace(0, 5 * TAU, 5001)
    vout = 1 - np.exp(-time / TAU)
    with pytest.raises(NgspiceError, match="net n, sink u3:Z: output has not settled"):
        first_moment(time, np.ones_like(time), vout, "n", "u3:Z")


# DECKS THAT LIBNGSPICE WOULD TAKE SILENTLY

MALFORMED = {
    "odd_pwl": ("pwl(0 0 1p)", "3 values"),
    "open_parenthesis": ("pwl(0 0 1p 1", "unbalanced"),
    "close_parenthesis": ("pwl(0 0 1p 1))", "unbalanced"),
    "falling_time": ("pwl(0 0 2p 1 1p 0)", "do not increase"),
    "repeated_time": ("pwl(0 0 1p 1 1p 0)", "do not increase"),
    "unit_letters": ("pwl(0 0 1p 1q)", "not a number"),
}


@pytest.mark.parametrize("fault", sorted(MALFORMED))
def test_malformed_deck_raises_naming_net(session, fault):
    source, message = MALFORMED[fault]
    with pytest.raises(NgspiceError, match=f"net {fault}: deck line 2.*{message}"):
        session.run(fault, rc_deck(f"malformed {fault}", source=source), ["n1"])


def test_continued_pwl_is_read_whole(session):
    deck = rc_deck("continued pwl", source="pwl(0 0\n+ 1p 1)")
    assert session.run("continued", deck, ["n1"])["n1"][-1] == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(NgspiceError, match="line 2.*3 values"):
        session.run("continued_odd", rc_deck("odd", source="pwl(0 0\n+ 1p)"), ["n1"])


def test_falling_pwl_warning_is_an_error_past_the_deck_check(session, monkeypatch):
    monkeypatch.setattr("pare.ngspice.check_deck", lambda net, text: None)
    with pytest.raises(NgspiceError, match="net printed: loading the deck failed"):
        session.run("printed", rc_deck("falling", source="pwl(0 0 2p 1 1p 0)"), ["n1"])


def test_spice_value_scales():
    assert spice_value("1.5p") == pytest.approx(1.5e-12, rel=1e-12)
    assert spice_value("2meg") == pytest.approx(2e6)
    assert spice_value("-3e-2") == pytest.approx(-0.03)
    assert spice_value("1M") == pytest.approx(1e-3)
    assert spice_value("x") is None and spice_value("1q") is None


# WORKERS

def simulate_in_folder(net, deck_text):
    wave = simulate(net, deck_text, ["in", "n1"])
    return os.getcwd(), os.getpid(), first_moment(wave["time"], wave["in"], wave["n1"], net, "n1")


def test_run_pool_keeps_job_order_and_worker_folders(tmp_path):
    resistances = [1, 2, 3]
    jobs = [
        Job(f"net{r}", simulate_in_folder,
            (f"net{r}", rc_deck(f"pool {r}", resistance=f"{r}k", time_constant=r * TAU)))
        for r in resistances
    ]
    results = run_pool(jobs, 2, tmp_path)

    folders = {str(tmp_path / f"worker-{k}") for k in range(2)}
    assert [moment for _, _, moment in results] == pytest.approx([r * TAU for r in resistances], rel=1e-3)
    assert {folder for folder, _, _ in results} <= folders
    folder_of = {}
    for folder, pid, _ in results:
        assert folder_of.setdefault(pid, folder) == folder
    assert len(set(folder_of.values())) == len(folder_of)


def test_run_pool_error_names_net(tmp_path):
    jobs = [Job("broken", simulate, ("broken", rc_deck("broken", extra=["X1 n1 0 nosub"]), ["n1"]))]
    with pytest.raises(NgspiceError, match="net broken"):
        run_pool(jobs, 1, tmp_path)


# LIBRARY

def test_missing_library_is_reported(tmp_path):
    missing = tmp_path / "libngspice.so"
    result = subprocess.run(
        [sys.executable, "-c", "from pare.ngspice import Session; Session()"],
        cwd=Path(__file__).resolve().parents[1],
        env={**os.environ, "PARE_LIBNGSPICE": str(missing)},
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0
    assert f"libngspice not found: PARE_LIBNGSPICE is {missing}, which does not exist" in result.stderr


def test_first_moment_settle_limit():
    time = np.linspace(0, 10 * TAU, 1001)
    vin = np.ones_like(time)
    inside = np.ones_like(time)
    inside[-1] = 1 - 0.99e-6
    first_moment(time, vin, inside, "n", "s")
    outside = inside.copy()
    outside[-1] = 1 - 1.01e-6
    with pytest.raises(NgspiceError, match="not settled"):
        first_moment(time, vin, outside, "n", "s")


# KIT START-UP AND PERSISTENT CIRCUITS

START_TWICE = """
from pare.ngspice import NgspiceError, Session, start
start(["set numdgt=10"])
start(["set numdgt=10"])
Session()
try:
    start(["set numdgt=8"])
except NgspiceError as error:
    print(error)
"""


def test_a_second_kit_in_one_process_is_an_error():
    result = subprocess.run([sys.executable, "-c", START_TWICE], cwd=Path(__file__).resolve().parents[1],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "this process started ngspice with other lines: set numdgt=10" in result.stdout


def test_circuit_is_altered_and_run_many_times():
    deck = "\n".join(["* altered RC", "V1 in 0 pwl(0 0 1e-12 1)", "R1 in n1 1k", "C1 n1 0 1p", ".end"])
    with Circuit("altered", deck) as circuit:
        delays = []
        for capacitance in (1e-12, 2e-12):
            circuit.command(f"alter c1 = {capacitance!r}")
            wave = circuit.transient(TAU / 1000, 20 * TAU, ["in", "n1"])
            delays.append(crossing(wave["time"], wave["n1"], 0.5, "altered", "n1"))
        circuit.command("alter @v1[pwl] = [ 0 0.5 1e-12 0.5 ]")
        point = circuit.operating_point(["n1"])
    assert delays[0] == pytest.approx(math.log(2) * TAU, rel=2e-3)
    assert delays[1] == pytest.approx(2 * delays[0], rel=2e-3)
    assert point["n1"] == pytest.approx(0.5)


def test_circuit_command_error_names_the_circuit():
    deck = "\n".join(["* bad command", "V1 in 0 1", "R1 in 0 1k", ".end"])
    with Circuit("bad", deck) as circuit:
        with pytest.raises(NgspiceError, match="net bad"):
            circuit.transient(1e-12, 1e-9, ["nowhere"])
