Measurement benches
-------------------

Slow settling of the tune path
   The first drift bench stepped vint every 3 ns and read the frequency in the last 2 ns, and the
   readings were still moving by 1 to 2 % at the end of each window. After a control step the ring
   settles in two stages: a few nanoseconds for the transconductor and the tail, then a tail of
   about 10 ns at -40 C (3 ns at 125 C) from the self-heating of the HBTs (their thermal nodes rise
   by 3 to 3.5 K and the kit's thermal time constant is about 5 ns) and from the cascode bias of
   gm_int, whose pcas node drifts by 16 mV over 30 ns. A band step settles in two or three cycles.
   The bench therefore holds each control level while the bands are stepped under it: 12 ns of
   start-up, 8 ns after each level change, and for each band 1 ns to settle and two periods of the
   longest period that band can have (band 15 runs at 1.12 GHz at slow and -40 C). The residual
   error is estimated at 0.3 % of frequency at -40 C, about 6 mV of vint at 1 GHz/V (drift bench,
   typical, schematic; single 40 ns steps at 2.5 ps). Two schedules with different band windows
   gave vint_margin_v of 0.116 and 0.113 V at typical.

Oscillator bench rejected for vdd33
   The locked rows range_low_fast_hot and band_overlap_fast_hot set vdd33, which no block of the
   oscillator bench uses, and signoff refused the deck. The deck now states the 3.3 V supply, which
   feeds only the regulator, with nothing on it until the regulator is in the bench.

Kv/f0 falls by half over temperature
   The drift bench at typical (schematic) gives Kv/f0 of 0.709 per volt at -40 C and 0.351 at
   125 C in band 6, a ratio of 0.495 against the 0.85 to 1.15 of row gain_drift, and 0.424 at slow. The transconductors'
   reference currents and the oscillator's centre current still come from the delta-Vbe core. The
   fix is the ratio design of the tune path.

Devices over their ratings
   The stress margin (the rating less the largest collector-to-emitter voltage of each npn13G2, or
   the largest voltage across any two terminals of each MOS, over the whole run) is -0.519 V at
   typical and -0.756 V at fast (osc bench, schematic), and -0.632 V over the drift bench's runs at
   -40 and 125 C with typical process and supplies. Over their ratings are osc_core's level npn Ql
   (Vce 2.02 V at typical, 2.26 V at fast), the lv PMOS Mb2 (1.60 and 1.70 V drain to source), at
   fast the pull-up npn Qpd (1.75 V), and the reset follower of ramp4, Qf4 (1.70 V at typical, 1.79 V
   at fast), whose emitter `start` holds low while its collector sits at vdd25. The fixes of Ql, Qpd
   and Mb2 are those of the review of the first loop. Qf4 needs its own.

Mismatch samples of the pump bench
   Each sample of the pump bench repeated the tuning fit and the spur run, which its row does not
   judge. At typical these cost 73 s (fit) and 96 s (spur run) of the 290 s of a nominal run, so the
   ten samples now skip them and hold vint at vcm, which saves about 28 minutes of CPU per sign-off
   run (pump bench, typical, schematic).
