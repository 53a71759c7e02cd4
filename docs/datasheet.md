# tobresonread datasheet

CCII− current-conveyor read-out for a capacitive NEMS resonator; SKY130 (sky130A),
1.71–1.89 V, −20 to 85 °C. Measured figures are in the README's results table (the
sign-off runs it names), on the Magic extraction of the drawn read-out with the schematic
beside it; this page gives the pins, the operating conditions, the transimpedance a next
stage sees and the porting note. The model's figures and curves are not built yet (use
case 4).

## Pins

| pin | kind | level | meaning |
|---|---|---|---|
| vdd | supply | 1.71–1.89 V | analog supply |
| vss | ground | 0 V | substrate and ground |
| ibias | input | about 0.96 V | 10 µA reference sourced into the pin; the gate line of the matched NMOS array |
| y | input | 0.5 V | Vref; drives the error amplifier's gate only |
| x | input/output | V(y) | cantilever electrode; at most 0.60 (ff_cold) to 0.97 kΩ (ss_hot) from 100 kHz to 2 MHz, extracted |
| z | output | V(zret) − 70 mV + 70 kΩ·Ix | transimpedance output into at most 2 pF |
| zret | input | vdd | return of the internal 700 Ω load (lets a bench read Iz as a current) |

Ix is positive into x. The output's small-signal sign: V(z) rises by 70 kΩ·Ix.

## Transimpedance seen by the next stage

|v(z)/Ix| into 2 pF (ac bench on the extraction, the sign-off run of 2026-12-23 that the
README names):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| at 1.5 MHz (kΩ) | 70.2 | 76.6 | 80.7 | 60.0 | 62.4 |
| peaking over 100 kHz (dB) | 1.09 | 0.92 | 1.05 | 1.23 | 1.31 |
| −3 dB bandwidth (MHz) | 24.1 | 25.4 | 21.1 | 27.3 | 22.1 |

The spread at 1.5 MHz is the 700 Ω res_high_po load's own corner (the current gain stays
98.5–100.4): a next stage that needs a set gain takes its reference from a resistor of
the same kind. The small peaking comes from the gate lines' local loops.

## Layout

The whole read-out is one klayout.db script (layout/draw.py, `make gds`); 177 × 191 µm of
bounding box. The bias array at the bottom (one matched row D K K K K K I1 R B A K K K K K
D with its resistors in a matching row), the error amplifier (pair A B B A in its own
n-well), M4 and the two mirrors (unit rows D O O O O O I O O O O O D with their cascodes
above in the same order) in a row above, each block in its own guard ring; between them a
channel of met4 trunks, one a net, reached on straight met3 stubs. M4 stands over I1's
port, so x is short; z and zret leave on the far right.

![Layout of the top cell](layout.png)

## Operating conditions of the figures

The benches (benches/) supply 10 µA into ibias and 0.5 V on y, tie zret to vdd through a
0 V source, and put 1 pF of pad and 50 fF of cantilever on x and 2 pF on z. The resonance,
noise and loop benches attach the bench resonator (benches/resonator.spice: 40 MΩ, 33 kH,
0.34 aF in series, 275 aF across, at Vbias − Vref = 2 V), driven through 50 Ω with 15.8 mV
peak on 2.5 V. The supply figure includes the 10 µA reference and the load's return.

Full scale is class A: the first mirror's input carries I1 − Ix = 10 µA − Ix, and the
second mirror's 10 µA − 10·Ix, so the read-out clips hard near Ix = +1 µA and is
specified (THD ≤ −40 dB) at 0.5 µA peak.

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
   0.85 V and drives the NMOS gate line through a follower.
5. **The subtraction is ten units, and the second mirror's bias comes from the flipped
   follower.** The original subtracts K/M of the first mirror's output (K = 9) and leaves
   10 µA of bias into the second mirror. Here the K sink is ten units (100 µA), and the
   flipped follower's own 10 µA source supplies the second mirror's bias, which keeps r at
   a set voltage rather than at a diode's V_GS. The residual M·I1 − K·Iref still moves that
   bias by 1 µA for each 1 % of I1:K error, as in the original.
6. **I1, the K units and the reference are one matched array** of long nfets degenerated
   by 20 kΩ of res_high_po, all at about 0.5 V of V_DS; I1 has no cascode (x = 0.5 V leaves
   no room for one).
7. **Smaller load.** The next stage here is at most 2 pF, against the original's 30 pF
   measurement load; the output pole, 700 Ω × (2 pF + own capacitance), sits near 100 MHz.

8. **MAS's reference is local.** The second mirror's 10 µA of bias comes from MAS, which
   copies a PMOS diode of its own size drawn beside it, fed by one unit of the bias array:
   a current crosses between blocks, not the pb voltage (design review L4).

The present figures against those of the original (context only), on the extraction of the
drawn read-out: bandwidth 21.1 MHz worst into 2 pF; input impedance at most 0.97 kΩ;
input current noise 1.31–1.56 pA/√Hz, where a 10 µA branch at 1.8 V cannot run the
overdrives that 5 V allowed; 407.1 µA at tt from 1.8 V, the two followers, the cascode
lines and MAS's local diode included.
