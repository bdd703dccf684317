import subprocess
import sys

import numpy as np
import pytest

from rxmeasure import MeasurementError
from rxmeasure.__main__ import main
from rxmeasure.branch import second_branch
from support import CASES, write_wrdata

VOLTAGE = np.linspace(0.2, 1.2, 501)


def curve(*corners):
    """I(v) through the given (volts, microamps) corners, from -100 uA at 0.2 V to 300 uA at 1.2 V."""
    points = [(0.2, -100.0), *corners, (1.2, 300.0)]
    return np.interp(VOLTAGE, [point[0] for point in points], [point[1] * 1e-6 for point in points])


def rising():
    return curve()


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rxmeasure", "branch", *map(str, arguments)],
                          cwd=CASES.parent.parent, capture_output=True, text=True, timeout=60)


def test_known_minimum():
    least, voltage, folded = second_branch(VOLTAGE, curve((0.7, 150.0), (0.8, 120.0)))
    assert folded
    assert least == pytest.approx(120e-6)
    assert voltage == pytest.approx(0.8)


def test_monotonic_curve_gives_its_end(tmp_path, capsys):
    current = rising()
    assert second_branch(VOLTAGE, current) == (pytest.approx(300e-6), pytest.approx(1.2), False)
    write_wrdata(tmp_path / "sweep.txt", "v-sweep", VOLTAGE, {"ipd_622": current})
    assert main(["branch", str(tmp_path / "sweep.txt"), "--vector", "ipd_622", "--name", "branch_622_ua"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "branch_622_ua = 300\n"
    assert "rises over the whole sweep" in captured.err


def test_fall_to_the_end_of_the_sweep():
    current = np.interp(VOLTAGE, [0.2, 0.9, 1.2], [-100e-6, 200e-6, 150e-6])
    least, voltage, folded = second_branch(VOLTAGE, current)
    assert folded
    assert least == pytest.approx(150e-6)
    assert voltage == pytest.approx(1.2)


def test_wiggle_below_the_tolerance_is_not_a_fold():
    current = curve((0.6, 0.0), (0.61, 0.005), (0.612, 0.0045), (0.62, 0.01))
    assert not second_branch(VOLTAGE, current, tolerance=1e-9)[2]
    least, voltage, folded = second_branch(VOLTAGE, current, tolerance=0.0)
    assert folded
    assert least == pytest.approx(4.5e-9)
    assert voltage == pytest.approx(0.612)


@pytest.mark.parametrize("first, second, where", [(130.0, 90.0, 1.05), (90.0, 130.0, 0.8)])
def test_worst_of_two_dips(first, second, where, tmp_path, capsys):
    current = curve((0.7, 150.0), (0.8, first), (0.95, 260.0), (1.05, second))
    least, voltage, folded = second_branch(VOLTAGE, current)
    assert folded
    assert least == pytest.approx(90e-6)
    assert voltage == pytest.approx(where)

    write_wrdata(tmp_path / "sweep.txt", "v-sweep", VOLTAGE, {"ipd_155": current})
    assert main(["branch", str(tmp_path / "sweep.txt"), "--vector", "ipd_155", "--name", "branch_155_ua"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "branch_155_ua = 90\n"
    assert captured.err == ""


def test_missing_file_fails():
    result = run(CASES / "missing.txt", "--vector", "ipd_622", "--name", "branch_622_ua")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("rxmeasure branch: error: ")
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = write_wrdata(tmp_path / "sweep.txt", "v-sweep", VOLTAGE[:5], {"ipd_622": rising()[:5]})
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path, "--vector", "ipd_622", "--name", "branch_622_ua")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "is not a number" in result.stderr


def test_wrong_scale_and_vector_fail(tmp_path, capsys):
    path = write_wrdata(tmp_path / "sweep.txt", "time", VOLTAGE, {"ipd_622": rising()})
    assert main(["branch", str(path), "--vector", "ipd_622", "--name", "branch_622_ua"]) == 1
    assert "expected the scale v-sweep" in capsys.readouterr().err
    path = write_wrdata(tmp_path / "sweep.txt", "v-sweep", VOLTAGE, {"ipd_622": rising()})
    assert main(["branch", str(path), "--vector", "ipd_155", "--name", "branch_155_ua"]) == 1
    assert "no vector ipd_155" in capsys.readouterr().err


def test_unit_must_match_name(tmp_path, capsys):
    path = write_wrdata(tmp_path / "sweep.txt", "v-sweep", VOLTAGE, {"ipd_622": rising()})
    assert main(["branch", str(path), "--vector", "ipd_622", "--name", "branch_622_mv"]) == 1
    assert "must end in one of _ma, _ua, _na" in capsys.readouterr().err


def test_bad_sweeps_fail():
    with pytest.raises(MeasurementError, match="strictly increasing"):
        second_branch(VOLTAGE[::-1], rising())
    with pytest.raises(MeasurementError, match="three points"):
        second_branch(VOLTAGE[:2], rising()[:2])
    with pytest.raises(MeasurementError, match="one length"):
        second_branch(VOLTAGE, rising()[:-1])
