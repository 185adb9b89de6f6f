"""Draws the datasheet's plots (doc/*.png) from the records of a `make check` run (build/signoff/breve/spec).

Generator of doc/staircase_typ.png and doc/wake.png; run by `make plots` after `make check`. Needs matplotlib.
Usage: python3 doc/plots.py RUN_LABEL   (the label names the run on each plot, e.g. "make check, commit abc1234")
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "breve" / "spec"
VDD = {"typ_1v20_27": 1.20, "slow_1v14_m20": 1.14, "fast_1v26_110": 1.26}


def read_wrdata(path, nvec):
    """Columns of an ngspice wrdata file of nvec (time, value) pairs: [time, v1, ..., vn]."""
    cols = [[] for _ in range(nvec + 1)]
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * nvec:
            raise ValueError(f"{path}: {len(words)} numbers where {2 * nvec} were expected")
        cols[0].append(float(words[0]))
        for i in range(nvec):
            cols[i + 1].append(float(words[2 * i + 1]))
    return cols


def rising(t, v, level):
    """Times at which v rises through level, interpolated."""
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def value_at(t, v, x):
    for i in range(1, len(t)):
        if t[i] >= x:
            return v[i - 1] + (x - t[i - 1]) * (v[i] - v[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


def words(t, eoc, bits, vdd):
    """(time, code) of each conversion: the word 2 ns after EOC rises."""
    out = []
    for x in rising(t, eoc, vdd / 2):
        code = sum(1 << b for b in range(10) if value_at(t, bits[b], x + 2e-9) > vdd / 2)
        out.append((x, code))
    return out


def staircase(label):
    corner = "typ_1v20_27"
    vdd = VDD[corner]
    c = read_wrdata(RUNS / "staircase" / corner / "staircase.dat", 13)
    t, eoc, bits, vin = c[0], c[1], c[2:12], c[12]
    lsb = vdd / 1024
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot([x * 1e9 for x in t], [v / lsb - 0.5 for v in vin], lw=1, label="VIN / LSB - 0.5 (the code it should read)")
    conv = words(t, eoc, bits, vdd)
    ax.plot([x * 1e9 for x, _ in conv], [k for _, k in conv], "o", ms=5, mfc="none", label="DOUT at each EOC")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("code")
    ax.set_title(f"Staircase, whole converter, typical, 96 MHz (transistors, CDAC core extracted; {label})", fontsize=8)
    ax.legend(fontsize=7, loc="center right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "staircase_typ.png")


def wake(label):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for corner, vdd in VDD.items():
        c = read_wrdata(RUNS / "wake" / corner / "wake.dat", 13)
        t, pd, eoc, bits, vcm = c[0], c[1], c[2], c[3:13], c[13]
        rel = [x for x in range(1, len(t)) if pd[x - 1] > vdd / 2 >= pd[x]]
        t0 = t[rel[0]] if rel else 0.0
        ax1.plot([(x - t0) * 1e9 for x in t], [v / vdd for v in vcm], lw=1, label=corner)
        conv = [(x, k) for x, k in words(t, eoc, bits, vdd) if x > t0]
        ax2.plot([(x - t0) * 1e9 for x, _ in conv], [k for _, k in conv], "o-", ms=4, lw=0.8, label=corner)
    ax1.set_ylabel("VCM / VDD")
    ax1.axhline(0.4, color="grey", lw=0.6)
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3)
    ax2.set_ylabel("code (input at 1023)")
    ax2.set_xlabel("time after PD release (ns)")
    ax2.axvline(1000, color="red", lw=0.8)
    ax2.grid(alpha=0.3)
    ax1.set_title(f"Wake from power-down, VCM from 0 V (transistors, CDAC core extracted; {label})", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "wake.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    staircase(sys.argv[1])
    wake(sys.argv[1])
