from pathlib import Path

import pytest

from kotis import shared
from kotis.waves import SimulationError

HEADER = "* tt temp=27\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
NETLIST = """.subckt used a b
R1 a b 1k
.ends
.subckt unused a b
R1 a b 2k
.ends
"""
LEVELS = {"spice/top.spice": ".subckt top a b\nXu a b used\n.ends\n"}
DECK = "* replay\n.include /run/one/header.spice\n.temp 95\nXtop in 0 top\n.end\n"


def key(deck=DECK, header=HEADER, netlist=NETLIST, levels=LEVELS):
    return shared.digest(deck, header, netlist, levels)


# DIGEST

def test_paths_and_the_header_temperature_do_not_count():
    moved = DECK.replace("/run/one/", "/run/two/")
    other_point = HEADER.replace("* tt temp=27", "* tt temp=110").replace(".temp 27", ".temp 110")
    assert key(moved, other_point) == key()


def test_a_cell_that_the_deck_does_not_reach_does_not_count():
    assert key(netlist=NETLIST.replace("2k", "3k") + ".subckt extra a\n.ends\n") == key()


def test_what_the_deck_simulates_counts():
    base = key()
    assert key(deck=DECK.replace(".temp 95", ".temp 96")) != base
    assert key(netlist=NETLIST.replace("1k", "1.1k")) != base
    assert key(header=HEADER.replace("mos_tt", "mos_ss")) != base
    assert key(levels={"spice/top.spice": LEVELS["spice/top.spice"].replace("Xu a b", "Xu b a")}) != base


def test_a_second_definition_is_ignored_as_ngspice_ignores_it():
    again = NETLIST + ".subckt used a b\nR1 a b 9k\n.ends\n"
    assert key(netlist=again) == key()
    assert key(netlist=".subckt used a b\nR1 a b 9k\n.ends\n" + NETLIST) != key()


def test_a_cell_defined_nowhere_fails():
    with pytest.raises(SimulationError, match="used"):
        key(netlist=NETLIST.replace(".subckt used", ".subckt renamed"))


# KEPT RUNS

class Runner:
    def __init__(self):
        self.calls = []

    def __call__(self, deck, folder, name):
        self.calls.append(name)
        return {"decision_v": 1.1 + len(self.calls)}, "log", 7.5


def test_a_deck_runs_once_and_is_then_read(tmp_path):
    runner = Runner()
    runs = shared.SharedRuns(tmp_path / "shared", runner)
    assert runs.run("a" * 64, DECK, tmp_path, "replay_0000") == ({"decision_v": 2.1}, 7.5)
    again = shared.SharedRuns(tmp_path / "shared", runner)
    assert again.run("a" * 64, DECK, tmp_path, "replay_0001") == ({"decision_v": 2.1}, 0.0)
    assert runner.calls == ["replay_0000"] and again.hits == 1


def test_another_digest_runs_again(tmp_path):
    runner = Runner()
    runs = shared.SharedRuns(tmp_path / "shared", runner)
    runs.run("a" * 64, DECK, tmp_path, "first")
    assert runs.run("b" * 64, DECK, tmp_path, "second") == ({"decision_v": 3.1}, 7.5)
    assert runner.calls == ["first", "second"]


@pytest.mark.parametrize("text", ["{not json", '{"run": "x"}', '{"figures": {"decision_v": "high"}}', '{"figures": [1]}'])
def test_a_garbled_kept_result_fails(tmp_path, text):
    folder = tmp_path / "shared"
    folder.mkdir()
    (folder / f"{'c' * 64}.json").write_text(text)
    with pytest.raises(SimulationError):
        shared.SharedRuns(folder, Runner()).run("c" * 64, DECK, tmp_path, "replay")


def test_the_folder_is_the_run_folders(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "scan" / "tt_temp_95"))
    assert shared.run_folder() == tmp_path.resolve() / "shared"
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        shared.run_folder()
