Switch paths and phase feeds above their wiring estimates
=========================================================

Seen: the resistance extraction of the drawn array (``make rextract``,
doc/layout.rst, section "Resistance extraction") gives 6.5 Ω of wiring for a
conducting pull-up and pull-down pair in each cell, 0.21 Ω for the array,
against the 2.2 Ω and 0.07 Ω estimated from the spines. Each phase line's
corridor feed is 20.3 Ω against 12.2 Ω. The buses and straps stay within
their estimates or below them.

Cause: the estimates counted the metal2 spines and the feed's metal1 only.
The via2 at each slice tab is 1.6 µm by 0.4 µm with 4 cuts (0.85 Ω), the
via2 and via3 at each supply zone add 0.43 Ω, and the metal2 bar across the
fingers adds about a third of its length resistance. Each phase feed lands on
its line through one via1 cut and one via2 cut, 7.9 Ω together. Hand sums of
these parts from the drawn geometry agree with the extraction within 0.2 Ω.

Fix, in part: each corridor feed now lands on its line through cut arrays the
width of the feed (layout/pa_array.tcl, feed_tap), which passes DRC in both
decks and LVS, and a second resistance extraction gives 14.0 Ω to 14.7 Ω
for the four feeds. A via2
row along the switch spines under the slices was tried as well, and Magic's
rules refuse it (capm.8, via2 at least 0.1 µm from capm), so the tabs stay as
they are. pa_core still has 12.2 Ω feeds and no switch wiring, so the
schematic runs carry less resistance than the drawn array. The tab and zone
vias are about 2.3 Ω of the 4.3 Ω that a pair has above its estimate, and
wider via arrays there and at the feed landings would remove most of that.
The extracted figures then go into pa_core and the power bench is rerun.
