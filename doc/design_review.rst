Second review of the plan
=========================

Cases found by reading the plan and the specification (nothing was simulated in that
review), as entered by the project. Each case that held for the plan is written here in
the project's words, with what became of it.

Case 1: the drawn top is never compared or extracted
----------------------------------------------------

The plan listed only the five leaves as cells and drew the top in the same script, so the
post-layout benches would join the extracted leaves through the hand-written top cell.
A drawn top that swapped two lines (nb and ncas, say) or shorted r to a neighbour would
pass every row, since nothing would read its wiring, and the capacitance of the routes on
x, d, r and the bias lines would be missing from the benches. The x loop's phase margin
depends on the capacitance on x, which the plan budgets at 0.25 pF with its wiring.

The case holds. Rule for the layout issue: the top cell tobresonread gets its own layout
key and is compared with cells/tobresonread.spice, and every post-layout bench runs on the
extraction of the whole drawn read-out, not on extracted leaves joined by the schematic
top. Nothing is drawn yet, so the case is open and stands in signoff/pending as
layout_tobresonread. Two things in the present benches bear on it: the loop bench
(benches/loop.py) wires the five leaves itself to open its loops, so on an extracted top
it will need the loops opened in that extraction; and the levels, thd and offset benches
read device quantities by their schematic names, which an extraction renames.
