"""model bench: the read-out's model (tobresonread/model.py) fitted to its blocks, and
compared with the whole read-out (use case 4).

A command bench whose cell lists the five leaves and the top: $SIGNOFF_NETLIST then holds
each leaf's own extraction and the top's flat one. At its corner it
1. simulates each block alone (decks written here, in $SIGNOFF_DIR, after $SIGNOFF_HEADER
   and $SIGNOFF_NETLIST; ccii_bias supplies the lines where a block needs them):
   - bias: I1, the K sink and unit A at their drains' levels; their noise as it meets at r
     (M I1 - K); the capacitance at I1's drain;
   - m4: gm4, its slope factor and output conductance at 10 uA with d at the pmirror's
     level, its capacitance at x and at g;
   - ea: its AC gain inn to out, loaded by M4's capacitance at g (its C_gd multiplied as
     d swings against g), its input capacitance and its input-referred noise;
   - pmirror: its AC current transfer d to r, d's level and resistance, its output
     noise at r, its harmonics at 10 uA +- A1 and +- A2, 1.5 MHz;
   - nmirror: its AC current transfer r to z (z at AC ground), z's admittance (R_L, C_z),
     its output noise at z, its bias at rest, its harmonics at M' A1 and M' A2, 1.5 MHz;
2. fits the model's parameters to those runs (model.fit_ea, model.fit_mirror,
   model.normalised_harmonics) and writes them to model_params.json;
3. simulates the whole read-out on the top's extraction only to compare: its AC (current
   gain at 1.5 MHz, transimpedance bandwidth, Zin), its .noise at 1.5 MHz, and one
   transient at the model's full scale. No parameter is taken from these.
Prints the model against the transistors: gain_error_db (the current gain at 1.5 MHz),
bw_error_pct (the transimpedance's -3 dB bandwidth), zin_error_pct (the largest Zin over
100 kHz-2 MHz) and noise_error_db (the input noise at 1.5 MHz), each |model -
transistors|; dr_db, fs_thd_db, and beside each other the model's and the transistors'
gain_1m5, bw_mhz, zin_max_kohm and in_pa. A failed or garbled simulation exits 1, never a
figure; a comparison the whole read-out cannot give is left unprinted, so its row fails.
"""
import dataclasses
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tobresonread import measure, model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 1.5e6
A_DIST = 0.5e-6          # Ix-referred amplitudes of the blocks' distortion runs: the thd
A_DIST2 = 0.85e-6        # row's, and one near the clip (I_r/M' is 0.96-1.04 uA)
C_PAD, C_CANT = 1e-12, 50e-15
C_LOAD = 2e-12

BIAS = "Xb vdd 0 ibias i1 ik nb ncas pb rb ia ccii_bias\nIref vdd ibias 10u"
HOLD = "Vi1 i1 0 0.5\nVik ik 0 0.7"

DECKS = {
    # I1, K and unit A at x's, r's and the local diode's levels. Their noise as it meets
    # at r: M I1 - K (CCCS of the holding sources' currents into 1 Ohm), so the reference's
    # own noise, common to I1 and K, cancels as it does in the read-out; C at I1's drain
    "bias": f"""Xb vdd 0 ibias i1 ik nb ncas pb rb ia ccii_bias
Iref vdd ibias dc 10u ac 1
Vi1 i1 0 dc 0.5 ac 0
Vik ik 0 0.7
Via ia 0 {{via}}
F1 0 ns Vi1 10
F2 ns 0 Vik 1
Rns ns 0 1 noisy=0
.control
set num_threads=1
op
let i1 = -i(Vi1)
let ik = -i(Vik)
let ia = -i(Via)
echo "i1 = $&i1"
echo "ik = $&ik"
echo "ia = $&ia"
noise v(ns) Iref lin 1 {F0} {F0}
let in_bias = onoise_spectrum
echo "in_bias = $&in_bias"
alter Iref acmag=0
alter Vi1 acmag=1
ac lin 1 1e6 1e6
let c_i1 = imag(-i(Vi1))/(2*pi*1e6)
echo "c_i1 = $&c_i1"
.endc
""",
    # the error amplifier with M4's gate load from the m4 and pm runs; inn follows out less
    # 0.65 V through a DC servo (1 GOhm, 1 F), the AC drive in series
    "ea": f"""{BIAS}
{HOLD}
Via ia 0 {{via}}
Vinp inp 0 0.5
X1 vdd 0 inp inn out pb nb ncas ccii_ea
Cg out 0 {{c_g}}
Bfb nfb 0 v = v(out) - 0.65
Rfb nfb nf1 1e9
Cfb nf1 0 1
Vac inn nf1 dc 0 ac 1
.control
set num_threads=1
set numdgt=12
ac dec 20 10 1e9
wrdata ea_ac.dat v(out)
let yin = -i(Vac)
let c_ea_v = imag(yin)/(2*pi*frequency)
meas ac c_ea find c_ea_v at=1e6
noise v(out) Vac lin 1 {F0} {F0}
let en_ea = inoise_spectrum
echo "en_ea = $&en_ea"
.endc
""",
    # M4 alone, d at the pmirror's level: the gate swept for 10 uA (gm4), then x swept at
    # that gate (gms = n gm4), then d (gds4); C at x, then at g, with the other two at AC
    # ground, and the gate's charge against d (C_gd; the drain's against g is larger)
    "m4": """Vx x 0 dc 0.5 ac 0
Vd d 0 dc {vd} ac 0
Vg g 0 dc 1.0 ac 0
X1 0 x g d ccii_input
.control
set num_threads=1
dc Vg 0.6 1.5 0.5m
let id = -i(Vd)
let gmv = deriv(id)
meas dc gm4 find gmv when id=10u
meas dc vg10 find v(g) when id=10u
alter Vg = $&vg10
dc Vx 0.49 0.51 0.5m
let idx = -i(Vd)
let gsv = -deriv(idx)
meas dc gms find gsv at=0.5
let n4 = gms/dc1.gm4
echo "n4 = $&n4"
dc Vd {vd_lo} {vd_hi} 0.5m
let idd = -i(Vd)
let gdsv = deriv(idd)
meas dc gds4 find gdsv at={vd}
alter Vx acmag=1
ac lin 1 1e6 1e6
let c_m4 = imag(-i(Vx))/(2*pi*1e6)
echo "c_m4 = $&c_m4"
alter Vx acmag=0
alter Vg acmag=1
ac lin 1 1e6 1e6
let c_g = imag(-i(Vg))/(2*pi*1e6)
echo "c_g = $&c_g"
alter Vg acmag=0
alter Vd acmag=1
ac lin 1 1e6 1e6
let c_gd = imag(i(Vg))/(2*pi*1e6)
echo "c_gd = $&c_gd"
.endc
""",
    # pmirror: 10 uA out of d with the AC drive; r held at 0.7 V; d's level and its
    # resistance, which M4's output conductance works against
    "pm": f"""{BIAS}
{HOLD}
Via ia 0 {{via}}
Id d 0 dc 10u ac 1
Vr r 0 0.7
Hnr nr 0 Vr 1
X1 vdd 0 d r nb ccii_pmirror
.control
set num_threads=1
set numdgt=12
op
let vd = v(d)
echo "vd = $&vd"
ac dec 50 1e4 1e10
let ir = -i(Vr)
wrdata pm_ac.dat ir
let r_d = -real(v(d)[0])
echo "r_d = $&r_d"
noise v(nr) Id lin 1 {F0} {F0}
let in_pm = onoise_spectrum
echo "in_pm = $&in_pm"
.endc
""",
    "pm_tran": f"""{BIAS}
{HOLD}
Via ia 0 {{via}}
Id d 0 dc 10u sin(10u {{amp_pm}} {F0})
Vr r 0 0.7
X1 vdd 0 d r nb ccii_pmirror
.save i(Vr)
.control
set num_threads=1
set numdgt=12
tran 0.5n 14.7u 8u 0.5n
let ir = -i(Vr)
wrdata pm_tran.dat ir
.endc
""",
    # nmirror: the AC drive into r (no DC: MAS gives the bias), z held at its idle level so
    # i(Vz) is the mirror's own current; then z driven for its admittance (R_L, C_z)
    "nm": f"""{BIAS}
{HOLD}
Ir 0 r dc 0 ac 1
Vzr vdd zret 0
Vz z 0 dc {{vz}} ac 0
Hnz nz 0 Vz 1
X1 vdd 0 r z zret ncas nb ia rb ccii_nmirror
.control
set num_threads=1
set numdgt=12
op
let iz0 = i(Vzr) - i(Vz)
echo "iz0 = $&iz0"
ac dec 50 1e4 1e10
let iz = i(Vz)
wrdata nm_ac.dat iz
noise v(nz) Ir lin 1 {F0} {F0}
let in_nm = onoise_spectrum
echo "in_nm = $&in_nm"
alter Ir acmag=0
alter Vz acmag=1
ac lin 1 1e6 1e6
let yz = -i(Vz)
let c_z = imag(yz)/(2*pi*1e6)
let g_z = real(yz)
echo "c_z = $&c_z"
echo "g_z = $&g_z"
.endc
""",
    "nm_tran": f"""{BIAS}
{HOLD}
Ir 0 r dc 0 sin(0 {{amp_nm}} {F0})
Vzr vdd zret 0
Vz z 0 {{vz}}
X1 vdd 0 r z zret ncas nb ia rb ccii_nmirror
.save i(Vz)
.control
set num_threads=1
set numdgt=12
tran 0.5n 14.7u 8u 0.5n
let iz = i(Vz)
wrdata nm_tran.dat iz
.endc
""",
    # the whole read-out, extracted top, only to compare: the ac bench's circuit
    "top_ac": """Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 xs dc 0 ac 1
Cpad xs 0 1p
Ccant xs 0 50f
Vxs xs x 0
Cl z zl 2p
Vcl zl 0 0
.control
set num_threads=1
set numdgt=12
ac dec 100 1e4 1e9
let iz = i(Vzr) - i(Vcl)
let zin = v(xs)/i(Vxs)
wrdata top_gain.dat iz
wrdata top_z.dat v(z)
wrdata top_zin.dat zin
.endc
""",
    # the noise bench's circuit
    "top_noise": f""".include {os.path.join(ROOT, 'benches', 'resonator.spice')}
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 x dc 0 ac 1
Vdrv vd 0 dc 2.5
Rs vd drv 50
Xres drv x 0 resonator vpol=2
Cpad x 0 1p
Cl z 0 2p
.control
set num_threads=1
noise v(z,zret) Iin lin 1 {F0} {F0}
let in_tr = inoise_spectrum
echo "in_tr = $&in_tr"
.endc
""",
    # the thd bench's circuit at the model's full scale
    "top_thd": f"""Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 x dc 0 sin(0 {{amp_fs}} {F0})
Cpad x 0 1p
Ccant x 0 50f
Cl z 0 2p
.save v(z)
.control
set num_threads=1
set numdgt=12
tran 0.5n 14.7u 8u 0.5n
wrdata top_thd.dat v(z)
.endc
""",
}


class BenchError(RuntimeError):
    """A block simulation failed or gave no figure."""


def run(name, header, netlist, work, vdd, params=None):
    """Write and run one deck; return the figures it echoed as name -> float."""
    v0 = float(vdd)
    # the levels a deck holds: MAD's diode (ia) and z at rest (vdd less 70 mV)
    levels = {"via": v0 - 0.9, "vz": v0 - 0.07}
    body = DECKS[name]
    for k, v in {**levels, **(params or {})}.items():
        body = body.replace("{" + k + "}", repr(float(v)))
    if re.search(r"\{[a-z_]+\}", body):
        raise BenchError(f"{name}: a parameter of its deck was not given")
    path = os.path.join(work, f"model_{name}.sp")
    with open(path, "w") as fh:
        fh.write(f"* model bench: {name} (written by benches/model.py)\n"
                 f".include {header}\n.include {netlist}\nVdd vdd 0 {vdd}\n{body}.end\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                       timeout=1800)
    log = r.stdout + r.stderr
    with open(os.path.join(work, f"model_{name}.log"), "w") as fh:
        fh.write(log)
    if r.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError(f"{name}: ngspice failed; see model_{name}.log")
    return parse_figures(log)


def parse_figures(text):
    """name -> float of every line 'name = number' (meas lines may add 'at= ...')."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)(?:\s|$)", line)
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                continue
            if not math.isfinite(v):
                raise BenchError(f"{m.group(1)} is not finite")
            out[m.group(1)] = v
    return out


def need(figs, *names):
    missing = [n for n in names if n not in figs]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return [figs[n] for n in names]


def tran_harmonics(name, data, header, netlist, work, vdd, params):
    """A block's transient at 1.5 MHz: its output's h_k/h_1 (k = 2..5) over ten periods."""
    run(name, header, netlist, work, vdd, params)
    t = measure.read_table(os.path.join(work, data), 2)
    return model.normalised_harmonics(measure.harmonics(t[:, 0], t[:, 1], F0, 5, 10))


def fit(header, netlist, work, vdd, corner):
    """Simulate the blocks and fit the model: returns model.Params."""
    i1, ik, ia, in_bias, c_i1 = need(run("bias", header, netlist, work, vdd),
                                     "i1", "ik", "ia", "in_bias", "c_i1")
    in_pm, vd, r_d = need(run("pm", header, netlist, work, vdd), "in_pm", "vd", "r_d")
    m_ratio, pm = model.fit_mirror(*measure.read_complex(os.path.join(work, "pm_ac.dat")))
    gm4, n4, gds4, c_m4, c_g, c_gd = need(
        run("m4", header, netlist, work, vdd, {"vd": vd, "vd_lo": vd - 0.02,
                                               "vd_hi": vd + 0.02}),
        "gm4", "n4", "gds4", "c_m4", "c_g", "c_gd")
    if not c_g > c_gd > 0:
        raise BenchError(f"m4: C at g = {c_g!r}, g to d = {c_gd!r}: not capacitances")
    # d swings gm4' r_d times g, inverted, so C_gd loads g that much more (Miller)
    gm_d = gm4 / (1 + gds4 * r_d) * r_d
    c_load = c_g + c_gd * gm_d
    en_ea, c_ea = need(run("ea", header, netlist, work, vdd, {"c_g": c_load}), "en_ea",
                       "c_ea")
    f_ea, v_out = measure.read_complex(os.path.join(work, "ea_ac.dat"))
    a0, wa, wa2, wa3, wza = model.fit_ea(f_ea, -v_out)   # A = -v(out)/v(inn): inn inverts
    h_pm = [tran_harmonics("pm_tran", "pm_tran.dat", header, netlist, work, vdd, {"amp_pm": a})
            for a in (A_DIST, A_DIST2)]
    iz0, in_nm, c_z, g_z = need(run("nm", header, netlist, work, vdd), "iz0", "in_nm", "c_z", "g_z")
    n_ratio, nm = model.fit_mirror(*measure.read_complex(os.path.join(work, "nm_ac.dat")))
    h_nm = [tran_harmonics("nm_tran", "nm_tran.dat", header, netlist, work, vdd,
                           {"amp_nm": m_ratio * a}) for a in (A_DIST, A_DIST2)]
    i_mas = iz0 / n_ratio          # the second mirror's bias at rest with no residual
    return model.Params(
        corner=corner, m_ratio=m_ratio, n_ratio=n_ratio, pm=pm, nm=nm, a0=a0, wa=wa,
        wa2=wa2, wa3=wa3, wza=wza, gm4=gm4, n4=n4, gds4=gds4, r_d=r_d,
        c_x=C_PAD + C_CANT + c_m4 + c_ea + c_i1, r_l=1.0 / g_z, c_z=c_z, c_l=C_LOAD, i1=i1, i_r=i_mas + m_ratio * i1 - ik,
        in_bias=in_bias, in_pm=in_pm, in_nm=in_nm, en_ea=en_ea, a_dist=A_DIST,
        a_dist2=A_DIST2, h_pm=h_pm[0], h_nm=h_nm[0], h_pm2=h_pm[1], h_nm2=h_nm[1],
        extra={"c_pin": c_m4 + c_ea + c_i1, "c_g": c_g, "c_gd": c_gd, "c_ea_load": c_load,
               "vd": vd, "i_mas": i_mas, "ia": ia})


def _measured(what, fn, *args):
    """A transistor figure that the comparison prints beside the model's: where the whole
    read-out's response cannot give it (no -3 dB point in the sweep, no fundamental), it is
    left out with a note, and the model's figures and gain_error_db still print."""
    try:
        return fn(*args)
    except measure.MeasureError as exc:
        print(f"model: {what} of the transistors not measured: {exc}", file=sys.stderr)
        return None


def errors(figs):
    """The model's bw, Zin and noise against the transistors': bw_error_pct, zin_error_pct
    and noise_error_db, each |model - transistors|, the first two in % of the
    transistors'. A figure the transistors did not give leaves its error out."""
    out = {}
    for name, key in (("bw_error_pct", "bw_mhz"), ("zin_error_pct", "zin_max_kohm")):
        tr = figs.get("tr_" + key)
        if tr is not None:
            out[name] = 100 * abs(figs["model_" + key] - tr) / tr
    out["noise_error_db"] = abs(20 * math.log10(figs["model_in_pa"] / figs["tr_in_pa"]))
    return out


def compare(p, header, netlist, work, vdd):
    """The whole read-out on the top's extraction, and the model beside it: figures."""
    run("top_ac", header, netlist, work, vdd)
    f, g = measure.read_complex(os.path.join(work, "top_gain.dat"))
    f_z, vz = measure.read_complex(os.path.join(work, "top_z.dat"))
    f_i, zi = measure.read_complex(os.path.join(work, "top_zin.dat"))
    tr_gain = abs(measure.value_at(f, g, F0))
    md_gain = abs(complex(model.current_gain(F0, p)))
    band = (f_i >= 1e5) & (f_i <= 2e6)
    pin = dataclasses.replace(p, c_x=p.extra["c_pin"])   # the pin alone: no pad, no cantilever
    tr_bw = _measured("bandwidth", measure.bandwidth_3db, f_z, vz, 1e5)
    out = {
        "gain_error_db": abs(20 * math.log10(md_gain / tr_gain)),
        "model_gain_1m5": md_gain, "tr_gain_1m5": tr_gain,
        "model_bw_mhz": measure.bandwidth_3db(f_z, model.transimpedance(f_z, p), 1e5) / 1e6,
        "tr_bw_mhz": None if tr_bw is None else tr_bw / 1e6,
        "model_zin_max_kohm": float(np.max(np.abs(model.zin(f_i[band], pin)))) / 1e3,
        "tr_zin_max_kohm": float(np.max(np.abs(zi[band]))) / 1e3,
    }
    (in_tr,) = need(run("top_noise", header, netlist, work, vdd), "in_tr")
    out["model_in_pa"] = model.noise_density(p) * 1e12
    out["tr_in_pa"] = in_tr * 1e12
    out.update(errors(out))
    fs = model.full_scale(p)
    out["full_scale_ua"] = fs * 1e6
    out["dr_db"] = model.dynamic_range_db(p)
    run("top_thd", header, netlist, work, vdd, {"amp_fs": fs})
    t = measure.read_table(os.path.join(work, "top_thd.dat"), 2)
    out["fs_thd_db"] = _measured("THD at full scale", measure.thd_db, t[:, 0], t[:, 1], F0, 9, 10)
    out["model_fs_thd_db"] = model.thd_db(fs, p)
    return out


def main():
    work = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, corner = os.environ["SIGNOFF_VDD"], os.environ.get("SIGNOFF_CORNER", "")
    p = fit(header, netlist, work, vdd, corner)
    with open(os.path.join(work, "model_params.json"), "w") as fh:
        json.dump(p.as_dict(), fh, indent=1)
    for k, v in compare(p, header, netlist, work, vdd).items():
        if v is not None:
            print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
