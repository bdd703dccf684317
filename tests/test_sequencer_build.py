import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl" / "wake_sequencer.sv"
MESSAGE = "N_ACQ must be at least 1"


def icarus(n_acq, folder):
    parameters = {"CODE_622": 4, "CODE_155": 1, "N_ACQ": n_acq}
    command = ["iverilog", "-g2012", "-Wall", "-s", "wake_sequencer", "-o", str(folder / "sequencer.vvp")]
    for name, value in parameters.items():
        command += ["-P", f"wake_sequencer.{name}={value}"]
    return command + [str(RTL)]


def slang(n_acq, folder):
    read = f"read_slang -D SYNTHESIS --top wake_sequencer -G CODE_622=4 -G CODE_155=1 -G N_ACQ={n_acq} {RTL}"
    return ["yosys", "-p", read]


# the flow reads the RTL through Yosys with read_slang, the benches through Icarus
@pytest.mark.parametrize("build", [icarus, slang])
def test_acquisition_count_of_zero_fails(tmp_path, build):
    result = subprocess.run(build(0, tmp_path), capture_output=True, text=True)
    assert result.returncode != 0
    assert MESSAGE in result.stdout + result.stderr


@pytest.mark.parametrize("build", [icarus, slang])
def test_acquisition_count_of_one_builds(tmp_path, build):
    result = subprocess.run(build(1, tmp_path), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert MESSAGE not in result.stdout + result.stderr
