Crossings
---------

Figures are from the design runs of ``make crossings``'s benches on the schematics (2026-12-23).

Pump bench's tuning fit at the cold crossings
   The fit sweeps every band at mid control and measures each in a 3 ns window that must hold three
   falling edges. At slow_cold band 13 runs at 0.94 GHz and at fast_slow_passives band 15 at
   0.91 GHz, so each window holds two and the bench stops before the static phase error, the spur
   and Icp R_p, although only the band nearest 2.0 GHz (band 2 at slow_cold) is used. A hand run
   of the slow_cold sweep deck shows every band running. The fit now counts the half-period
   crossings of ramp1 - ramp3, five in 3 ns at 0.86 GHz, and the pump bench ran at both crossings.

Time-step floor at 125 C and low supplies, at Qdu1
   The pump bench's control run at slow_fast_passives (band 6) stopped at 1.93 ns, and the osc
   bench at fast_slow_passives's process and passives with 125 C and low supplies stopped at
   1.71 ns, both on a time step too small in osc_core's dump transistor Qdu1 during the ring's
   start. Both decks run with a 2.5 ps largest step in place of 10 ps, the ring oscillating (band 6
   at 1.974 and 2.109 GHz, band 0 at 3.01 GHz). The tuning fit repeats such a run at 2.5 ps, and the
   pump bench then ran at slow_fast_passives. The osc bench keeps its 10 ps step, since its run at
   that process and passives with 125 C and low supplies is not a sign-off corner; the stop stays
   listed.

Qf4 over its rating at the cold crossings
   The osc bench's stress margin at Qf4 is -0.315 V at slow_cold, -0.293 V at fast_slow_passives
   and -0.038 V at slow_fast_passives. The slow_cold margin is below the fast corner's -0.299 V,
   the least of the sign-off corners. Qf4 has no fix yet (R3-4).
