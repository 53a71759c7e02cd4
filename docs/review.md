# Review table

One line for each finding of the plan's design review ("Design review of the plan",
findings R1–R7 and its smaller points): the bench or test that covers it, what it showed
at which corners, and whether the fix holds. Figures are from the run
`signoff run signoff/tobresonread.toml` of 2026-12-23 (SIGNOFF OPEN) on the schematic
netlists, unless a line names another; no layout exists yet, so none of this is
post-layout.

| finding | covered by | what it showed | holds? |
|---|---|---|---|
| R1 input branch fits 1.71 V | levels bench (m4_mv, pmirror_mv, pg_sink_mv), all five corners | with the follower-driven pmirror, d = 0.99 V at ss_cold, 0.49 V over x (an .op print of a scratch deck through signoff sim, not in the repository); M4 keeps 400 mV over V_DSsat + 50 mV at ss_cold; the pmirror stacks keep 25.0 mV (ss_cold) to 42.1 mV over V_DSsat + 50 mV; the follower's sink 87.9 mV (ss_cold) | yes, on the schematic |
| R2 gate-line poles at 10 µA | ac bench (bw_mhz) and loop bench (pm_pmirror_deg, pm_nmirror_deg), all five corners | bandwidth 21.4 MHz (ss_hot) to 28.2 MHz; local loops by Tian's method 60.5–62.3° (pmirror) and 61.6–65.5° (nmirror); gain 98.59–100.47 | yes; the pmirror's loop is only 0.5° over the 60° target at ss_cold |
| R3 residual into the second mirror | offset bench, 100 samples at tt (residual_ua, gain_1m5), and levels bench (residual_ua) at every corner | second mirror's bias 7.78 µA at mean − 3σ (own stretch row, ≥ 7); gain 97.7–102.9 at ±3σ; at rest 9.63 µA (ss_cold) to 10.45 µA (ff_hot). The bias is now MAS's 10 µA plus M·I1 − K·Iref with K = 10 (design notes, note 3) | yes, with 0.78 µA to spare at 3σ |
| R4 window for r, K stack in the trough | thd bench (k_margin_mv) and levels bench (k_mv, fvf_mv), all five corners | K stack's least margin in the THD trough 74.8 mV (ff_hot) to 177.1 mV (ss_cold); at rest 24.9 mV over V_DSsat + 50 mV at ff_hot; r held at rb − V_GS by the flipped follower (0.85 V at tt); THD ≤ −42.9 dB | yes |
| R5 uncascoded, degenerated I1 | levels bench (i1_mv) and noise bench (in_pa), all five corners | I1 keeps 17.3 mV over V_DSsat + 50 mV at ss_hot (its worst); noise 1.31–1.56 pA/√Hz (worst ff_hot). The poly resistors do make noise in these models: a lone res_high_po unit of I1's size gave 0.913 pA/√Hz in .noise at tt against 0.910 for an ideal 20 kΩ (a scratch deck through signoff sim, not in the repository) | yes |
| R6 resonator scaled by the coupling | tests/test_benches.py::test_resonator_frequency_and_q_stay_put_with_bias (ngspice on benches/resonator.spice at 1, 2 and 20 V) | frequency within 0.02 % and Q within 2 % of 1/(2π√(LC)) and √(L/C)/R at all three biases (passes) | the bench resonator, yes; the records' tip-over-gap and pull-in flag are not built (pending: records_pull_in) |
| R7 model's full scale and clips | not built: the model is a later issue | — | open (pending: model_clip, model_bench) |
| Zin ≈ 1/(gm4 \|n + A\|) | ac bench (zin_max_kohm), all five corners | 0.58 kΩ (ss_cold) to 0.93 kΩ (ss_hot), measured on the read-out's own pin current, the pad excluded | yes |
| the x loop's rise of I_M4/Ix | ac bench (gain_1m5) | the gain at 1.5 MHz reads 100.15 at tt, the mirrors' systematic error and this rise together; the rise alone was not separated | not measured alone; for the model issue |
| supply bench feeds ibias and zret from vdd | benches/supply.sp | the 10 µA reference and the load's return hang on the same Vdd source; 397.5 µA at tt | yes |
| gain budget re-split | ac and offset benches | 98.59–100.47 over the corners, 97.7–102.9 at ±3σ at tt, against the 100 ± 5 % target | yes |
| EA pair n-well at its source, one-device tail | cells/ccii_ea.spice; levels bench (ea_tail_mv) | the tail keeps 39.0 mV over V_DSsat + 50 mV at ss_cold (its worst) | yes |

The cases of the plan's second review are in `doc/design_review.rst`.
