"""plots.py: the datasheet's plots from the posts' and the model's outputs of a `make check` run.

Generator of doc/staircase.png, doc/wake.png and doc/spectrum.png; run by `make plots` after `make check`.
It reads what the runs printed or wrote as results (build/signoff/breve/spec): the staircase post's codes, the
wake post's word times and codes, the model's spectrum.dat; never the waveforms. Needs matplotlib.
Usage: python3 doc/plots.py RUN_LABEL   (the label names the run on each plot, e.g. "make check, commit abc1234")
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "breve" / "spec"
CORNERS = ["typ_1v20_27", "slow_1v14_m20", "fast_1v26_110"]


def lines(path, pattern):
    """The groups of every line of path that matches pattern; none is an error."""
    out = [m.groups() for m in (re.match(pattern, x) for x in path.read_text().split("\n")) if m]
    if not out:
        raise SystemExit(f"{path}: no line matches {pattern}")
    return out


def staircase(label):
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for k, corner in enumerate(CORNERS):
        rows = lines(RUNS / "staircase" / corner / "post.log",
                     r"^conversion +(\d+): level +(\d+) +code +(\d+) +error (-?\d+) LSB")
        n = [int(r[0]) for r in rows]
        if k == 0:
            ax.step(n, [int(r[1]) for r in rows], where="mid", color="grey", lw=1, label="level (its code)")
        ax.plot([x + 0.1 * (k - 1) for x in n], [int(r[2]) for r in rows], "o", ms=4, mfc="none", label=f"DOUT, {corner}")
    ax.set_xlabel("flagged conversion")
    ax.set_ylabel("code")
    ax.set_title(f"Staircase, whole converter, 96 MHz (transistors, drawn blocks extracted; {label})", fontsize=8)
    ax.legend(fontsize=7, loc="center right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "staircase.png")


def wake(label):
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    for corner in CORNERS:
        for run, tag in ((corner, "code 1023"), (corner + "_code_0", "code 0")):
            rows = lines(RUNS / "wake" / run / "post.log",
                         r"^flagged word (\d+), ([0-9.]+) ns after release: code +(\d+), ([-+]\d+) LSB")
            ax.plot([float(r[1]) for r in rows], [int(r[3]) for r in rows], "o-", ms=4, lw=0.8,
                    label=f"{corner}, {tag}")
    ax.axvline(1000, color="red", lw=0.8)
    ax.text(1005, 1.5, "1 us", color="red", fontsize=7)
    ax.set_xlabel("time after PD release (ns)")
    ax.set_ylabel("code error of each flagged word (LSB)")
    ax.set_ylim(-3, 3)
    ax.set_xlim(0, 1100)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    ax.set_title(f"Wake from power-down, VCM from 0 V (transistors, drawn blocks extracted; {label})", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "wake.png")


def spectrum(label):
    run = RUNS / "model" / "typ_1v20_27_sample_1"
    rows = lines(run / "spectrum.dat", r"^(\d+) (-?[0-9.]+)$")
    sndr = lines(run / "command.log", r"^sndr_db = (\S+)$")[0][0]
    fs = 8.0
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    ax.plot([int(r[0]) * fs / 1024 for r in rows], [float(r[1]) for r in rows], lw=0.7)
    ax.set_xlabel("frequency (MHz), fs = 8 MS/s")
    ax.set_ylabel("power (dBc)")
    ax.set_ylim(-130, 5)
    ax.grid(alpha=0.3)
    ax.set_title(f"Model, typical, mismatch sample 1: 3.992 MHz sine at -0.5 dBFS, 1024 points, "
                 f"SNDR {float(sndr):.1f} dB ({label})", fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "spectrum.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    staircase(sys.argv[1])
    wake(sys.argv[1])
    spectrum(sys.argv[1])
