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
on the Magic extraction of the drawn top. Every row of the specification is met at every
corner where it is judged, and so are the project's own rows for use off the bench: supply
ripple, reference current from 8 to 12 µA, mismatch at the THD corner (at 10 and at 8 µA),
a 3 pF pad at x (the loops and the input noise with it), the bias lines' headroom and a
reference applied before vdd. All six cells pass drc, lvs and pex. The Python model
(tobresonread/model.py), fitted to each block's extraction at each corner, agrees with the
drawn read-out's gain, bandwidth, input impedance and noise, and runs the long records
(`make records`), including the resonator's spring softening. The oscillator mode is
described under "Oscillator mode" below.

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
  weak inversion, drawn D A B B A D), compensated at g by a MOS capacitor with 5 kΩ in series
  for a 3 pF pad; it regulates M4 so that V(x) = V(y).
- **ccii_input**: M4, 80/0.5 in eight fingers in weak inversion (gm ≈ 240 µS at tt);
  Zin ≈ 1/(gm4 |n + A(f)|).
- **ccii_pmirror**: 1:10 PMOS cascode mirror (units 22/2.2); an NMOS follower MF from d
  drives the gate line and the cascode line is taken from it. MF and the integrating
  capacitor at d sit in isolated p-wells (MF's at pg, the capacitor's at d, its gate on vdd),
  so supply ripple draws no current from the mirror's input.
- **ccii_nmirror**: 1:10 NMOS cascode mirror; a flipped voltage follower holds r at
  rb − V_GS ≈ 0.70 V, feeds the second mirror its 15 µA of bias from MAS and drives the
  gate line through a follower MG in an isolated p-well. MAS copies a local PMOS diode fed
  10 µA by one unit of the bias array through ia (design review L4). The 700 Ω res_high_po
  load between zret and z.
- **ccii_bias**: the reference, I1, the ten K units, the bias copy and the unit for MAS's
  diode in one matched row of degenerated nfet 14/4 units, and the gate and cascode lines;
  a local amplifier holds the K units' drains at V(x), so the whole row sits at one V_DS,
  and drives the nmirror's rb line.

The top cell `cells/tobresonread.spice` (ports vdd vss ibias y x z zret) instantiates the
five leaves; `layout/draw.py` draws each leaf and the top. Design choices and the failures
met on the way are in `doc/design-notes.md`; the review findings and what covers them in
`doc/design_review.rst`; pins, conditions and the porting note in `doc/datasheet.md`.

## Results

Extracted: `signoff run signoff/tobresonread.toml` of 2026-12-24, in which every bench
simulates the flat Magic extraction (C only) of the drawn top, and the model bench each
block's own extraction; all its rows of the read-out are met (SIGNOFF OPEN: the oscillator
mode's 15 V Allan row is pending). The specification takes noise from the schematic:
`signoff sim signoff/tobresonread.toml noise --schematic` of 2026-12-24 reads 1.707 pA/√Hz
at ff_hot, the extraction 1.708. "Worst" is the worst of the five corners (tt; ss at
1.71 V, −20 and 85 °C; ff at 1.89 V, −20 and 85 °C).

| row | limit | extracted, worst (corner) | extracted, tt |
|---|---|---|---|
| resonance_freq | 1.49–1.52 MHz | 1.5025 (tt only) | 1.5025 MHz |
| resonance_rise | ≥ 15 dB | 19.92 (tt only) | 19.92 dB |
| resonance_level | 25–31 µV | 28.07 (tt only) | 28.07 µV |
| current_gain at 1.5 MHz | 92–108 | 100.48 (ff_hot) | 100.18 |
| bandwidth, v(z)/Ix into 2 pF | ≥ 10 MHz | 21.7 (ss_hot) | 24.4 MHz |
| input_impedance, 100 kHz–2 MHz | ≤ 2 kΩ | 0.93 (ss_hot) | 0.74 kΩ |
| thd, 0.5 µA peak at 1.5 MHz | ≤ −40 dB | −47.3 (ff_hot) | −48.2 dB |
| input_noise at 1.5 MHz | ≤ 2 pA/√Hz | 1.71 (ff_hot) | 1.54 |
| loop_phase_margin | ≥ 55° | 86.1 (ff_hot) | 91.3° |
| supply_current | ≤ 500 µA | 449.5 (tt only) | 449.5 µA |
| model_gain_agreement | ≤ 0.5 dB | 0.042 (ss_hot) | 0.033 dB |
| offset (stretch), mean ± 3σ, 100 samples | ±10 mV | −6.42 to +5.15 (tt) | |
| dynamic_range (stretch), from the model | ≥ 70 dB | 82.4 (ff_hot) | 83.8 dB |

The project's own rows in the same extracted run (signoff/tobresonread.toml), each binding
unless marked:

| own row | limit | extracted, worst (corner) |
|---|---|---|
| psrr_input: input current equal to 1 mV of 1.5 MHz ripple on vdd | ≤ 1 nA/mV | 0.88 (ss_cold) |
| pm_pad_3p: x loop with 3 pF at x | ≥ 55° | 66.2 (ff_hot) |
| noise_pad_ibias: input noise with 3 pF at x, ibias 8, 10 and 12 µA | ≤ 2 pA/√Hz | 1.85 (ff_hot, 12 µA) |
| thd_ibias: THD with ibias 8 and 12 µA | ≤ −40 dB | −43.3 (ss_hot, 8 µA) |
| thd_mismatch: THD at ss_hot, 30 samples, mean + 3σ | ≤ −40 dB | −45.8 |
| thd_mismatch_8u: the same at ibias 8 µA | ≤ −40 dB | −41.4 (1) |
| supply_budget | ≤ 470 µA at tt | 449.5 |
| pm_pmirror, pm_nmirror, pm_kd: local loops (Tian's method) | ≥ 55° | 64.2 (ff_hot), 66.0 (ff_hot), 71.8 (ss_cold) |
| pm_nmirror_pad_3p: the nmirror's loop with 3 pF at x | ≥ 55° | 68.1 (ss_cold) |
| startup_x_err: \|V(x) − V(y)\| 40 µs after a 1 µs ramp, reference 10 µs late | ≤ 10 mV | 0.63 (ss_cold) |
| startup_ref_x_err: the same with the reference on first from 3.3 V through 240 kΩ | ≤ 10 mV | 0.63 (ss_cold) |
| model_bw_agreement, model_zin_agreement, model_noise_agreement | ≤ 10 %, 10 %, 0.5 dB | 6.3 % (ff_hot), 0.79 % (ff_cold), 0.009 dB (ff_hot) |
| residual_3sigma (stretch): second mirror's bias, mean − 3σ | ≥ 7 µA | 13.1 |
| gain_3sigma (stretch): current gain at ±3σ | 92–108 | 97.8–102.8 |

(1) The row was added after that run; its figure is from `signoff sim
signoff/tobresonread.toml thd_mc --corner ss_hot --samples 30 --at ibias=8u` on the same
extraction.

Headroom (`signoff run signoff/tobresonread_levels.toml` of 2026-12-24, schematic only,
`SIGNOFF PASS`): the bias-line devices keep their margin over V_DSsat + 50 mV at ibias 8,
10 and 12 µA at every corner (least: the pmirror's pc sink, 18.1 mV at ss_cold and 12 µA;
the pmirror's stacks 27.1 mV at ff_cold and 8 µA; I1 38.0 mV at ss_hot and 12 µA); the second mirror's bias at rest is 14.8–15.1 µA; the K
stack keeps 123.5 mV in the THD trough (ff_hot).

The drawn read-out (`signoff run signoff/tobresonread_analog.toml` of 2026-12-24, `SIGNOFF
PASS`): drc (KLayout's deck and Magic's rules), lvs and pex pass for all six cells; the
top is 43 124 µm² of bounding box. Its block rows (each block alone, on its extraction,
worst of five corners): I1/Iref 0.9998, the error amplifier's DC gain 57.4 dB, gm4
206 µS, pmirror ratio 10.003, nmirror ratio 9.973; the top's current gain 100.48.

Transimpedance |v(z)/Ix| at 1.5 MHz into 2 pF (ac bench, extracted run above):
70.3 kΩ at tt, 77.7 and 80.9 at ss_cold and ss_hot, 60.0 and 62.4 at ff_cold and ff_hot.
It follows the 700 Ω poly load's corner, so a next stage must take ±15 % of gain from the
process alone; the response peaks by at most 0.58 dB (ff_hot).

![Resonance at the output](doc/resonance.png)
![Transimpedance](doc/transimpedance.png)
![Layout of the top cell](doc/layout.png)

The plots are generated by `make plots` (tobresonread/plots.py from the resonance, ac and
noise benches on the extraction; layout/plot.py from the GDS) and `make records`
(tobresonread/records.py: doc/records/*.csv, doc/records_*.png), and committed as their
output. The curves above and the resonance records are from `make plots` and `make
records` of 2026-12-24 on the present drawing; the THD and dynamic-range records
(doc/records/thd.csv, dynamic_range.csv, records_thd.png) and the oscillator's records
were made on the read-out before its noise change (design note 104) and were not remade.

## Oscillator mode

Past the specification, the read-out becomes the front of a tracking loop that locks a
drive to the resonator's series resonance and reports its frequency as a word, the breath
sensor's measurand. A numerically controlled oscillator at clk_ref (32 MHz) drives the
resonator; one-bit correlators on a comparator's output measure the phase and amplitude; a
PI loop on the quadrature correlation locks the drive, and an AGC holds the motional
amplitude against a known dither at the comparator's input.

- **osc_track** (rtl/osc_track.sv): the loop's logic in synthesisable SystemVerilog. Its
  loop bench (benches/rtl/, under Verilator) locks from 2 kHz off at 2, 5 and 15 V with three seeds
  each, holds the word within the bound the noise sets over a 0.5 s average with the trim
  word cancelling a 60° lag, and keeps its limits; the reset test sees no unknown output.
  `signoff run signoff/osc_track.toml` judges both, the logic fault, and the kit's
  OpenROAD flow (flow/, sky130hd, slow and fast corners).
- **tobresonread/oscillator.py**: the loop's model on the read-out's own lag and noise at
  each corner (benches/oscillator.py), with the RTL's arithmetic reproduced bit for bit
  (tests/test_oscillator.py runs both on the same input).
- **osc_gain, osc_comp, osc_dac** (cells/): the front-end and drive on transistors, each on
  its own bench at every corner (`signoff run signoff/osc_front.toml` of 2026-12-24, schematic): a 40 dB
  gain with its gm held to a poly ratio, a comparator with its dither from R_L units, and a
  10-bit drive. Seven of their rows miss (signoff/pending, design notes 113-115).
- Not built yet: the three blocks drawn, osc_front, the model on their figures (it takes
  them at their architecture budgets), and the mixed runs in ngspice.

The word's Allan deviation at 0.1 s is met at 2 V and missed at 15 V (1.43–1.89 ppm against
0.6 ppm, extracted run above): the resonator's spring softening folds its response above a small tip, which
caps the 15 V amplitude, and the read-out's noise then sets the deviation
(`signoff/pending`, design notes 101 and 102). The datasheet has the ports, the
arithmetic and the figures.

## Use

It needs `signoff`, the project's sign-off tool, which comes with the machine, together
with ngspice, Magic, netgen, Icarus Verilog, Verilator with a C++ compiler, OpenROAD with
its flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and Python with
numpy, scipy, pytest, matplotlib and klayout, which both commands below install from
requirements.txt first (`make deps`).

    make resonance     # the main job: the read-out at typical with the bench resonator
    make test          # the tests: the GDS, pytest, then signoff run of every configuration

`make test` draws the GDS from source (`make gds`, into build/gds/), runs pytest, then
`signoff run` on signoff/tobresonread_analog.toml (the drawn cells), signoff/tobresonread.toml
(the specification's rows and the project's own on the extraction, and the oscillator's
model), signoff/tobresonread_levels.toml (headroom on the schematic) and
signoff/osc_track.toml (the loop's logic and its flow), and fails unless each ends
`SIGNOFF PASS` or `SIGNOFF OPEN`. The four runs follow one another, each on every core,
and each log is kept in build/signoff-NAME.log. The cores are set through these variables
of the Makefile:

| variable | default | use |
|---|---|---|
| JOBS | every core | the machine's share for the tests |
| READOUT_JOBS | JOBS | `-j` of the read-out's three runs |
| FLOW_THREADS | JOBS | OpenROAD's threads in osc_track's flow |
| RTL_JOBS | half of JOBS | loop-bench cases at a time |

`make rtl` runs the logic's loop bench alone.
`make bench BENCH=thd CORNER=ss_hot` runs one bench at one corner while designing;
`make plots` remakes the PNGs; `make records` runs the long records from the model (about
twelve minutes on two cores: too long for the tests).

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means
that everything that fails is on the pending list, `signoff/pending`, which `make test`
prints before the runs.

## Files

- `cells/`: one hand-written SPICE subcircuit a block, and the top cell; each device with
  its drawn fingers and junctions.
- `layout/draw.py`: the drawing (device functions, one function a block, the top);
  `layout/plot.py`: the layout picture.
- `benches/`: plain ngspice decks (resonance, ac, thd, noise, supply, startup, startup_ref,
  offset; the levels and k_margin decks of the schematic-only configuration; the block benches
  blk_*.sp), the bench resonator `resonator.spice`, the loop bench `loop.py` (it opens the
  four loops in the flat netlist that signoff supplies), the model bench `model.py` (the
  model fitted to each block alone, compared with the drawn top), the psrr deck, the
  oscillator's bench `oscillator.py`, the post script `post.py`, and `rtl/` (the logic's
  Verilator loop bench, Icarus reset test and their runner).
- `rtl/`: osc_track, the tracking loop's logic; `flow/`: its OpenROAD flow.
- `signoff/`: the four configurations, the locked limits (a copy of the locked file) and
  the pending list.
- `tobresonread/`: `model.py` (the read-out's equations and their fits), `resonator.py`
  (the cantilever's physics: its BVD values with V, the softening and the fold), `records.py`
  (the long records), `oscillator.py` and `oscillator_records.py` (the tracking loop's
  model and records), `measure.py` (bandwidth, THD and harmonics, phase margin, value at a
  frequency) and `plots.py`.
- `tests/`: pytest; inputs the tests write themselves land in `tests/cases/`; the planted
  faults (patches whose first lines say they are deliberate test bugs) in `tests/faults/`.
- `doc/`: the datasheet with its porting note, the design notes, the design review table
  (`design_review.rst`), the plots, and the records' CSVs in `doc/records/`.
