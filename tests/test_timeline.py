import subprocess
import sys

import pytest

from rxmeasure import MeasurementError
from rxmeasure.timeline import CLOCK_PERIOD, acquisition_count, edge, include_text, timeline
from support import CASES

ROOT = CASES.parent.parent


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rxmeasure", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_ten_cycles_of_acquisition():
    # enable 0.5 ns after edge 16, en at edge 18, acq falls at edge 28
    values = timeline(10)
    assert values["release_edge"] == pytest.approx(361.13e-9)
    assert values["wake_clock_cycles"] == 40
    assert values["startup_clock_cycles"] == 97
    assert values["preamble_end"] == pytest.approx(362.2e-9)
    assert values["data_start"] == pytest.approx(460e-9)
    assert values["window_622"] == pytest.approx(465e-9)
    assert values["window_155"] == pytest.approx(470e-9)
    assert values["power_end_622"] == pytest.approx(665e-9)
    assert values["power_end_155"] == pytest.approx(1270e-9)
    assert values["record_end"] == pytest.approx(1.32e-6)
    assert values["wake_final"] == pytest.approx(5.20735e-6)


def test_each_cycle_moves_release_by_one_period():
    assert timeline(11)["release_edge"] - timeline(10)["release_edge"] == pytest.approx(CLOCK_PERIOD)
    assert timeline(1)["release_edge"] == pytest.approx(edge(19))


@pytest.mark.parametrize("count", [1, 10, 17, 18, 40, 200])
def test_data_and_windows_follow_release(count):
    values = timeline(count)
    release = values["release_edge"]
    assert values["data_start"] >= release + 90e-9
    assert values["data_start"] < release + 100e-9
    assert values["preamble_end"] > release
    for mode in ("622", "155"):
        assert values[f"window_{mode}"] > values["data_start"]
        assert values[f"power_end_{mode}"] < values["record_end"]
    # the clock runs past the release edge in both harnesses
    assert edge(values["wake_clock_cycles"] - 1) > release
    assert values["startup_clock_cycles"] > values["wake_clock_cycles"]


@pytest.mark.parametrize("text, message", [
    (".param code_622=4 code_155=1\n", "0 times"),
    (".param n_acq=10\n.param n_acq=12\n", "2 times"),
    (".param code_622=4 n_acq=0\n", "at least 1"),
])
def test_bad_sequence(text, message):
    with pytest.raises(MeasurementError, match=message):
        acquisition_count(text)


def test_include_sets_every_instant():
    text = include_text(timeline(10), "nokit.inc")
    assert ".param data_start=4.6e-07" in text
    assert ".param wake_clock_cycles=40" in text
    assert ".csparam record_end={record_end}" in text


def test_cli_prints_an_instant(tmp_path):
    sequence = tmp_path / "sequence.inc"
    sequence.write_text(".param code_622=4 code_155=1 n_acq=18\n")
    result = run("timeline", "--sequence", sequence, "data_start")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(timeline(18)["data_start"])


@pytest.mark.parametrize("arguments, message", [
    (["nothing"], "has no nothing"),
    (["--sequence", "missing.inc", "data_start"], "missing.inc"),
])
def test_cli_bad_request(arguments, message):
    result = run("timeline", *arguments)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("start, message", [
    ("nowhere", "neither a number nor an instant"),
    ("wake_clock_cycles", "neither a number nor an instant"),
])
def test_window_start_by_name_must_be_an_instant(start, message):
    result = run("eye", CASES / "rc_tran.txt", "--vector", "v(out)", "--rate", "622.08meg",
                 "--window-start", start, "--bits", "10")
    assert result.returncode == 2
    assert message in result.stderr
