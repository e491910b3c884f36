import re

import pytest

from carts import spice
from carts.kit import KIT
from carts.model import CartsError

OPERATING_POINT = """resistor at one operating point
I1 0 a 1m
R1 a 0 1k
.op
.end
"""

SWEEP = """resistor over a sweep of 11 points
I1 0 a 1m
R1 a 0 1k
.dc I1 0 1m 0.1m
.control
set num_threads=1
.endc
.end
"""

# The source pushes its node away from 0.5 V from either side, so no operating point exists.
NO_OPERATING_POINT = """current source with no operating point
R1 a 0 1k
B1 0 a I = v(a) < 0.5 ? 1m : -1m
.op
.end
"""

# With a capacitor the same loop chatters about 0.5 V in ever smaller accepted steps, and without a limit the run
# was still going after ten minutes.
CHATTER = """transient that chatters from 1 us on
R1 a 0 1k
C1 a 0 1p
B1 0 a I = time < 1u ? 0 : (v(a) < 0.5 ? 1m : -1m)
.tran 10n 10u
.end
"""

COLLAPSE = """transient with no solution from 1 us on
R1 a 0 1k
B1 0 a I = time < 1u ? 0 : (v(a) < 0.5 ? 1m : -1m)
.tran 10n 10u
.end
"""


def run(text, folder, traces=("v(a)",)):
    with spice.kit_environment(KIT):
        return spice.run_deck(text, folder, "run", KIT, list(traces), "probe")


def refusal(folder, message):
    return re.escape(f"probe: ngspice {message.format(deck=folder / 'run.cir')}")


def test_normal_deck_passes(tmp_path):
    (voltage,) = run(OPERATING_POINT, tmp_path)
    assert voltage[0] == pytest.approx(1.0, rel=1e-9)


def test_written_deck_states_the_limits(tmp_path):
    run(OPERATING_POINT, tmp_path / "plain")
    lines = (tmp_path / "plain" / "run.cir").read_text().splitlines()
    assert lines[:2] == ["resistor at one operating point", ".option itl1=100 itl2=50 itl4=10"]
    assert lines[-4:] == [".control", "stop after 100001", ".endc", ".end"]

    run(SWEEP, tmp_path / "control")
    lines = (tmp_path / "control" / "run.cir").read_text().splitlines()
    assert lines[1] == ".option itl1=100 itl2=50 itl4=10"
    assert lines[lines.index(".control") + 1] == "stop after 100001"
    assert lines.count(".control") == 1 and sum("stop after" in line for line in lines) == 1


def test_sweep_at_the_point_limit_passes_and_one_past_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POINT_LIMIT", 11)
    sweep, voltage = run(SWEEP, tmp_path / "at", ["i(i-sweep)", "v(a)"])
    assert len(sweep) == len(voltage) == 11 and voltage[-1] == pytest.approx(1.0, rel=1e-9)

    monkeypatch.setattr(spice, "POINT_LIMIT", 10)
    with pytest.raises(CartsError, match=refusal(tmp_path / "past", "stopped {deck} at the limit of 10 points")):
        run(SWEEP, tmp_path / "past")


def test_chattering_transient_stops_at_the_point_limit(tmp_path):
    message = "stopped {deck} at the limit of 100000 points in one analysis"
    with pytest.raises(CartsError, match=refusal(tmp_path, message)):
        run(CHATTER, tmp_path)


def test_operating_point_without_solution_fails(tmp_path):
    message = "found no solution on {deck} within the iteration limits itl1=100 itl2=50 itl4=10: doAnalyses: OP:"
    with pytest.raises(CartsError, match=refusal(tmp_path, message)):
        run(NO_OPERATING_POINT, tmp_path)


def test_transient_without_solution_fails(tmp_path):
    message = "found no solution on {deck} within the iteration limits itl1=100 itl2=50 itl4=10: doAnalyses: TRAN:"
    with pytest.raises(CartsError, match=refusal(tmp_path, message) + r" Timestep too small; time = 1e-06"):
        run(COLLAPSE, tmp_path)


def test_later_option_of_the_deck_overrides_the_limits(tmp_path):
    counts = []
    for name, option in (("default", ".option acct"), ("raised", ".option acct itl1=300")):
        text = NO_OPERATING_POINT.replace(".op\n", f"{option}\n.op\n")
        with pytest.raises(CartsError):
            run(text, tmp_path / name)
        log = (tmp_path / name / "run.log").read_text()
        counts.append(int(re.search(r"Total iterations = (\d+)", log).group(1)))
    assert counts[1] > counts[0]


def test_transient_without_solution_in_a_control_block_fails(tmp_path):
    # In a control block ngspice goes on after the failed analysis and ends with status 0.
    text = COLLAPSE.replace(".tran 10n 10u\n", ".control\ntran 10n 10u\nwrdata run.dat v(a)\n.endc\n")
    message = "found no solution on {deck} within the iteration limits itl1=100 itl2=50 itl4=10: doAnalyses: TRAN:"
    with pytest.raises(CartsError, match=refusal(tmp_path, message)):
        with spice.kit_environment(KIT):
            spice.run_control(text, tmp_path, "run", KIT, "probe")
    assert (tmp_path / "run.dat").is_file()
