foyerpump release of the logic's reset after a short sleep
.include ../circuits/foyerpump.spice
.include sleep_entry_logic.spice
.include ../circuits/wake_count_digital.spice
* The logic is the sleep entry deck's stand-in, which raises SLEEP for two cycles at t_sleep.
* The TEG sits below V_wake until the step, so the harvester sleeps for 12 cycles and is woken
* by VIN; the deck reads VLOG at every rise of RUNL (benches/release_levels.py).

.param voc=2.0
.param voc_asleep=0.5
.param period={1/60k}
.param ramp=20u
.param t_sleep=1.6m
.param t_voc_step={t_sleep+12*period}
.param t_stop={t_voc_step+1.5m}
.param ref_cell=0

* TEG below the window, then stepped up
vteg teg 0 pwl(0 {voc_asleep} {t_voc_step} {voc_asleep} {t_voc_step+1u} {voc})
rteg teg vin 100k

.include release_top.inc
.end
