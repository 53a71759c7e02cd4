Design review table
===================

Each finding of the design reviews, with its failing case, its severity, the fix (or the
reason there is none) and the run or test that covers it, with the result. The runs are
those of 2026-12-24:

- **main**: ``signoff run signoff/tobresonread.toml`` (every bench on the flat Magic
  extraction of the drawn top; the model bench on each block's own extraction);
- **levels**: ``signoff run signoff/tobresonread_levels.toml`` (schematic only);
- **analog**: ``signoff run signoff/tobresonread_analog.toml`` (drc, lvs, pex of the six
  cells, one row a block, the layout fault);
- **crossings**: ``signoff sim`` of the block benches on their extractions at the five
  crossings (design notes, note 36), and of the top's noise bench (3 pF at x) and thd bench
  at ibias 8, 10 and 12 µA on the extraction of the redrawn top (design note 111);
- **records**: ``make records``;
- **pytest**: ``python3 -m pytest tests``.

Severity is as the review gave it; the plan's review gave none, and its findings are
marked high where a locked row failed in the failing case.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - covered by, result
   * - R1
     - ss_cold, node d: the pmirror's diode left M4 no headroom; Zin 3-10 kΩ
     - high
     - active-input pmirror, an NMOS follower from d drives the gate line
     - levels (m4, pmirror, pg_sink) at every corner: M4 keeps 401.3 mV over V_DSsat + 50 mV at ss_cold, the pmirror stacks 27.1 mV (ff_cold, 8 µA), the follower's sink 143.6 mV; met
   * - R2
     - tt and ss_hot, ac: the matched arrays' 1.5-3 pF left 4 MHz of bandwidth
     - high
     - followers charge the gate lines; local loops as own rows
     - main: ac and loop at every corner: bandwidth 21.7 MHz (ss_hot) or more; local loops 64.2° (pmirror) and 66.0° (nmirror) or more; met
   * - R3
     - tt at 3σ: the residual into the second mirror unbudgeted, 3 µA at 3σ
     - high
     - I1, K and the reference in one common-centroid row at one V_DS
     - main: offset, 100 samples (residual_3sigma, gain_3sigma); levels (residual): second mirror's bias 13.1 µA at mean − 3σ (≥ 7), 14.8-15.1 µA at rest; gain 97.8-102.8 at ±3σ; met
   * - R4
     - ff_hot in the THD trough: the K cascode in triode
     - high
     - r held by the nmirror's flipped follower between the stacks; K's own cascode line
     - levels: k_margin_trough (≥ 50 mV) at every corner: 123.5 mV in the THD trough (ff_hot); met
   * - R5
     - ss_hot, x: a cascoded I1 cannot keep its noise overdrive
     - high
     - I1 one long degenerated unit, no cascode
     - levels (levels_i1 at 8, 10, 12 µA) and main noise: I1 38.0 mV at ss_hot and 12 µA; noise 1.71 pA/√Hz at ff_hot (≤ 2), 1.85 with 3 pF at x and 12 µA (C1); met
   * - R6
     - records at 1 and 20 V: scaling Rres alone moves Q by V²
     - medium
     - η-scaling of Rres, Lres and Cres; tip over gap and pull-in flagged
     - pytest (tests/test_records.py, tests/test_benches.py): pass; see also S7
   * - R7
     - model.dr_db: a polynomial full scale past the class-A clip
     - medium
     - clip terms; full scale the smaller of the −40 dB point and 0.9 of the clip
     - main: model bench (fs_thd_db) at every corner: the transistors' THD at the model's full scale −39.8 to −39.9 dB; dynamic range 80.1-82.5 dB; met
   * - smaller points
     - Zin formula, the x loop's zero, supply bench wiring, gain budget, the pair's well
     - low
     - folded into the model and the cells
     - main: ac, model, supply; levels (ea_tail): met

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - case
     - failing case
     - severity
     - fix
     - covered by, result
   * - 1
     - post-layout benches joined extracted leaves through the hand-written top
     - high
     - the top is drawn, compared by lvs and extracted whole
     - analog (lvs of tobresonread) and main (the top listed with its layout): pass

Review of the layout plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - covered by, result
   * - L1
     - every corner after layout: device probes void the extracted runs
     - high
     - main benches probe pins and nets only; device margins in the levels configuration
     - main thd and offset run on the extraction: met
   * - L2
     - loop_phase_margin: the loop bench could not open its loops on the extraction
     - high
     - the loop bench opens each loop by connection in the flat netlist and checks widths
     - main loop at every corner; pytest (tests/test_benches.py): x loop 87.0° (ff_hot) or more; four loops opened by connection with their widths checked; the pytest cases pass
   * - L3
     - pm_nmirror at ss_cold, THD at ss_hot: junctions in no budget
     - medium
     - every device carries its drawn nf, ad, as, pd, ps; local loops as binding rows
     - main loop and thd at every corner: nmirror loop 64.0° (ff_hot), THD −45.4 dB (ff_hot); b carries 28.5 fF of wiring against its 20 fF budget (design notes, Open); rows met
   * - L4
     - residual_3sigma: MAS copied a diode in another block
     - medium
     - MAS copies a local diode fed by one unit of the matched row
     - main offset, levels residual: second mirror's bias 13.1 µA at mean − 3σ (≥ 7), 14.8-15.1 µA at rest; gain 97.8-102.8 at ±3σ; met
   * - L5
     - faults and lvs: no check caught a fault after layout
     - high
     - ``make test`` builds the GDS and runs every configuration; faults built with ``make gds``
     - faults of main (three circuit faults) and analog (the layout fault): main: 3 of 3 faults caught; analog: the layout fault caught by lvs

Review of the signed-off read-out, off its bench
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - covered by, result
   * - S1
     - 1 mV of 1.5 MHz supply ripple equal to 5.3-7.1 nA of input current
     - high
     - the pmirror's integrating capacitor returned to vdd in an isolated p-well; MF and MG
       in isolated p-wells tied to their sources (design notes 30, 31, 35)
     - main: psrr bench, own row psrr_input (≤ 1 nA/mV) at every corner: 0.57-0.88 nA/mV (worst ss_cold); met
   * - S2
     - THD at ss_hot: −38.4 dB at mean + 3σ, −37.7 dB at 8 µA
     - high
     - 15 µA into the second mirror (MAS 108/2 over MAD 72/2), C_b and R_Z re-tuned (design
       notes 44, 45, 35)
     - main: own rows thd_ibias (8 and 12 µA, every corner) and thd_mismatch (ss_hot, 30
       samples, mean + 3σ); supply_budget (≤ 470 µA at tt): 8 µA −43.3 dB (ss_hot), 12 µA −50.5 dB or less; ss_hot mean + 3σ −45.8 dB; supply 449.5 µA; met
   * - S3
     - a 2-3 pF pad took the x loop to 46.5-54.5°
     - high
     - 5 kΩ in series with the error amplifier's compensation capacitor (design note 34)
     - main: own row pm_pad_3p (loop at 3 pF) at every corner: 66.2° (ff_hot) or more with 3 pF; Zin 0.93 kΩ at worst (≤ 1.5 kΩ aim); met
   * - S4
     - XMRBP in triode at ss, XMPCS near it; the K drains 0.426-0.575 V against I1's 0.5 V
     - medium
     - kd held at V(x) by a local amplifier that also drives rb; pmirror units 22/2.2 so the pc
       sink has headroom (design notes 33, 40-43)
     - levels: binding rows for I1, the rb source, the pc sink, the kcas replica and amplifier
       and the other lines at 8, 10 and 12 µA; main: pm_kd (the amplifier's loop): least margins 18.1 mV (pc sink), 21.9 mV (kd amplifier), 38.0 mV (I1), 61.5 mV (rb source), all at 12 µA; kd servo loop 71.8° or more; met
   * - S5
     - the crossings of the ranges were never run
     - medium
     - each block's bench run at the five crossings (design note 36)
     - crossings: every block row and the top's ac, thd, noise, loop, psrr and start-up figures hold at all five crossings (design note 36); no case became a row
   * - S6
     - the model's agreement row could not fail; silent defaults; tests blind to the x loop
     - high
     - rows on the model's bw, Zin and noise; a strict loader; tests against a nodal solution;
       a third circuit fault that moves Zin (design notes 60-64)
     - main: model_bw_agreement, model_zin_agreement, model_noise_agreement; the fault
       circuit_ea_cascode_from_nb; pytest: within 6.3 % (bw, ff_hot), 0.79 % (Zin, ff_cold), 0.009 dB (noise, ff_hot); the fault caught at every corner (Zin 37-39 % off); a pole at a quarter of its value fails a row at every corner (trial on a copy); pytest: removing the x loop term or flipping its sign fails 34 tests
   * - S7
     - the records kept f at 1.50253 MHz from 1 to 20 V
     - high
     - spring softening in the bench resonator (vpol) and the records (design note 63)
     - pytest (softening at 1, 2 and 10 V); records; main resonance at 2 V: f 1.5042 MHz at 1 V, 1.4480 MHz at 10 V, 1.3738 MHz at 15 V; the 2 V rows unchanged (1.5025 MHz, 19.92 dB, 28.05 µV); the tests pass
   * - S8
     - no dummies at the pair, I1 off the row's centre, nb across b
     - medium
     - dummies and 2 µm of well round the pair and loads; row D K K K K K B I1 R A K K K K K D;
       nb's pin on the channel side; pg channel centred (design notes 80, 81)
     - analog (drc, lvs, pex); main offset, 100 samples: drc, lvs and pex pass; offset −6.42 to +5.15 mV at mean ± 3σ (−7.29 to +5.86 before the noise change of design note 104) (the mismatch model holds no well-proximity or gradient term, so the move cannot show in simulation)

Review of the front-end and tracking plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - covered by, result
   * - F1
     - the RTL bench acquires at S/σ ≈ 0.3, ten times the real 0.027 at 2 V
     - high
     - acquisition and lock cases at each bias's real S/σ; sweep rate and threshold from c_i
       at D_acq
     - not built yet: the loop bench's cases still run at S/σ ≈ 0.3 (signoff/pending lists
       the front-end blocks this needs)
   * - F2
     - a type-II loop's peaking raises the word's Allan deviation 1.27 times at 2 V
     - high
     - the word as W plus the detuning c_q reads, averaged over its window
     - not built yet: osc_track is of type I in frequency
   * - F3
     - 15 V, 0.026 gap: the floor is 0.96 ppm against the 0.6 ppm row
     - high
     - the row stays pending with this analysis unless a tip past the fold or a quieter read
       of x gains 2.2-2.7 times
     - main: oscillator bench, osc_allan_15v 1.43-1.89 ppm (ss_cold worst), pending after
       three recorded attempts (design notes 101, 102); the read-out's noise fell by 10 %
       (design note 104), which this row needs about three times of
   * - F4
     - osc_gain's gain drift and V_t's poly reach the word: 47 ppm over 105 °C at 15 V
     - high
     - gain drift ≤ 0.2 dB, V_t from R_L's units, a 10-bit drive, the model taking G at each
       temperature
     - osc_front: blk_osc_gain's osc_gain_drift 0.08-0.14 dB at every corner, but
       osc_gain_drift_mismatch 0.54 dB at 3σ (pending); blk_osc_comp's comp_vt_drift
       1.69-1.81 % against 1 (pending); osc_dac 10 bits; schematic, not drawn yet; the
       model does not take G at each temperature yet (osc_frontend_model, pending)
   * - F5
     - a deterministic mixed run cannot judge the one-bit interface
     - medium
     - a seeded-noise run of osc_gain, osc_comp and the sampling flop at every corner
     - not built yet: osc_interface (signoff/pending); blk_osc_comp_noise counts the
       comparator's toggles against Rice's rate on a noise input alone, 11.1-13.6 % lost
       against 10 (comp_crossings, pending)

Review of the landed read-out under its operating conditions
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - covered by, result
   * - C1
     - input noise 2.11-2.15 pA/√Hz at ff_hot with 3 pF at x and ibias 10-12 µA
     - high
     - the pmirror's units over 7.3 kΩ of poly, the cascodes 20/0.5 in matched wells of their
       own, pc 20 kΩ under pg with a capacitor to vdd; the error amplifier's folding sinks
       over 4 kΩ from a local degenerated line (design notes 104-108)
     - main: own row noise_pad_ibias (3 pF, 8, 10 and 12 µA, every corner): 1.85 pA/√Hz at
       worst (ff_hot, 12 µA); crossings (scratch configuration, extracted): 1.86 at worst
       (ss with low R and C, 85 °C, 12 µA); levels at 8-12 µA: every margin ≥ 18.1 mV; met
   * - C2
     - THD at ss_hot, ibias 8 µA, 30 samples: mean + 3σ −39.38 dB
     - medium
     - the pmirror's degeneration (C1) linearises the first mirror: H2 at 8 µA falls by about
       2 dB (design note 104)
     - main: own row thd_mismatch_8u (ss_hot, 8 µA, 30 samples, mean + 3σ): −41.4 dB;
       thd_ibias at 8 µA −43.3 dB (ss_hot); crossings at 8 µA: −43.2 dB at worst; met
   * - C3
     - ibias 8 µA with +0.1 µA into x, mismatch, ss_hot and ff at 1.71 V, 85 °C: THD over −40 dB
     - none given
     - none, the specification sets THD at 10 µA with no DC current
     - no row; the datasheet's operating conditions state it as failing

Review of the oscillator plan (limiter loop)
--------------------------------------------

The limiter loop was set aside; each finding shaped the tracking loop that replaced it.
Runs: **osc_track**, ``signoff run signoff/osc_track.toml`` of 2026-12-24 (the loop bench under
Verilator and the reset test under Icarus); **oscillator**, the oscillator bench in the main run (the loop's
model on the read-out's extraction at each corner).

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - covered by, result
   * - O1
     - tip amplitude drifts about 15 ppm/°C through the softening
     - high
     - AGC on the in-phase correlation against a known dither; small tip; the
       amplitude-frequency term in the model
     - oscillator: own row osc_drift (≤ 0.1 ppm/°C): 0.050 ppm/°C at every corner;
       osc_track: the amplitude held within 1.02 % with 13 % more noise
   * - O2
     - no drive meets both amplitude rows at 15 V
     - high
     - one-bit correlators that need no SNR above one at the comparator
     - osc_track: locks at 2, 5 and 15 V with S/σ ≈ 0.3, three seeds each
   * - O3
     - the band-pass's phase spread at the outer corners
     - high
     - no frequency-selective element in the phase path; a per-part trim word P
     - osc_track: P cancels an inserted 60° lag (words within 0.27 ppm); without P the word
       reads −117 ppm (−111 expected)
   * - O4
     - a comparator clock toggles with no resonator
     - high
     - the output is a word and a lock flag from a narrow loop
     - osc_track: no lock in 0.3 s with the resonator removed
   * - O5
     - transistor benches cannot decide the loop's rows
     - medium
     - long records in the model only; short open-loop transistor runs near lock
     - oscillator bench and records; the open-loop mixed run is not built yet (it needs the
       analog front-end)

Review of the tracking-loop plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - covered by, result
   * - T1
     - the synchroniser's two flops put the word 43 ppm low
     - high
     - the correlators' references delayed by the same depth; P trimmed per part
     - osc_track: words within the noise's bound; the logic fault (references undelayed) reads
       38-44 ppm low and is caught
   * - T2
     - the AGC winds up in the sweep; the drive's range does not fit 2-15 V
     - high
     - D held at D_acq in the sweep, clamped at D_max; range select
     - osc_track: D never above D_acq in the sweep nor D_max after; oscillator: own row
       osc_sweep_tip, 0.12-0.15 gap (≤ 0.5)
   * - T3
     - at 15 V the AGC's noise sets the Allan deviation
     - high
     - the AGC's gain dropped after lock; the dither as an absolute amplitude reference
     - oscillator: own rows osc_allan_2v (≤ 4 ppm) met, 2.8-3.4 ppm; osc_allan_15v
       (≤ 0.6 ppm) missed, 1.45-2.06 ppm: the softening's fold caps the tip; pending
       after three recorded attempts (design notes 101, 102)
   * - T4
     - a noise-free RTL row cannot fail on T1
     - medium
     - seeded noise at S/σ ≈ 0.3; f0 defined by the recursion's pole angle; the tolerance
       from the noise
     - osc_track: each word judged against five times its noise bound (0.54-1.33 ppm)
   * - T5
     - a short closed-loop mixed run cannot decide its row
     - medium
     - an open-loop, deterministic run at 15 V and 0.1 gap at ±Δ of detuning
     - not built yet: it needs osc_front drawn (osc_interface, signoff/pending)
