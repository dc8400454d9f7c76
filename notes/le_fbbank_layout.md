# le_fbbank layout: failures met

## Tie-ring corners closer than the pSD space
The substrate ring is four ptap1 strips per group whose ends stop short of the crossing
strips, so the PCells do not overlap, and their Metal1 is joined by drawn bars. With the strip
ends 0.3 um apart, the PCells' pSD (0.03 um beyond Activ) left gaps of 0.24 um: six pSD.b
errors (0.31 um), one at each corner. Fix: the ends 0.4 um apart (pSD gap 0.34 um).

## The bench's own temperature
The block deck first carried `.temp 27` beside its tt model lines, to run alone; signoff keeps
a deck's .temp after its own, so three corners ran at 27 C and gave no value. Fix: no .temp in
the deck (signoff sets each corner's).
