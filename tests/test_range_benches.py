import math
import re
import shlex
import tomllib

import pytest

from rxmeasure.__main__ import number
from rxmeasure.timeline import timeline
from support import CASES

ROOT = CASES.parent.parent
LEVELS = {"quarter": 0.25, "ten": 10.0}
MODES = ("622", "155")

# the run of seven ones and the run of six zeros that close the first PRBS7 period
LONGEST_RUNS = (120, 133)


def recipe(target):
    """Options of the rxmeasure prbs line that makes a stimulus in the Makefile."""
    text = (ROOT / "Makefile").read_text()
    match = re.search(rf"^{re.escape(target)}:.*\n(?:\t.*\n)*?\t(.* -m rxmeasure prbs .*)$", text, re.MULTILINE)
    assert match, f"the Makefile has no prbs recipe for {target}"
    words = shlex.split(match.group(1))
    return {word[2:]: value for word, value in zip(words, words[1:]) if word.startswith("--")}


def measures(bench):
    """Options of each rxmeasure command in the post of a bench, by figure name."""
    benches = tomllib.loads((ROOT / "benches/receiver.toml").read_text())["bench"]
    post = next(entry["post"] for entry in benches if entry["name"] == bench)
    found = {}
    for part in re.split(r";|\|\||&&", post):
        words = shlex.split(part)
        if words[:3] != ["python3", "-m", "rxmeasure"]:
            continue
        options = {word[2:]: value for word, value in zip(words, words[1:]) if word.startswith("--")}
        found[options["name"]] = dict(options, command=words[3])
    return found


@pytest.mark.parametrize("level", LEVELS)
def test_levels_scale_the_nominal_stimulus(level):
    for mode in MODES:
        nominal = recipe(f"build/stimuli/prbs7_{mode}.inc")
        scaled = recipe(f"build/stimuli/{level}_{mode}.inc")
        for key in ("average", "peak-to-peak"):
            assert number(scaled[key]) == pytest.approx(LEVELS[level] * number(nominal[key]))
        for key in ("rate", "edge", "source", "nodes", "start"):
            assert scaled[key] == nominal[key]


@pytest.mark.parametrize("count", [1, 10, 40, 200])
@pytest.mark.parametrize("level", LEVELS)
def test_judged_bits_hold_a_period_and_the_longest_runs(level, count):
    values = timeline(count)
    record_end = {"622": values["record_end_622"], "155": values["record_end"]}
    for mode in MODES:
        found = measures(f"rx_{level}_{mode}")
        stimulus = recipe(f"build/stimuli/{level}_{mode}.inc")
        eye = found[f"eye_{level}_{mode}_ui"]
        errors = found[f"errors_{level}_{mode}"]
        assert (eye["command"], errors["command"]) == ("eye", "errors")
        for key in ("vector", "rate", "window-start", "bits"):
            assert eye[key] == errors[key]
        assert errors["stimulus-start"] == stimulus["start"]
        assert int(errors["stimulus-bits"]) == int(stimulus["bits"])

        period = 1 / number(eye["rate"])
        start = values[eye["window-start"]] - values[stimulus["start"]]
        end = start + int(eye["bits"]) * period
        assert int(eye["bits"]) >= 127
        assert start <= LONGEST_RUNS[0] * period
        assert end >= LONGEST_RUNS[1] * period
        assert values[stimulus["start"]] + end <= record_end[mode]
        assert int(stimulus["bits"]) >= math.ceil(end / period)


def test_nominal_stimuli_drive_the_other_side_at_the_ten_times_timing():
    other = {"622": "155", "155": "622"}
    stimuli = re.search(r"^STIMULI :=((?:.*\\\n)*.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE).group(1)
    for mode in MODES:
        nominal = recipe(f"build/stimuli/nominal_{mode}.inc")
        reference = recipe(f"build/stimuli/prbs7_{mode}.inc")
        ten = recipe(f"build/stimuli/ten_{mode}.inc")
        for key in ("average", "peak-to-peak"):
            assert number(nominal[key]) == pytest.approx(number(reference[key]))
        for key in ("rate", "edge", "start", "bits"):
            assert nominal[key] == ten[key]
        for key in ("source", "nodes"):
            assert nominal[key] == recipe(f"build/stimuli/ten_{other[mode]}.inc")[key]
            assert nominal[key] != ten[key]
        assert f"build/stimuli/nominal_{mode}.inc" in stimuli.split()


def test_limiting_ratio_shares_the_eye_window_and_record():
    for mode in MODES:
        found = measures(f"rx_ten_{mode}")
        eye = found[f"eye_ten_{mode}_ui"]
        limiting = found[f"limit_ratio_{mode}"]
        assert limiting["command"] == "limiting"
        assert limiting["ten"] == eye["vector"]
        for key in ("rate", "window-start", "bits"):
            assert limiting[key] == eye[key]

        deck = (ROOT / f"benches/rx_ten_{mode}.sp").read_text()
        written = re.search(rf"^wrdata rx_ten_{mode}\.dat (.*)$", deck, re.MULTILINE).group(1).split()
        assert sorted(written) == sorted([limiting["nominal"], limiting["ten"]])
        for level in ("nominal", "ten"):
            assert f".include ../build/stimuli/{level}_{mode}.inc" in deck
