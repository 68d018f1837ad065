import pytest

from kotis.waves import SimulationError, figure, read_figures, read_wrdata


def test_wrdata_pairs(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" 0 1 0 5\n 1 2 1 6\n")
    data = read_wrdata(path, ["v", "i"])
    assert list(data["x"]) == [0, 1] and list(data["v"]) == [1, 2] and list(data["i"]) == [5, 6]


@pytest.mark.parametrize("text", ["", " 0 1 0\n", " 0 1 0 x\n", " 0 1 3 5\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path, ["v", "i"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "none.txt", ["v"])


def test_figures_from_a_log():
    found = read_figures("hot = 1\nnoise line\nt_valid = 2.19e-06\nhot = 0\n")
    assert found == {"hot": 0.0, "t_valid": 2.19e-06}
    with pytest.raises(SimulationError):
        figure(found, "scan_time_us")
    with pytest.raises(SimulationError):
        figure({"x": float("nan")}, "x")
