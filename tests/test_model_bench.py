import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CLEAN_LOG = """
Note: No compatibility mode selected!
Circuit: * model_receiver: the whole receiver
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
OSDI(debug) n.x6.xcore.xol.xrab.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
No. of Data Rows : 1
cm_622_v = 1.0547154748e+00
cm_155_v = 8.2928357192e-01
Note: Simulation executed from .control section
"""


def test_clean_log_has_no_problem():
    assert bench.log_problems(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "Error: measure  null622  when(WHEN) : out of interval",
    " meas dc null622 when la622=0 failed!",
    "Warning from checkvalid: vector x6.la_p is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node",
    "Error: Could not find include file ../spice/thrurx.sp",
    "Error: no such vector la622",
])
def test_failed_runs_are_found(line):
    assert bench.log_problems(CLEAN_LOG + line + "\n") == [line.strip()]


def test_printed_value():
    assert bench.printed(CLEAN_LOG, "cm_622_v") == pytest.approx(1.0547154748)
    assert bench.printed(CLEAN_LOG, "cm_155_v") == pytest.approx(0.82928357192)


@pytest.mark.parametrize("text", ["", "cm_622_v = 1.0\ncm_622_v = 1.1\n", "cm_622_v = nan\n",
                                  "cm_622_v = \n"])
def test_printed_value_missing_or_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.printed(text, "cm_622_v")


def test_acquisition_count():
    assert bench.acquisition_count(".param code_622=2 code_155=0 n_acq=10\n") == 10
    with pytest.raises(bench.MeasurementError, match="n_acq 0 times"):
        bench.acquisition_count(".param code_622=2 code_155=0\n")


def test_prepared_deck(tmp_path):
    template = tmp_path / "benches" / "deck.sp"
    template.parent.mkdir()
    template.write_text("* deck title\n.include fixtures.inc\n.include /abs/cells.spice\nr1 a 0 1k\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    deck = bench.prepare(template, folder, ["/corner/header.spice", "/corner/cells.spice"])
    assert deck.read_text().splitlines() == [
        "* deck title",
        ".include /corner/header.spice",
        ".include /corner/cells.spice",
        f".include {template.parent / 'fixtures.inc'}",
        ".include /abs/cells.spice",
        "r1 a 0 1k",
        ".end",
    ]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.environment()
