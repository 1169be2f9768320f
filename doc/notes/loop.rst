Loop bench
----------

Preset vint corrected through the fitted gain
   The loop bench set vint from the tuning fit and corrected it once by the frequency of an open run
   of the core, divided by the fitted gain. The fit runs at a 10 ps step and reads the ring about
   0.75 % slow against the core at 2.5 ps, so the correction was 14 mV, and the gain's error of a few
   per cent left the lock run 214 ppm off frequency at its start (loop bench at typical, schematic, a
   two-cycle run). That is 0.4 mV of vint, as much as the 300 ps phase step moves it, so the loop
   would have settled a frequency step as well. The open run now measures the frequency at the
   preset vint, and the reference runs at that frequency over N: the preset is then the lock value,
   and the bench locks within the fit's error of 2 GHz.

Frequency still settling when the loop closed
   In the first 80 ns after start the ring's frequency creeps up by about 0.3 %, the last 100 ppm of
   it between 40 and 80 ns (oscillator with its loads at typical, schematic, band 5 at a fixed
   control, 10 ps step); the bias nodes stay within 10 uV meanwhile. The loop closed at 40 ns and
   the open run measured 40 to 50 ns, so the loop took the rest of that creep as a frequency step.
   The loop now closes at 70 ns, and the open run measures the same window, 60 to 70 ns, as the lock
   run's open part. The cause of the creep is open.
