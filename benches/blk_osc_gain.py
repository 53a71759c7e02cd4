import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tobresonread import measure  # noqa: E402

TEMPS = (-20.0, 27.0, 85.0)
F_SINE = 1.4e6
# the read-out's output noise at z, white to about 20 mhz, differential
READOUT_NV = 120.0

# the read-out's output as osc_gain meets it: z through R_L with the z node's capacitance,
# zret on vdd; the bias lines made as the read-out's array makes them; osc_comp's inputs
CIRCUIT = """Vdd vdd 0 {vdd}
Vsup vdd vdda 0
Iref pb 0 {ibias}
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
XPU nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
Vz zs 0 {source}
XRL zs z 0 sky130_fd_pr__res_high_po w=1.41 l=1.84
Cz z 0 2p
Vzr zret vdd 0
X1 vdda 0 z zret out outr nb pb osc_gain
Cl out 0 50f
Clr outr 0 50f
"""


class BenchError(RuntimeError):
    """A simulation failed or gave no figure."""


def small_signal_deck(header, netlist, vdd, ibias):
    source = f"dc {float(vdd) - 0.07!r} ac 1"
    out = ["* blk_osc_gain: gain, lag, band and noise (written by benches/blk_osc_gain.py)",
           f".include {header}", f".include {netlist}",
           CIRCUIT.format(vdd=vdd, ibias=ibias, source=source),
           ".control", "set num_threads=1", "set numdgt=12",
           "* rest levels",
           "op",
           "let idd_ua = i(vsup)*1e6",
           "let cm_v = (v(out)+v(outr))/2",
           "let offset_mv = (v(out)-v(outr))*1e3",
           'echo "idd_ua = $&idd_ua"', 'echo "cm_v = $&cm_v"', 'echo "offset_mv = $&offset_mv"',
           "* gain and band",
           "ac dec 100 1e3 1e9",
           "let g = v(out,outr)/v(z,zret)",
           "let gdb = db(g)",
           "let gph = 180/pi*cph(g)",
           "let hs = mag(v(out,outr))",
           "wrdata gain.dat hs",
           "meas ac gain_1m37_db find gdb at=1.37e6",
           "meas ac gain_1m5_db find gdb at=1.5e6",
           "meas ac phase_1m4 find gph at=1.4e6",
           "meas ac peak_db max gdb",
           "let edge = peak_db - 3",
           "meas ac f_low when gdb=edge cross=1",
           "meas ac f_high when gdb=edge cross=last",
           'echo "gain_1m37_db = $&gain_1m37_db"', 'echo "gain_1m5_db = $&gain_1m5_db"',
           'echo "phase_1m4 = $&phase_1m4"', 'echo "f_low = $&f_low"',
           'echo "f_high = $&f_high"',
           "* input noise",
           "noise v(out,outr) Vz lin 1 1.5e6 1.5e6",
           "let in_nv = inoise_spectrum*1e9",
           'echo "in_nv = $&in_nv"',
           "* output noise",
           "noise v(out,outr) Vz dec 100 1e5 1e8",
           "setplot previous",
           "wrdata onoise.dat onoise_spectrum"]
    for k, t in enumerate(TEMPS):
        out += [f"* at {t:g} c", f"option temp={t:g}",
                "ac lin 14 1.37e6 1.5e6",
                "let g = v(out,outr)/v(z,zret)",
                "let gdb = db(g)",
                "let gph = 180/pi*cph(g)",
                f"meas ac gt_a_{k} find gdb at=1.37e6",
                f"meas ac gt_b_{k} find gdb at=1.4e6",
                f"meas ac gt_c_{k} find gdb at=1.5e6",
                f"meas ac pt_{k} find gph at=1.4e6",
                f'echo "gt_a_{k} = $&gt_a_{k}"', f'echo "gt_b_{k} = $&gt_b_{k}"',
                f'echo "gt_c_{k} = $&gt_c_{k}"', f'echo "pt_{k} = $&pt_{k}"']
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def sine_deck(header, netlist, vdd, ibias, amplitude, name):
    period = 1 / F_SINE
    step = period / 256
    source = f"sin({float(vdd) - 0.07!r} {amplitude!r} {F_SINE!r})"
    out = [f"* blk_osc_gain: a 1.4 mhz sine of {amplitude:.4g} v (written by benches/blk_osc_gain.py)",
           f".include {header}", f".include {netlist}",
           CIRCUIT.format(vdd=vdd, ibias=ibias, source=source),
           ".control", "set num_threads=1", "set numdgt=12",
           "* sine run",
           f"tran {step!r} {14 * period!r} 0 {step!r}",
           f"linearize v(out) v(outr) v(zs)",
           "let vo = v(out)-v(outr)",
           f"wrdata {name} vo v(zs)",
           ".endc", ".end"]
    return "\n".join(out) + "\n"


def start_deck(header, netlist, vdd, ibias):
    """vdd, the reference and z's level rise together in 1 us; the supply current is read
    from 45 to 50 us."""
    ramp = f"pwl(0 0 1u {float(vdd)!r})"
    circuit = CIRCUIT.format(vdd=vdd, ibias=ibias, source=f"pwl(0 0 1u {float(vdd) - 0.07!r})")
    circuit = circuit.replace(f"Vdd vdd 0 {vdd}", f"Vdd vdd 0 {ramp}")
    circuit = circuit.replace(f"Iref pb 0 {ibias}", f"Iref pb 0 pwl(0 0 1u {ibias})")
    out = ["* blk_osc_gain: start-up with vdd (written by benches/blk_osc_gain.py)",
           f".include {header}", f".include {netlist}", circuit,
           ".options method=gear reltol=1e-4",
           ".control", "set num_threads=1", "set numdgt=12",
           "* supply ramp",
           "tran 10n 50u",
           "meas tran start_idd avg i(vsup) from=45u to=50u",
           "let start_idd_ua = start_idd*1e6",
           'echo "start_idd_ua = $&start_idd_ua"',
           ".endc", ".end"]
    return "\n".join(out) + "\n"


def simulate(work, name, text):
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                         timeout=1800)
    log = run.stdout + run.stderr
    with open(os.path.join(work, name + ".log"), "w") as fh:
        fh.write(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error|meas.*fail", log):
        raise BenchError(f"ngspice failed; see {name}.log")
    return measure.echoed(log)


def table(work, name, columns):
    data = np.loadtxt(os.path.join(work, name), ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 10:
        raise BenchError(f"{name}: not the expected table")
    return data


def band_power(f, density, lo, hi):
    """Integral of a power density over lo..hi on a fine log grid."""
    grid = np.logspace(math.log10(lo), math.log10(hi), 4000)
    s = np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(grid)))


def fundamental(work, name):
    """Amplitude of the 1.4 mhz component of the output and of the source over the last
    ten whole cycles."""
    data = table(work, name, 4)
    t, vo, vs = data[:, 0], data[:, 1], data[:, 3]
    keep = t >= t[-1] - 10 / F_SINE
    t, vo, vs = t[keep], vo[keep], vs[keep]
    ref = np.exp(-2j * math.pi * F_SINE * t)
    vo_amp = 2 * abs(np.mean((vo - vo.mean()) * ref))
    vs_amp = 2 * abs(np.mean((vs - vs.mean()) * ref))
    return vo_amp, vs_amp


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = os.environ["SIGNOFF_VDD"]
    ibias = os.environ.get("SIGNOFF_IBIAS", "10u")

    figs = simulate(work, "small_signal", small_signal_deck(header, netlist, vdd, ibias))
    out = {}
    for name in ("idd_ua", "cm_v", "offset_mv", "gain_1m37_db", "gain_1m5_db", "in_nv"):
        out[name] = measure.need(figs, name)
    out["lag_deg"] = -measure.need(figs, "phase_1m4")
    out["f_low_khz"] = measure.need(figs, "f_low") * 1e-3
    out["f_high_mhz"] = measure.need(figs, "f_high") * 1e-6
    gains = np.array([[measure.need(figs, f"gt_{x}_{k}") for x in "abc"]
                      for k in range(len(TEMPS))])
    phases = np.array([measure.need(figs, f"pt_{k}") for k in range(len(TEMPS))])
    out["gain_drift_db"] = float(np.max(gains.max(axis=0) - gains.min(axis=0)))
    out["lag_drift_deg"] = float(phases.max() - phases.min())

    # the comparator's input: the read-out's white noise through the gain, plus the
    # block's own output noise
    h = table(work, "gain.dat", 2)
    onoise = table(work, "onoise.dat", 2)
    f = onoise[:, 0]
    gain2 = np.interp(np.log(f), np.log(h[:, 0]), np.log(h[:, 1] ** 2))
    total = np.exp(gain2) * (READOUT_NV * 1e-9) ** 2 + onoise[:, 1] ** 2
    own = onoise[:, 1] ** 2
    low = band_power(f, total, 1e5, 16e6)
    high = band_power(f, total, 16e6, 1e8)
    out["fold_ratio"] = high / low
    out["fold_ratio_own"] = band_power(f, own, 16e6, 1e8) / band_power(f, own, 1e5, 16e6)
    sigma = math.sqrt(low + high)
    out["sigma_mv"] = sigma * 1e3

    # a sine at the input whose output peak is 3 sigma, against one ten times smaller
    g14 = 10 ** (float(np.interp(1.4e6, [1.37e6, 1.4e6, 1.5e6], gains[1])) / 20)
    amplitude = 3 * sigma / g14
    gain_at = {}
    for label, a in (("small", amplitude / 10), ("large", amplitude)):
        simulate(work, "sine_" + label, sine_deck(header, netlist, vdd, ibias, a,
                                                  f"sine_{label}.dat"))
        vo, vs = fundamental(work, f"sine_{label}.dat")
        if vs <= 0 or vo <= 0:
            raise BenchError(f"sine_{label}: no fundamental")
        gain_at[label] = vo / vs
    out["peak_3sigma_mv"] = 3 * sigma * 1e3
    out["compression_db"] = 20 * math.log10(gain_at["small"] / gain_at["large"])

    # the constant-gm loop also rests at zero current: it must leave it on the supply's ramp
    start = simulate(work, "start", start_deck(header, netlist, vdd, ibias))
    out["start_error_pct"] = abs(measure.need(start, "start_idd_ua") / out["idd_ua"] - 1) * 100

    for name, value in out.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"blk_osc_gain: {err}", file=sys.stderr)
        sys.exit(1)
