* Search logic stand-in for the sleep entry deck
* It holds the logic's reset values and raises SLEEP for two cycles at t_sleep, which is what a
* search with no trip leaves on the pins. Its clock load is left out, because the clock stops asleep.

.subckt mppt CLK RUN CMP OV TEST TSENSE MSEL1 MSEL0 SER1 SER2 SER3 SNS RST TST STOP SLEEP VLOG VSS

* reset values: M = 2, integrator in reset, sensor off
eser2 SER2 VSS VLOG VSS 1
erst RST VSS VLOG VSS 1
rser1 SER1 VSS 1k
rser3 SER3 VSS 1k
rsns SNS VSS 1k
rtst TST VSS 1k
rstop STOP VSS 1k

* sleep request
bsleep SLEEP VSS v = v(VLOG)*(time > t_sleep)*(time < t_sleep + 2*period)
.ends
