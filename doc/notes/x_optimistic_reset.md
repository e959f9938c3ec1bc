# Registers without reset hidden by X-optimistic code

## Seen

Deleting the reset value of the held stage count (`held <= 2'd1`) passed the reset test, the
testbench around the model and the directed bench. The reset test ran for 20 cycles after the
release with every input low.

## Cause

The stage-count decode was a case statement whose default returned 111, and the output logic was a
chain of if statements on the state. An unknown register took the default or the else branch in
simulation, so the outputs stayed known. The reset test also ended before the hold that follows a
search with no trip, the only place where the unknown M would reach the outputs.

## Fix

The decode is now a plain bit mapping of the stage count, and every decision of the next-state logic
and of the output registers is a conditional operator, which passes an unknown on. The reset test
(`tb/mppt_reset_tb.sv`) now runs from power-up over a whole 1024-cycle frame whose search never trips,
then a test-mode entry in the next search, the search after it and RUN falling again. It counts every
unknown output bit at each clock edge, a quarter cycle after it and on any output change, and it
runs on the RTL and on the routed netlist with the kit's cell models. A first search with no trip
straight after reset was also added to the directed cases.

## Run that shows the fix

`make logic` on the final RTL prints unknown_outputs = 0 for the RTL and for the routed netlist of
`make flow`. The mutant held_no_reset gives 10653 unknown output bits in the reset test and fails the
testbench's first search with no trip (`python3 tools/logic_mutants.py`). The search note lists every
mutant tried.
