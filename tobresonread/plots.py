"""The datasheet's curves: the resonance at the output and the transimpedance, at tt.

Reads the data that `signoff sim` leaves (make plots runs the two benches first) and
writes docs/resonance.png and docs/transimpedance.png, which are committed as generated
files of this script.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tobresonread import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIM = os.path.join(ROOT, "build", "signoff")


def _data(bench, name):
    return measure.read_complex(
        os.path.join(SIM, f"tobresonread.sim.{bench}", "spec", bench, "tt", name))


def main():
    out = os.path.join(ROOT, "docs")
    f, vz = _data("resonance", "resonance_z.dat")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot((f - 1.5e6) / 1e3, np.abs(vz) * 1e6)
    ax.set_xlabel("frequency - 1.5 MHz (kHz)")
    ax.set_ylabel("|v(z)| (uV)")
    ax.set_title("Resonance at the output, tt (resonance bench)", fontsize=9)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "resonance.png"))
    f, vz = _data("ac", "ac_z.dat")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.semilogx(f, 20 * np.log10(np.abs(vz)))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|v(z)/Ix| (dB Ohm)")
    ax.set_title("Transimpedance into 2 pF, tt (ac bench)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "transimpedance.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
