Tune path
---------

Quiescent current and slope tied together
   In the transconductors the output mirror copies the sense-side pair current, so the quiescent
   itune is k It and the slope is k / (R_D + 2/gm). Keeping both at their values (226 uA and
   0.245 mA/V a cell) fixes It (R_D + 2/gm) near 0.9 V, while R_D of ten times 2/gm needs
   It R_D of at least ten times 2 n Vt, about 0.9 V at 125 C even in weak inversion. No pair
   size meets both. The fix is a 25 uA source into the output mirror's input (MS1, a copy of the
   bias_gm diode), so only 34 uA of the 60 uA tail is mirrored, and the mirror rises to 1:6.6. With
   a 160 um pair and 23 kOhm, R_D is 11.3 times 2/gm at 125 C and 16.4 times at -40 C (DC sweep of
   the cell with R_D doubled, typical models).

Offset sink out of headroom
   The first offset current was an NMOS sink on the sense node. The sense node sits near 0.45 V at
   125 C, the sink's degeneration took 0.2 V, and the sink left saturation: 6.3 % of the signal
   current went into its drain instead of the mirror, and the slope fell 10 % from -40 to 125 C.
   A sink on the PMOS mirror's input was tried next and has the wrong sign: it adds to the diode
   current, and pgate fell to 0.24 V. The offset is now a PMOS source into pgate, with 0.55 V
   across it at vdd25 = 2.375 V.

Mirror gain drift
   The 20 um by 0.5 um sense mirror lost 4 % of its small-signal gain, because the diode side
   carries its own gds and the copy is held by the cascode, and the loss grew with temperature
   (0.93 at -40 C, 0.91 at 125 C with the offset sink still in place). At 1 um length the NMOS
   mirror's gain is 0.96 to 0.94. A 4 um length would give 0.97 to 0.96 but puts about 8 pF on the
   sense node, a pole near 3 MHz, so 1 um stays. The slope still fell 8.1 % from -40 to 125 C
   against 2.4 % for I0 (bias_gm bench, typical): R_D's rppd gives 3.0 %, the pair's 2/gm 2.5 % and
   the two mirrors 2.9 %. 15 % of R_D (3.5 kOhm) is now rhigh, whose negative slope cancels the
   rest, and the slope falls 2.6 % (0.246, 0.245 and 0.240 mA/V at -40, 27 and 125 C). The price
   is a wider process spread of the slope, about 2 % more at the resistor corners, which the gain
   trim absorbs, while a drift over temperature is never trimmed.

vret left unfiltered
   vret also takes the proportional pump's dummy currents, whose idle mismatch and full 100 uA steps
   during a pulse need a low impedance. A series resistor of the size that puts a pole below 10 kHz
   would move vret by volts, so the filter of vcm was not repeated on vret. With idle pumps 1 V on
   vdd12 reaches vprop - vret as 5 uV at 10 kHz, 0.5 mV at 1 MHz and 2.8 mV at 10 MHz, but vret
   itself carries 0.56 V at 1 MHz and 0.39 V at 10 MHz, and the pair turns that common-mode step
   into output current through its tail capacitance: 2.4 uA/V of itune at 1 MHz and 6.6 uA/V at
   10 MHz (AC run of cp_prop, cp_int, gm_prop, gm_int and bias, typical). A filtered vret needs a
   buffer that sinks and sources the dummy currents.

Oscillator bench without its vdd33
   The corners now set vdd33, and signoff rejects a deck that never uses a parameter its rows set,
   so the oscillator bench failed before simulating. The bench names its vdd33 supply.

Time-step floor at 125 C and low supplies
   With the rhigh share in R_D placed on the tail_ref side, the oscillator bench stopped on the
   time-step floor at 1.75 ns (typical models, 125 C, vdd12 = 1.14 V, vdd25 = 2.375 V) and at
   1.92 ns (slow corner), naming the bias core's Q1. Every bias node sat at its operating point
   until the stop, the same decks ended at 1.75 ns ran through, and with the rhigh replaced by an
   rppd of equal value the slow deck ran, so the r3_cmc rhigh in that position upset the step
   sequence and not the circuit. A wider rhigh (4 um by 10.1 um) failed the same way. With the rhigh
   on the tail_in side of R_D the slow corner runs, but typical models at 125 C and low supplies
   (a crossing no row runs at typical) still stop at 1.75 ns. This is a simulator hazard, not a
   fix, and it is open.
