# Review table

One line for each finding of the reviews of the design ("Design review of the plan":
R1–R7 and its smaller points; the second review of the plan: case 1; "Review of the layout
plan": L1–L5) and for each point of the review of the first cut (junctions, local loops,
start-up, datasheet figures, probes, faults): the run or test that covers it, what it
showed at which corners, and whether the fix holds.

Runs named below, all of 2026-12-23:
- **extracted**: `signoff run signoff/tobresonread.toml` (SIGNOFF PASS), every bench on
  the flat Magic extraction of the drawn top, the model bench on each block's own;
- **records**: `make records` (tobresonread/records.py);
- **schematic**: `signoff sim signoff/tobresonread.toml resonance ac thd noise loop supply
  startup offset --schematic`, the same cells with their drawn junctions;
- **levels**: `signoff run signoff/tobresonread_levels.toml` (SIGNOFF PASS), schematic only;
- **analog**: `signoff run signoff/tobresonread_analog.toml` (SIGNOFF PASS): drc, lvs and
  pex of the six cells, the block rows, the layout fault.

## Design review of the plan

| finding | covered by | what it showed | holds? |
|---|---|---|---|
| R1 input branch fits 1.71 V | levels (m4_mv, pmirror_mv, pg_sink_mv), all five corners | M4 keeps 401.8 mV over V_DSsat + 50 mV at ss_cold; the pmirror stacks 24.1 mV (ff_hot) to 43.1 mV; the follower's sink 87.5 mV (ss_cold) | yes, on the schematic (C-only extraction moves no DC level) |
| R2 gate-line poles at 10 µA | extracted: ac (bw_mhz) and loop (pm_pmirror_deg, pm_nmirror_deg), all five corners | bandwidth 21.1 MHz (ss_hot) to 27.3 MHz; local loops 60.1–61.6° (pmirror) and 61.5–65.0° (nmirror); gain 98.47–100.43 | yes, on the extraction |
| R3 residual into the second mirror | extracted: offset, 100 samples at tt (residual_ua = i(zret)/N, gain_1m5); levels (residual_ua) at every corner | second mirror's bias 8.14 µA at mean − 3σ (7.89 on the schematic); gain 97.9–102.3 at ±3σ; at rest 9.54 µA (ss_hot) to 10.35 µA (levels, binding row ≥ 7) | yes, 1.14 µA over the floor at 3σ |
| R4 window for r, K stack in the trough | levels (k_mv, fvf_mv) and k_margin (binding, ≥ 50 mV), all five corners | K stack's least margin in the THD trough 75.1 mV (ff_hot) to 177.1 mV; at rest 25.1 mV over V_DSsat + 50 mV (ff_hot); extracted THD ≤ −41.4 dB | yes |
| R5 uncascoded, degenerated I1 | levels (i1_mv) and extracted noise (in_pa), all five corners | I1 keeps 17.2 mV over V_DSsat + 50 mV at ss_hot; noise 1.31–1.56 pA/√Hz on the extraction (worst ff_hot), the same on the schematic | yes |
| R6 resonator scaled by the coupling | tests/test_benches.py::test_resonator_frequency_and_q_stay_put_with_bias (ngspice at 1, 2 and 20 V); records (docs/records/resonance.csv, `make records`); tests/test_records.py (f and Q at 1, 2 and 20 V; tip over gap from Table I; drive scaled; a point past pull-in flagged; a garbled parameter file refused) | f 1.50253 MHz and Q 7788 at every bias from 1 to 19 V; pull-in at 19.98 V, so the 20 V point is flagged and not plotted; the specification's own point (2 V, −26 dBm) moves the tip 0.18 of the gap, past the 0.1 that the record holds by cutting the drive (8.65 mV at 2 V); the tests pass | yes |
| R7 model's full scale and clips | model bench at every corner (extracted run): full scale the smaller of the model's −40 dB point and 0.9 I_r/M', and one transistor transient of the drawn top there (fs_thd_db); tests/test_model.py (a sine clipped past +1 µA, full scale 0.9 of the clip) | full scale 0.58–0.67 µA (under 0.9 of the clip, 0.86–0.93 µA); the transistors' THD there −39.5 to −40.8 dB; dynamic range 78.4–81.0 dB; the tests pass | yes |
| Zin ≈ 1/(gm4 \|n + A\|) | extracted ac (zin_max_kohm), all five corners; analog block row input_gm4 | Zin 0.60 kΩ (ff_cold) to 0.97 kΩ (ss_hot) on the read-out's own pin current; gm4 206 µS (worst corner) on M4's extraction alone | yes |
| the x loop's rise of I_M4/Ix | the model's X(f) (tobresonread/model.py) with each corner's fitted parameters (model_params.json of the extracted run) | \|X\| = 1.005–1.009 at 1.5 MHz (0.5–0.9 %), rising to 1.20 near 12–15 MHz; with it the model's gain agrees with the drawn top within 0.04 dB | yes |
| supply bench feeds ibias and zret from vdd | benches/supply.sp, extracted | 407.1 µA at tt, the reference, the load's return and MAS's local diode included | yes |
| gain budget re-split | extracted ac and offset | 98.47–100.43 over the corners, 97.9–102.3 at ±3σ | yes |
| EA pair n-well at its source, one-device tail | cells/ccii_ea.spice and its drawing (the pair's own well tied to the tail); levels (ea_tail_mv) | the tail keeps 48.6 mV over V_DSsat + 50 mV at ss_cold | yes |

## Second review of the plan

Case 1, as entered: the plan listed only the five leaves as cells and drew the top in the
same script, so post-layout benches would have joined extracted leaves through the
hand-written top: a drawn top that swapped two lines or shorted r to a neighbour would
pass every row, and the routes' capacitance on x, d, r and the bias lines would be
missing.

| case | covered by | what it showed | holds? |
|---|---|---|---|
| 1 the drawn top is compared and extracted whole | analog: lvs of tobresonread against cells/tobresonread.spice; extracted: the top listed with its layout key in signoff/tobresonread.toml, so every bench there simulates its flat extraction | lvs: 123 devices and 7 ports match; the extraction carries 1.14 pF of wiring in all; each bench's run deck includes the top's flat extraction (the loop bench opens it by connection) | yes |

## Review of the layout plan

| finding | covered by | what it showed | holds? |
|---|---|---|---|
| L1 device probes void the post-layout runs | extracted thd and offset at every corner (thd) and 100 samples (offset) | the main configuration's benches probe pins and nets only: THD −41.4 to −44.2 dB, residual_ua = i(zret)/N at 3σ 8.14 µA; the K stack's trough margin and the levels moved to signoff/tobresonread_levels.toml | yes |
| L2 the loop bench cannot open its loops on the extraction | extracted loop at every corner; tests/test_benches.py (the opening on the schematic flattened as the top wires it, on `signoff extract`'s flat top, and a missing finger stops the bench) | loop bench's cell is the top; it opens every finger of M4, MF and MG by connection and checks 80, 120 and 120 µm; x loop 62.4–63.6°; the four tests pass | yes |
| L3 junctions in no budget | every device in cells/ carries its drawn nf, ad, as, pd, ps; schematic and extracted loop and thd at every corner | nmirror's local loop 60.5° (schematic, ff_cold) and 61.5° (extracted); THD −41.9 (schematic) and −41.4 dB (extracted) at ss_hot, after C_b 5.2/5.2 → 5/5 (design notes, note 19); b carries 28.7 fF of wiring against its 20 fF budget | the rows hold; the b budget is exceeded (note 19) |
| L4 one term of the residual matched to nothing | cells/ccii_nmirror.spice (MAD beside MAS, 6 × 9 µm fingers each, one n-well) and ccii_bias (unit A in the matched row); extracted offset and levels | second mirror's bias 8.14 µA at mean − 3σ (7.78 in the first cut, where MAS copied the pb diode of another block) | yes |
| L5 no check catches a fault or an LVS failure after layout | `make test` builds the GDS and runs the analog configuration first, then the main and the levels ones, each to end PASS or OPEN; faults of the main (two circuit faults, build = make gds) and analog (layout fault, fails = lvs) configurations | analog: faults 1 of 1 caught (lvs); extracted: faults 2 of 2 caught (current_gain, model_gain_agreement) | yes |

## Review of the first cut

| point | covered by | what it showed | holds? |
|---|---|---|---|
| junctions as drawn, drains shared on sensitive nodes | cells/*.spice and layout/draw.py: x, r, d, pg, ng and g on the inner (shared) columns; b on MA's outer columns, where r took the inner ones | see L3 | yes |
| local loops as binding rows | own rows pm_pmirror and pm_nmirror (≥ 55°) in signoff/tobresonread.toml, extracted, all five corners | 60.1° (pmirror, ss_cold) and 61.5° (nmirror, ff_cold) worst; the ≥ 60° aim after extraction is met by 0.1° and 1.5° | yes |
| MAS's reference local | see L4 | | yes |
| start-up bench | benches/startup.sp (gear), own row startup_x_err ≤ 10 mV, extracted, all five corners | \|V(x) − V(y)\| 0.28–0.72 mV (worst ss_cold) at 40 µs; idd 399.8–415.1 µA | yes |
| datasheet figures zt_kohm and peaking_db | extracted ac, all five corners | 60.0 (ff_cold) to 80.7 kΩ (ss_hot) at 1.5 MHz; peaking 0.92–1.31 dB; in the README and the datasheet | yes |
| probes on pins and nets only | see L1 | | yes |
| first circuit fault | tests/faults/circuit_pmirror_output_open.patch (the pmirror's tenth output left open in the cell and in its drawing), fails = spec:current_gain, build = make gds | extracted run's faults check: caught (the gain falls under 92 on the patched GDS) | yes |
| second circuit fault | tests/faults/circuit_ea_inputs_swapped.patch (the error amplifier's inputs swapped at the top, in the cell and the drawing), fails = spec:model_gain_agreement, build = make gds | extracted run's faults check: caught (gain_error_db 104 dB at tt in a trial on a patched copy: every block is as designed, so the model keeps its gain while the drawn top's collapses) | yes |
| layout fault | tests/faults/layout_ea_out_unjoined.patch (ccii_ea's out left in two pieces), fails = lvs, build = make gds | analog run's faults check: caught | yes |
