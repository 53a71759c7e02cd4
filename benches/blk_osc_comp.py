import os
import subprocess
import sys

import numpy as np
from scipy.signal import lfilter

TEMPS = (-20.0, 27.0, 85.0)
TRIANGLE_MV = 30.0
RAMP_US = 30.0
OVERDRIVE_MV = 5.0
START_MV = 50.0
EDGE_NS = 0.1
NOISE_MV = 30.0
NOISE_STEP_NS = 0.5
NOISE_CROSSINGS = 2000
SEED = 20261224


class BenchError(Exception):
    pass


def cell_library():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise BenchError(f"no sky130hd netlist at {path}")
    return path


def fixture(vdd, ibias, rsrc, vcm, t_source):
    """The block between a stand-in for osc_gain's outputs, the read-out's bias lines, a
    sky130hd buffer on t and a sky130hd flop's D pin on out."""
    return [
        f"Vdd vdd 0 {vdd}",
        f"Vbias vddb 0 {vdd}",
        f"Vdig vddd 0 {vdd}",
        "* bias lines as the read-out makes them",
        f"Iref pb 0 {ibias}",
        "XPB pb pb vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16",
        "XPN nb pb vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16",
        "XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "* osc_gain's outputs",
        f"Vcm cm 0 {vcm}",
        "Ep sp cm vd 0 0.5",
        "En sn cm vd 0 -0.5",
        f"Rp sp in {rsrc}",
        f"Rn sn inr {rsrc}",
        "* dither line and flop",
        t_source,
        "Xbuf tin 0 0 vddd vddd t sky130_fd_sc_hd__buf_2",
        "Xdut vdd 0 in inr t out nb pb osc_comp",
        "Xflop 0 out 0 0 vddd vddd q sky130_fd_sc_hd__dfxtp_1",
        "Cwire out 0 20f",
    ]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(title, env, temp, body, control, tran):
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {cell_library()}",
        f".temp {temp}",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        tran,
        *control,
        ".endc",
        ".end",
        "",
    ])


def run(env, name, text):
    path = os.path.join(env["dir"], f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=env["dir"], capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(env["dir"], f"{name}.log"), "w") as fh:
        fh.write(log)
    if done.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
        bad = [s for s in log.splitlines() if "error" in s.lower()]
        raise BenchError(f"ngspice failed on {name}: {bad[:3]}")


def read(env, name):
    path = os.path.join(env["dir"], name)
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{name}: {exc}")
    if data.ndim != 2 or len(data) < 10:
        raise BenchError(f"{name}: too few points")
    return data


def crossings(time, value, level, rising):
    """Times where value passes level in the given direction, interpolated."""
    above = value > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    v0, v1 = value[idx], value[idx + 1]
    return time[idx] + (level - v0) / (v1 - v0) * (time[idx + 1] - time[idx])


def ramp_at(points, when):
    ts, vs = zip(*points)
    return float(np.interp(when, ts, vs))


def trip_points(env, temp, tag):
    """Trip points up and down on a slow triangle, t high then t low."""
    a = TRIANGLE_MV * 1e-3
    r = RAMP_US * 1e-6
    p = [(0, -a), (2e-6, -a), (2e-6 + r, a), (2e-6 + 2 * r, -a)]
    t0 = p[-1][0] + 2e-6
    p += [(t0, -a), (t0 + r, a), (t0 + 2 * r, -a)]
    stop = t0 + 2 * r + 1e-6
    edge = EDGE_NS * 1e-9
    t_line = pwl([(0, env["vdd"]), (p[3][0] + 1e-6, env["vdd"]), (p[3][0] + 1e-6 + edge, 0)])
    body = fixture(env["vdd"], env["ibias"], env["rsrc"], env["vcm"], f"Vt tin 0 {t_line}")
    body += [f"Vd vd 0 {pwl(p)}",
             "Vr rl 0 0.1",
             "XRL rl 0 0 sky130_fd_pr__res_high_po w=1.41 l=1.84"]
    name = f"trip_{tag}"
    control = [f"wrdata {name}.dat v(vd) v(out)",
               "let r_l = 0.1/(-i(Vr)[0])",
               "echo \"r_l_ohm = $&r_l\""]
    run(env, name, deck("osc_comp trip points", env, temp, body, control,
                        f"tran 10n {stop:.6g} 0 20n"))
    data = read(env, f"{name}.dat")
    time, out = data[:, 0], data[:, 2]
    half = env["vdd"] / 2
    up = crossings(time, out, half, True)
    down = crossings(time, out, half, False)
    if len(up) != 2 or len(down) != 2:
        raise BenchError(f"{name}: {len(up)} rising and {len(down)} falling output edges, expected 2 each")
    if not (up[0] < down[0] < t0 < up[1] < down[1]):
        raise BenchError(f"{name}: output edges out of order")
    trips = {}
    for k, state in enumerate((1, 0)):
        trips[state] = (ramp_at(p, up[k]), ramp_at(p, down[k]))
    with open(os.path.join(env["dir"], f"{name}.log")) as fh:
        found = [s for s in fh.read().splitlines() if s.startswith("r_l_ohm = ")]
    try:
        r_l = float(found[-1].split("=")[1])
    except (IndexError, ValueError):
        raise BenchError(f"{name}: no r_l")
    return trips, r_l


def delays(env, temp, trips, tag):
    """Delay after steps of +-OVERDRIVE_MV about each trip point from the opposite START_MV."""
    edge = EDGE_NS * 1e-9
    hold = 0.5e-6
    od, st = OVERDRIVE_MV * 1e-3, START_MV * 1e-3
    p, steps, now = [(0, 0.0)], [], 0.0
    t_points = [(0, env["vdd"])]
    for state in (1, 0):
        up, down = trips[state]
        level = [(down - st, 1.0), (up + od, 0.0), (up + st, 0.0), (down - od, 0.0), (down - st, 0.0)]
        if state == 0:
            t_points += [(now, env["vdd"]), (now + edge, 0)]
        for k, (v, _) in enumerate(level):
            if k == 0:
                p.append((now + edge, v))
                now += 2 * hold
            else:
                p.append((now, p[-1][1]))
                p.append((now + edge, v))
                if k in (1, 3):
                    steps.append((now + edge / 2, k == 1, state))
                now += hold
    stop = now + hold
    body = fixture(env["vdd"], env["ibias"], env["rsrc"], env["vcm"], f"Vt tin 0 {pwl(t_points)}")
    body.append(f"Vd vd 0 {pwl(p)}")
    name = f"delay_{tag}"
    run(env, name, deck("osc_comp delay", env, temp, body, [f"wrdata {name}.dat v(out)"],
                        f"tran 0.05n {stop:.6g} 0 0.1n"))
    data = read(env, f"{name}.dat")
    time, out = data[:, 0], data[:, 1]
    half = env["vdd"] / 2
    result = []
    for when, rising, state in steps:
        after = crossings(time, out, half, rising)
        after = after[(after > when) & (after < when + hold)]
        if len(after) != 1:
            raise BenchError(f"{name}: {len(after)} output edges after the step at {when:.4g} s")
        result.append((after[0] - when) * 1e9)
    return result


def noise_run(env, temp, trips, fnoise):
    """Seeded noise through two poles at fnoise; output toggles against input crossings."""
    rng = np.random.default_rng(SEED)
    rate = 2 * fnoise
    length = NOISE_CROSSINGS / rate
    dt = NOISE_STEP_NS * 1e-9
    settle = 1e-6
    n = int((length + settle) / dt) + 1
    white = rng.standard_normal(n + 2000)
    a = np.exp(-2 * np.pi * fnoise * dt)
    y = lfilter([1 - a], [1, -a], lfilter([1 - a], [1, -a], white))[2000:]
    y *= NOISE_MV * 1e-3 / np.std(y)
    time = np.arange(n) * dt
    # the first microsecond holds the input low so that the output starts in a known state
    up, down = trips[1]
    threshold = 0.5 * (up + down)
    y[time < settle] = threshold - 0.05
    path = os.path.join(env["dir"], "noise_input.txt")
    np.savetxt(path, np.column_stack([time, y]), fmt="%.6e")
    spectrum_rate = rice_rate(y[time >= settle], dt)
    t_line = f"Vt tin 0 {env['vdd']}"
    body = fixture(env["vdd"], env["ibias"], env["rsrc"], env["vcm"], t_line)
    body += ["Avd %vd([vd 0]) noise_source",
             ".model noise_source filesource (file=\"noise_input.txt\" amploffset=[0] amplscale=[1]"
             " timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    stop = time[-1]
    body.append(".save v(vd) v(out) i(Vdd)")
    control = ["wrdata noise.dat v(vd) v(out) i(Vdd)"]
    run(env, "noise", deck("osc_comp noise", env, temp, body, control,
                           f"tran {NOISE_STEP_NS / 2:g}n {stop:.6g} 0 {NOISE_STEP_NS / 2:g}n"))
    data = read(env, "noise.dat")
    t, vd, out, idd = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if t[-1] < 0.99 * stop:
        raise BenchError("noise: the run stopped early")
    keep = t >= settle
    t, vd, out, idd = t[keep], vd[keep], out[keep], idd[keep]
    # count the source's own crossings at its samples, not the simulator's interpolation
    src = y[time >= settle]
    n_in = int(np.count_nonzero((src[1:] > threshold) != (src[:-1] > threshold)))
    half = env["vdd"] / 2
    n_out = len(crossings(t, out, half, True)) + len(crossings(t, out, half, False))
    supply = -np.trapezoid(idd, t) / (t[-1] - t[0])
    return {"crossings": n_in, "toggles": n_out, "rice_per_us": spectrum_rate * 1e-6,
            "crossings_per_us": n_in / (t[-1] - t[0]) * 1e-6, "supply_ua": supply * 1e6}


def rice_rate(y, dt):
    """Expected zero-crossing rate 2 sqrt(m2/m0) from the sequence's own spectrum."""
    spec = np.abs(np.fft.rfft(y - y.mean())) ** 2
    f = np.fft.rfftfreq(len(y), dt)
    return 2 * np.sqrt(np.sum(f ** 2 * spec) / np.sum(spec))


def environment():
    env = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "ibias": os.environ.get("SIGNOFF_IBIAS", "10u"),
        "rsrc": os.environ.get("SIGNOFF_RSRC", "5k"),
        "vcm": os.environ.get("SIGNOFF_VCM", "1.0"),
        "fnoise": float(os.environ.get("SIGNOFF_FNOISE", "8e6")),
    }
    return env


def main(mode):
    env = environment()
    if mode == "offset":
        trips, _ = trip_points(env, env["temp"], "corner")
        mids = [0.5 * sum(trips[s]) for s in (0, 1)]
        print(f"offset_mv = {0.5e3 * sum(mids):.6g}")
        return 0
    if mode == "noise":
        trips, _ = trip_points(env, env["temp"], "corner")
        result = noise_run(env, env["temp"], trips, env["fnoise"])
        lost = 1 - result["toggles"] / result["crossings"]
        print(f"input_crossings = {result['crossings']}")
        print(f"output_toggles = {result['toggles']}")
        print(f"crossings_per_us = {result['crossings_per_us']:.6g}")
        print(f"rice_per_us = {result['rice_per_us']:.6g}")
        print(f"toggle_error_pct = {100 * abs(lost):.6g}")
        print(f"supply_ua = {result['supply_ua']:.6g}")
        return 0
    if mode != "main":
        raise BenchError(f"unknown mode {mode}")
    figures = {}
    for temp in TEMPS:
        tag = f"{temp:+.0f}"
        trips, r_l = trip_points(env, temp, tag)
        vt = {1: -0.5 * sum(trips[1]), 0: 0.5 * sum(trips[0])}
        figures[temp] = {
            "trips": trips,
            "vt": vt,
            "vt_over_rl": 0.5 * (vt[0] + vt[1]) / r_l,
            "hysteresis": max(abs(trips[s][0] - trips[s][1]) for s in (0, 1)),
            "delays": delays(env, temp, trips, tag),
        }
    here = min(TEMPS, key=lambda x: abs(x - env["temp"]))
    if abs(here - env["temp"]) > 0.5:
        raise BenchError(f"the corner's temperature {env['temp']} is not one of {TEMPS}")
    f = figures[here]
    rise = max(f["delays"][0], f["delays"][2])
    fall = max(f["delays"][1], f["delays"][3])
    print(f"delay_rise_ns = {rise:.6g}")
    print(f"delay_fall_ns = {fall:.6g}")
    print(f"delay_ns = {max(rise, fall):.6g}")
    spread = [max(figures[x]["delays"][k] for x in TEMPS) - min(figures[x]["delays"][k] for x in TEMPS)
              for k in range(4)]
    print(f"delay_drift_ns = {max(spread):.6g}")
    print(f"vt_high_mv = {1e3 * f['vt'][1]:.6g}")
    print(f"vt_low_mv = {1e3 * f['vt'][0]:.6g}")
    ratios = np.array([figures[x]["vt_over_rl"] for x in TEMPS])
    print(f"vt_over_rl_ua = {1e6 * f['vt_over_rl']:.6g}")
    print(f"vt_over_rl_drift_pct = {100 * (ratios.max() - ratios.min()) / ratios.mean():.6g}")
    print(f"hysteresis_mv = {1e3 * f['hysteresis']:.6g}")
    mids = [0.5 * sum(f["trips"][s]) for s in (0, 1)]
    print(f"offset_mv = {0.5e3 * sum(mids):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "main"))
    except (BenchError, OSError, KeyError, ValueError) as exc:
        print(f"blk_osc_comp: {exc}", file=sys.stderr)
        sys.exit(1)
