import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tobresonread import measure, oscillator, resonator  # noqa: E402

# the read-out as the loop meets it: the motional current into x beside the pad, the
# cantilever and the feed-through (its driver is AC ground), z read against zret; a poly
# unit like R_L stands for the dither's and the drive's resistors
CIRCUIT = """Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 x dc 0 ac 1
Cpad x 0 1p
Ccant x 0 50f
Cft x 0 275a
Cl z 0 2p
Ip 0 rp 10u
XRp rp 0 0 sky130_fd_pr__res_high_po w=1.41 l=1.84
"""


class BenchError(RuntimeError):
    """A simulation failed or gave no figure."""


def deck(header, netlist, vdd, f0s):
    """At each temperature: the poly unit's resistance, the transimpedance and input noise
    at each resonance, and the output noise from 10 kHz to 1 GHz."""
    out = ["* oscillator: the read-out at the resonances (written by benches/oscillator.py)",
           f".include {header}", f".include {netlist}", f"Vdd vdd 0 {vdd}", CIRCUIT,
           ".control", "set num_threads=1", "set numdgt=12"]
    for k, t in enumerate(oscillator.TEMPS):
        out += [f"option temp={t:g}", "op", f"let r_poly_{k} = v(rp)/10u",
                f'echo "r_poly_{k} = $&r_poly_{k}"']
        for j, f in enumerate(f0s):
            out += [f"ac lin 1 {f!r} {f!r}",
                    f"let zt_re_{k}_{j} = real(v(z,zret))",
                    f"let zt_im_{k}_{j} = imag(v(z,zret))",
                    f'echo "zt_re_{k}_{j} = $&zt_re_{k}_{j}"',
                    f'echo "zt_im_{k}_{j} = $&zt_im_{k}_{j}"',
                    f"noise v(z,zret) Iin lin 1 {f!r} {f!r}",
                    f"let in_{k}_{j} = inoise_spectrum",
                    f'echo "in_{k}_{j} = $&in_{k}_{j}"']
        out += ["noise v(z,zret) Iin dec 40 1e4 1e9", "setplot previous",
                f"wrdata onoise_{k}.dat onoise_spectrum"]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def readout(header, netlist, work, vdd, corner, temp):
    """Simulate the read-out at the corner and collect oscillator.ReadOut."""
    f0s = [resonator.f_law(v) for v in oscillator.BIASES]
    path = os.path.join(work, "oscillator.sp")
    with open(path, "w") as fh:
        fh.write(deck(header, netlist, vdd, f0s))
    r = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                       timeout=1800)
    log = r.stdout + r.stderr
    with open(os.path.join(work, "oscillator.log"), "w") as fh:
        fh.write(log)
    if r.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError("ngspice failed; see oscillator.log")
    figs = measure.echoed(log)
    nt, nb = len(oscillator.TEMPS), len(f0s)
    spectra = []
    for k in range(nt):
        table = np.loadtxt(os.path.join(work, f"onoise_{k}.dat"), ndmin=2)
        if table.shape[1] != 2 or table.shape[0] < 100:
            raise BenchError(f"onoise_{k}.dat: not the noise sweep")
        spectra.append(table)
    return oscillator.ReadOut.from_dict({
        "corner": corner, "temp": temp,
        "zt": [[[measure.need(figs, f"zt_re_{k}_{j}"), measure.need(figs, f"zt_im_{k}_{j}")]
                for j in range(nb)] for k in range(nt)],
        "noise": [[measure.need(figs, f"in_{k}_{j}") for j in range(nb)] for k in range(nt)],
        "r_poly": [measure.need(figs, f"r_poly_{k}") for k in range(nt)],
        "noise_f": spectra[0][:, 0].tolist(),
        "noise_out": [s[:, 1].tolist() for s in spectra],
    })


def main():
    work = os.environ["SIGNOFF_DIR"]
    ro = readout(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], work,
                 os.environ["SIGNOFF_VDD"], os.environ.get("SIGNOFF_CORNER", ""),
                 float(os.environ["SIGNOFF_TEMP"]))
    with open(os.path.join(work, "oscillator_readout.json"), "w") as fh:
        json.dump(ro.as_dict(), fh)
    for name, value in oscillator.corner_figures(ro).items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"oscillator: {name} has no value (the loop never settled)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, oscillator.OscillatorError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as exc:
        print(f"oscillator: {exc}", file=sys.stderr)
        sys.exit(1)
