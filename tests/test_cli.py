import re
import subprocess
import sys

import numpy as np
import pytest

from rxmeasure.__main__ import main, number
from rxmeasure import prbs7
from support import CASES, write_wrdata

FIGURE = re.compile(r"[a-z][a-z0-9_]* = -?\d+(\.\d+)?(e[+-]\d+)?")


def run(*arguments):
    root = CASES.parent.parent
    return subprocess.run([sys.executable, "-m", "rxmeasure", *map(str, arguments)], cwd=root,
                          capture_output=True, text=True, timeout=60)


def test_bandwidth_line_format():
    result = run("bandwidth", CASES / "rc_ac.txt", "--vector", "v(out)", "--reference", "1meg",
                 "--upper", "bw_622_mhz")
    assert result.returncode == 0, result.stderr
    assert FIGURE.fullmatch(result.stdout.strip())
    # two points a decade are too few for the 159 MHz corner to be exact
    assert 130 < float(result.stdout.split(" = ")[1]) < 170


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("short_row.txt", "5 columns"),
    ("not_number.txt", "is not a number"),
])
def test_bad_input_exits_non_zero(case, message):
    result = run("bandwidth", CASES / case, "--vector", "v(out)", "--reference", "1meg")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("rxmeasure bandwidth: error: ")
    assert message in result.stderr


def test_missing_option_exits_non_zero():
    result = run("bandwidth", CASES / "rc_ac.txt", "--vector", "v(out)")
    assert result.returncode == 2
    assert "--reference" in result.stderr
    assert result.stdout == ""


def test_event_not_found_prints_no_figure(capsys):
    assert main(["bandwidth", str(CASES / "rc_ac.txt"), "--vector", "v(out)", "--reference", "1meg",
                 "--lower", "hp_khz"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "never falls 3 dB" in captured.err


def test_unit_must_match_name(capsys):
    assert main(["bandwidth", str(CASES / "rc_ac.txt"), "--vector", "v(out)", "--reference", "1meg",
                 "--upper", "bw_ns"]) == 1
    assert "must end in one of _ghz, _mhz, _khz, _hz" in capsys.readouterr().err


def test_units_follow_the_name(tmp_path, capsys):
    frequency = np.logspace(3, 10, 141)
    response = (1j * frequency / 40e3) / (1 + 1j * frequency / 40e3) / (1 + 1j * frequency / 600e6)
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, {"v(out)": response})
    assert main(["bandwidth", str(tmp_path / "ac.txt"), "--vector", "v(out)", "--reference", "10meg",
                 "--upper", "bw_622_ghz", "--lower", "hp_622_khz"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["bw_622_ghz", "hp_622_khz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.6, rel=5e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(40, rel=5e-3)


def test_vdb_is_not_a_magnitude(tmp_path, capsys):
    frequency = np.logspace(6, 9, 31)
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency,
                 {"vdb(out)": 20 * np.log10(np.abs(1 / (1 + 1j * frequency / 1e8)))})
    assert main(["bandwidth", str(tmp_path / "ac.txt"), "--vector", "vdb(out)",
                 "--reference", "1meg"]) == 1
    assert "not a magnitude" in capsys.readouterr().err


def test_settle_command(tmp_path, capsys):
    time = np.arange(0, 1e-6, 0.1e-9)
    enable = np.clip((time - 99e-9) / 2e-9, 0, 1) * 1.2
    main_side = 0.55 + np.where(time > 100e-9, 0.02 * np.exp(-(time - 100e-9) / 20e-9), 0)
    write_wrdata(tmp_path / "tran.txt", "time", time,
                 {"v(en)": enable, "v(tia_out)": main_side, "v(tia_ref)": np.full_like(time, 0.55)})
    assert main(["settle", str(tmp_path / "tran.txt"), "--vector", "v(tia_out)", "--minus",
                 "v(tia_ref)", "--start-vector", "v(en)", "--final-time", "900n",
                 "--tolerance", "1m", "--name", "wake_622_ns"]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("wake_622_ns = ")
    assert float(line.split(" = ")[1]) == pytest.approx(20 * np.log(20), rel=1e-3)


def test_eye_command_needs_crossings(tmp_path, capsys):
    time = np.linspace(0, 20e-9, 2001)
    write_wrdata(tmp_path / "tran.txt", "time", time,
                 {"v(out_p)": np.full_like(time, 0.8), "v(out_n)": np.full_like(time, 0.7)})
    assert main(["eye", str(tmp_path / "tran.txt"), "--vector", "v(out_p)", "--minus", "v(out_n)",
                 "--rate", "622.08meg", "--window-start", "1n", "--bits", "10"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "0 threshold crossings" in captured.err


@pytest.mark.parametrize("text, value", [
    ("10meg", 10e6), ("100p", 100e-12), ("1.5e-3", 1.5e-3), ("20U", 20e-6), ("3m", 3e-3), ("2k", 2e3),
])
def test_numbers_take_spice_suffixes(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["10mhz", "nan", "inf", "1e", ""])
def test_bad_numbers_are_refused(text):
    with pytest.raises(Exception):
        number(text)


def wake_record(path, tau=10e-9):
    time = np.arange(0, 1e-6, 0.1e-9)
    enable = np.clip((time - 99e-9) / 2e-9, 0, 1) * 1.2
    acq = np.minimum(np.clip(time / 1e-9, 0, 1), np.clip((401e-9 - time) / 2e-9, 0, 1)) * 1.2
    difference = np.where(time > 100e-9, 0.02 * np.exp(-(time - 100e-9) / tau), 0.02)
    difference = difference - 1e-3 * np.clip(1 - np.abs(time - 403e-9) / 2e-9, 0, None)
    return write_wrdata(path, "time", time, {"v(en6)": enable, "v(acq6)": acq, "d622": difference})


RELEASE = ["--vector", "d622", "--start-vector", "v(en6)", "--release-vector", "v(acq6)",
           "--tolerance", "0.5m", "--hold", "25.72n", "--kick", "kick_622_mv",
           "--acquisition", "acq_622_ns", "--settled", "acq_622_settled"]


def test_release_command(tmp_path, capsys):
    assert main(["release", str(wake_record(tmp_path / "wake.txt")), *RELEASE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["kick_622_mv", "acq_622_ns", "acq_622_settled"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(1.0, rel=1e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(10 * np.log(40), rel=1e-3)
    assert lines[2] == "acq_622_settled = 1"


def test_release_still_moving_prints_the_whole_interval(tmp_path, capsys):
    assert main(["release", str(wake_record(tmp_path / "wake.txt", tau=200e-9)), *RELEASE]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert float(lines[1].split(" = ")[1]) == pytest.approx(300, rel=1e-3)
    assert lines[2] == "acq_622_settled = 0"
    assert "still moves at release" in captured.err


@pytest.mark.parametrize("arguments, message", [
    (["--vector", "d155"], "no vector d155"),
    (["--release-vector", "v(en6)"], "falls through its 50% level 0 times"),
    (["--kick", "kick_622_ns"], "must end in one of _v, _mv, _uv"),
])
def test_release_bad_input_fails(tmp_path, capsys, arguments, message):
    path = wake_record(tmp_path / "wake.txt")
    options = dict(zip(RELEASE[::2], RELEASE[1::2]))
    options.update(dict(zip(arguments[::2], arguments[1::2])))
    assert main(["release", str(path), *[item for pair in options.items() for item in pair]]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("command", [
    ["swing", "--vector", "v(out)", "--rate", "622.08meg", "--window-start", "1n", "--bits", "10"],
    ["limiting", "--nominal", "v(out)", "--ten", "v(in)", "--rate", "622.08meg", "--window-start", "1n",
     "--bits", "10"],
    ["common-mode", "--positive", "v(out)", "--negative", "v(in)", "--from", "1n"],
    ["recovery", "--vector", "v(out)", "--rate", "622.08meg", "--window-start", "1n", "--bits", "10",
     "--release-vector", "v(in)", "--stimulus-start", "1n"],
])
@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("garbled_tran.txt", "'0.0000O000e+00' is not a number"),
    ("no_header.txt", "wr_vecnames"),
    ("rc_ac.txt", "expected the scale time"),
])
def test_new_commands_fail_on_bad_files(capsys, command, case, message):
    assert main([command[0], str(CASES / case), *command[1:]]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_common_mode_command(tmp_path, capsys):
    time = np.arange(0, 100e-9, 0.1e-9)
    common = 0.8 + 0.05 * np.sin(2 * np.pi * time / 40e-9)
    write_wrdata(tmp_path / "out.txt", "time", time,
                 {"v(outp6)": common + 0.15, "v(outn6)": common - 0.15})
    assert main(["common-mode", str(tmp_path / "out.txt"), "--positive", "v(outp6)",
                 "--negative", "v(outn6)", "--from", "5n", "--least", "cm_min_622_mv",
                 "--greatest", "cm_max_622_mv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("cm_min_622_mv = ")
    assert float(lines[0].split(" = ")[1]) == pytest.approx(750, rel=1e-4)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(850, rel=1e-4)


def test_recovery_command_fails_when_errors_reach_the_end(tmp_path, capsys):
    period = 1 / 622.08e6
    time = np.arange(0, 300 * period, period / 20)
    acq = np.clip((20e-9 - time) / 1e-9, 0, 1) * 1.2
    # PRBS7 for 150 bits, then stuck at one level
    bits = prbs7(300)
    data = np.where(bits[np.minimum((time / period).astype(int), 299)] == 1, 0.2, -0.2)
    data = np.where(time > 150 * period, -0.2, data)
    write_wrdata(tmp_path / "run.txt", "time", time, {"v(acq6)": acq, "out622": data})
    assert main(["recovery", str(tmp_path / "run.txt"), "--vector", "out622", "--rate", "622.08meg",
                 "--window-start", f"{160 * period}", "--bits", "130", "--release-vector", "v(acq6)",
                 "--stimulus-start", "0", "--stimulus-bits", "300", "--name", "recovery_622_ns",
                 "--flag", "recovered_622", "--margin", "margin_622_mv"]) == 1
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert len(lines) == 2
    assert float(lines[0].split(" = ")[1]) == pytest.approx((300 * period - 20e-9) * 1e9, rel=1e-3)
    assert lines[1] == "recovered_622 = 0"
    assert "not recovered within 0.463 us" in captured.err


def test_recovery_command_prints_margin(tmp_path, capsys):
    period = 1 / 155.52e6
    time = np.arange(0, 300 * period, period / 20)
    acq = np.clip((100e-9 - time) / 1e-9, 0, 1) * 1.2
    bits = prbs7(300)
    data = np.where(bits[np.minimum((time / period).astype(int), 299)] == 1, 0.15, -0.12)
    write_wrdata(tmp_path / "run.txt", "time", time, {"v(acq1)": acq, "out155": data})
    assert main(["recovery", str(tmp_path / "run.txt"), "--vector", "out155", "--rate", "155.52meg",
                 "--window-start", f"{160 * period}", "--bits", "130", "--release-vector", "v(acq1)",
                 "--stimulus-start", "0", "--stimulus-bits", "300", "--name", "recovery_155_ns",
                 "--flag", "recovered_155", "--margin", "margin_155_mv"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "recovery_155_ns = 0", "recovered_155 = 1", "margin_155_mv = 120"]
