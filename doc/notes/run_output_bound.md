# RUN's path to the outputs against its delay bound

## Seen

With every asynchronous input bounded by set_max_delay -ignore_clock_latency, the first slack run on
the registered outputs gave a setup slack of -3338.8 ns at the slow corner, on the path from `run`
through the output gating to `sns`.

## Cause

The outputs were forced to their reset values by RUN through gates after the output registers,
because in Icarus the reset synchroniser sees no falling edge while RUN is low from time 0. That
gating made RUN a port-to-port path, and OpenSTA subtracts the output's external delay (20% of the
period) from a max-delay bound to an output port.

## Fix

The gating was removed, so every output comes straight from its flip-flop, and RUN reaches only the
reset synchroniser, which clears the output registers at once. The reset test lets RUN settle from
unknown to low 1 ns after power-up, as the detector's output does, and that falling edge clears the
synchroniser before the first clock edge. The other benches hold RUN low over at least one clock
edge before they look at the outputs.

## Run that shows the fix

`make flow` with the final RTL and constraints: worst setup slack 5.2303 ns at the slow corner and
9.3637 ns at the fast corner, and `make logic` gives unknown_outputs = 0 on the RTL and on the routed
netlist.
