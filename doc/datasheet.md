# tobresonread datasheet

CCII− current-conveyor read-out for a capacitive NEMS resonator; SKY130 (sky130A),
1.71–1.89 V, −20 to 85 °C. X holds the cantilever at V(y) = 0.5 V; Z gives 70 kΩ of
transimpedance at the 1.5 MHz resonance into a next stage of at most 2 pF.

Every figure below names the run that made it. All of 2026-12-24:
- **extracted**: `signoff run signoff/tobresonread.toml`, every bench on the flat Magic
  extraction (C only) of the drawn top, the model bench on each block's own extraction;
- **schematic**: `signoff sim signoff/tobresonread.toml resonance ac thd noise supply
  startup psrr offset loop --schematic`, the same cells with their drawn junctions;
- **conditions**: `signoff sim signoff/tobresonread.toml thd --corner ss_hot --at
  ibias=8u --at idc=0.1u,-1u --schematic`, and the start-up bench's settle_us in the
  extracted run;
- **sequencing**: `signoff sim signoff/tobresonread.toml startup_ref --corner tt`, then
  `--corner ss_cold,ss_hot,ff_cold,ff_hot -j 2`, extracted; the clamp's leakage from a
  scratch ngspice run of the lone device at ff_hot;
- **levels**: `signoff run signoff/tobresonread_levels.toml`, schematic only;
- **records**: `make records` (tobresonread/records.py), its CSVs in doc/records/;
- **curves**: `make plots` (tobresonread/plots.py, layout/plot.py).

## Pins

| pin | kind | level | meaning |
|---|---|---|---|
| vdd | supply | 1.71–1.89 V | analog supply |
| vss | ground | 0 V | substrate and ground |
| ibias | input | about 0.88 V | 10 µA reference sourced into the pin; the gate line of the matched NMOS array, clamped to vdd. The noise figures take a noiseless reference, and its noise current adds to the input noise |
| y | input | 0.5 V | Vref, into the error amplifier's gate. The noise figures take an ideal 0.5 V. Noise on y adds to the input noise through the capacitance at x, so y wants a low-impedance, low-noise source |
| x | input/output | V(y) | cantilever electrode; at most 0.58 (ff_cold) to 0.93 kΩ (ss_hot) from 100 kHz to 2 MHz, extracted |
| z | output | V(zret) − 105 mV + 70 kΩ·Ix | transimpedance output into at most 2 pF |
| zret | input | vdd | return of the internal 700 Ω load; read z against zret |

Ix is positive into x. The output's small-signal sign: V(z) rises by 70 kΩ·Ix.

## Operating conditions

Every figure of the next sections holds over these conditions, each covered by a row or a
run named beside it, except for the one case that the DC-current row names.

| condition | range | covered by |
|---|---|---|
| supply | 1.71–1.89 V, −20 to 85 °C | the five corners of every row |
| reference current into ibias | 8–12 µA (10 µA nominal) | own rows thd_ibias, thd_mismatch_8u and noise_pad_ibias (extracted) and the levels rows (schematic) at 8, 10 and 12 µA |
| Vref on y | 0.5 V | every bench; the headroom of the levels rows is set for it |
| capacitance at x (pad, ESD, cantilever) | at most 3 pF | own rows pm_pad_3p: 66.2° (ff_hot) or more with 3 pF; pm_nmirror_pad_3p: 68.1° (ss_cold) or more; noise_pad_ibias: 1.85 pA/√Hz (ff_hot, 12 µA) or less with 3 pF at 8, 10 and 12 µA; extracted |
| load at z | at most 2 pF to ground, read against zret | the ac bench: 21.7 MHz of bandwidth (ss_hot) or more into 2 pF, extracted |
| DC current into x | −1 to +0.1 µA | conditions: THD −42.2 dB at +0.1 µA and −51.7 dB at −1 µA (ss_hot, 8 µA, schematic, no mismatch). With ibias at 8 µA and +0.1 µA into x together, THD fails −40 dB at mean + 3σ of the mismatch samples at ss_hot and at ff with 1.71 V and 85 °C |
| supply ripple at 1.5 MHz | read z against zret | own row psrr_input: at most 0.88 nA of input current per mV of ripple (ss_cold), extracted |
| start-up | 1 µs supply ramp, reference applied later | own row startup_x_err; x settles to 1 mV within 0.88 µs of the reference (ss_cold), extracted |
| start-up, reference first | reference on from 3.3 V through 240 kΩ, 10 µs before a 1 µs supply ramp | own row startup_ref_x_err, extracted; the pin's levels below (sequencing) |
| reference current's drift, oscillator mode | ibias constant over −20 to 85 °C; a temperature coefficient of 100 ppm/°C adds at most 0.026 ppm/°C to the word at 15 V | the oscillator's drift row takes ibias constant. V_t and the drive scale with ibias, so the AGC holds a tip proportional to it, and at 15 V (κa² = −128 ppm at 0.026 gap) each 1 % of ibias moves the word by 2.6 ppm |

The DC current into x is limited on the positive side by the class-A output: the first
mirror's input carries I1 − Ix and the second mirror's 15 µA − 10·Ix, so the read-out
clips near Ix = +1.5 µA, and a DC current into x spends that room. A DC current out of x
only lowers the second mirror's swing towards the top rail.

The reference may be applied before or after vdd. A 5/1 PMOS (XMCL) from ibias to vdd, its
gate on vdd, is off in operation and leaks at most 2.6 pA at ff_hot with the pin at its
0.83 V. Once the pin rises above vdd its drain junction and channel conduct, so a reference
applied first flows into vdd and the pin stays within a junction drop of it. vdd must sink
that current while it is off, because a floating supply is charged by it. The pin's largest
voltage is reached at the end of the supply ramp, for about 0.3 µs before the array takes
the reference current. Sequencing run, reference on from 3.3 V through 240 kΩ:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest V(ibias), V | 2.06 | 2.18 | 1.99 | 2.08 | 1.87 |
| largest V(ibias) − V(vdd), V | 0.77 | 0.85 | 0.66 | 0.85 | 0.66 |

A reference source of higher compliance or lower series resistance applied first is not
covered by a row.

Absolute maximum ratings: the kit on this machine gives no numeric limits for its 1.8 V
devices (its safe-operating-area parameters cover the 20 V devices only), so none are
stated here beyond the supply range above, over which the read-out is characterised.

The benches (benches/) supply the reference into ibias and 0.5 V on y, tie zret to vdd
through a 0 V source, and put 1 pF of pad and 50 fF of cantilever on x and 2 pF on z. The
resonance, noise and loop benches attach the bench resonator (benches/resonator.spice: at
Vbias − Vref = 2 V 40 MΩ, 33 kH, 0.34 aF in series, 275 aF across), driven through 50 Ω
with 15.8 mV peak on 2.5 V. The supply figure includes the reference and the load's return.

## The specification's rows at each corner

Extracted; corners tt (1.80 V, 27 °C), ss_cold and ss_hot (1.71 V, −20 and 85 °C, high R
and C), ff_cold and ff_hot (1.89 V, −20 and 85 °C, low R and C). Every binding row is met
at every corner where it is judged.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| current_gain at 1.5 MHz (92–108) | 100.18 | 99.89 | 100.16 | 100.26 | 100.48 |
| bandwidth, MHz (≥ 10) | 24.4 | 24.1 | 21.7 | 28.5 | 24.5 |
| input_impedance, kΩ (≤ 2) | 0.74 | 0.59 | 0.93 | 0.58 | 0.92 |
| thd at 0.5 µA, dB (≤ −40) | −48.2 | −49.0 | −47.4 | −48.9 | −47.3 |
| input_noise, pA/√Hz (≤ 2) | 1.54 | 1.40 | 1.58 | 1.52 | 1.71 |
| loop_phase_margin, ° (≥ 55) | 91.3 | 93.5 | 90.9 | 90.0 | 86.1 |
| model_gain_agreement, dB (≤ 0.5) | 0.033 | 0.034 | 0.042 | 0.026 | 0.033 |
| dynamic_range (stretch), dB (≥ 70) | 83.8 | 85.0 | 83.0 | 84.4 | 82.4 |

At tt only (as the specification sets them): resonance at 1.5025 MHz, 19.92 dB over the
output at 1.45 MHz, 28.05 µV at the peak; supply current 449.5 µA. Offset (stretch), 100
mismatch samples at tt: −6.42 to +5.15 mV at mean ± 3σ. Noise is specified on the
schematic; the extraction reads the same to 0.01 pA/√Hz (1.71 at ff_hot on both).

## Off the bench: the project's own rows

Extracted, at each corner (binding unless marked); startup_ref_x_err from the sequencing
run:

| own row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| psrr_input, nA/mV (≤ 1) | 0.70 | 0.88 | 0.82 | 0.58 | 0.57 |
| pm_pad_3p, 3 pF at x, ° (≥ 55) | 71.1 | 73.8 | 70.4 | 69.9 | 66.2 |
| noise_pad_ibias, 3 pF at x, 8 µA, pA/√Hz (≤ 2) | 1.63 | 1.46 | 1.70 | 1.57 | 1.82 |
| noise_pad_ibias, 3 pF at x, 10 µA, pA/√Hz (≤ 2) | 1.64 | 1.48 | 1.70 | 1.59 | 1.83 |
| noise_pad_ibias, 3 pF at x, 12 µA, pA/√Hz (≤ 2) | 1.66 | 1.49 | 1.71 | 1.62 | 1.85 |
| thd_ibias at 8 µA, dB (≤ −40) | −44.2 | −45.0 | −43.3 | −45.0 | −43.3 |
| thd_ibias at 12 µA, dB (≤ −40) | −51.3 | −52.2 | −50.7 | −51.9 | −50.5 |
| pm_pmirror, ° (≥ 55) | 66.5 | 67.8 | 66.7 | 65.3 | 64.2 |
| pm_nmirror, ° (≥ 55) | 67.9 | 70.7 | 66.5 | 69.1 | 66.0 |
| pm_nmirror_pad_3p, 3 pF at x, ° (≥ 55) | 73.0 | 68.1 | 71.3 | 74.1 | 69.3 |
| pm_kd, ° (≥ 55) | 73.8 | 71.8 | 72.5 | 74.4 | 75.1 |
| startup_x_err, mV (≤ 10) | 0.45 | 0.63 | 0.54 | 0.37 | 0.26 |
| startup_ref_x_err, reference first, mV (≤ 10) | 0.45 | 0.63 | 0.54 | 0.37 | 0.26 |

THD at ss_hot over 30 mismatch samples, mean + 3σ: −45.8 dB at 10 µA (thd_mismatch) and
−41.4 dB at 8 µA (thd_mismatch_8u; `signoff sim signoff/tobresonread.toml thd_mc --corner
ss_hot --samples 30 --at ibias=8u`, extracted), both with no DC current into x. With 8 µA
and +0.1 µA into x together, THD fails −40 dB at mean + 3σ at ss_hot and at ff with 1.71 V
and 85 °C. Supply at tt (supply_budget, ≤ 470 µA): 449.5 µA. From the offset bench's 100
samples at tt (stretch): the second mirror's bias 13.1 µA at mean − 3σ (≥ 7 µA), current
gain 97.8–102.8 at ±3σ. Headroom (levels, schematic): every bias-line device, the
pmirror's stacks and the error amplifier's folding sinks keep their margin over V_DSsat +
50 mV at 8, 10 and 12 µA at every corner, least the pmirror's pc sink (18.1 mV at ss_cold,
12 µA), the kd amplifier (21.9 mV at ss_cold, 12 µA) and the pmirror's stacks (27.1 mV at
ff_cold, 8 µA).

## Transimpedance seen by the next stage

|v(z)/Ix| into 2 pF (ac bench, extracted):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| at 1.5 MHz (kΩ) | 70.3 | 77.7 | 80.9 | 60.0 | 62.4 |
| peaking over 100 kHz (dB) | 0.24 | 0.06 | 0.24 | 0.30 | 0.58 |
| −3 dB bandwidth (MHz) | 24.4 | 24.1 | 21.7 | 28.5 | 24.5 |

The spread at 1.5 MHz is the 700 Ω res_high_po load's own corner (the current gain stays
99.9–100.3): a next stage that needs a set gain takes its reference from a resistor of
the same kind.

## Noise against the capacitance at x and the reference

Input-referred current noise at 1.5 MHz in pA/√Hz (noise bench, extracted; `signoff sim
signoff/tobresonread.toml noise --at cpad=1p,2p,3p --at ibias=8u,10u,12u` of 2026-12-24).
The capacitance is the pad's, with the bench's 50 fF of cantilever and the resonator
beside it. The error amplifier's own noise reaches x through that capacitance, so the
density grows with it; the pmirror's input unit and I1 carry the reference's current, so
it grows with ibias.

| C at x, ibias | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 pF, 8 µA | 1.49 | 1.36 | 1.53 | 1.46 | 1.65 |
| 1 pF, 10 µA | 1.54 | 1.40 | 1.58 | 1.52 | 1.71 |
| 1 pF, 12 µA | 1.58 | 1.43 | 1.61 | 1.56 | 1.75 |
| 2 pF, 8 µA | 1.54 | 1.40 | 1.60 | 1.50 | 1.72 |
| 2 pF, 10 µA | 1.58 | 1.43 | 1.63 | 1.54 | 1.76 |
| 2 pF, 12 µA | 1.61 | 1.46 | 1.65 | 1.58 | 1.79 |
| 3 pF, 8 µA | 1.63 | 1.46 | 1.70 | 1.57 | 1.82 |
| 3 pF, 10 µA | 1.64 | 1.48 | 1.70 | 1.59 | 1.83 |
| 3 pF, 12 µA | 1.66 | 1.49 | 1.71 | 1.62 | 1.85 |

## Curves

The transimpedance into 2 pF (left) and the input impedance at x, the read-out's own pin,
with the specified 100 kHz–2 MHz band shaded (right); extracted, five corners (curves):

![Transimpedance](transimpedance.png) ![Input impedance](zin.png)

The input-referred current noise density (noise bench, extracted, five corners; curves)
and the resonance at the output at tt (resonance bench, extracted; curves):

![Noise density](noise.png) ![Resonance](resonance.png)

THD against the input amplitude at 1.5 MHz, the model's lines and the transistors' points
on the extracted top (records; doc/records/thd.csv). The read-out is class A: the
second mirror's 15 µA of bias runs out near Ix = +1.5 µA, past which it clips hard:

![THD against amplitude](records_thd.png)

These THD records (and doc/records/dynamic_range.csv) were made on the read-out before
its noise change (design note 104) and were not remade; at 0.5 µA the present extraction
reads about 1.9 dB less THD at every corner than the runs they were made from (the rows at
each corner above against −45.4 to −47.1 dB before).

The resonance records from Vbias − Vref = 1 to 20 V (records; doc/records/resonance.csv).
The bench resonator is scaled by the coupling (Rres, Lres ∝ 1/V²) and softened by the
electrostatic spring, Cres = η²/(k0 − k_e(V)) with k_e ∝ V², exact at 2 V where its values
were measured: f falls from 1.5042 MHz at 1 V to 1.4908 MHz at 5 V, 1.4480 MHz at 10 V and
1.3738 MHz at 15 V. From 12 V the static deflection moves f by more than 1 % and those
points are flagged; pull-in is at 20.01 V, so the 20 V point is flagged as near pull-in.

![Resonance records](records_resonance.png)

## The model against the transistors

tobresonread/model.py holds the read-out's equations; its parameters are fitted, at each
corner, to each block simulated alone on its own extraction (the model bench); the whole
read-out's extraction is simulated only to compare. Extracted run:

| corner | gain at 1.5 MHz, model / transistors | bandwidth, MHz | Zin max, kΩ | noise, pA/√Hz | full scale, µA | THD of the transistors at it |
|---|---|---|---|---|---|---|
| tt | 100.58 / 100.21 | 23.9 / 24.4 | 0.733 / 0.737 | 1.539 / 1.540 | 1.065 | −39.5 dB |
| ss_cold | 100.28 / 99.89 | 24.6 / 24.1 | 0.587 / 0.587 | 1.399 / 1.400 | 1.119 | −39.4 dB |
| ss_hot | 100.67 / 100.18 | 21.3 / 21.7 | 0.929 / 0.926 | 1.578 / 1.578 | 0.999 | −39.6 dB |
| ff_cold | 100.55 / 100.25 | 27.0 / 28.5 | 0.576 / 0.580 | 1.515 / 1.516 | 1.123 | −39.4 dB |
| ff_hot | 100.87 / 100.48 | 22.9 / 24.5 | 0.921 / 0.923 | 1.706 / 1.708 | 1.004 | −39.6 dB |

The model is judged on each of these against the drawn top (own rows: bandwidth within
10 %, Zin within 10 %, noise within 0.5 dB): at worst 6.3 % (ff_hot), 0.79 % (ff_cold) and
0.009 dB (ff_hot). Full scale is the model's: the smaller of its −40 dB point and 0.9 of
the clip at I_r/M' (design review R7); each mirror's distortion is taken from its own runs,
so the model's growth towards the clip is the blocks'. The transistors' THD at that full
scale (one transient of the extracted top) lands within 0.6 dB of the −40 dB it was chosen
for. Dynamic range is that full scale's rms over the model's input noise in 1 kHz at
1.5 MHz: 82.4 dB (ff_hot) to 85.0 dB.

## Layout

The whole read-out is one klayout.db script (layout/draw.py, `make gds`); 43 124 µm² of
bounding box (224.0 × 192.6 µm). The bias array at the bottom (one matched row D K K K K K
B I1 R A K K K K K D with its resistors in a matching row, and the kd amplifier beside it),
the error amplifier (pair D A B B A D in its own n-well, every active finger 2 µm or more
from the well's edges), M4 and the two mirrors (unit rows D O O O O O I O O O O O D with
their cascodes above in the same order) in a row above, each block in its own guard ring.
The pmirror's source resistors stand in a row under its units, each in line with its unit
and over the vdd n-well, and its thirteen cascodes sit in thirteen like n-wells. MF
and the integrating capacitor at d sit in two isolated p-wells of one deep n-well under the
pmirror's units, and MG in its own under the nmirror's; d is routed over the n-well or vdd
metal only. The capacitor that holds the pmirror's cascode line pc to vdd sits in the same
vdd well, right of the deep n-well. Between the blocks a channel of met4 trunks, one a net,
reached on straight met3 stubs. analog run: drc, lvs and pex pass for all six cells.

![Layout of the top cell](layout.png)

## Faults planted to test the project

Three circuit faults (tests/faults/; each a patch whose first lines say it is a deliberate
test bug, made alike in the cell and its drawing, built by `make gds`), one layout
fault and one logic fault, each caught in the run named:

| fault | caught by | extracted run |
|---|---|---|
| the pmirror's tenth output left open | current_gain at every corner | caught: 89.6–89.9 over the corners |
| the error amplifier's inputs swapped at the top | model_gain_agreement | caught: 0.10–102.5 dB, four corners outside |
| the error amplifier's cascode line taken from nb at the top | model_zin_agreement (every block alone is as designed; Zin rises by about half while every locked row holds) | caught: 37.2–39.0 % |
| ccii_ea's output left in two pieces in the drawing | lvs (analog run) | caught |
| osc_track's correlator references taken straight from the NCO, not delayed by the synchroniser's two flops | the loop bench's failures row (signoff/osc_track.toml) | caught: every lock case 38 to 44 ppm low |

## Porting note

The circuit is the CCII− of "NEMS resonator with built-in CMOS current-conveyor read-out",
carried from its in-house 5 V, 2.5 µm double-poly process to SKY130 at 1.8 V. Its
published figures, for context and not as pass marks: 70 kΩ of transimpedance (M = N =
10, K = 9, 700 Ω, Ibias = 10 µA), 7.5 MHz of bandwidth into 30 pF, in-band input
impedance under 3 kΩ, 0.5 pA/√Hz of in-band input current noise, 230 µA from 5 V. What
changed, and why:

1. **Vref is 0.5 V.** At 1.8 V the error amplifier needs a PMOS input pair (an NMOS pair's
   sources would sit below ground), and pfet_01v8 needs about 0.9–1.0 V of V_SG even in
   weak inversion. With the pair's sources at 0.5 V + V_SG, the tail keeps about 0.2 V at
   1.71 V and −20 °C (levels bench ea_tail_mv: 39 mV over V_DSsat + 50 mV there). A higher
   Vref would starve the tail; a lower one would leave no room under x for I1's degeneration
   and V_DSsat.
2. **A folded-cascode error amplifier** replaces the original's telescopic amplifier
   (M1–M3). A telescopic stack from 1.8 V cannot hold the pair, its cascodes and an output
   near g ≈ 1.15 V at once. The folded cascode puts its output between NMOS cascodes and
   plain PMOS loads, so g can rise to vdd − 0.2 V; its pair sits in its own n-well tied to
   its source, short and wide (70/0.35) in weak inversion.
3. **M4 is a wide, short device in weak inversion** (80/0.5 against the original's 30/3),
   for gm ≈ 240 µS at 10 µA with little capacitance on x, which sets both Zin and the x
   loop's second pole.
4. **Both mirrors have active inputs.** The original's diode-connected cascode mirrors
   (M5–M8, M9–M12 with Vcasp and Vcasn) do not fit 1.71 V: a PMOS diode of V_SG ≈ 1.4 V
   leaves d below x. And at 10 µA their matched arrays, sized for the residual's accuracy,
   would put the gate-line poles at a few MHz. Here an NMOS follower drives the PMOS gate
   line from d, and in the second mirror a flipped voltage follower holds r at about
   0.70 V and drives the NMOS gate line through a follower.
5. **The subtraction is ten units, and the second mirror's bias comes from the flipped
   follower.** The original subtracts K/M of the first mirror's output (K = 9) and leaves
   10 µA of bias into the second mirror. Here the K sink is ten units (100 µA), and the
   flipped follower's own 15 µA source supplies the second mirror's bias, which keeps r at
   a set voltage rather than at a diode's V_GS; 15 µA rather than 10 keeps THD under
   −40 dB with the reference 20 % low and over mismatch. The residual M·I1 − K·Iref still moves that
   bias by 1 µA for each 1 % of I1:K error, as in the original.
6. **I1, the K units and the reference are one matched array** of long nfets (14/4)
   degenerated by 16 kΩ of res_high_po; I1 has no cascode (x = 0.5 V leaves no room for
   one), and a local amplifier holds the K units' drains at V(x), so the whole array sits
   at one V_DS at every corner and reference current.
7. **Smaller load.** The next stage here is at most 2 pF, against the original's 30 pF
   measurement load; the output pole, 700 Ω × (2 pF + own capacitance), sits near 100 MHz.

8. **MAS's reference is local.** The second mirror's 15 µA of bias comes from MAS, which
   copies a PMOS diode 1.5 times smaller drawn beside it, fed by one unit of the bias
   array: a current crosses between blocks, not the pb voltage (design review L4).

9. **Drawn in one script, matched by construction.** The mirrors' units and the bias
   array are drawn as common-centroid rows with dummies (the original's mirrors were
   drawn as single wide devices, 50/5 and N × 50/5), and every device carries its drawn
   junctions in the cells, so the schematic predicts the extraction (the figures above
   at the worst corners differ by 0.3 MHz of bandwidth and 0.3 dB of THD).

10. **Supply rejection by isolated p-wells.** The pmirror's integrating capacitor returns
   to vdd (an nfet in its own isolated p-well at d, gate on vdd) and the two followers
   sit in isolated p-wells tied to their sources, so that 1 mV of supply ripple reads as
   at most 0.88 nA of input current.

The present figures against those of the original (context only), on the extraction of the
drawn read-out: bandwidth 21.7 MHz worst into 2 pF (the original: 7.5 MHz into 30 pF);
input impedance at most 0.93 kΩ in band (under 3 kΩ); input current noise 1.40–1.71 pA/√Hz
(0.5 pA/√Hz), where a 10 µA branch at 1.8 V cannot run the overdrives that 5 V allowed;
449.5 µA at tt from 1.8 V (230 µA from 5 V), the two followers, the cascode lines, the kd
amplifier and MAS's local diode included.

## Oscillator mode: osc_track ports and configuration

osc_track (rtl/osc_track.sv) is the tracking loop's logic. It runs on clk_ref (32 MHz) and
has one reset, rst_n, asserted asynchronously and released through two flops. Every
register is cleared by the reset. The configuration ports are sampled continuously and
must be held while the loop runs, except w_start, d_acq and sweep_down, which are read
in the first cycle after the release and again at each return to the sweep.

### Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | 32 MHz reference clock |
| rst_n | in | 1 | reset, low active |
| s | in | 1 | comparator output, asynchronous (1: comparator input positive) |
| trim | in | 16 | P, the path's lag in units of 2^-16 turn |
| dump_log | in | 4 | the dump is N = 2^dump_log cycles (1 to 15) |
| avg_log | in | 4 | f_word averages 2^avg_log dumps (0 to 15) |
| kp, ki | in | 5 | PI gains 2^(4 − kp) and 2^(4 − ki) word LSB per count of c_q |
| w_start | in | 32 | first word of the sweep after reset |
| w_lo, w_hi | in | 32 | sweep and tracking range of the word |
| sweep_step | in | 16 | sweep step in word LSB per dump |
| sweep_down | in | 1 | the sweep starts downwards |
| thr_lock | in | 16 | the sweep stops when c_i > thr_lock |
| thr_lost | in | 16 | lock is lost after lost_dumps + 1 dumps in a row with c_i < thr_lost |
| lost_dumps | in | 8 | see thr_lost |
| d_acq | in | 10 | drive code held during the sweep |
| d_max | in | 10 | largest drive code in lock |
| target | in | 10 | AGC target for c_i/c_t, 8 fraction bits |
| agc_fast, agc_slow | in | 5 | AGC gains 2^-agc_fast and 2^-agc_slow code per count |
| agc_settle | in | 8 | dumps of tracking at the fast AGC gain before lock rises |
| range_sel | in | 2 | drive range, passed to rng |
| dither_log | in | 2 | t is held 2^dither_log cycles |
| i | out | 1 | drive phase (1 in the first half turn of the NCO) |
| t | out | 1 | dither sign at the comparator (1: +V_t) |
| d | out | 10 | drive code D |
| rng | out | 2 | drive range, range_sel registered |
| f_word | out | 40 | mean word, 32 integer and 8 fraction bits; f = f_word · f_clk / 2^40 |
| amp | out | 18 | c_i of the last dump, two's complement |
| lock | out | 1 | the loop tracks and the AGC has settled (slow AGC gain, f_word averaging) |
| valid | out | 1 | f_word holds a full average taken in lock |

### Arithmetic

All values are integers; a shift right (>>>) is arithmetic and rounds towards minus
infinity. "At a dump" means in the cycle after a dump's last cycle, when `dumped` is high;
its updates land at the end of that cycle, so a new w drives the NCO from the second cycle
of the next dump on.

**Reset release.** rst_sync shifts in ones; the core leaves reset two clk_ref edges after
rst_n rises. In the first cycle out of reset (`running` low) the core loads w =
w_start·2^16, code = d_acq·2^20, down = sweep_down and kept = w_start; w is zero before
that.

**NCO.** The word w has 48 bits (32 integer, 16 fraction). Each cycle
frac_sum = frac + w[15:0] (17 bits), phase ← phase + w[47:16] + frac_sum[16] (mod 2^32),
frac ← frac_sum[15:0]. The drive i = ¬phase[31].

**References.** r = phase[31:16] − trim (mod 2^16); i' = ¬r[15], q' = ¬(r + 0x4000)[15].
The synchroniser takes s through two flops; i', q' and t each pass through two flops too,
so the product in a cycle pairs s sampled two edges earlier with the references of the
cycle in which that s was sampled.

**Dither.** A PRBS23: prbs ← {prbs[21:0], prbs[22] ⊕ prbs[17]}, reset value 0x2A5A5A,
stepped when the 3-bit counter hold satisfies hold | ¬(2^dither_log − 1) = 7 (mod 8), which
also clears hold. t = prbs[0].

**Correlators.** Each cycle adds +1 to acc_x when the delayed s equals the delayed
reference x, else −1 (18 bits signed). tick counts 0 to N − 1; in the cycle with
tick = N − 1 the sums including that cycle's product go to c_i, c_q, c_t and the
accumulators clear. So |c| ≤ N.

**Sweep.** At a dump in the sweep, if c_i > thr_lock the loop enters tracking with
integ = w, settle = 0, lost = 0, and code = d_max·2^20 if d_acq > d_max. Otherwise
n = w[47:16] ∓ sweep_step (minus while down); past w_lo (down) or w_hi (up) n is set to
that limit and down toggles; w = n·2^16.

**PI.** At a dump in tracking (and not losing lock):
q = c_q·2^20 (50 bits), integ ← clamp(integ + (q >>> ki)),
w ← clamp(integ_new + (q >>> kp)), where clamp limits to [w_lo·2^16, w_hi·2^16].

**AGC.** At the same dump: a = (c_t·target) >>> 8 (29 bits), e = c_i − a[20:0] (21 bits,
two's complement), shift = agc_slow when settle = agc_settle (settled) else agc_fast,
code ← clamp(code − ((e·2^20) >>> shift)) to [0, d_max·2^20]; settle counts up to
agc_settle and holds. D = code[29:20].

**Lock and loss.** During tracking, lost counts the dumps in a row with c_i < thr_lost
and clears on any other dump, at which kept ← w[47:16] (the word of the dump just ended).
A dump with c_i < thr_lost while lost = lost_dumps returns to the sweep with w = kept·2^16,
code = d_acq·2^20 and down = sweep_down. lock = tracking and settled (combinational from
two registers).

**f_word.** At each dump with lock high, sum = total + w (63 bits, w of the dump just ended).
When count = 2^avg_log − 1, f_word ← (sum >> avg_log)[47:8], valid ← 1, total and count
clear; otherwise total ← sum and count increments. A dump with lock low, or one that
returns to the sweep, clears total, count and valid. f_word keeps its last value.

**amp** takes c_i at every dump; rng takes range_sel every cycle.

### Configuration of the loop bench

The loop bench (benches/rtl/tb_osc_track.sv) runs osc_track with the values below. They
suit S/σ ≈ 0.3 at the comparator. In use, agc_slow is raised until the AGC's bandwidth is
0.01 Hz or less.

| port | value | meaning in the bench |
|---|---|---|
| dump_log | 14 | dumps of 0.512 ms |
| avg_log | 10 | f_word over 1024 dumps, 0.524 s |
| kp, ki | 3, 5 | 2 and 0.5 word LSB per count |
| w_lo, w_hi | f0 ∓ 3 kHz | |
| w_start | f0 ∓ 2 kHz | sweep_down = 0, so a start above f0 bounces at w_hi first |
| sweep_step | 1718 | 25 kHz/s |
| thr_lock, thr_lost, lost_dumps | 640, 256, 7 | 5√N and 2√N |
| d_acq | 960, 616, 288 | about 0.3 nA of motional current at 2, 5 and 15 V |
| d_max | 1000 | |
| target | 57, 89, 192 | S = 0.3σ at D = 800 |
| agc_fast, agc_slow, agc_settle | 6, 9, 128 | lock 65 ms after the sweep stops |
| range_sel | 0, 1, 2 | 10, 2.5 and 0.6 mV full scale |
| dither_log | 1 | t held two cycles |

### Loop bench

The resonator is the complex recursion z ← r·e^{jθ}·z + g·u at clk_ref, with θ = 2π·f0/f_clk
and r = e^{−θ/2Q}, so f0 is exactly the pole's angle and the recursion has no phase at f0.
f0 follows the softening law of tobresonread/records.py (1 502 531.9, 1 490 780.2 and
1 373 830.4 Hz at 2, 5 and 15 V), Q = 7800 and R_m = 40 MΩ·(2/V)². The drive u is
±(full scale)·D/256 from i. The read-out and osc_gain are a gain of 7 MΩ with a lag of 60°.
The comparator sees that signal, Gaussian noise from a seeded $dist_normal, 4 mV of offset
and the dither ±5 mV, and is sampled at the falling edge of clk_ref. The noise σ (5.8, 9.1
and 19.6 mV at 2, 5 and 15 V) puts S/σ at 0.3 when D = 200.

The bound on the word is five times the standard deviation that the one-bit phase noise
sets, (f0/2Q)·√N/(c̄_i·√M) for N cycles a dump and M dumps, with c̄_i the window's mean
c_i. The untrimmed case is judged against tan 60°/2Q within the bound plus a tenth of that
value, because its loop is several times slower at 60° off resonance. The amplitude case
raises the noise 13 % in lock and compares the resonator's mean amplitude over 0.1 s
before the step with that over 0.1 s from 0.2 s after it.

| case | what | limit |
|---|---|---|
| lock_2v, lock_5v, lock_15v, seeds 1 to 3 | lock from f0 − 2 kHz (seeds 1, 3) or f0 + 2 kHz (seed 2), with P = 60°; the first f_word | lock within 0.5 s and held; \|error\| ≤ bound |
| untrimmed_2v | as lock_2v with P = 0 | error within bound + 10 % of −111 ppm |
| noise_step_2v | noise raised 13 % in lock | amplitude within ±5 % |
| removed_15v | no resonator, 0.3 s of sweep | no lock |
| every case | D in the sweep and in tracking | D ≤ d_acq in the sweep, D ≤ d_max |

Results of `signoff run signoff/osc_track.toml` (the bench is corner-free and runs once;
rtl.failures = 0 and reset.failures = 0). Sweep is the time from reset to the sweep's
stop, lock the time to lock; D is the code at the end and the largest code of the run.

| case | sweep, ms | lock, ms | f_word error, ppm | bound, ppm | D end, largest |
|---|---|---|---|---|---|
| lock_2v_s1 | 73.2 | 138.8 | +0.098 | 0.703 | 230, 250 |
| lock_2v_s2 | 156.2 | 221.7 | +0.015 | 0.700 | 229, 250 |
| lock_2v_s3 | 74.8 | 140.3 | −0.031 | 0.701 | 229, 250 |
| lock_5v_s1 | 72.7 | 138.2 | −0.107 | 0.597 | 216, 250 |
| lock_5v_s2 | 154.1 | 219.7 | −0.267 | 0.597 | 215, 250 |
| lock_5v_s3 | 76.3 | 141.8 | +0.245 | 0.598 | 215, 231 |
| lock_15v_s1 | 80.4 | 145.9 | −0.049 | 0.542 | 202, 205 |
| lock_15v_s2 | 158.7 | 224.3 | −0.039 | 0.542 | 202, 206 |
| lock_15v_s3 | 78.3 | 143.9 | +0.009 | 0.544 | 201, 203 |
| untrimmed_2v | 69.1 | 134.7 | −117.288 (−111.029 expected) | 1.328 | 250, 250 |

With the noise raised 13 % (noise_step_2v) the amplitude moved by −1.02 %. Without the
resonator (removed_15v) the loop did not lock in 0.3 s and D stayed at d_acq (288). In no
case did D pass d_acq in the sweep or d_max in tracking. The twelve cases run as parallel
Verilator processes, which print the same figures as Icarus for every case because both
draw $dist_normal by the standard's algorithm. A case of 0.7 s takes about half a minute,
and the set took 2.9 minutes on two cores (`RTL_JOBS=2 signoff sim signoff/osc_track.toml
rtl`, 2026-12-24). The reset test runs under Icarus, whose four-state values show an
unknown output.

The reset test (benches/rtl/tb_reset.sv) asserts rst_n with no clock edge, releases it
between edges, locks on a looped-back drive with dumps of 32 cycles, loses lock on a random
s, locks again and asserts rst_n once more in lock. It fails on any cycle with an unknown
output after the first reset, on an output off its reset value in reset (i = 1, every
other output 0), and if the loop did not lock twice. In the same sign-off run it saw no
unknown output, every output at its reset value, and three locks.

## Oscillator mode: the loop's model

tobresonread/oscillator.py models the tracking loop around the read-out: the resonator,
the front-end (read-out, osc_gain, comparator with its dither), the one-bit correlators
and osc_track's PI, AGC and NCO. The class `Track` reproduces osc_track's registers and
arithmetic bit for bit. `simulate` runs the loop one dump at a time with that arithmetic,
drawing each dump's three sums about their means. The read-out's transimpedance, lag and
input noise at each resonance come from its own simulation at the corner (the oscillator
bench). osc_gain, osc_comp and osc_dac enter as their budgets: their transistor benches
(design notes 113-115) do not feed the model yet.

| part | equation |
|---|---|
| resonator | f(V, a) = f_law(V) (1 + κ a²), a = x/D; Q = ω₀ L_res/R_res; I_m = η ω₀ D a |
| amplitude term | κ = −(3/4) r − (15/16) r², r = k_e/(k₀ − k_e): −0.0022 at 2 V, −0.187 at 15 V |
| envelope | dX/dt = −(1/τ_r + j 2π (f_nco − f)) X + I_ss/τ_r, τ_r = 2Q/ω₀, I_ss = (4/π) V_d/R_res |
| fold | with u = 2Q (f_nco − f)/f₀ and A = 2Qκa², the held drive folds where 2\|A\|\|u\| = (1 + u²)² |
| comparator | E[s] = erf(v/(σ√2)); R_s(k) = (2/π) asin ρ(k), ρ from the noise folded at f_clk |
| correlators | E[c_i]/N ≈ √(2/π)(A/σ)(2/π) cos φ; E[c_t]/N ≈ √(2/π) V_t/σ; var(c)/N = Σ_k R_s(k) r_ref(k) |
| phase path | S_φ = 2 v_q/(f_clk g_q²); S_y = S_φ \|H_PI(f)\|²/(2Q)² |
| amplitude path | S_a = 2 (v_i/m_i² + v_t/m_t²)/f_clk; S_y = (2κa²)² S_a \|H_AGC(f)\|² |
| Allan deviation | σ_y²(τ) = 2 ∫ S_y(f) sin⁴(πfτ)/(πfτ)² df |
| drift | y(T) = −tan(ψ(T) − ψ(27 °C))/(2Q) + κ (a(T)² − a(27 °C)²) |

H_PI and H_AGC are the per-dump state-space loops: the PI or AGC step, the resonator's
first-order envelope over a dump (α = e^(−T/τ_r)), and the dump's mean phase or amplitude.
The trim P cancels the path's lag at 27 °C for each part and bias. The AGC's target is a
design constant (at 70 kΩ), so the held tip follows the corner's transimpedance. The
dither's resistor is modelled as a poly unit like the read-out's 700 Ω load (res_high_po
1.41/1.84), so the held amplitude follows the read-out's current gain alone.

Front-end budgets the model uses:

| block | budget |
|---|---|
| osc_gain | 40 dB, two poles at 31 MHz (−3 dB at 20 MHz), AC coupling at 50 kHz, 30 nV/√Hz, lag drift 2° over −20 to 85 °C |
| osc_comp | 10 ns delay, drift 2 ns over −20 to 85 °C, 10 mV offset; dither ±5 mV at 27 °C |
| osc_dac | V_d = full scale · D/1023; full scale 10, 2.0 and 0.33 mV (rng 0, 1, 2) at tt, following the poly's resistance |

### Operating configuration

At every bias: dump_log 15 (N = 32768, 1.024 ms), kp 31 (no proportional path), avg_log
7, agc_fast 4, agc_slow 13, agc_settle 255, dither_log 1, lost_dumps 7, thr_lock 3·√N
(543), thr_lost 0.5·√N (91), d_max 1023, sweep 10 kHz/s over f_law ± 3 kHz. The trim is
set per part at 27 °C.

| bias | f_law (MHz) | Q | tip held (gap) | 2Qκa² | rng | D at tt | d_acq | ki | target |
|---|---|---|---|---|---|---|---|---|---|
| 2 V | 1.5025 | 7789 | 0.10 | −0.34 | 0 | 690 | 973 | 3 | 49 |
| 5 V | 1.4908 | 7728 | 0.05 | −0.56 | 1 | 687 | 828 | 3 | 61 |
| 15 V | 1.3738 | 7121 | 0.026 | −1.80 | 2 | 668 | 668 | 4 | 88 |

At 15 V the tip is set by the fold. With a held drive the softened response folds within
a few degrees of lock once 2Qκa² passes a few units: at 0.07 gap (2Qκa² = −13) the fold is
2° from lock, and the loop's phase jitter drops the resonator onto its lower branch (the
dump run falls out of lock). At 0.026 gap the fold is 13° from lock at worst (ff_hot),
5.4 times the resonator phase's rms jitter.

### Figures at each corner

Run: the oscillator bench in the extracted run (the loop's model on the drawn read-out's
extraction at each corner). Allan deviations are of the word at 0.1 s: the dump run
(40 000 dumps, seed 1), with the equations' phase and amplitude paths beside it.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Allan, 2 V (ppm) | ≤ 4 | 2.94 | 3.03 | 3.20 | 2.71 | 2.76 |
| phase path, 2 V (ppm) | | 2.77 | 2.80 | 3.05 | 2.49 | 2.68 |
| amplitude path, 2 V (ppm) | | 0.008 | 0.008 | 0.007 | 0.008 | 0.007 |
| Allan, 15 V (ppm) | ≤ 0.6 | 1.74 | 1.89 | 1.75 | 1.73 | 1.43 |
| phase path, 15 V (ppm) | | 1.66 | 1.68 | 1.81 | 1.49 | 1.60 |
| amplitude path, 15 V (ppm) | | 0.046 | 0.046 | 0.046 | 0.047 | 0.046 |
| drift after trim, worst bias (ppm/°C) | ≤ 0.1 | 0.044 | 0.044 | 0.044 | 0.043 | 0.043 |
| largest tip in acquisition from ±2 kHz (gap) | ≤ 0.5 | 0.135 | 0.138 | 0.150 | 0.125 | 0.125 |
| fold over phase jitter, worst bias | ≥ 5 | 7.7 | 18.9 | 18.2 | 5.5 | 5.4 |
| read-out lag at 1.5025 MHz (°) | | 9.5 | 9.5 | 10.7 | 8.4 | 9.5 |
| read-out input noise at 1.5025 MHz (pA/√Hz) | | 1.54 | 1.40 | 1.58 | 1.52 | 1.71 |
| noise at the comparator (mV rms) | | 70.8 | 69.4 | 83.9 | 60.1 | 71.8 |
| tip held at 15 V (gap) | | 0.026 | 0.023 | 0.023 | 0.030 | 0.030 |
| PI bandwidth, 2 V and 15 V (Hz) | | 9.5, 8.4 | 9.6, 8.5 | 8.1, 7.2 | 11.2, 9.9 | 9.6, 8.5 |

The lag and noise are those of the read-out with the pad, the cantilever and the
feed-through at x, read at v(z, zret). The drift at each corner holds that corner's
process and supply from −20 to 85 °C; it is 4.7° of lag (1.6° of it the read-out's) and
the held tip's softening. From ±2 kHz the loop starts tracking after 0.18–0.21 s and
raises lock when the AGC's fast gain ends, 255 dumps later (0.44–0.60 s in the extracted
run). The word is then within 20 ppm of its final value in every case of that run but one:
at tt and 15 V, started below the resonance, it took 3.7 s (one seed).

The 15 V row is missed by a factor of 2.4 to 3.1. Three things set it. The fold limits
the tip to about 0.026 gap (0.39 nA). The comparator sees the read-out's noise out to
about 30 MHz, and the 32 MHz clock folds it into the correlators: 71 mV rms at the
comparator at tt against 11 µV/√Hz at f₀, so the correlators see twice the density that a
linear detector at f₀ would. The one-bit comparator and the square references lose 2/π
and 8/π² more. A low-pass ahead of the comparator (osc_gain's poles at 8 MHz, 22° of lag)
takes the phase path at 15 V to 1.27 ppm at tt. The row would need about three times
less input noise. At 15 V the word reaches 0.75 ppm at 1 s and 0.41 ppm at 10 s (records).

### Records

`make records` (tobresonread/oscillator_records.py, on the oscillator bench at the five
corners) writes doc/records/osc_allan.csv (Allan deviation against τ from 0.01 to 10 s at
2, 5 and 15 V, the equations at every corner and a 205 s dump run at tt),
osc_acquisition.csv (lock and settling time against the start's offset from −2.5 to
+2.5 kHz, three seeds, tt) and osc_drift.csv (the word at −20, 27 and 85 °C after the trim,
every corner), and the plot below. The committed records were made on the schematic
(`--schematic`) of the read-out before its noise change (design note 104), and were not
remade.

![Oscillator records](records_oscillator.png)

### Limits of the model

- osc_gain, osc_comp and osc_dac enter at the budgets above (lag, gain, noise, delay, drift
  and full scale), not at their transistor benches' figures.
- The resonator follows the first-order softening of the bench resonator (f_law). The
  beam's static deflection (0.10 of the gap at 15 V) is left out. Counted, it doubles κ
  at 15 V (−0.386 against −0.187), and the tip held there would have to fall by √2 for the
  same fold margin.
- The comparator's noise is taken as Gaussian, with the dither left out of its
  correlation. The resonator's own thermal noise adds only at f₀.
- The NCO's word steps by f_clk/2⁴⁸. Its square drive's edges on the clock's grid, and the
  spurs they make, are not modelled.
