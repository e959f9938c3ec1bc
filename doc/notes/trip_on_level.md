# Trial tripping on a comparator that is already high

## Seen

The search took the synchronised CMP as a level. With the RTL before this fix, the directed cases of
the logic testbench (`make logic`) gave M = 1 and no STOP when CMP was held high in every trial, after
a search of 68 cycles where 192 are expected. With CMP held high at M = 1 alone, or rising just
before the release edge at M = 1, M = 1 won with count 2 where M = 3 should. Below the sense window a
comparator stuck high, or an integrator whose reset fails, would keep the pump at M = 1 every frame
with STOP low, and the pump would drain the cell.

## Cause

A trial ended on the first edge at which the second synchroniser flop was high. For the first two
counts that flop still holds samples from the settling cycles, and a CMP that never falls after the
release is taken as a trip at count 1 or 2.

## Fix

A trial now trips only on a rise of the synchronised CMP between two samples taken at or after the
release edge. A third flop (`cmp_last`) holds the previous synchronised sample, and rises are taken
from count 3 on. A trial whose CMP is high at the release counts as no trip, so a comparator stuck
high gives STOP. The search note gives the rule in full.

## Run that shows the fix

`make logic` on the final RTL: the directed cases "comparator held high" (STOP, M kept, 192 cycles),
"comparator held high at M = 1 only" and "comparator of M = 1 rising before the release edge" (M = 3
held, 165 cycles) pass, with 0 failures in all. The mutant trip_on_level, which restores the level
rule, fails 6 checks.
