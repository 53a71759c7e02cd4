# tobresonread

tobresonread is analog IP on SKY130 at 1.8 V: a CCII− current-conveyor read-out for a
capacitive NEMS resonator in a wearable breath-monitoring chip. Its X terminal holds the
cantilever electrode at V(Y) = 0.5 V and takes the resonator's nanoampere motional current
Ix; its Z terminal turns 100·Ix into a voltage across an internal 700 Ω load, 70 kΩ of
transimpedance at the 1.5 MHz resonance. It carries the published CCII− read-out ("NEMS
resonator with built-in CMOS current-conveyor read-out") from a 5 V, 2.5 µm process to
1.8 V: an error amplifier regulating a cascode input transistor, then two cascode current
mirrors of gain M = N = 10 with a fixed share of the bias subtracted between them.

State: the whole read-out is drawn (layout/draw.py, one klayout.db script) and signed off
on the Magic extraction of the drawn top: every row of the specification is met at every
corner where it is judged, all six cells pass drc, lvs and pex, and the three sign-off
configurations end `SIGNOFF PASS`. The Python model (tobresonread/model.py), fitted to each
block's extraction at each corner, agrees with the drawn read-out's current gain within
0.04 dB and runs the long records (`make records`). `signoff/pending` holds one line: the
specification's logic fault, which has nothing to plant in (the read-out holds no logic).

## Block diagram

```
                 ibias (10 uA in)
                      |
  +-------------------+----------------------+  nb ncas pb rb (gate and cascode lines)
  | ccii_bias: reference + matched I1, K.I1, +----------------------------------+
  |            unit A for MAS's local diode  +------------------------------+ ia |
  +--------+---------------------+-----------+                              |   |
        i1 | 10 uA            ik | 10 x 10 uA                               |   |
 y --+     |                     |                                          |   |
  +--+-----+--+ g  +------------+ d  +------------------+ r   +-------------+---+--+ z
  | ccii_ea   +--->| ccii_input +--->| ccii_pmirror     +--+->| ccii_nmirror       +--> z
x-+ (inn)     |    | M4         |    | 1:10, follower-  |  |  | 1:10, flipped      +--- zret
| +-----------+    +-----+------+    | driven gate line |  |  | follower at r, MAS |
|                        |           +------------------+  |  | from a local diode,|
+------------------------+ x = M4 source = i1       ik ----+  | 700 Ohm load       |
                                                              +--------------------+
```

- **ccii_ea**: PMOS-input folded-cascode error amplifier (pair 70/0.35 in its own n-well,
  weak inversion, drawn A B B A), compensated at g; it regulates M4 so that V(x) = V(y).
- **ccii_input**: M4, 80/0.5 in eight fingers in weak inversion (gm ≈ 240 µS at tt);
  Zin ≈ 1/(gm4 |n + A(f)|).
- **ccii_pmirror**: 1:10 PMOS cascode mirror (units 11.3/4.24); an NMOS follower from d
  drives the gate line, so d sits a V_GS above it and the line is charged by the follower,
  not by the 10 µA branch; its cascode line is taken from the gate line.
- **ccii_nmirror**: 1:10 NMOS cascode mirror; a flipped voltage follower holds r at
  rb − V_GS ≈ 0.85 V, feeds the second mirror its 10 µA of bias from MAS and drives the
  gate line through a second follower. MAS copies a local PMOS diode of its own size, fed
  10 µA by one unit of the bias array through ia (design review L4). The 700 Ω res_high_po
  load between zret and z.
- **ccii_bias**: the reference, I1, the ten K units, the bias copy and the unit for MAS's
  diode in one matched row of degenerated nfet 10/4 units at one V_DS (≈ 0.5 V), and the
  gate and cascode lines.

The top cell `cells/tobresonread.spice` (ports vdd vss ibias y x z zret) instantiates the
five leaves; `layout/draw.py` draws each leaf and the top. Design choices and the failures
met on the way are in `docs/design-notes.md`; the review findings and what covers them in
`docs/review.md`; pins, conditions and the porting note in `docs/datasheet.md`.

## Results

Extracted: `signoff run signoff/tobresonread.toml` of 2026-12-23 (last line `SIGNOFF
PASS`), in which every bench simulates the flat Magic extraction (C only) of the drawn top,
and the model bench each block's own extraction. Schematic: `signoff sim signoff/tobresonread.toml resonance ac
thd noise loop supply startup offset --schematic` of 2026-12-23, on the same cells with
their drawn junctions (nf, ad, as, pd, ps). "Worst" is the worst of the five corners (tt;
ss at 1.71 V, −20 and 85 °C; ff at 1.89 V, −20 and 85 °C).

| row | limit | schematic, worst (corner) | extracted, worst (corner) | extracted, tt |
|---|---|---|---|---|
| resonance_freq | 1.49–1.52 MHz | 1.5025 (tt only) | 1.5025 (tt only) | 1.5025 MHz |
| resonance_rise | ≥ 15 dB | 19.92 (tt only) | 19.92 (tt only) | 19.92 dB |
| resonance_level | 25–31 µV | 28.05 (tt only) | 28.04 (tt only) | 28.04 µV |
| current_gain at 1.5 MHz | 92–108 | 98.52 (ss_cold) | 98.47 (ss_cold) | 100.11 |
| bandwidth, v(z)/Ix into 2 pF | ≥ 10 MHz | 22.2 (ss_hot) | 21.1 (ss_hot) | 24.1 MHz |
| input_impedance, 100 kHz–2 MHz | ≤ 2 kΩ | 0.94 (ss_hot) | 0.97 (ss_hot) | 0.76 kΩ |
| thd, 0.5 µA peak at 1.5 MHz | ≤ −40 dB | −41.9 (ss_hot) | −41.4 (ss_hot) | −42.9 dB |
| input_noise at 1.5 MHz | ≤ 2 pA/√Hz | 1.56 (ff_hot) | 1.56 (ff_hot) | 1.43 |
| loop_phase_margin | ≥ 55° | 63.8 (ss_cold) | 62.4 (ss_cold) | 63.6° |
| supply_current | ≤ 500 µA | 407.1 (tt only) | 407.1 (tt only) | 407.1 µA |
| model_gain_agreement | ≤ 0.5 dB | (the model is judged against the extraction) | 0.039 (ss_hot) | 0.029 dB |
| offset (stretch), mean ± 3σ, 100 samples | ±10 mV | −7.24 to +5.90 (tt) | −7.07 to +6.07 (tt) | |
| dynamic_range (stretch), from the model | ≥ 70 dB | (as above) | 78.4 (ff_hot) | 79.7 dB |

The project's own rows in the same runs (signoff/tobresonread.toml):

| own row | limit | schematic, worst | extracted, worst |
|---|---|---|---|
| pm_pmirror (local loop, Tian's method) | ≥ 55° (binding) | 61.1° (ss_cold) | 60.1° (ss_cold) |
| pm_nmirror (local loop, Tian's method) | ≥ 55° (binding) | 60.5° (ff_cold) | 61.5° (ff_cold) |
| startup_x_err, 40 µs after a 1 µs ramp, reference 10 µs late | ≤ 10 mV (binding) | 0.71 (ss_cold) | 0.72 (ss_cold) |
| residual_3sigma, second mirror's bias, mean − 3σ | ≥ 7 µA (stretch) | 7.89 | 8.14 |
| gain_3sigma, current gain at ±3σ | 92–108 (stretch) | 97.8–102.3 | 97.9–102.3 |

Headroom (`signoff run signoff/tobresonread_levels.toml` of 2026-12-23, schematic only:
device quantities need the schematic's device names; `SIGNOFF PASS`): every saturation
margin ≥ 0 at every corner (least: I1, 17.2 mV over V_DSsat + 50 mV at ss_hot); the
second mirror's bias at rest 9.54 µA (ss_hot) to 10.35 µA; the K stack's margin in the
THD trough 75.1 mV (ff_hot), against the 50 mV that design review R4 asks.

Transimpedance for the user sizing the next stage (ac bench, extracted run above; no row):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zt_kohm, \|v(z)/Ix\| at 1.5 MHz | 70.2 | 76.6 | 80.7 | 60.0 | 62.4 |
| peaking_db, largest rise over 100 kHz | 1.09 | 0.92 | 1.05 | 1.23 | 1.31 |

The transimpedance follows the 700 Ω poly load's corner (high R at ss, low R at ff):
60–81 kΩ across the corners at 1.5 MHz, so a next stage must take ±15 % of gain from the
process alone; the response peaks by up to 1.3 dB (near 11–15 MHz) before it falls.

The drawn read-out (`signoff run signoff/tobresonread_analog.toml` of 2026-12-23, `SIGNOFF
PASS`): drc (KLayout's deck and Magic's rules), lvs and pex pass for all six cells; the
top is 33 780 µm² of bounding box with 1.14 pF of extracted wiring capacitance in all. Its
block rows (each block alone, on its extraction, worst of five corners): I1/Iref 0.997,
the error amplifier's DC gain 56.5 dB, gm4 206 µS, pmirror ratio 10.006, nmirror ratio
9.816; the top's current gain 98.47.

The model against the transistors (the model bench in the extracted run): current gain at
1.5 MHz within 0.02–0.04 dB, bandwidth within 3 %, largest Zin within 5 %, noise within
1.5 % at every corner; its full scale (0.58–0.67 µA, the smaller of its −40 dB point and
0.9 of the class-A clip) gives the transistors −39.5 to −40.8 dB of THD. The datasheet has
the table, the curves and the records.

![Resonance at the output](docs/resonance.png)
![Transimpedance](docs/transimpedance.png)
![Layout of the top cell](docs/layout.png)

The plots are generated by `make plots` (tobresonread/plots.py from the resonance, ac and
noise benches on the extraction; layout/plot.py from the GDS) and `make records`
(tobresonread/records.py: docs/records/*.csv, docs/records_*.png), and committed as their
output.

## Use

It needs `signoff`, the project's sign-off tool, which comes with the machine, together
with ngspice, Magic, netgen and the sky130A kit under `$PDK_ROOT`, and Python with numpy,
scipy, pytest, matplotlib and klayout, which both commands below install from
requirements.txt first (`make deps`).

    make resonance     # the main job: the read-out at typical with the bench resonator
    make test          # the tests: the GDS, pytest, then signoff run of every configuration

`make test` draws the GDS from source (`make gds`, into build/gds/), runs pytest, then
`signoff run` on signoff/tobresonread_analog.toml (the drawn cells), signoff/tobresonread.toml
(the specification's rows on the extraction) and signoff/tobresonread_levels.toml
(headroom on the schematic), and fails unless each ends `SIGNOFF PASS` or `SIGNOFF OPEN`.
`make bench BENCH=thd CORNER=ss_hot` runs one bench at one corner while designing;
`make plots` remakes the PNGs; `make records` runs the long records from the model (about
five minutes: too long for the tests).

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means
that everything that fails is on the pending list, `signoff/pending`, which `make test`
prints before the runs.

## Files

- `cells/`: one hand-written SPICE subcircuit a block, and the top cell; each device with
  its drawn fingers and junctions.
- `layout/draw.py`: the drawing (device functions, one function a block, the top);
  `layout/plot.py`: the layout picture.
- `benches/`: plain ngspice decks (resonance, ac, thd, noise, supply, startup, offset; the
  levels and k_margin decks of the schematic-only configuration; the block benches
  blk_*.sp), the bench resonator `resonator.spice`, the loop bench `loop.py` (it opens the
  three loops in the flat netlist that signoff supplies), the model bench `model.py` (the
  model fitted to each block alone, compared with the drawn top) and the post script
  `post.py`.
- `signoff/`: the three configurations, the locked limits (a copy of the locked file) and
  the pending list.
- `tobresonread/`: `model.py` (the read-out's equations and their fits), `records.py`
  (the long records), `measure.py` (bandwidth, THD and harmonics, phase margin, value at a
  frequency) and `plots.py`.
- `tests/`: pytest; inputs the tests write themselves land in `tests/cases/`; the planted
  faults (patches whose first lines say they are deliberate test bugs) in `tests/faults/`.
- `docs/`: the datasheet with its porting note, design notes, the review table, the plots;
  `docs/records/`: the records' CSVs.
