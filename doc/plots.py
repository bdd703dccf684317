"""Draws the datasheet's curves from the data files of a sign-off run.

    PYTHONPATH=. python3 doc/plots.py build/signoff/thrurx

writes doc/response.png (rx_ac at each corner), doc/eye.png (rx_prbs at tt) and doc/wake.png (wake at each corner).
The run simulates the extracted
TIA with the other blocks' schematics; the run folder names the corner of each trace. It needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxmeasure.timeline import read_timeline
from rxmeasure.wrdata import read_wrdata

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot_bcs", "fast_cold_wcs")
STYLES = ("-", "--", ":", "-.", (0, (5, 1, 1, 1, 1, 1)))


def response(run, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, style in zip(CORNERS, STYLES):
        path = run / "spec" / "rx_ac" / corner / "rx_ac.dat"
        if not path.exists():
            raise SystemExit(f"plots: no {path}; run signoff first")
        data = read_wrdata(path, "frequency")
        frequency = data.scale
        for name, colour in (("out622", "tab:blue"), ("out155", "tab:red")):
            gain = 20 * np.log10(data.magnitude(name))
            axis.semilogx(frequency, gain, linestyle=style, color=colour, label=f"{name[3:]} Mb/s, {corner}")
    axis.set_xlim(1e3, 1e10)
    axis.set_ylim(60, 130)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance to the sampler (dBohm)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def eye(run, out):
    path = run / "spec" / "rx_prbs" / "tt" / "rx_prbs.dat"
    if not path.exists():
        raise SystemExit(f"plots: no {path}; run signoff first")
    data = read_wrdata(path, "time")
    instants = read_timeline("benches/sequence.inc")
    data_start = instants["data_start"]
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    for axis, (name, rate, start) in zip(axes, (("out622", 622.08e6, instants["window_622"]),
                                               ("out155", 155.52e6, instants["window_155"]))):
        period = 1 / rate
        time, value = data.scale, data.real(name)
        kept = (time >= start) & (time <= start + 125 * period)
        phase = ((time[kept] - data_start) / period + 0.5) % 2
        # one trace per two-bit window, so the eye is drawn with lines rather than dots
        window = np.floor(((time[kept] - data_start) / period + 0.5) / 2)
        for index in np.unique(window):
            part = window == index
            axis.plot(phase[part], value[kept][part], color="tab:blue", linewidth=0.5)
        axis.set_title(f"{name[3:]} Mb/s, tt", fontsize=9)
        axis.set_xlabel("time (UI)")
        axis.set_xlim(0, 2)
    axes[0].set_ylabel("out_p - out_n (V)")
    figure.tight_layout()
    figure.savefig(out)


def wake(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharey=True)
    for axis, (name, acq, title) in zip(axes, (("d622", "v(acq6)", "622 Mb/s"), ("d155", "v(acq1)", "155 Mb/s"))):
        for corner, style in zip(CORNERS, STYLES):
            path = run / "spec" / "wake" / corner / "wake.dat"
            if not path.exists():
                raise SystemExit(f"plots: no {path}; run signoff first")
            data = read_wrdata(path, "time")
            time, enable = data.scale, data.real("v(enable)")
            start = time[np.argmax(enable > 0.6)]
            final = data.real(name)[-1]
            kept = (time >= start - 20e-9) & (time <= start + 300e-9)
            line, = axis.plot(1e9 * (time[kept] - start), 1e3 * (data.real(name)[kept] - final), linestyle=style,
                              label=corner)
            release = time[(time > start) & (data.real(acq) < 0.6)]
            if release.size:
                axis.axvline(1e9 * (release[0] - start), color=line.get_color(), linestyle=style, linewidth=0.6)
        axis.axhspan(-1, 1, color="0.85")
        axis.set_yscale("symlog", linthresh=1)
        axis.set_ylim(-300, 300)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from enable (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("TIA output less final (mV)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/thrurx")
    response(run, "doc/response.png")
    eye(run, "doc/eye.png")
    wake(run, "doc/wake.png")


if __name__ == "__main__":
    main()
