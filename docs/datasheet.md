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
- **levels**: `signoff run signoff/tobresonread_levels.toml`, schematic only;
- **records**: `make records` (tobresonread/records.py), its CSVs in docs/records/;
- **curves**: `make plots` (tobresonread/plots.py, layout/plot.py).

## Pins

| pin | kind | level | meaning |
|---|---|---|---|
| vdd | supply | 1.71–1.89 V | analog supply |
| vss | ground | 0 V | substrate and ground |
| ibias | input | about 0.88 V | 10 µA reference sourced into the pin; the gate line of the matched NMOS array |
| y | input | 0.5 V | Vref; drives the error amplifier's gate only |
| x | input/output | V(y) | cantilever electrode; at most 0.55 (ss_cold) to 0.89 kΩ (ff_hot) from 100 kHz to 2 MHz, extracted |
| z | output | V(zret) − 105 mV + 70 kΩ·Ix | transimpedance output into at most 2 pF |
| zret | input | vdd | return of the internal 700 Ω load; read z against zret |

Ix is positive into x. The output's small-signal sign: V(z) rises by 70 kΩ·Ix.

## Operating conditions

Every figure of the next sections holds over these conditions, each covered by a row or a
run named beside it.

| condition | range | covered by |
|---|---|---|
| supply | 1.71–1.89 V, −20 to 85 °C | the five corners of every row |
| reference current into ibias | 8–12 µA (10 µA nominal) | own rows thd_ibias (extracted) and the levels rows (schematic) at 8, 10 and 12 µA |
| Vref on y | 0.5 V | every bench; the headroom of the levels rows is set for it |
| capacitance at x (pad, ESD, cantilever) | at most 3 pF | own row pm_pad_3p: 67.3° (ff_hot) or more with 3 pF, extracted |
| load at z | at most 2 pF to ground, read against zret | the ac bench: 18.6 MHz of bandwidth (ff_hot) or more into 2 pF, extracted |
| DC current into x | −1 to +0.1 µA | conditions: THD −40.6 dB at +0.1 µA and −48.2 dB at −1 µA (ss_hot, 8 µA, schematic) |
| supply ripple at 1.5 MHz | read z against zret | own row psrr_input: at most 0.90 nA of input current per mV of ripple (ss_cold), extracted |
| start-up | 1 µs supply ramp, reference applied later | own row startup_x_err; x settles to 1 mV within 0.86 µs of the reference (ss_cold), extracted |

The DC current into x is limited on the positive side by the class-A output: the first
mirror's input carries I1 − Ix and the second mirror's 15 µA − 10·Ix, so the read-out
clips near Ix = +1.5 µA, and a DC current into x spends that room. A DC current out of x
only lowers the second mirror's swing towards the top rail.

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
| current_gain at 1.5 MHz (92–108) | 100.15 | 99.93 | 100.14 | 100.21 | 100.34 |
| bandwidth, MHz (≥ 10) | 20.2 | 22.6 | 19.2 | 21.9 | 18.6 |
| input_impedance, kΩ (≤ 2) | 0.71 | 0.55 | 0.88 | 0.56 | 0.89 |
| thd at 0.5 µA, dB (≤ −40) | −46.3 | −47.1 | −45.5 | −47.0 | −45.4 |
| input_noise, pA/√Hz (≤ 2) | 1.77 | 1.65 | 1.83 | 1.72 | 1.91 |
| loop_phase_margin, ° (≥ 55) | 92.2 | 93.3 | 91.7 | 90.7 | 87.0 |
| model_gain_agreement, dB (≤ 0.5) | 0.031 | 0.029 | 0.039 | 0.026 | 0.034 |
| dynamic_range (stretch), dB (≥ 70) | 81.4 | 82.5 | 80.4 | 82.1 | 80.1 |

At tt only (as the specification sets them): resonance at 1.5025 MHz, 19.92 dB over the
output at 1.45 MHz, 28.05 µV at the peak; supply current 441.3 µA. Offset (stretch), 100
mismatch samples at tt: −7.29 to +5.86 mV at mean ± 3σ. Noise is specified on the
schematic; the extraction reads the same to 0.01 pA/√Hz (1.91 at ff_hot on both).

## Off the bench: the project's own rows

Extracted, at each corner (binding unless marked):

| own row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| psrr_input, nA/mV (≤ 1) | 0.72 | 0.90 | 0.84 | 0.60 | 0.59 |
| pm_pad_3p, 3 pF at x, ° (≥ 55) | 72.1 | 73.8 | 71.4 | 70.8 | 67.3 |
| thd_ibias at 8 µA, dB (≤ −40) | −42.5 | −43.3 | −41.6 | −43.3 | −41.6 |
| thd_ibias at 12 µA, dB (≤ −40) | −49.3 | −50.1 | −48.6 | −49.9 | −48.5 |
| pm_pmirror, ° (≥ 55) | 69.3 | 67.7 | 68.4 | 69.5 | 69.9 |
| pm_nmirror, ° (≥ 55) | 65.5 | 66.6 | 65.4 | 65.3 | 64.0 |
| pm_kd, ° (≥ 55) | 73.8 | 71.9 | 72.5 | 74.4 | 75.1 |
| startup_x_err, mV (≤ 10) | 0.50 | 0.72 | 0.61 | 0.41 | 0.28 |

THD at ss_hot over 30 mismatch samples (thd_mismatch): −43.5 dB at mean + 3σ. Supply at tt
(supply_budget, ≤ 470 µA): 441.3 µA. From the offset bench's 100 samples at tt (stretch):
the second mirror's bias 11.9 µA at mean − 3σ (≥ 7 µA), current gain 97.0–103.3 at ±3σ.
Headroom (levels, schematic): every bias-line device keeps its margin over V_DSsat + 50 mV
at 8, 10 and 12 µA at every corner, least the pmirror's pc sink (18.6 mV at ss_cold,
12 µA) and the kd amplifier (22.1 mV at ss_cold, 12 µA).

## Transimpedance seen by the next stage

|v(z)/Ix| into 2 pF (ac bench, extracted):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| at 1.5 MHz (kΩ) | 70.3 | 77.8 | 80.9 | 60.0 | 62.4 |
| peaking over 100 kHz (dB) | 0.05 | 0.03 | 0.10 | 0.03 | 0.09 |
| −3 dB bandwidth (MHz) | 20.2 | 22.6 | 19.2 | 21.9 | 18.6 |

The spread at 1.5 MHz is the 700 Ω res_high_po load's own corner (the current gain stays
99.9–100.3): a next stage that needs a set gain takes its reference from a resistor of
the same kind.

## Curves

The transimpedance into 2 pF (left) and the input impedance at x, the read-out's own pin,
with the specified 100 kHz–2 MHz band shaded (right); extracted, five corners (curves):

![Transimpedance](transimpedance.png) ![Input impedance](zin.png)

The input-referred current noise density (noise bench, extracted, five corners; curves)
and the resonance at the output at tt (resonance bench, extracted; curves):

![Noise density](noise.png) ![Resonance](resonance.png)

THD against the input amplitude at 1.5 MHz, the model's lines and the transistors' points
on the extracted top (records; docs/records/thd.csv). The read-out is class A: the
second mirror's 15 µA of bias runs out near Ix = +1.5 µA, past which it clips hard:

![THD against amplitude](records_thd.png)

The resonance records from Vbias − Vref = 1 to 20 V (records; docs/records/resonance.csv).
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
| tt | 100.51 / 100.15 | 19.8 / 20.2 | 0.704 / 0.706 | 1.777 / 1.769 | 0.930 | −39.9 dB |
| ss_cold | 100.27 / 99.93 | 22.3 / 22.6 | 0.559 / 0.554 | 1.661 / 1.653 | 0.992 | −39.8 dB |
| ss_hot | 100.59 / 100.14 | 18.5 / 19.2 | 0.891 / 0.884 | 1.842 / 1.830 | 0.865 | −39.9 dB |
| ff_cold | 100.51 / 100.21 | 21.4 / 21.9 | 0.554 / 0.558 | 1.726 / 1.720 | 0.988 | −39.8 dB |
| ff_hot | 100.73 / 100.34 | 17.7 / 18.6 | 0.893 / 0.893 | 1.918 / 1.910 | 0.865 | −39.9 dB |

The model is judged on each of these against the drawn top (own rows: bandwidth within
10 %, Zin within 10 %, noise within 0.5 dB): at worst 4.7 % (ff_hot), 0.95 % (ss_cold) and
0.055 dB (ss_hot). Full scale is the model's: the smaller of its −40 dB point and 0.9 of
the clip at I_r/M' (design review R7); each mirror's distortion is taken from its own runs,
so the model's growth towards the clip is the blocks'. The transistors' THD at that full
scale (one transient of the extracted top) lands within 0.3 dB of the −40 dB it was chosen
for. Dynamic range is that full scale's rms over the model's input noise in 1 kHz at
1.5 MHz: 80.1 dB (ff_hot) to 82.5 dB.

## Layout

The whole read-out is one klayout.db script (layout/draw.py, `make gds`); 35 889 µm² of
bounding box. The bias array at the bottom (one matched row D K K K K K B I1 R A K K K K K
D with its resistors in a matching row, and the kd amplifier beside it), the error
amplifier (pair D A B B A D in its own n-well, every active finger 2 µm or more from the
well's edges), M4 and the two mirrors (unit rows D O O O O O I O O O O O D with their
cascodes above in the same order) in a row above, each block in its own guard ring. MF
and the integrating capacitor at d sit in two isolated p-wells of one deep n-well under the
pmirror's units, and MG in its own under the nmirror's; d is routed over the n-well or vdd
metal only. Between the blocks a channel of met4 trunks, one a net, reached on straight
met3 stubs. analog run: drc, lvs and pex pass for all six cells.

![Layout of the top cell](layout.png)

## Faults planted to test the project

Three circuit faults (tests/faults/; each a patch whose first lines say it is a deliberate
test bug, made alike in the cell and its drawing, built by `make gds`), and one layout
fault, each caught in the run named:

| fault | caught by | extracted run |
|---|---|---|
| the pmirror's tenth output left open | current_gain at every corner | caught: 89.6–89.9 over the corners |
| the error amplifier's inputs swapped at the top | model_gain_agreement | caught: 0.10–102.5 dB, four corners outside |
| the error amplifier's cascode line taken from nb at the top | model_zin_agreement (every block alone is as designed; Zin rises by about half while every locked row holds) | caught: 37.2–39.0 % |
| ccii_ea's output left in two pieces in the drawing | lvs (analog run) | caught |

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
   at most 0.9 nA of input current.

The present figures against those of the original (context only), on the extraction of the
drawn read-out: bandwidth 18.6 MHz worst into 2 pF (the original: 7.5 MHz into 30 pF);
input impedance at most 0.89 kΩ in band (under 3 kΩ); input current noise 1.65–1.91 pA/√Hz
(0.5 pA/√Hz), where a 10 µA branch at 1.8 V cannot run the overdrives that 5 V allowed;
441.3 µA at tt from 1.8 V (230 µA from 5 V), the two followers, the cascode lines, the kd
amplifier and MAS's local diode included.
