# Design notes

Each design failure met while building the read-out and its oscillator mode, with its cause
and fix, grouped by the work in which it was met: notes 1–11 on the first-cut schematic,
12–22 while drawing it, 23–27 while building the model, 30–45 while taking the read-out off
its bench (supply ripple, pad, reference current, mismatch, bias headroom, crossings),
60–64 on the model's agreement and the records' softening, 80–94 while redrawing the
layout, 87–89 and 100–102 on the oscillator mode, 103 on the power-up order, 104–108 on the read-out's noise under its operating conditions, 109–110 and 112 on CI's time, 111 on the crossings with the pad and the reference. Figures name
the run that showed them: `signoff sim ... BENCH --corner C` (on the schematic before the
layout, on the extraction after, unless a note says which), a drc/lvs/pex run of a scratch
configuration on one leaf, or a scratch ngspice run where said. Scratch runs and
configurations are not in the repository.

## 1. PMOS V_SG read 0.6 V low in the first device table
- Seen: a scratch characterisation table (plain ngspice, `.lib ... tt` and the corners)
  gave pfet 40/1 at 10 µA a V_SG of 0.47 V, and the first plan of the mirrors' buffers
  was built on it.
- Cause: the script printed the gate voltage with the source at 0.6 V, not V_SG.
- Fix: read again as V_SG = 0.6 V + |V_G|: pfet_01v8 needs about 1.0–1.1 V in weak
  inversion and 1.36 V for the pmirror unit (8/3 at 10 µA), as design review R1 says. The
  plan went back to one NMOS follower for the pmirror.

## 2. The PMOS cascode line sat at 36 mV
- Seen: first operating point (`signoff sim`, tt): pcas = 0.036 V.
- Cause: its diode, pfet 1/6, cannot carry 10 µA even at V_SG = 1.76 V.
- Fix: first a wider diode; then the line was dropped altogether (note 7).

## 3. A follower cannot hold r in its window
- Seen: hand figures from the device table: an NMOS follower from r onto the nmirror's
  gate line puts r = V_GS(unit) + V_GS(follower) ≈ 1.36 V at tt and 1.45 V at ss_cold,
  against at most about 1.21 V that the pmirror's output stack leaves at 1.71 V. PMOS
  followers in either order put r near 0.2 V or their own source above vdd.
- Cause: two V_GS in series between r and the rail, both rising at ss_cold (design
  review R4's window).
- Fix: a flipped voltage follower. MA (gate rb, source r) fixes r = rb − V_GS(MA)
  ≈ 0.85 V, independent of the gate line, and its drain b drives the line through the
  follower MG. MA passes the 10 µA of its source MAS into the mirror input, so the K sink
  grew from nine units to ten (100 µA) and the second mirror's bias is the 10 µA from MAS
  plus the residual M·I1 − K·Iref (about zero). The residual's sensitivity is the same as
  the plan's: 1 % of I1:K moves the second mirror's bias by 1 µA. rb is a new line of
  ccii_bias (now 5 µA through an MA replica over 173 kΩ, note 11).

## 4. The error amplifier's output could not reach g through a PMOS cascode
- Seen: hand figures: g = 0.5 V + V_GS(M4 with body effect) ≈ 1.15–1.2 V, while a PMOS
  cascode on the pmirror's cascode line caps the output near pcas + |Vtp| ≈ 1.2 V.
- Fix: plain PMOS top loads (10/2, 5 µA) in the folded cascode; the output can rise to
  vdd − 0.2 V (levels bench ea_out_mv ≥ 300 mV at every corner). The amplifier has no pcas
  port. Its gain, gm × ro of the loads, leaves the x loop a DC gain near 60 dB (loop
  bench: |T| ≈ 950 at 1 Hz, tt).

## 5. The nmirror's local loop had 27° of phase margin
- Seen: Tian's method on scratch copies of the cells with the loop opened at MG's gate
  (plain ngspice, tt): 27.4° at 61 MHz.
- Cause: the integrating node b had only 0.13 pF, so the loop's unity gain sat above the
  poles at r (about 0.5 pF of cascode drains) and at the gate line.
- Fix: a larger capacitor at b, MA wider (40/0.5, gm 0.23 mS), and narrower cascodes on r
  (pmirror outputs and the K cascode, 10/0.5). Later changes (notes 6, 8 and 10) moved it
  again; the loop bench now reads 61.6° (ss_cold) to 65.5° over the five corners.

## 6. THD −39.97 dB at tt
- Seen: thd bench, tt, −39.97 dB against the −40 dB limit. A scratch split of the same
  transient (`@m[id]` of each device, FFT by tobresonread.measure): M4 −74 dB, the pmirror's
  input and output −61 dB, the nmirror's input −40.7 dB.
- Cause: the current that charges b's capacitor is drawn through MA, so it enters the
  second mirror's input; b follows the gate line, whose V_GS(I) carries the harmonics of
  the ±50 % current swing, so s·C_b·v_b is a distortion current.
- Fix: C_b cut in two steps to about 0.23 pF (nfet 5.2/5.2), with 10 kΩ of poly in series
  for a zero near the unity gain, and MG given 40 µA (120/0.5) for a faster gate line. A
  larger series resistor lost margin instead (loop bench at tt: 36° with 36 kΩ and about
  0.17 pF), so the capacitor's size is a trade between THD and the local loop's margin.
  thd bench: −42.9 dB at ss_hot, the worst of five corners (target −46 dB: not reached).

## 7. The pmirror's input cascode in triode at ff_hot
- Seen: levels bench, ff_hot, pmirror_mv = −82 mV: M6 had V_SD = 0.12 V, under its
  V_DSsat of 0.15 V.
- Cause: pcas came from vdd through a PMOS diode, so it tracked V_SG of the units, while d
  = pg + V_GS(MF) tracks the gate line: at ff_hot d rose to 1.27 V, above a5 − V_DSsat.
- Fix: the cascode line pc is taken 4 µA × 50 kΩ (about 0.17 V) under the gate line pg
  inside the pmirror, so the units' V_SD and M6's margin both follow d. levels bench:
  pmirror_mv then 19.7 mV (ff_cold) to 37.0 mV over the corners. ccii_bias lost its pcas
  line.

## 8. Current gain 3 % low at ss_cold
- Seen: ac bench, ss_cold: gain_1m5 = 96.9 (within 92–108, but outside the 100 ± 5 %
  target with mismatch still to come).
- Cause: b's integrator had a DC loop gain of only 27 at ss_cold (loop data of the bench
  then in use): MAS, a 20/1 PMOS with 0.17 V across it, had little output resistance, so
  3.6 % of the signal stayed in MA instead of reaching the mirror.
- Fix: MAS 54/2 (longer, for its resistance; wider, to keep 10 µA) and MG 120/0.5, which
  lowers b. ac bench: 98.55 at ss_cold, 100.16 at tt; levels bench fvf_mv ≥ 35 mV.

## 9. The mirrors' local loops read wrong without Tian's method
- Seen: a first loop bench estimated the local loops without opening them: a current
  injected at d (pmirror) or two injections at b and the gate line (nmirror). On the final
  circuit at tt they gave 70.0° and 54.8°, where Tian's method on opened copies gives
  65.4° and 74.5°.
- Cause: the followers' gate-source capacitance couples the gate line back onto d and b,
  so neither estimate's assumption (a one-way link through the follower) holds.
- Fix: the loop bench became a command (benches/loop.py) that opens each mirror's loop at
  its follower's gate in a copy of the supplied netlist and runs Tian's method on all three
  loops. tests/test_benches.py checks that only the follower's gate line is changed and
  that the wiring is the top cell's.

## 10. The second mirror's bias only 0.26 µA over its floor at 3σ
- Seen: the sign-off run's offset bench, 100 samples at tt: 7.26 µA at mean − 3σ against
  the own row's 7 µA (σ about 0.9 µA).
- Cause: the pmirror's 1:10 ratio (24 µm² units, σ about 0.65 % each by hand) moves the
  residual by 100 µA times its error, more than the degenerated I1:K array does.
- Fix: pmirror units of 48 µm² (11.3/4.24, the same W/L), which doubles the gate line to
  about 3 pF; the capacitor at d grew from nfet 5/5 to 7/7 to keep the local loop's margin.
  Offset bench: 7.86 µA at 3σ. Cost: bandwidth 21.3 MHz at ss_hot (24.6 before), THD
  −42.9 dB there (−43.5 before).

## 11. ccii_bias over its current budget
- Seen: its own branches drew 50 µA (pb, nb, ncas, kcas and rb lines at 10 µA each)
  against the architecture's 40 µA.
- Fix: the ncas, kcas and rb branches run at 5 µA, each replica at the current density of
  the device it stands for (kcas: the K cascode unit; rb: MA, which the 10 µA replica had
  run at twice MA's density) and its resistor doubled. Own branches now 35 µA; supply
  bench 397.5 µA at tt (412.6 before). The K stack's least margin at rest rose from 8.9 to
  24.9 mV (ff_hot); the pmirror's local loop lost about 2°.

## 12. Tap rings with contacts in their corners failed DRC
- Seen: drc on ccii_input, the first leaf drawn: licon, mcon and li1 spacing at the four
  corners of its p-tap ring (KLayout and Magic).
- Cause: the ring was four tap strips, each with its own contact row and li1, overlapping
  in the corners, so contacts of two strips met there.
- Fix: ring() draws the four tap boxes, contacts on the four sides only, and li1 and met1
  as continuous bands whose ends meet on the centre lines.

## 13. Contacts 0.165 um wide
- Seen: licon.3 and ct.1 (minimum width 0.17) on contact rows.
- Cause: each corner of a contact was rounded to the 5 nm grid on its own, so a 0.17
  square placed at a half-grid offset came out 0.165.
- Fix: a row snaps its first contact's corner once and steps by whole grid pitches.

## 14. Via and poly-contact enclosures at line ends
- Seen: drc on ccii_ea: via.5a (met1 round a via1 needs 0.085 on two adjacent edges) where
  a source/drain column ends at its track; li.5 on short gate bars (l = 0.5, two fingers).
- Fix: via1's met1 pad is 0.32 tall; a gate bar's poly contacts start 0.08 in from its
  ends. (The mirrors' drawings met the same at the end of 0.3 um lines and at narrow gate
  bars: via1_end and mos_li.)

## 15. The bias lines fell when the pb diode was drawn as two fingers
- Seen: levels bench on the schematic at tt, ccii_bias with its drawn fingers: kcas 21.5 mV
  lower, rb 30 mV, ncas 9.6 mV, the K stack's margin 81.3 → 62.7 mV.
- Cause: the 20/1 pb diode drawn as two 10 um fingers lost a narrow-width offset that had
  given its 10 um copies about 3 % more current; the 5 uA lines were tuned on that offset.
- Fix: the kcas and rb resistors re-tuned as drawn series segments (5 × 61.66 um and
  9 × 60.18 um, written the same way in the cell) and XMNCP 10.36 → 10.39 um: kcas, rb and
  ncas within 0.2 mV of the first cut, k_mv 81.35 mV.

## 16. 14.5 fF of wiring on ik (r) inside the K cascode
- Seen: pex of ccii_bias alone: 14.5 fF on ik, 9.8 fF of it to kd.
- Cause: met1 over every source and drain column of XMKC (ten fingers) ran beside its
  neighbours' met1.
- Fix: XMKC's columns on li1, met1 only where they meet a strap: 7.4 fF on ik.

## 17. n-diffusion more than 15 um from a substrate tap
- Seen: Magic's LU.2 in ccii_bias (the matched row and XMRBR mid-block) and in
  ccii_nmirror (MA, MG and the centre cascodes).
- Fix: li1-only p-tap strips across each block, joined to its ring.

## 18. 22 fF of wiring on r in the pmirror
- Seen: pex of ccii_pmirror alone: 22 fF on r with full met1 on the cascodes' drains.
- Cause: the drains' met1 ran beside the gates and the unit-to-cascode links.
- Fix: a 0.6 um met1 stub on each drain and r strapped on met2 in the gap between the two
  rows: 15.8 fF (budget 30 fF for r with the top's route).

## 19. b over its wiring budget in the nmirror
- Seen: pex of ccii_nmirror alone: 28.7 fF on b against the 20 fF the architecture allows;
  extracting MG, MA and MAS each alone showed about 28 fF of it is the finger metal inside
  those three devices (routes about 1 fF).
- Cause: b is the gate of MG (120/0.5) and the drain of MA and MAS: their own finger metal,
  which no route can avoid.
- Fix (attempt at the capacitor, not at the budget): C_b re-tuned 5.2/5.2 → 5/5 with the
  extraction's b in view; R_Z kept at 30 um (20, 30, 40 um gave 64.3, 66.7, 66.8° at tt,
  scratch runs). 4.8/4.8 gained 0.3 dB of THD but fell to 57.7° at ff_cold on the
  schematic. Signed-off result on the extraction: nmirror's local loop 61.5° (ff_cold)
  and THD −41.4 dB (ss_hot), both within their limits; the 20 fF budget itself stays
  exceeded by 8.7 fF (the budget was a share of margin, and the margin holds).

## 20. Two via3 of r on one trunk
- Seen: drc of the drawn top: via3.1_b (a via3 longer than 0.2 um) on the r trunk.
- Cause: the K sink's port and the pmirror's r port landed 5 nm apart in x, so their two
  via3 on the trunk overlapped into one longer shape.
- Fix: one via3 where two stubs of a net meet the trunk as one.

## 21. The loop bench turned leaf capacitors into subcircuit calls
- Seen: loop bench on a copy of a leaf with a plain capacitor: ngspice "unknown subckt".
- Cause: the flattener prefixed every element's name (xpm_Cw0), so it began with x.
- Fix: the element letter stays first (Cxpm_w0); tests/test_benches.py flattens the
  schematic and the extraction.

## 22. The block bench of M4 failed sign-off's check that it is fed from vdd
- Seen: the analog configuration's first run: "the deck of bench blk_input never uses
  {vdd}".
- Cause: M4's drain was held at a fixed 1.0 V.
- Fix: its drain is held at vdd − 0.8 V, about where the pmirror's follower holds d at
  each supply.

## 23. The model's input impedance 35 % low
- Seen: model bench at the five corners: the model's largest Zin 0.39–0.65 kΩ against the
  transistors' 0.60–0.97 kΩ.
- Cause: the error amplifier's gain was fitted to v(out)/v(inn), which is 180° at DC (inn
  inverts); the fit matched its magnitude with a wrong phase, so |n + A(f)| came out large.
- Fix: A(f) = −v(out)/v(inn), positive at DC: the model's Zin within 5 % at every corner
  (0.58–0.93 against 0.60–0.97 kΩ), its bandwidth within 3 %.

## 24. I1's and the K sink's noise are not independent
- Seen: the model bench's first bias run (tt): 1.20 pA/√Hz from I1 alone and 8.95 pA/√Hz
  from the K sink at r; summed as independent they would give the model more noise than the
  whole read-out's 1.43 pA/√Hz.
- Cause: both copy the reference through the ibias line, so their noise is largely the
  reference's, which cancels at r, where M·I1 meets K·Iref.
- Fix: the bias block's noise is simulated as it meets at r, M·I1 − K (two current-
  controlled sources summed into 1 Ω): the model's noise within 1.5 % of the transistors'.

## 25. The model's full scale a little too large
- Seen: model bench, one distortion run of each mirror at 0.5 µA: at the model's full scale
  (0.62–0.76 µA, where its THD reaches −40 dB) the extracted top's transient read −38.0 to
  −39.8 dB.
- Cause: with one run, each harmonic could only scale as A^(k−1) (one polynomial term);
  the mirrors' distortion grows faster towards the clip, where the second mirror's input
  swings down to a few µA.
- Fix: a second run of each mirror at 0.85 µA and two terms a x^k + b x^(k+2) a harmonic:
  full scale 0.58–0.67 µA, and the transistors' THD there −39.5 to −40.8 dB.

## 26. The model bench crashed on a broken read-out
- Seen: the second circuit fault (the error amplifier's inputs swapped at the top), model
  bench at tt: "|h| does not fall 3 dB below |h(100000)|": the bench exited 1 and printed
  no gain_error_db, and sign-off takes a crash for no catch.
- Cause: the comparison's transistor bandwidth and THD were measured with the block
  figures' strictness, though they are only printed beside the model's.
- Fix: where the whole read-out's response cannot give a comparison figure, it is left out
  with a note on stderr; the block runs still stop the bench on any failure, and
  gain_error_db always prints (104 dB under that fault).

## 27. The noise bench's density sweep read the wrong plot
- Seen: noise bench, tt: "no such vector inoise_spectrum" after a second .noise in decades.
- Cause: after a swept .noise the current plot is its integrated noise (noise3 here);
  the single-point run before it made only noise1.
- Fix: `setplot noise2` before the sweep is written; in_pa still comes from the single
  point, unchanged (1.4255 pA/√Hz at tt).

## 30. 1 mV of supply ripple read as 6 nA of input current
The psrr bench (1.5 MHz on vdd, z read against zret) gave 5.0–6.8 nA/mV on the schematic.
The pmirror's integrating capacitor returned d to vss while d follows vdd, so the ripple's
current through it entered the mirror's input one for one. With an ideal 0.4 pF to vdd in
its place the figure fell to 2.0–2.9 nA/mV. The rest was MF's body effect: its source pg
follows vdd and its body sat at vss, so d had to move about 15 % more than vdd. With MF's
body tied to pg (an isolated p-well over deep n-well) it fell to 0.62–1.0 nA/mV. Fix: MF in
an isolated p-well at pg, and the capacitor an nfet 14/14 whose gate is vdd and whose
source, drain and body are d, in a second isolated p-well, so that every junction of d's
capacitor goes to the deep n-well (vdd). Run: `signoff sim signoff/tobresonread.toml psrr
--schematic` of 2026-12-24.

## 31. MOS capacitors that would not invert at d
Two MOS capacitors from d to vdd were tried before the isolated nfet. A pfet with its gate on
d and its well on vdd has only 0.77 V of V_SG at ss_cold, under |V_T|; the pmirror's local
loop fell to 28–42°. A pfet with its gate on vdd and its well on d was meant to accumulate,
but its p+ gate leaves it depleted at +0.8 V; the loop fell to 48°. Fix: note 30. Run:
`signoff sim signoff/tobresonread.toml psrr loop --schematic` of 2026-12-24.

## 32. A wrong capacitor found the nmirror's second operating point
A netlist slip put the new capacitor's drain on vdd, so it drew 3 µA into d. The operating
point then came out with ng at 0 V and r at 0.23 V, the nmirror off, and the loop bench
stopped at 1 Hz. The nmirror has that zero-current state whatever the slip; the start-up
bench, which ramps vdd and then the reference as a chip does, comes up in the right state at
every corner. Fix: the capacitor's terminals. Run: `signoff sim signoff/tobresonread.toml
loop --schematic` of 2026-12-24.

## 33. The pc sink without headroom at ss_cold
XMPCS, the 4 µA sink under the pmirror's cascode line, sat 63 mV under V_DSsat + 50 mV at
ss_cold and 41 mV under with ibias at 12 µA. Its drain pc is pg less 0.2 V, and pg is vdd
less V_SG of the mirror units. Fix: the units 22/2.2 in place of 11.3/4.24 (the same
48 µm²), so V_ov falls from about 0.35 to 0.2 V and pg rises by 0.1 V; the units' own
margin is unchanged, since it depends on the cascode line's drop and not on V_ov. The pc
sink keeps 18.6 mV (ss_cold, 12 µA) and the units 21.4 mV (ff_cold, 8 µA) on the levels
configuration. The cost is noise: 1.91 pA/√Hz at ff_hot on the schematic, from 1.68.
Run: `signoff sim signoff/tobresonread_levels.toml levels` of 2026-12-24.

## 34. The x loop under 55° with a 3 pF pad
With 3 pF at x the x loop had 47.4–48.7° over the corners. Fix: 5 kΩ of res_high_po in
series with the error amplifier's compensation capacitor, a zero near the crossover. The
loop now has 68.4° (ff_hot) or more with 3 pF and 89° or more with 1 pF; Zin falls to
0.87 kΩ at worst. Run: `signoff sim signoff/tobresonread.toml loop --at cpad=3p
--schematic` of 2026-12-24.

## 35. MAS's output conductance, then the nmirror's loop
With 15 µA in MAS (note 44), supply ripple still read 1.00 nA/mV at ss_cold, 0.3 of it MAS's
output conductance: b sits a fixed V_GS(MG) over ng, so MAS's V_SD moves with vdd, and MAS
ran within 50 mV of triode. Fix: MG in an isolated p-well tied to ng, so b falls by MG's body
effect (MAS keeps 193 mV at ss_cold; supply ripple 0.86 nA/mV). That took the nmirror's
loop to 46°, because MG's gate-to-body capacitance had been part of b's integrating
capacitance and MG's gain rose to one. A larger R_Z made it worse (33° at 40 squares: above
the zero the loop's gain levels off at gm·R_Z over the ng and r poles). Fix: C_b 7.5/7.5 and
R_Z of 18 squares: 65.3–66.8°; THD at 8 µA and ss_hot −41.8 dB. Run: `signoff sim
signoff/tobresonread.toml loop thd psrr --schematic` of 2026-12-24.

## 36. The crossings of the ranges
Each block's bench and the top's ac, thd, noise, loop, psrr and start-up benches were run
once on the extraction at the five crossings of the ranges: ff at 1.71 V and 85 °C; ss with
low R and C at −20 and 85 °C; ff with high R and C at −20 °C and 1.89 V and at 85 °C and
1.71 V (a scratch configuration beside the main one's corners, not committed). Every block
row and every top figure holds there: I1/Iref 0.99986 or closer, the error amplifier's gain
56.5 dB, gm4 206 µS, the mirrors' ratios 10.008–10.025 and 9.974–9.995; bandwidth 18.0 MHz
(ff, high R and C, 85 °C), Zin 0.90 kΩ, THD −45.3 dB, noise 1.91 pA/√Hz (ff at 1.71 V and
85 °C), the x loop 86.1°, the local loops 62.8° or more, supply ripple 0.81 nA/mV (ff, high
R and C). No block missed, so no case became a row. Runs: `signoff sim` of the block
benches and of the top's benches on the extraction of 2026-12-24.

## 40. The K units' drains followed the poly, and r the reference current
- Seen: `signoff sim signoff/tobresonread_levels.toml levels --at ibias=8u,10u,12u`
  (schematic, before the change): the K units' drain kd at 0.426–0.575 V across the
  corners against I1's 0.500 V; XMRBP, the rb line's source, 15 and 25 mV short of
  V_DSsat at ss_cold and ss_hot; rb at 1.60–1.62 V there.
- Cause: kcas was V_GS + 5 µA × 100 kΩ and rb was V_GS + 5 µA × 175 kΩ. Both levels
  follow the poly corner (−15 to +17 %) and the reference current (±20 %), and rb, a fixed
  1.6 V, leaves a PMOS source 0.1 V at 1.71 V. With kd held at 0.5 V, r = I·R would fall
  below the K cascode's floor at ff with 8 µA and above XMRBP's ceiling at ss with 12 µA.
- Fix: one chain rb – R1 – kcas – MKR – kr – R2 – vss, driven from rb by a two-stage
  amplifier (pmos pair 10/0.35 in its own n-well, Miller capacitor a pfet 12/12 in
  accumulation) that holds kd at V(x). rb − kcas is V(x)·R1/R2 (39 over 100 kΩ), so r sits
  at 0.70–0.72 V at every corner and ibias, about 0.2 V over kd. Same levels run after:
  kd within 5 mV of V(x), XMRBP 62 mV over its floor at worst (ss_cold, 12 µA), the K
  cascode's trough margin 125 mV (k_margin, ff_hot). The amplifier's loop, broken at its
  pair's gate in a scratch deck: 70–78° at 1.2–2.4 MHz over the five corners and 8–12 µA.

## 41. Holding the replica's foot at V(x) let kd drift with the reference current
- Seen: the first cut of note 40 sensed kr, the foot of the replica MKR: kd 0.479 V at
  ss_hot with ibias 12 µA (scratch levels deck, schematic), and the K units 73 mV short.
- Cause: the chain carries V(x)/R2, whatever ibias is, while the K cascode carries ten
  times the reference: at 12 µA MKC runs 20 % denser than its replica.
- Fix: the amplifier senses kd itself; kr is left near V(x) and only sets rb − kcas.

## 42. The amplifier's tail left saturation at ss_cold
- Seen: the same scratch deck, ss_cold, 10 µA: the tail 93 mV short of V_DSsat + 50 mV.
- Cause: a pair of 8/1 with its body at vdd needed V_SG = 1.13 V at 1.71 V and −20 °C,
  which put its source 0.08 V under vdd.
- Fix: the pair 10/0.35 with its n-well at its source, as the error amplifier's: V_SG
  about 1.0 V, the tail 39 mV over its floor at 10 µA and 22 mV at 12 µA (ss_cold).

## 43. I1 and the K units short of saturation with ibias 20 % high
- Seen: `signoff sim signoff/tobresonread_levels.toml levels --at ibias=12u`, ss_hot: I1
  46 mV short of V_DSsat + 50 mV (4 mV over V_DSsat alone), the K units the same once kd
  sat at V(x).
- Cause: I1's V_DS is 0.5 V less its 20 kΩ drop, which 12 µA and the poly's +17 % at
  ss_hot raise to 0.28 V, while V_DSsat rises with the current.
- Fix: every array unit 14/4 over 16 kΩ (w=1 l=48): I1 38 mV over the floor at ss_hot,
  12 µA. Noise at ff_hot (`signoff sim signoff/tobresonread.toml noise --schematic`) went
  from 1.59 to 1.68 pA/√Hz with notes 44 and 45. Also tried: 10/4 over 15 kΩ (+22 mV),
  10/4 over 12 kΩ (+64 mV, 1.76 pA/√Hz), 20/4 over 15 kΩ (+78 mV, 1.69 pA/√Hz, twice the
  row).

## 44. 15 µA into the second mirror took MAS into triode at 1.71 V and −20 °C
- Seen: MAS 81/2 over MAD 54/2 (15 µA): MAS 3 mV short of V_DSsat + 50 mV at ss_cold
  with 10 µA (levels). With the units 6/1.5 and MAS 108/2 it still ran short in the
  peaks of b: `signoff sim signoff/tobresonread.toml thd --schematic --corner ss_cold
  --at ibias=12u` gave −39.3 dB, and a scratch deck of the thd bench's drive read MAS
  32 mV short.
- Cause: the mirror's units at 1.5 times the current raise ng by about 30 mV, and b =
  ng + V_GS(MG) with it, eating MAS's V_SD.
- Fix: the units 6/1.5 (ng about 20 mV lower), MAS 108/2 over MAD 72/2 (12 and 8 fingers
  of 9 µm, one density), MG's sink halved to 20 µA (b another 25 mV lower): THD −47.2 dB
  there, MAS 20 mV over its floor at rest and 7 mV under it in the peaks. Tried and left:
  units 8/2 (nmirror loop 45°), MG wider (the loop bench checks its 120 µm), MG 0.35 µm
  long (V_GS higher, MAS worse).

## 45. The nmirror's local loop lost its margin at 15 µA
- Seen: `signoff sim signoff/tobresonread.toml loop --schematic`: pm_nmirror_deg 56.7°
  at ff_cold with MAS at 15 µA, 54.0° once MG's sink was halved.
- Cause: the mirror's gm rose with its current, so the loop crossed higher, while the
  pole at ng fell with MG's gm.
- Fix: C_b 5/5 → 5.9/5.9 and R_Z 30 → 25 µm: 60.9° at ff_cold, 60.9–64.5° over the
  corners. A longer R_Z lost margin (40 µm: 51.9° with 5/5). THD at ss_hot with 8 µA
  −42.5 dB, against −38.2 dB before note 44.

## 60. The model's Zin 9 % low once M4's gate load was measured
- Seen: model bench at tt, with the error amplifier's deck loaded by M4's own C at g
  (0.20 pF from ccii_input's extraction) in place of the fixed 0.3 pF: zin_error_pct
  8.69 (0.698 against 0.764 kΩ). In the drawn top at 1 MHz the amplifier's gain read
  11.33 against its deck's 11.95, and M4's transconductance from g 227.6 against 238 µS.
- Cause: two terms that the 0.3 pF had hidden. d is 20.7 kΩ (the pmirror's input), so
  M4's current moves d and its gds4 of 2.2 µS gives 4.5 % of it back; and d swings 4.7
  times g, inverted, which multiplies M4's C_gd at g (Miller).
- Fix: the pmirror's run gives d's level and resistance r_d; M4's run at that level gives
  gds4 and C_gd; the model takes gm4' = gm4 / (1 + gds4 r_d), and the amplifier's deck
  loads g with C_g + gm4' r_d C_gd. M4's run now holds d where the pmirror holds it
  (1.12 V at tt), not at vdd − 0.8 V.

## 61. The Miller load read three times too large
- Seen: model bench at tt, first cut of note 60: zin_error_pct 9.89, now 0.840 against
  0.764 kΩ (the model too high).
- Cause: C_gd was read as the drain's current with the gate driven (69.5 fF). The
  transistor model's capacitances are not reciprocal: what loads g is the gate's charge
  against d, 22.9 fF.
- Fix: the m4 deck drives d and reads the gate's current: Zin within 0.3 % at tt (0.766
  against 0.764 kΩ).

## 62. The noise tests passed with a noise term removed
- Seen: pytest with the error amplifier's term taken out of model.noise_density: the
  comparisons with the nodal solution still passed.
- Cause: pytest.approx keeps an absolute tolerance of 1e-12 beside the relative one, and
  a density in A/√Hz is about that size.
- Fix: abs=0 wherever a figure is in A/√Hz, F or N. The same experiment then fails nine
  tests; removing the x loop's term or flipping its sign fails 34.

## 63. The records' resonance did not move with the bias
- Seen: `make records` of 2026-12-23: f_peak 1.50253 MHz from 1 to 20 V, while the record's
  own softening column reached −13.4 % at 19 V, and 19 V was marked ok.
- Cause: the bench resonator scaled Cres with V² to keep f, so the electrostatic spring
  that the original paper measures (f falling with the square of the bias) was left out.
- Fix: Cres = η²/(k0 − k_e(V)) with k_e = ε0 H L V²/D³ from Table I, k0 set so that 2 V
  gives Table IV's values, Rres and Lres ∝ 1/V² (damping and mass fixed), in both
  benches/resonator.spice (vpol) and the records. The peak search is centred on the
  predicted f; a static deflection that moves f by more than 1 % (from 12 V) and points
  over 0.9 of pull-in are flagged. The resonance bench at 2 V is unchanged (1.5025 MHz,
  19.92 dB, 28.04 µV).

## 64. The amplifier's fit missed a compensation zero
- Seen: the error amplifier's deck at tt with an ideal 5 kΩ in series with its
  compensation capacitor (the trial of design review S3, on a scratch copy of its
  extraction): a fit of two poles and a zero put the zero out of band and missed the
  amplifier's gain by 2.8 % from 1 to 2 MHz, where Zin is judged.
- Cause: that zero comes with a third pole (5 kΩ against the load at g), which two poles
  and a zero cannot follow; fitted up to 300 MHz, the misfit above 50 MHz pulled the band.
- Fix: three poles and a zero, fitted up to 100 MHz from four starting zeros. The trial
  then fits within 0.4 % and 1.3° to 50 MHz (zero 18.0 MHz, poles 19.0 and 120 MHz), and
  the amplifier as drawn within 0.4 % and 1.3°. Model bench, all five corners (`signoff sim
  signoff/tobresonread.toml model -j 2`): bandwidth within 0.1–2.4 %, Zin within
  0.03–1.1 %, noise within 0.013–0.044 dB, gain within 0.023–0.042 dB.

## 80. li.5 at the ends of the error amplifier's new n-tap strips
- Seen: `signoff run signoff/tobresonread_analog.toml --only drc,lvs` after the wells were
  widened to 2 um round every active finger: li.5 in ccii_ea (KLayout 2, Magic 8) and
  the same in the top, at both ends of the vdd well's n-tap strip.
- Cause: the strips now start 1 um inside each well's edge, at a length where the centred
  licon row leaves its end licons 0.06 um from the end of the li.
- Fix: the li carried 0.05 um past each end of the strip; drc and lvs pass.

## 81. nb's new route loaded one output of the nmirror
- Seen: pex of ccii_nmirror alone (`signoff extract signoff/tobresonread_analog.toml`)
  once nb's port had moved to the channel side: 0.79 fF from nb onto the tenth unit's
  drain, 0.02 to 0.16 fF onto the others.
- Cause: the route came down the gap between the tenth and eleventh units, 0.26 um from
  the tenth unit's drain riser, the fault that the pg channel had in the pmirror.
- Fix: it comes down right of the last dummies (the dummy cascodes now reach vss through
  their gate bars and the p-tap strip, not a met2 strap to the ring) and runs under row 1,
  level with every unit: 0.02 to 0.08 fF onto each unit's drain, none onto b or bz.
  nb takes 2.67 fF from ng (1.75 before), because XMGS's gate bar now faces the ng strap.
  That is well under XMGS's own gate-drain overlap.

## 82. The pmirror's 22 µm units out of an n-tap's reach
- Seen: `signoff run signoff/tobresonread_analog.toml --only drc,lvs,pex` once the units
  were drawn 22/2.2: Magic's LU.3 (p-diffusion more than 15 µm from an n-tap) at 26 places
  in ccii_pmirror, all near the middle of the unit row, and the same in the top.
- Cause: the middle of the 22 µm units lay 15.2 µm from the ring's bottom side and 16 µm
  from its top side.
- Fix: an li1 n-tap strip across the gap between the unit and cascode rows, joined to the
  ring's sides; the cascode row moved 0.4 µm up for it.

## 83. The pc via shorted two of XRPC's three segments
- Seen: the same run: lvs of ccii_pmirror, "XRPC1 is res_high_po W=1 L=150.66 in the
  schematic and W=1 L=50.22 in the layout".
- Cause: with the follower moved out of the p-tap ring, the resistors came 4.8 µm lower,
  and the via that takes pc from the last segment's end down past XMPCS landed on the met1
  joint of the first two segments. pc was joined to that joint, which shorted the second
  and third segments.
- Fix: the via sits under the first segment.

## 84. li1 of the new n-tap strip too close to the ring's
- Seen: drc after note 82: li.3 and li.c2 (Magic) where the strip meets the ring's sides.
- Cause: the strip's li1 stopped 0.12 µm short of the ring's li1.
- Fix: the strip's li1 runs on onto the ring's.

## 85. d took 2.1 fF from g inside M4
- Seen: pex of the drawn top (the same run; build/signoff/tobresonread_analog/netlists/)
  once M4's junctions were swapped and d's columns had lost their met1: d 2.12 fF to g,
  all of it inside ccii_input, and 0.35 fF to vss. `signoff sim signoff/tobresonread.toml
  psrr` on the extraction gave 0.820 nA/mV at tt and 0.969 at ss_cold, against 0.769 and
  0.943 on the schematic; with d's wiring capacitors taken out of that netlist, tt gave
  0.792 (scratch ngspice run).
- Cause: the li1 of d's four columns ran the full 10 µm beside two gates each.
- Fix: d is contacted over the top 2 µm of each column only, its li1 ending there. Each
  column carries 2.5 µA, so the diffusion below drops under 5 mV. d to g 0.63 fF; psrr
  0.806 nA/mV at tt and 0.953 at ss_cold.

## 86. li.5 at the ends of M4's shortened drain contacts
- Seen: drc after note 85: li.5 at the lower end of each of d's contact rows (KLayout 4,
  Magic 16).
- Fix: the li1 runs 0.05 µm past the last contact, as in note 80.

## 87. The first sweep word loaded by the asynchronous reset
The first osc_track reset w, integ and code to the ports w_start and d_acq. An
asynchronous reset to a port's value has no sky130hd flop. Fix: every register resets to a
constant, and the core loads w_start, d_acq and sweep_down in its first cycle out of reset.
Run: `yosys` synth of rtl/osc_track.sv.

## 88. The first word held the pull-in
With lock rising as the sweep stopped and ki = 9 (2^−5 word LSB per count), the loop's
time constant was about 110 ms and the first f_word, averaged from the sweep's last word,
read −1.107 ppm against a bound of 0.694 ppm (2 V, seed 1). Fix: lock, and with it the
average and the slow AGC gain, waits for agc_settle dumps of tracking, and ki = 5
(2^−1): −0.127 ppm, then 0.098 ppm. Run: the loop bench, `vvp` of benches/rtl/tb_osc_track.sv
at +volts=2 +seed=1.

## 89. The untrimmed word 16 % beyond tan 60°/2Q
With P = 0 against the 60° lag the word read −129.3 ppm against −111.0 ppm. At 60° off
resonance c_i halves and the resonator's phase slope falls as cos²ψ, so the loop is about
eight times slower and its pull-in reached into the averaging window. Fix: ki = 5 in place
of 6 (−117.3 ppm), and the bench judges this case within a tenth of tan 60°/2Q beyond the
noise's bound. Run: `python3 benches/rtl/run.py untrimmed_2v lock_2v_s1 lock_15v_s2`.

## 90. The bias row's 14 µm units out of a p-tap's reach
- Seen: `signoff run signoff/tobresonread_analog.toml --only drc,lvs` once the array units
  were drawn 14/4: Magic's LU.2 at 27 places along the top edge of the matched row, in
  ccii_bias and in the top.
- Cause: Magic grows the reach from the p-tap's contacts, and the li1 strip under the row
  put them 15.3 µm from the units' top edge. Moving the strip 0.45 µm up was not enough.
- Fix: the strip 0.95 µm under the row (its contacts 14.7 µm from the top edge), with the
  dummies' source-to-drain link on its contact.

## 91. li.5 and a met1 notch at the kd amplifier's loads
- Seen: the same run: li.5 at XMKN's and XMKO's gate bars and contacts (KLayout 8, Magic
  32), and met1.2 where their joined gate bar met XMKN's diode link.
- Cause: the 2 µm wide loads have short contact rows and a 4 µm gate bar whose end
  contacts the li1 enclosed by less than 0.08 µm. The bar joining the two was 0.34 µm tall
  against the devices' 0.30, which left a 0.02 µm step.
- Fix: mos_li, and li1 0.03 µm past each column's ends (as XMPCS in the pmirror); the
  joining bar at the devices' height.

## 92. ia's pad off the 5 nm grid
- Seen: drc once MAD and MAS were drawn 8 and 12 fingers: via2.1a_b and m2.5 at ia's pad
  (KLayout), met2.5 (Magic).
- Cause: the pad sat midway between the two gate bars, at x = 19.9775 µm.
- Fix: its x snapped to the grid.

## 93. b's wiring grew with MAS to 37 fF
- Seen: pex of the drawn top (`signoff run signoff/tobresonread_analog.toml --only pex`)
  with MAS in 12 fingers: 37.0 fF on b, of it 13.4 fF to vdd and 8.9 fF to ia. The previous
  drawing (6 fingers) gave 28.8 fF in the same extraction, 9.1 and 4.4 fF.
- Cause: MAS's six drain columns carried contacts, li1 and met1 over their 9 µm, beside
  the gates and up to 0.3 µm from the ia bar.
- Fix: met1 over the drains' foot only, where the b strap meets them (31.8 fF), then
  contacts and li1 over their lower 4.5 µm only (28.5 fF: vdd 9.7, ng 6.7, r 3.9, ia 3.5,
  vss 2.8). Each column carries 2.5 µA, so the diffusion above its contacts drops under
  1 mV, small against MAS's headroom (note 44). b's share to vss fell from 4.8 to 2.8 fF
  and its share to ng rose from 4.8 to 6.7 fF because MG's p-well is now on ng. The 20 fF
  budget stays exceeded (note 19).

## 94. The drawn read-out let 0.05 nA/mV more supply ripple through than its schematic
- Seen: `signoff sim signoff/tobresonread.toml psrr loop thd ac noise -j 2` on the first
  drawing of notes 100–93 (MAS's drains with met1 at the foot only): in_na_per_mv 0.916 at
  ss_cold and 0.731 at tt, against 0.865 and 0.686 on the schematic (limit 1).
- Cause: scratch ngspice runs of that ss_cold deck with the extraction's wiring
  capacitors edited. With none left it gives 0.866. ia must follow vdd, so its capacitance
  to anything else costs: its trunk's neighbours rb and r (9.1 fF) cost 0.013 and its
  share to vss (6.6 fF) 0.010. b and r are the opposite, because vdd couples into them:
  b's supply capacitance all on vss gives 0.906, all on vdd 0.920, and r's 0.912 and 0.925.
  d's 47 fF to vdd is what holds it (all on vss: 1.41).
- Fix: ia's trunk moved between d and vdd, which both follow the supply (0.906 at ss_cold),
  and MAS's drains contacted over their lower half (note 93): 0.899 at ss_cold and 0.716
  at tt. b and r keep their routes over the substrate.

## 100. The held amplitude drifted with the dither's resistor
The AGC holds c_i/c_t, so the motional current follows V_t/(|Zt| G). With the dither's
resistor drawn as a long res_high_po unit (1.41/14.1), |Zt| rose 3.7 % from −20 to 85 °C
and the unit 5.2 %, so the held tip moved 1.5 %: at 15 V and 0.05 gap that is 14 ppm, or
0.13 ppm/°C against 0.1. Cause: R_L is a short unit (1.41/1.84) whose heads weigh in its
temperature coefficient. Fix: the dither's resistor (and the model's) drawn as R_L's
units; |Zt|/R then moves 0.15 % (the current gain's own drift). Run: `signoff sim
signoff/tobresonread.toml oscillator --schematic --corner tt,ss_hot,ff_hot` of 2026-12-24.

## 101. The 15 V loop fell off the softening's fold
At 15 V and 0.07 gap the equations gave 0.69 ppm at 0.1 s, but the loop run a dump at a
time lost lock after 0.25 s and swept again. Cause: the held drive's response folds where
2|A||u| = (1 + u²)², A = 2Qκa² (−13 there), 2.2° of resonator phase from lock; the
phase's rms jitter about lock is 1.1° with an 11 Hz loop, so the resonator soon drops to
its lower branch. The fast AGC that would hold the amplitude through the fold puts its noise
into the word through κ (tens of ppm). Fix: the tip at 15 V held at 0.026 gap (A = −1.8 at
tt, −2.4 at ff, where the AGC holds a larger tip at the lower transimpedance), the PI at
ki = 4 (8 Hz), and a row on the fold's distance over the jitter (≥ 5). The 15 V range is
0.33 mV (the 0.6 mV range put the code at 88 for this tip) and the 5 V range 2.0 mV, so the
code stays at 128–233 over the corners. Run: as note 100, all five corners.

## 102. The 15 V Allan deviation misses at the tip the fold allows
At 0.026 gap the word's Allan deviation at 0.1 s is 1.46–2.06 ppm against 0.6. Cause: the
tip (0.39 nA), the read-out's noise folded by the 32 MHz clock from about 30 MHz (twice
the density at f₀), and the one-bit and square-reference losses (2/π, 8/π²). Tried: 0.07
gap (note 101, unstable); 0.03 gap with ki = 4 (1.60 ppm at tt, fold 4.75σ at ff_hot);
osc_gain's poles at 8 MHz (phase path 1.27 ppm at tt). Not fixed: the row needs about three
times less input noise. The row is pending. Run: `python3 -m tobresonread.oscillator_records
--schematic` of 2026-12-24.

## 103. The reference applied first held ibias at 3.3 V
- Seen: `signoff sim signoff/tobresonread.toml startup_ref --corner tt --schematic` before
  the clamp, with the reference on from 3.3 V through 240 kΩ 10 µs before vdd. ibias sat at
  3.3 V while vdd was down and peaked at 3.44 V during the ramp (3.43 V at ff_hot). The
  read-out recovered (x within 0.50 mV of y at 40 µs), but the array's 1.8 V gates saw the
  source's whole compliance. An ideal 10 µA source drives the pin to tens of volts.
- Cause: nothing on ibias conducts while vdd is down. The reference diode XMR takes its
  current only through XMRC, whose gate kcas comes up with vdd.
- Fix: XMCL, a 5/1 PMOS from ibias to vdd with its gate on vdd. Its drain junction and
  channel conduct once ibias is above vdd: the pin stays within 0.85 V of vdd and peaks at
  2.17 V at the end of the ramp, x within 0.71 mV of y at 40 µs (all at ss_cold; `signoff
  sim signoff/tobresonread.toml startup_ref`, five corners, extracted). Off in operation
  the lone device leaks 2.6 pA at ff_hot with its drain at 0.83 V (scratch ngspice run,
  ngspice's gmin included), 0.26 ppm of the reference. Schematic at tt: noise 1.767 pA/√Hz
  and the ac bench (gain 100.19, 20.52 MHz) as before, the pin at 0.885 V at 40 µs of the
  start-up deck in both. Extracted psrr_input rose from 0.899 to 0.905 nA/mV at ss_cold and
  from 0.716 to 0.721 at tt (`signoff sim ... psrr`), the clamp's coupling of vdd into the
  gate line. It stands in the line generators' PMOS n-well, clear of x and the matched row,
  and its drain reaches the gate line left of K1 on met3. A scratch run of the same deck
  with an ideal 10 µA source in place of the 3.3 V one also starts (x within 0.59 mV at
  ss_cold) but peaks at 2.53 V, because that source does not fall off as the pin rises.

## 104. Input noise over 2 pA/√Hz with a 3 pF pad and the reference high
- Seen: `signoff sim signoff/tobresonread.toml noise --schematic --at cpad=3p --at
  ibias=8u,10u,12u` before the change: 2.149 pA/√Hz at ff_hot and 12 µA, 2.077 at ss_hot,
  1.981 at tt. A per-device breakdown of the same deck (ngspice `noise` with a summary
  point, scratch run) at ff_hot, 3 pF, 12 µA: the pmirror's input unit XM5 1.36 pA/√Hz
  (40 % of the power), I1's resistor 0.91 and I1 0.78, the error amplifier's folding sinks
  0.56 each (their noise times ωC at x), the nmirror's input unit 0.36.
- Cause: XM5 carries M4's whole current at a V_SG of 1.18–1.32 V, so its thermal noise is
  set by its gm (128 µS at 12 µA) and nothing degenerates it. The folding sinks take their
  gate from nb, shared by every sink of the read-out, so they could not be degenerated
  alone; their noise reaches x through the amplifier's input pair and the pad.
- Fix: 7.3 kΩ of res_high_po (w = 1, l = 22) under each of the pmirror's eleven units
  (gm·R about 1): XM5 and its resistor together fall from 1.84 to 1.40 pA²/Hz at ff_hot.
  The folding sinks sit over 4 kΩ each and take their gate from a local line, a pb unit
  into a 5/2 diode over 6 kΩ (10 µA more supply): 0.63 to 0.19 pA²/Hz. Same runs after:
  1.851 pA/√Hz at ff_hot, 3 pF and 12 µA, 1.713 at ss_hot; 1.708 at ff_hot with 1 pF and
  10 µA (1.907 before). The pmirror's degeneration also took THD at 8 µA from −41.6 to
  −43.5 dB at ss_hot (`thd --at ibias=8u`, schematic).

## 105. The degenerated units left the pc sink 103 mV short at ss_cold
- Seen: `signoff sim signoff/tobresonread_levels.toml levels --at ibias=8u,12u` with the
  units degenerated (10 kΩ) and the cascodes as before: pc_sink −103 mV at ss_cold and
  12 µA, −79 mV at ss_hot; bandwidth 5.3–6.8 MHz (`ac`, schematic).
- Cause: pg falls by I·R, and pc, taken 0.2 V under pg, with it; at ss_cold and 1.71 V pg
  was already only 0.42 V. The cascodes' V_SG (1.26 V at ss_cold, with 0.36 V of body
  bias) set how far under pg the line must sit.
- Fix: the cascodes 20/0.5, each in its own n-well tied to its source: V_SG falls by about
  0.1 V, so pc needs only 4 µA × 20 kΩ under pg (was 50 kΩ), and R is 7.3 kΩ. Same run after:
  pc sink 18 mV over its floor at ss_cold and 12 µA (as before the change), the pmirror's
  stacks 35 mV (ff_cold, 8 µA). The integrating capacitor XCD went from 14/14 to 8.5/8.5
  (0.48–0.51 pF, `op` of the levels deck) to follow the units' lower transconductance:
  bandwidth 22.4 MHz at ss_hot, the pmirror's loop 66.1° at ff_hot (`ac loop`, schematic).
  At 9/9 the model's bandwidth stood 11 % off the transistors' at ss_cold, because the
  pmirror's own pole (21 MHz) then set the read-out's bandwidth and its second-order fit
  misses a third pole; at 8.5/8.5 the model is within 6.8 % (`model`, schematic).

## 106. A cascode well tied to its source drew supply ripple into the input
- Seen: the psrr deck with 20 fF from the input cascode's source a5 to ground (an estimate of
  its own n-well's capacitance, which the schematic leaves out): 1.02 nA/mV at ss_cold
  against 0.83 without (`psrr --schematic`); 40 fF gave 1.23.
- Cause: a5 follows vdd, so a capacitance from a5 to the substrate draws j·ω·C·v_ripple
  out of the input unit's current, which the mirror then copies to z.
- Fix: all eleven cascodes sit in identical wells tied to their own sources. Each output
  cascode's well draws the same current from its own unit, which cancels the input's
  through the 1:10 ratio: with 20 fF on a5 and on each output source the same deck reads
  0.827 nA/mV at ss_cold, as without. Unequal wells would bring the first case back, so the
  drawing keeps them alike.

## 107. The error amplifier's source resistors too close to the ring's implant
- Seen: `signoff run signoff/tobresonread_analog.toml --only drc,lvs,pex` once XR3, XRFD and
  XR4 were drawn: psdm.1 (KLayout) at six places in ccii_ea and the same in the top, along
  the bottom of the resistor row.
- Cause: the row stood 0.6 µm above the ring's inner edge, which left 0.365 µm between its
  psdm and the ring's (0.38 µm needed).
- Fix: the row stands 0.7 µm above it; drc passes.

## 108. The nmirror's loop fell to 54° with 3 pF at x
- Seen: pm_nmirror 54° at ss_cold with 3 pF at x (`loop`), against 55°.
- Cause: the cascode line pc is fed from pg through XRPC's 60 kΩ and had no capacitance
  of its own to vdd, so it was not held to vdd at the nmirror loop's crossover.
- Fix: XCPC, a 5/5 pfet of about 0.2 pF from pc to vdd, drawn in the pmirror's vdd well
  right of the deep n-well, its gate bar 4 µm from d. pc reaches it on met2 inside the
  ring's right side over the n-well, crossing r once on met1. The route adds 0.08 fF from
  pc to d and 0.11 fF to r in the pmirror's extraction.
  `signoff sim signoff/tobresonread.toml loop --corner ss_cold --at cpad=1p,3p -j 2` on the
  extraction: pm_nmirror 68.1° with 3 pF and 70.7° with 1 pF (69.2° on the schematic with
  3 pF), pm_pmirror 67.6°.

## 109. The flow ran past its 40 minutes on one thread
signoff hands its command benches NUM_CORES=1 and OMP_NUM_THREADS=1, and flow/run.sh passed
NUM_CORES on to the flow scripts, so OpenROAD ran on one thread. Pin access alone took 8 to
10 minutes and runs three times (global route, detailed route, and again after the
antenna diodes). On a shared machine `signoff sim signoff/osc_track.toml flow` stopped at
the bench's 40-minute limit in the detailed router's second iteration. Fix: the flow takes
FLOW_THREADS (half the cores by default, every core under `make test`). On four threads
of the same shared machine it took 29.9 minutes, with 0.682 ns of setup slack at the slow
corner, 0.124 ns of hold slack at the fast one, no router or GDS violation and 10194
cells. Run: `signoff sim signoff/osc_track.toml flow` of 2026-12-24, before and after.

## 110. The loop bench took most of CI's logic time under Icarus
The twelve cases of the loop bench need about 11 µs of Icarus per clk_ref cycle, some
70 CPU-minutes in all. On three cores of a shared machine the bench stopped at its
30-minute limit with three cases still to start. Fix: the loop bench runs under Verilator
(the reset test stays in Icarus). Both draw $dist_normal by the standard's algorithm, so
every case prints the same figures. With the logic fault lock_2v_s1 reads −43.5 ppm and fails.
Run: `RTL_JOBS=2 signoff sim signoff/osc_track.toml rtl` of 2026-12-24, 2.9 minutes.

## 111. The crossings with the pad and the reference
The noise bench with 3 pF at x and the thd bench, each at ibias 8, 10 and 12 µA, were run
once on the extraction of the redrawn top at the five crossings of note 36 (a scratch
configuration beside the main one's corners, not committed). Noise reads 1.86 pA/√Hz at
worst (ss with low R and C, 85 °C, 12 µA) and 1.85 at ff with 1.71 V and 85 °C; THD
−43.2 dB at worst (ff at 1.71 V and 85 °C, 8 µA). No case missed, so none became a row.
Runs: `signoff sim` of the noise and thd benches on the extraction of 2026-12-24.

## 112. The flow stopped or timed out under make test
- Seen: two clean-clone runs of `bash .ci/run` on 2026-12-24. In the first, with the
  configurations side by side under `make -k -j 2`, the flow stopped after the floorplan
  ("No rule to make target 2_1_floorplan.sdc"). In the second, after the fix below, it ran
  beside the main configuration and passed its bench's 40 minutes at the last step.
- Cause: the flow scripts' make inherited make test's MAKEFLAGS (-j and -k) and ran its
  stages out of order. Beside the main configuration's ngspice runs on six cores, the
  flow's eight threads shared the machine, and the detailed router ran twice as long.
- Fix: flow/run.sh runs the flow without its caller's make flags, and `make signoff` runs
  the four configurations one after another, each on every core.

## 113. osc_gain's gain drift under mismatch
- The pairs' gates sit at a diode's level through 1 MΩ of poly, and a constant-gm bias over
  the same poly sets gm to 4 ln 4 / R_B in weak inversion, so the gain of the two stages
  (60 kΩ, then 100 kΩ against 400 kΩ to vss) is a ratio of poly resistances.
- The drift still misses under mismatch: 0.54 dB at mean + 3σ of 30 samples at tt against
  0.2 (row osc_gain_drift_mismatch). The constant-gm core's own offsets add a voltage that
  does not scale as n U_T ln 4 does, so its gm drifts with temperature by a random amount.
  Not mended; it is listed in signoff/pending.
- Without mismatch: gain 39.1–40.1 dB at 1.37 MHz, drift 0.08–0.14 dB, lag drift 0.67–0.74°,
  input noise 17.2–21.0 nV/√Hz, fold ratio 0.070–0.196, 38.6–60.6 µA. Run: `signoff run
  signoff/osc_front.toml` of 2026-12-24 (schematic).

## 114. osc_comp: the dither's current and its crossings
- V_t is 1.25 µA through six units of R_L a side, the current a quarter of one pb finger.
  A narrow pb copy drifted with temperature; one finger of pb's own geometry, divided by
  four equal long fingers, holds the ratio better, but V_t/R_L still spreads 1.7–1.8 % over
  −20 to 85 °C against 1 % (row comp_vt_drift): pb follows the read-out's bias, not R_L.
- `.options temp` in a bench is overridden by the header's `.temp` line, so a bench that
  sweeps temperature sets `.temp` after the header.
- A level stage (an lvt pfet like the mirror's load, over half an nb unit) replaced the
  first output inverter, so the mirror's drains sit alike at the trip; the systematic
  offset fell, and the delay is 8.3–9.7 ns at 5 mV overdrive.
- Not met and listed in signoff/pending: crossings lost 11–14 % against 10 (the delay
  against the noise's crossing interval), V_t 6.5 mV at ss_hot against 6, offset 13.3 mV at
  3σ against 10 (the preamp's 16 µm² inputs and the later stages), 40.8 µA at ff_hot
  against 40.

## 115. osc_dac: one step is more than 0.1 % of the drive below code 1000
The drive is linear in D, so one step is 1/D of the amplitude: 0.098 % at 1023, 0.111 % at
900, 0.143 % at 700 and 0.195 % at 512 (every corner). The loop's operating codes at tt
are 668–690, so one step there is about 0.15 %, against the row's 0.1 %. Not mended; it
needs the operating code above 1000 (the AGC's target and the ranges) or a finer step, and
is listed in signoff/pending. Without mismatch every step is within 2·10⁻⁵ LSB of ideal and
the full scales read 9.96, 1.99 and 0.327 mV at tt. Run: `signoff run
signoff/osc_front.toml` of 2026-12-24 (schematic).

## 116. Icarus under d_cosim left its outputs at zero
ngspice's d_cosim ran a Verilator build of a small counter (`ngspice vlnggen`) as
expected, the first node of a vector port being its most significant bit. With Icarus
(simulation="ivlng" and the vvp file as its argument) the library and the design loaded,
but every output stayed 0. The loop run in ngspice (not built yet) is planned on Verilator.

## 117. CI's time with the front-end's blocks
`make signoff` runs two lanes side by side: the analog configurations one after another
on five cores (tobresonread_analog, tobresonread, tobresonread_levels, osc_front), and
osc_track beside them with its flow on three threads. A clean clone with an empty HOME
(`bash .ci/run` of 2026-12-24, 8 cores) took 62 minutes: tobresonread_analog and
tobresonread_levels under a minute each, tobresonread 29, osc_front 32 and, beside them,
osc_track 21. That is over the specification's 30 minutes. The longest single run is the
osc_dac bench's sweep of all 1024 codes, 25 CPU-minutes at ff_cold.

## Open against the architecture's targets (not rows of the specification)
All on the extraction, `signoff run signoff/tobresonread.toml` of 2026-12-24.
- Noise 1.71 pA/√Hz at ff_hot against the 1.5 target (1.85 with 3 pF at x and 12 µA).
- b carries 28.5 fF of wiring against its 20 fF budget (notes 19, 93); the nmirror's loop
  keeps 66.0° and THD holds its rows.
- The transimpedance peaks by 0.58 dB at ff_hot (0.09 dB before note 105): the pmirror's
  own pole now sits near the read-out's bandwidth.
