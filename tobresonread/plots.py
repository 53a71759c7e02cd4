"""The datasheet's curves, from the benches on the extraction of the drawn read-out.

Reads the data that `signoff sim` leaves (make plots runs the resonance bench at tt and
the ac and noise benches at the five corners first) and writes, as generated files of
this script, committed:
- doc/resonance.png      the resonance at the output, tt (resonance bench);
- doc/transimpedance.png |v(z)/Ix| into 2 pF at the five corners (ac bench);
- doc/zin.png            |Zin| at x, the read-out's own pin, at the five corners (ac bench);
- doc/noise.png          input-referred current noise density at the five corners
                          (noise bench, ngspice .noise).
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
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def _path(bench, corner, name):
    return os.path.join(SIM, f"tobresonread.sim.{bench}", "spec", bench, corner, name)


def _figure(title, xlabel, ylabel):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.set_title(title, fontsize=9)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, which="both", alpha=0.3)
    return fig, ax


def _save(fig, ax, name, legend=True):
    if legend:
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", name))
    plt.close(fig)


def main():
    f, vz = measure.read_complex(_path("resonance", "tt", "resonance_z.dat"))
    fig, ax = _figure("Resonance at the output, tt (resonance bench, extracted)",
                      "frequency - 1.5 MHz (kHz)", "|v(z)| (uV)")
    ax.plot((f - 1.5e6) / 1e3, np.abs(vz) * 1e6)
    _save(fig, ax, "resonance.png", legend=False)

    fig, ax = _figure("Transimpedance into 2 pF (ac bench, extracted)", "frequency (Hz)",
                      "|v(z)/Ix| (kOhm)")
    for c in CORNERS:
        f, vz = measure.read_complex(_path("ac", c, "ac_z.dat"))
        ax.semilogx(f, np.abs(vz) / 1e3, label=c)
    ax.set_xlim(1e4, 1e9)
    _save(fig, ax, "transimpedance.png")

    fig, ax = _figure("Input impedance at x, own pin (ac bench, extracted)", "frequency (Hz)",
                      "|Zin| (kOhm)")
    for c in CORNERS:
        f, z = measure.read_complex(_path("ac", c, "ac_zin.dat"))
        sel = (f >= 1e4) & (f <= 1e8)
        ax.loglog(f[sel], np.abs(z[sel]) / 1e3, label=c)
    ax.axvspan(1e5, 2e6, color="grey", alpha=0.12)
    ax.axhline(2.0, color="k", lw=0.8, ls="--")
    _save(fig, ax, "zin.png")

    fig, ax = _figure("Input-referred current noise (noise bench, extracted)",
                      "frequency (Hz)", "in (pA/rtHz)")
    for c in CORNERS:
        t = measure.read_table(_path("noise", c, "noise_in.dat"), 2)
        ax.semilogx(t[:, 0], t[:, 1] * 1e12, label=c)
    ax.axvline(1.5e6, color="grey", lw=0.8)
    ax.axhline(2.0, color="k", lw=0.8, ls="--")
    _save(fig, ax, "noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
