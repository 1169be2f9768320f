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

Transistor run over 30 minutes a corner
   With KLU and `xtrtol` the lock run takes every step at the 2.5 ps limit (400 steps a nanosecond,
   none rejected), so its CPU is set by its length: 192.6k steps and 2103 s at typical at 10.9 ms a
   step, 2005 s at slow at 10.4 ms (loop bench, schematic; a two-cycle run at typical measured 9.3 ms
   a step on a less loaded machine). Closing the loop at 70 ns rather than 40 ns costs 12k steps, and
   the open run is 70 ns. The corners are over the 30 minutes of the architecture's budget, so the
   two-run route is due; it is not built yet.

Model agreement at typical
   The first comparison at typical gave 66 % (vint's change -0.58 mV in the transistors, -1.48 mV in
   the model). The model's oscillator gain came from a tuning read-out that gave 0.68 GHz/V, which
   also pushed the trim to code 31. With the corrected read-out (1.05 GHz/V) the model at the same
   code follows the same transistor trajectory within 5.6 % of the step in phase and 8.8 % of its
   largest vint change, with a static offset of 8.4 ps. The bench at typical is yet to be rerun with
   the presets of the corrected read-out (code 14).
