from .error import MeasurementError
from .eye import best_latency, bit_errors, crossings, decide, eye_opening
from .loopgain import phase_margin, tian_loop_gain, unity_crossings
from .noise import gain_at, integrated_noise
from .prbs import prbs7, stimulus_deck, stimulus_points
from .response import lower_corner, upper_corner
from .recovery import recovery_time
from .release import acquisition_time, release_kick
from .settling import falling_midpoint, rising_midpoint, settling_time
from .swing import common_mode_range, limiting_ratio, settled_levels, swing_and_overshoot
from .wrdata import Record, read_wrdata

__all__ = [
    "MeasurementError", "Record", "acquisition_time", "best_latency", "bit_errors",
    "common_mode_range", "crossings", "decide", "eye_opening", "falling_midpoint", "gain_at",
    "integrated_noise", "limiting_ratio", "lower_corner", "phase_margin", "prbs7", "read_wrdata",
    "recovery_time", "release_kick", "rising_midpoint", "settled_levels", "settling_time", "stimulus_deck",
    "stimulus_points", "swing_and_overshoot", "tian_loop_gain", "unity_crossings", "upper_corner",
]
