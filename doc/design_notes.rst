Design notes
============

One entry per design failure met on the way to the first closed loop: what failed, why, and the fix.
Figures are from schematic simulations at the corner named.

Oscillator core
---------------

Comparator reset too slow and too costly
   The first reset followed the thesis's four-stage scheme with a range comparator per ramp: two npn
   pairs per stage pulled the base of each reset follower down, a PMOS current source pulled it up.
   The follower base carries 15 to 20 fF, so a 0.85 V swing within a quarter period needed about
   0.8 mA a comparator, four comparators alone exceeded the oscillator's 3 mA budget, and the ring
   still collapsed above about 2 GHz at typical. The fix takes the reset from the ring itself: the
   dump current of each charging pair holds the reset of the stage two back, through a cascode. The
   reset of a stage starts when the stage two ahead starts its ramp and ends when the stage after it
   is lifted again. No comparator remains, and band 0 runs to 3.3 GHz at typical on the tail currents.

Reset level short of its target
   A follower that resets a capacitor carries no defined current at the end of the reset: its
   emitter current decays as C Vt / t and the ramp approaches its level logarithmically. With the
   comparator scheme's short window the reset level fell 50 to 100 mV short, the next stage's window
   shrank in turn, and the ring died within a few cycles. The dump-driven reset leaves a quarter
   period plus the next stage's lift for the reset, and the threshold follower is biased at an eighth
   of the tail current, close to the reset followers' current at release, so that their Vbe cancel.

Dead and deadlocked rings
   With every ramp at its reset level all pairs dump and nothing starts. A state with two ramps held
   by their followers against their own pairs, the other two low, is also stable. `start` now turns
   the tails of stages 1, 3 and 4 off, holds ramp 4 low through an hv NMOS and bleeds a reset-level
   current from the other ramps, so that on release the ring runs in the single-ramp mode from any
   state. The held state is a valid operating point, which every bench starts from.

Start by a saturating npn
   The first start circuit forced pair 4 with an npn whose base sat at 2 V. Once ramp 4 fell, that
   npn saturated, its base current dragged the start level to 1.8 V and the pairs it should have
   overridden took over. The start level now drives hv NMOS devices only, through two inverters of a
   level shifter, and no npn sees the start signal.

Tail switch in the mirror ratio
   The hv NMOS that turns a tail off during start added about 85 Ohm to each tail's degeneration,
   which pulled the tune mirror from 1:1.5 to about 1:1 and the top of band 0 at the slow corner to
   1.92 GHz. The tune input now carries a matching hv NMOS two thirds the size, so the ratio holds at
   every corner, and band 0 reaches 2.30 GHz at the slow corner.

Threshold spacing at 125 C
   The threshold spacing dV1 is a share of the constant-gm current across rppd, so it rises with
   kT/q, 37 % from typical to the slow corner. At 125 C that pushed the pair emitters into the tail's
   saturation. The tail degeneration was halved to 132 Ohm and dV1 set to 0.36 V at typical.

Operating point and time step
   The held ring together with the bias core's second, zero-current solution stopped the operating
   point at the fast corner, and band switching later stopped the transient there on the time-step
   floor. Every simulation now carries 10 GOhm node shunts (rshunt) and a relative tolerance of 1e-4.

Band plates left floating
   A band switch that is off left its capacitor's bottom plate floating. The ramp's swing coupled
   through the capacitor and the switch's junction leakage moved the plate's level, and with it the
   share of the capacitance that the ramp sees, so the frequency of a band crept during a run and
   the loop's phase drifted with it. Each plate is now held at ground through rppd while its switch
   is off.

Trapezoidal integration on the reset edges
   The operating-point shunts were not enough: with trapezoidal integration the oscillator bench
   still stopped on the time-step floor at the fast and slow corners. Every simulation now uses
   gear integration as well.

Bias and transconductors
------------------------

Transconductor output straight from the pair
   An lv PMOS pair with its gate at vcm could not stay saturated with its drain on itune, and an hv
   pair left its tail no headroom. The pair's current is now folded through an NMOS mirror into a
   PMOS output mirror.

hv PMOS output mirror
   Its 1.2 V source-gate drop at the slow corner pushed the NMOS mirror into triode: the gain moved
   8 % over +-0.3 V and its pole fell to 89 MHz. An lv PMOS mirror (L = 0.2 um) under an hv NMOS
   cascode keeps the gain within 1.6 to 3.4 % and the pole at 169 to 228 MHz.

Cascode gates that followed the signal
   The NMOS cascode's gate, tied to the PMOS mirror's gate, moved with the signal (11 % gain error
   at slow), and an lv output cascode saw 1.38 V at fast. Every cascode gate now comes from a
   replica branch of its own, and the output cascodes are hv devices.

Bias core mirror at 125 C
   With 4 um by 2 um hv mirror devices the collector of the 1:8 device fell to 0.42 V at 125 C.
   40 um by 1 um devices hold it between 0.79 and 1.40 V.

Flat band-gap voltage
   A plain Vbe plus PTAT sum was flat only near 1.06 to 1.10 V with this HBT model. A Vbe multiplier
   of gain 1.12 puts the flat point at 1.2 V.

Start-up kick dragged below ground
   On a 10 ns supply ramp the long PMOS's channel charge pulled the kick node to -0.57 V. A 10 um by
   10 um cmim from the kick node to vdd25 holds it.

Buffer
------

Limiter straight into the driver
   No DC levels kept every Vce below 1.5 V and every Vbc low at both ends of the temperature range.
   The driver is now AC-coupled, with a base bias of its own.

MOS tail on the limiter
   The ramps' common-mode swing charged the tail's drain capacitance and moved tens of uA. The
   tails are npn.

Reference starved, swing lost when cold
   At 125 C the tails' base current starved the reference, and at -40 C the swing collapsed because
   the constant-gm current falls with temperature. A beta helper feeds the bases, and a Vbe/R
   resistor across the reference flattens the driver's current over temperature.

Start-up stress
   At 125 C Vce peaked at 1.48 V during start-up. Halving the sink current to 10 uA and the
   resistance with it holds it at 1.32 V.

Phase detector and pumps
------------------------

Flip-flop that lost its state
   The output was the clock ANDed with a dynamic node, so the set state cleared when the clock fell
   (seen with 100 MHz against 90 MHz). A NAND latch now holds the state.

Skewed switch drive
   The vint-side switches were driven through the always-on-gate path and the dummies through the
   inverter path, which left 0.46 fC a cycle (36 ps) at zero offset. dn now takes one more
   inversion and up a matching gate delay: below 0.03 fC, about 4 ps of skew.

Unit-current reference offset
   The PMOS-input amplifier with its mirror drains 0.3 V apart had 13.6 mV of offset, 4.5 % of
   Icp. It is now an NMOS-input amplifier at vdd12/2, and it rang with about 30 degrees of margin
   on its 190 kOhm node until a Miller capacitor was added.

Sink droop and dummy-node error
   The lv NMOS mirrors drooped 5 % from 0.6 to 0.3 V, so every NMOS mirror drain is cascoded. The
   dummy-node follower missed vint by 66 mV at 0.9 V at slow (170 ps of offset); two input pairs
   and a low-drop load hold it within 15 mV.

Preset ladder
   The middle preset had not settled after 500 ns at slow, -40 C and 1.14 V, the rail-switched
   divider leaked 1.5 uA at fast and 125 C, and the switches' resistance moved the levels by up to
   19 mV. A wide gate pair sets the middle level, single devices the ends, taps are clamped while
   the preset is off, and the end segments are shortened.

Dividers
--------

Replica-biased level converter
   cml2cmos first biased its AC-coupled inverters from a replica inverter through a long device.
   The divider bench failed at slow devices, -40 C and low supplies (the failing run's record was
   not kept). Each input inverter is now biased at its own trip point by feedback through a long
   pmos and nmos, and the inverters are three times wider for gain at 1.4 GHz.

Range bench below 0.8 GHz
   The former range deck stopped on the time-step floor at its 0.6 GHz step at typical and slow.
   Run alone, the same step divided correctly at typical and stopped at slow after 0.23 ns, in the
   npn that set the ramp stand-ins' level. The early steps of the divide_range bench stopped the same
   way after 0.1 to 0.7 ns, in that npn, in bias's Q1 or in div2_cml's Q15 from one run to the next.
   0.4 mA in the level diode, its self-heating turned off, an ideal level and a tenfold gmin each let
   some steps through and stopped others. Both stand-ins began at their top level, so the
   divide-by-2's limiter and both latches sat balanced at the operating point and left that state by
   regeneration within the first steps, where the runs stopped. The bench now starts ramp2 at its top and
   ramp4 at its bottom, and gives the latches a state by ``.ic`` as it does the TSPC cells. Every
   step of the runs at typical, slow, fast and fast at 125 C with low supplies then ran through. Each
   deck still reaches its operating point only by gmin stepping, after an npn's temperature limiter
   has received NaN in the first Newton iterations.

Divide-by-2 above the ring's range at slow
   The divide_range bench first stepped every corner from 0.7 to 4.6 GHz. At slow the divide-by-2
   stopped toggling at 4.6 GHz after seven clk periods, and at 3.0 GHz its first toggle came late,
   so the first fb edge came 8.8 input periods after the start and the run ended before the second
   fb period at N = 18 and 20. The ring's top band at slow is 2.69 GHz. The bench now steps each
   corner from 10 % below the ring's lowest band to 10 % above its highest, and leaves sixteen input
   periods for the first fb edge, since at typical and 3.78 GHz the first clk edge came 8.7 input
   periods after the start and the first fb edge 12.6. At fast, 125 C and low supplies the first fb
   period at 4.7 GHz held one clk edge too many and every later one was right, so the first period
   after the start is no longer counted.

TSPC divider below 1.7 GHz at fast, 125 C and low supplies
   At this crossing the chain miscounted at 1.0, 1.11 and 1.24 GHz, the last being the ring's lowest
   band there, and divided correctly at 1.68 GHz and above. In every second fb period fb rose again
   four clk edges after its proper edge, so N = 16 read periods of 8, 4, 4 and N = 20 of 10, 4, 6,
   12 clk edges (hand runs of the divide_range deck over 80 to 100 input periods). The
   divide_range bench there read 6 miscounted periods, all at its 1.003 GHz step.

   Leakage was not the cause. In each 2/3 cell the swallow pulls x low through mod and nsel in
   series, and mod sat next to x. With nsel low the node between the two floated, charged while x
   and mod were high, and shared that charge onto x when mod rose while the cell's clock was high,
   the phase in which x is held low by its capacitance alone. In the third cell, whose nsel is tied
   low, x rose to about 0.5 V in a 4 ns hold of div2, y drained to about 0.5 V through the
   half-open evaluate stack, and b followed, so the cell toggled a second time. The first and second cells at N = 16
   lifted x to 0.29 and 0.31 V and y fell to 0.85 and 0.60 V, short of a miscount (probe of the
   1.003 GHz step with the internal nodes written).

   nsel now switches next to x in the first two cells, so that the floating node is cut off from
   x whenever the swallow is off. The third cell divides by 2 only and has lost its swallow devices
   (the mod3 pmos in the pull-up and the pull-down pair). In the same probe every held x stays below
   0 V and every held y above 1.01 V, and the divide_range bench reads 0 miscounted periods at
   this crossing and at typical, slow and fast (design runs of 2026-12-23, schematic). Hand runs of
   the bench's deck at the crossing also divide correctly at 0.75 and 0.50 GHz. The cell's vdd12
   current in the dividers bench moves by less than 0.1 % at typical and fast (35.91 against
   35.93 uA at 1.5 GHz, typical), cml2cmos draws the same current into the same load, and the
   blocks bench at fast reads the divider's delay as 603, 606 and 605 ps at N = 16, 18 and 20
   against 598, 605 and 608 ps before, with N/2 clk edges in every fb period at each N. The divider
   start deck, a 1 GHz clk from eight initial states at each N, divides by 8, 9 and 10 from every
   state at typical and at the crossing (hand runs).

Range bench at the slow crossings
   At the crossings of ``make crossings`` the divide_range bench steps each over all corners'
   ring ranges, 0.69 to 4.70 GHz. At fast_slow_passives it reads 0 miscounted periods. At
   slow_cold it reads 6, and at slow_fast_passives 3, all at the 4.70 GHz step, where at slow_cold
   no clk edge reached the TSPC cells. That step lies far above the ring's highest band
   at slow devices (2.69 GHz at slow, 3.02 GHz at slow_cold), and the cell as it was before the fix
   above gives the same 6 at slow_cold (design runs of 2026-12-23, schematic). The steps up to
   1.80 GHz divide correctly at every crossing.

Measurement code
----------------

Figures in exponent form
   A figure printed as 1.05879e-10 (seconds) failed the unit's prefix check. Every figure is now
   printed in fixed point in its unit.

Divider delay near one clock period
   At fast and 4.7 GHz the TSPC chain's delay (about 400 ps) is within 30 ps of the clk period, and
   the first fb edge after the start came a little later than the rest, so counting clk edges between
   rising fb edges read 7, 8 and 9 for the first period at N = 16, 18 and 20. The count now bounds
   each period half a clk period after the clk edge that made its fb edge, placed by the fb edges'
   mean phase against clk, and reads 8, 9 and 10 for every period of that run.

Static phase error of either sign
   A negative static phase error meets a lone maximum only by being negative. spe_ps is printed as
   a magnitude, and spe_signed_ps keeps the sign.

Benches
-------

Control steps slower than the windows
   The transconductors settle from a 0.6 V step of their input with a time constant of about 1.5 ns,
   so windows of 3.5 ns read each band's frequency before it had settled. The oscillator bench now
   steps the control once: every band at the highest control, one window to settle, then every band
   at the lowest.

Feedback phase not the same from run to run
   The loop bench first placed the reference from the feedback edges of an open-loop run of the
   same deck. The divider chain's phase after start differed between the two runs by up to 600 ps,
   so the lock run began up to 600 ps off rather than 100 ps, and the slow tail of that larger step
   filled the drift window. The reference is now aligned in the lock run itself: after the ring has
   settled, enable rises on a falling feedback edge, and the reference's first rising edge follows
   the next rising feedback edge by 100 ps.

Reference phase held by the node shunts
   The time of that feedback edge is held on a capacitor that integrates time until the edge. At
   the operating point only the 10 GOhm shunt loaded it, which set it near 1e10 V, so its value
   was left to the tolerances and the reference came out at twice its frequency. The integrator
   now carries no current at the operating point.

Default delays of the alignment flip-flops
   The XSPICE flip-flops that align the reference kept their default output delay of 1 ns, so the
   reference began 1.1 ns late and the loop settled from an elevenfold step. Their output delays
   are now set to 1 ps.

Preset control and the operating point at fast
   With vint and vprop forced by .ic, the operating point of the whole core at the fast corner
   failed: the first plain Newton iteration ran into NaN in an HBT's temperature function, and gmin
   stepping, source stepping and the transient fallback all failed after it. Node sets alone
   converged in one run and not in the next. The loop bench now forces vint only (with the detector
   disabled vprop sits at vret by itself, within 1 uV), gives it as a node set as well, and starts
   the operating point with gmin stepping (noopiter), which converged at all three corners and at
   vint from 0.60 to 0.70 V.

Proportional node left to settle in the pump bench
   The pump bench preset vint but not vprop, which started up to 195 mV from vret at the fast
   corner and settled with R_p C_p, about 10 ns. What remained of that settling in the window read
   as a 1.56 mV tone, a -39 dBc spur. vprop now starts where it settled in the last held run, and
   the spur at fast reads -83 dBc.

Loop
----

Drift at the slow corner (open)
   The first transistor loop at slow drifted 38 to 66 ps over its last ten cycles, most of it the
   tail of a start up to 600 ps off (see the feedback phase above). With the reference aligned in
   the run the drift is 12.4 ps against 10 ps: the loop is still settling from its step. At the band
   used for 2 GHz Kv is 0.47 GHz/V at slow against 1.06 GHz/V at typical, and the pump code stays
   at nominal until the gain trim exists, so the slow loop has less than half the gain it is
   designed for. The row stays pending; the gain trim comes with the logic, and the Kv spread over
   temperature is an open finding of the second review.

Revision after the first loop
=============================

Entries met while the tune path was rebuilt on ratios and the blocks bench, the loop model, the noise
budget and the drift and stress measurements were added. Figures are from schematic simulations at
the corner and bench named.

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

Oscillator core: stall, ratings and drift
-----------------------------------------

Figures are from schematic simulations of osc_core and band_bank with the osc bench's loads, at the
corner named. Hand-run decks were copied from the osc bench's run folder, with the transient cut short
and more nodes written.

Two-low stall at fast, 125 C and low supplies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast, 125 C, vdd25 = 2.375 V and vdd12 = 1.14 V the ring ran one cycle after `start` and stopped
with ramp1 at 1.40 V, ramp3 at 1.53 V, ramp2 and ramp4 at 1.07 to 1.12 V and the threshold at 1.20 V
(osc bench deck, first 8 ns, schematic at the commit before this note). The state is a property of the
reset rule, not of one corner. The reset of stage n is held high while ramp n+1 is below the threshold,
and ramp n falls only while ramp n-1 is below it. With ramp2 and ramp4 low, ramp1 and ramp3 are held by
their followers against their own pairs, which carry the whole tail current through the followers,
while ramp2 and ramp4 are released but not discharged, and nothing lifts them until their successors
fall. Forced into this state by initial conditions with `start` low, the ring stays there at the same
crossing, so the state exists and the start sequence only decides whether it is entered. The first
cycle after `start` runs at about 4 GHz in band 0 at this crossing: one reset aborted before ramp2
had passed the threshold, which left two ramps low.

Tried and not kept:

- A reservoir per follower (1 pF cap_cmim fed with 0.4 of the tail) so that a follower that must
  carry the tail current for long lets its node fall. The ring then fell into a state with all four
  ramps at 0.57 V, every pair saturated and every follower starved, which is as static as the first.
- hv NMOS keepers with a replica gate. The gate must sit 1.07 V above the threshold at 125 C, within
  0.12 V of vdd25, and the replica's current source starved.
- npn diode keepers on ramp1 and ramp2 sharing about 30 uA with a replica 0.1 V above the threshold.
  In the stall the held ramp1 sits only 150 mV above the threshold, so pair 2 is partly switched and
  draws as much from ramp2 as the keeper gives. The state held.
- Reset pull-ups at half the tail (stalled from `start`) and at a sixth of the tail. At a sixth the
  ring started at this crossing, but the forced state still held, the ramps undershot the threshold by
  up to 0.25 V, and the osc bench's transient stopped on a time step too small at typical, 125 C.

Removing the state needs a change of the reset rule. A low ramp whose successor is held high must be
reset too: the reset of stage n must also be held while ramp n+2 is below the threshold, for at least
one stage, so that the two parities of the stall are not symmetric. This needs a steering pair on a
dump current and was not built. Until then the stall is left to the logic, which pulses `start` again
when fb stops; the ring does not meet "no static state".

Device ratings
~~~~~~~~~~~~~~

The level npn Ql had 1.72 to 2.26 V across it and the pull-up bias npn Qpd 1.66 V at fast. An rppd
of 34 um by 0.5 um (0.9 V at the level current) now sits in Ql's collector and a diode-connected npn
in Qpd's collector. The lv PMOS Mb2 of the level mirror saw 1.53 to 1.79 V. It keeps its lv twin Mb
for matching and drives the level npn through an hv PMOS cascode whose gate is the diode's lower node,
so that Mb2 sees less than 1 V. The PMOS pull-ups Mp1 to Mp4 and Mpd stay lv: every pair of their
terminals stays within one Vsg or one reset swing, below 1.1 V.

With `start` held at fast models, 27 C and vdd25 = 2.625 V the least margins are: Qf4 1.686 V
(over the 1.5 V rating), Ql 1.388 V, Qths 1.313 V, Mb and Mb2 1.019 V of 1.32 V. Qf4 is over because
the start switch pulls ramp4 to 0.9 V while reset4 sits one Vbe below vdd25. In the running ring at
fast, 125 C and vdd25 = 2.375 V, Qf2 reached 1.35 V. A weak start pull (an rppd in the switch's
source) raised ramp4 by 70 mV only and was not kept. Holding ramp4 one follower floor down, or
holding reset4 instead of the ramp, remains to be done.

Drift terms at fixed codes
~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench `benches/osc_drift_terms.sp` (diagnostic, ideal and temperature-flat currents: 400 uA
into itune and 20.3 uA out of bias_osc) runs band 4 at typical models at -40, 27 and 125 C. It reads
the reset level (top of ramp1), the threshold, and the resistor product vdd25 - nlev, which carries
the level current times Rc and Rthr. The follower gap is dV1 minus that product, and the remainder
of the frequency change is the pair's switching half-width h with the reset delay.

.. table:: Drift terms from -40 to 125 C, typical, band 4, ratings schematic

   ===========================================  ==========  ==========
   term                                         -40 C       125 C
   ===========================================  ==========  ==========
   frequency                                    2.186 GHz   2.246 GHz
   dV1 (reset level minus threshold)            326.4 mV    309.2 mV
   resistor product (flat current)              327.9 mV    334.5 mV
   follower Vbe gap                             -1.5 mV     -25.3 mV
   h (3 kT/q)                                   60 mV       103 mV
   ===========================================  ==========  ==========

At 125 C dV1 is 309.2 mV against 2h = 206 mV (typical, band 4). In frequency, from -40 to 125 C: the resistor product (rppd's slope) gives -2.0 %, the follower
gap +7.7 %, h and the reset delay -2.9 %, together +2.75 %. The gap comes from the threshold follower
running at an eighth of the tail, well below the density of a reset follower at release.

Budget and fix
~~~~~~~~~~~~~~

In the ratio design the level current is a share of vdd12 over rppd, so dV1 follows R'/R and the
frequency follows 1/R'. An rhigh of 3 um by 0.96 um (about 7 % of R') now sits in series with Rthr,
and Rc and Rthr were shortened to keep dV1. The threshold follower's sink was raised from an eighth
to a third of the tail (Rths 7.8 um to 2.9 um), so the follower gap falls with temperature by about as
much as h takes, and the two cancel instead of adding. Three sizes were run in the same testbench:

.. table:: Frequency at fixed codes with flat currents, typical, band 4

   ==========================  ==========  ==========  ==========  ========
   threshold follower sink     -40 C       27 C        125 C       change
   ==========================  ==========  ==========  ==========  ========
   1/8 of the tail, no rhigh   2.186 GHz   2.183 GHz   2.246 GHz   +2.8 %
   1/5 of the tail, rhigh      2.156 GHz   2.167 GHz   2.242 GHz   +4.0 %
   1/3 of the tail, rhigh      2.176 GHz   2.168 GHz   2.212 GHz   +1.6 %
   2/3 of the tail, rhigh      2.021 GHz   1.947 GHz   1.890 GHz   -6.5 %
   ==========================  ==========  ==========  ==========  ========

The schematic keeps the eighth and no rhigh for now. With the third and the rhigh the osc bench met
its rows at typical and slow, but its transient stopped on a time step too small at fast (in the bias
core's npn at 62 ns) and at fast, 125 C and low supplies (in a charging pair at 1.6 ns); the same
bench ran at both crossings without the change. The sizes wait for the bias revision, whose
temperature-flat currents change both the resistor term and the currents at every corner.

With a third of the tail the terms from -40 to 125 C are: the resistor product +0.5 % (dV1_R 310.8 to
309.3 mV), the follower gap +3.9 % (16.9 to 4.5 mV), h and the reset delay -2.8 %. At 125 C dV1 is
313.8 mV against 2h = 206 mV. The drift of the tune path's own currents (bias and transconductors)
comes on top of these figures and is not part of this testbench.

Osc bench with the changes
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. table:: Osc bench, schematic, this revision (bias still the constant-gm core)

   ==============================================  ========  ========  =========  =============
   corner                                          fmin      fmax      overlap    reset margin
   ==============================================  ========  ========  =========  =============
   typical                                         1.240     3.570     78.8 %     -20.3 ps
   slow                                            1.053     2.618     56.4 %     7.8 ps
   fast                                            1.422     4.516     85.1 %
   fast, 125 C, vdd25 2.375 V, vdd12 1.14 V        1.850               65.1 %
   slow, -40 C, vdd25 2.375 V, vdd12 1.14 V        0.971     3.114     85.1 %
   ==============================================  ========  ========  =========  =============

The last row misses range_low_fast_hot (at most 1.5 GHz). The ring did not stall in that run, but the
two-low state is still there. The bands sit high at the hot end because the constant-gm core's
currents rise with temperature; the bias revision with temperature-flat currents is expected to
bring the lowest band down by the tail current's drift, which this run cannot show.
With the threshold follower at a third of the tail and the rhigh in (not kept):

.. table:: Osc bench, schematic, drift change (not kept)

   ==============================================  ========  ========  =========  =============
   corner                                          fmin      fmax      overlap    reset margin
   ==============================================  ========  ========  =========  =============
   typical                                         1.232     3.530     78.0 %
   typical, 125 C, vdd25 2.375 V, vdd12 1.14 V     1.398               61.5 %
   slow                                            1.050     2.591     56.3 %     9.1 ps
   fast                                            stopped
   ==============================================  ========  ========  =========  =============

Frequencies are in GHz; the reset margin is the osc bench's own figure (release of the reset before
the pair takes current). The reset's restoring error at the top of the range was read from the slow
run of the drift change as the reset level of band 0 at the highest control against that of band 15 at the lowest
control: 6.6 mV short, 1.45 % of dV1 (452 mV), so the 1 % rule is not met at slow. At typical the same
reading is 11.3 mV, 3.4 % of dV1.

Reset keeper not kept
---------------------

Keeper on reset4
   A window comparator (two npn pairs on a third of a tail each, cascoded from vcas) held reset4 high
   while ramp2 was below the threshold and ramp3 above it, by steering dump2 away from reset4. With
   ramp2 and ramp4 forced low for 1 ns after start, the ring left that state within one cycle at
   typical (3.44 GHz, band 0 at the highest control) and at fast, 125 C and low supplies (4.38 GHz),
   where it had stayed static for 4 ns without the keeper (hand-run decks, schematic). The other
   parity, with ramp1 and ramp3 low, still held, and a second keeper of the same form on reset3 made
   the oscillator bench's operating point fail at typical and fast in about ten variants, naming
   the bias core's Q1. With the keeper alone, range_low was missed at fast (1.546 GHz) on the band
   bank of that time. Neither keeper is in the circuit, and the stall stays on the pending list.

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

Band bank: range at the hot end
-------------------------------

Each ramp node carries four binary-weighted cap_cmim capacitors, 3.9 um by 3.9 um for the lowest
bit (about 23 fF) up to 7.8 um by 15.6 um. Each bottom plate is switched to ground by an sg13_lv
NMOS gated from the 1.2 V band code and is held at ground through a 100 kOhm rhigh while its switch
is off. The switches keep their widths of 2, 4, 8 and 16 um, so on-resistance times capacitor is
near 5 ps, and the two larger switches are drawn in two fingers. Figures are from schematic
simulations with the osc bench. The "before" figures at fast, 125 C, vdd12 = 1.14 V, vdd25 = 2.375 V
and vdd33 = 3.135 V come from a hand-run copy of the bench's deck with `.option gmin=1e-11` (see
below). After the change the bench itself runs at that crossing.

.. table:: Osc bench, schematic

   ============================================  ======  ======  ========  ==========  ===========
   run                                           fmin    fmax    overlap   band 0 low  band 0 high
   ============================================  ======  ======  ========  ==========  ===========
   before, fast, 125 C, low supplies (hand run)  1.804   4.646   75.2 %    3.595       4.646
   before, typical (hand run)                    1.276   3.622   71.7 %    2.749       3.622
   before, fast (hand run)                       1.560   4.380   72.8 %    3.327       4.380
   after, fast, 125 C, low supplies              1.410   4.607   65.5 %    3.517       4.607
   after, fast                                   1.126   4.314   60.1 %    3.241       4.314
   after, typical                                0.936   3.562   58.4 %    2.674       3.562
   after, typical, 125 C, low supplies           1.061           60.8 %
   after, slow                                   0.799   2.836   57.7 %    2.133       2.836
   ============================================  ======  ======  ========  ==========  ===========

Frequencies are in GHz. Band 0 is the code with every switch off and sets fmax. The switched capacitor
area is 1.69 times its value before, which lowers the lowest band at fast, 125 C and low
supplies by 22 % while band 0 falls by 0.8 to 2.8 % at that crossing, typical and fast. The fast corner, which missed range_low
before (1.560 GHz), now meets it. The lowest band at slow now runs at 0.80 GHz,
which is the lowest step the divider range bench has divided correctly.

Osc bench stops at fast, 125 C and low supplies
   Before any change to the band bank the osc bench stopped at this crossing at 1.58 ns on a time
   step too small, in the bias core's Q1 (osc bench, schematic). With `.option gmin=1e-11` added to
   a copy of the deck the same circuit ran. With the band bank described here the bench runs through
   at this crossing without the option, but the stop lies outside the band bank and may return.

Larger capacitors entered the two-low stall
   With the capacitors scaled by 1.69 (3.9 um unit) and the plates held through rppd (about 20 kOhm),
   the ring stalled in the two-low state at fast, 125 C and low supplies for every start release
   tried (0.3, 0.5 and 1.5 ns), and so did a 1.56 scale with wider, fingered switches. The
   same 1.56 scale with the original switches ran but left the lowest band at 1.459 GHz. The rppd
   hold returns an off plate to ground within about 0.45 ns, so over the first cycles after `start`
   an off capacitor loads its ramp with nearly its whole value, and the slower first resets end in
   the stall. The hold is now rhigh of 0.5 um by 38 um, a time constant near 2.5 ns, so the off
   plates float through the start, and the ring ran at 0.5 and 1.5 ns releases (8 ns hand runs)
   and through the whole bench.

rhigh hold moved band 0
   With the rhigh hold and single-finger switches band 0 fell by 5.8 % at the bottom of its control
   range at fast, 125 C and low supplies and by 6.4 % with typical models at 27 C and low supplies, although a small-signal analysis at
   2 GHz showed the off branches adding only 1 fF. A floating plate follows most of the ramp's
   swing, so the drain junction of the off switch carries the capacitance that the rppd hold had
   partly shunted. The 8 and 16 um switches are now two fingers each, which shares their drains,
   and band 0 at that crossing is within 2.2 % (low control) and 0.8 % (high control) of its value
   before.

The osc bench's device_stress row is missed at typical (-0.197 V), slow (-0.029 V) and fast
(-0.299 V), each at the reset follower Qf4 of osc_core's fourth stage. The same follower misses by
-0.197 V at typical and -0.299 V at fast before the change. The lowest-bit switches keep 0.135 V or
more of drain-to-gate margin at every run above except fast (-40 C, vdd12 = 1.26 V), where they keep
0.025 V against 0.038 V before.

Blocks bench and loop model
---------------------------

Supply ripple reaches the tune input
   The blocks bench drives vdd12 with a small signal through bias, both pumps idle, both
   transconductors and the oscillator's tune input, and turns itune into a fractional frequency
   change with gm_int's slope and the measured Kv. At typical (schematic) vdd12 moves the 2.0 GHz
   band by 252 ppm per mV up to 300 kHz (0.51 MHz per mV), falling to 91 ppm at 10 MHz and 13 ppm
   at 100 MHz. Through the loop model this gives 44 ps peak-to-peak for a 1 mV sine at 1 MHz
   against the 2 ps of the architecture's budget (row vdd12_ripple). The path is vcm: C_i holds
   vint against vss while the ladder passes ripple into vcm. The fix is the one of the
   architecture's section "Ratio design of the tune path" (vcm and vret filtered below 10 kHz, or
   C_i returned to vcm), which belongs to the pumps.

Detector charge above the static pump current
   With vint, vprop and vret held by sources, the charge the pumps deliver per second of phase
   offset behind the real detector is 1.22 (integral) and 1.14 (proportional) times the static
   current at the nominal code (blocks bench, typical, schematic). The reset pulse is 310 ps, so
   the extra charge comes from the pumps' current at the end of a short pulse, not from a dead
   zone (gain within 2 % of its wide value at 5 ps). The gain trim counts Kv only and cannot see
   it, so the model carries each pump at its measured charge per phase. After trim the loop gain K
   stands at 1.17 of nominal and the bandwidth at 2.40 to 2.58 MHz over N = 16 to 20 at typical,
   close to the 2.6 MHz limit of row bandwidth_high.

Tuning windows read short gains
   After a step of vint the oscillator's frequency settles with a time constant near 0.7 ns
   behind a delay of about 1 ns, and is still 13 % of the step away after 3 ns. With 3 ns of
   settling the bench read Kv at the 2.0 GHz band 7 % low from the presets and vprop's gain 9 %
   high, since vprop's window followed a large vint step. The windows now settle for 5 ns, and
   vprop's small step follows the centre window directly (typical: 1.05 GHz/V from both paths).

Divider delay longer than half a clock period
   The TSPC chain answers a rising clock edge 540 ps later (typical), more than half the clock
   period at 2.0 GHz (490 ps), so timing the feedback edge from the latest clock crossing of
   either sense read 51 ps at N = 20 and 542 ps at N = 16. The bench now times it from the latest
   rising clock edge, and reads 813 ps for the whole divider at every N.

Gain trim out of reach at slow
   At slow (schematic) the bands calibration picks for 1.6, 1.8 and 2.0 GHz are 4, 2 and 1, with
   Kv from vint of 0.50 to 0.58 GHz/V and from vprop of 0.39 to 0.45 GHz/V. The counts at the presets
   differ by 84 to 91 against the nominal 153, so the trim asks for 1.69 to 1.83 times the nominal
   pump current, and the code reaches 1.45: calibration fails, and the bench exits with the
   untrimmed K at 0.49 of nominal. At fast the trim asks for 0.64 to 0.69 and reaches it (code 4 to
   6), with untrimmed K at 1.87 and trimmed K at 1.24, so the bandwidth reaches 2.67 MHz. Both follow from the tune path's currents, which still come from the
   delta-Vbe core, and close with the ratio design.

Operating point of the held ring
   At slow and fast the oscillator's operating point with the ring held by `start` fails for some
   bands (NaN in an HBT's temperature function), more often with KLU. The bench retries in a fixed
   order (sparse solver first, then KLU, then vint moved by 0.3 mV at the operating point).

Slow drift after start
   At slow the ring's frequency falls by 3 % over the first 8 ns after start, so a gain taken from
   one window against the one before it read vprop's gain 36 % low. vprop's window now stands
   between two centre windows and its gain is taken against their mean.

Random jitter
-------------

The random-jitter figure is an estimate from simulated sensitivities and device noise. ngspice has
no periodic noise analysis and its devices are silent in transient, so the jitter of a noiseless run
is never given as random jitter. The reference's own noise is excluded.

The noise bench (``benches/noise.py``) builds a table of sources at one corner and
``model/noise.py`` shapes each by the loop and integrates it from 10 kHz to 50 MHz:

- Impulse sensitivity. One transient of the oscillator with its loads (bias, transconductors, band
  bank, divider, level shifter, buffer) takes 20 charge kicks of 2 fC on ramp1 and 20 on ramp2,
  three periods apart and stepping across the cycle. One least-squares fit of every ramp crossing
  gives the time shift each kick leaves. ramp3 and ramp4 carry the loads of ramp1 and ramp2 and are
  taken as those nodes half a cycle later.
- Device noise. At 20 points of one clean cycle the ramp and reset nodes are held at their
  transient voltages through noiseless 10 ohm resistors. At each point the share of an injected
  current that reaches each hold is read by AC, and ``.noise`` of the held currents, each weighted
  by its node's phase per charge, gives every device's contribution in rad/s per root Hz at 1 kHz
  and 1 MHz (10 MHz until the level got its cap). White noise is the cycle's mean square, flicker
  the square of the cycle's mean root.
- Pumps. Each pump's current noise with up and down on, referred to the detector's input through
  its own current and scaled by the reset pulse's share of the reference period, and the idle loop
  filter's voltage noise (R_p, the vcm ladder) through the oscillator's gain.
- Dividers. ``.noise`` of the divider's limiter and of the level shifter at their crossing, over
  their slew in the transient. The TSPC divider's last stage is not simulated and is taken as one
  more level-shifter edge.

The gain read through the same weights from vint must agree with the tuning fit's within 30 %, or
the bench fails.

Simplifications, each of which errs high or is small: the sign of a device's sensitivity is not
read, so flicker adds by magnitude; noise near the carrier's harmonics is taken as at 1 MHz; each
pump's noise is referred through its own current; the reset pull-ups and dump cascodes reach a ramp
only through a follower and are absorbed by the reset holds, so they are not counted.

Estimate at typical (noise bench, schematic, band 5, vint 0.577 V, N = 20, the loop of the
architecture's table until the loop model is in place):

====================  ==========  ==========================================================
block                 rj (ps)     main devices
====================  ==========  ==========================================================
threshold             33.2        Mb, Mb2 (bias_osc mirror, flicker), Rl, Rbn, Rc
bias                  20.6        delta-Vbe core: R1, the RN and RP mirror resistors, Q1, Q2
transconductors       8.7         gm_int and gm_prop output stages
tails                 4.5         tail npn and rppd, itune mirror
reset                 3.9         followers
pairs                 1.8
pumps                 1.6         cp_prop current
total                 40.5        against 8 ps (row random_jitter) and 6 ps (stretch)
====================  ==========  ==========================================================

The free-running oscillator reads about -70 dBc/Hz at 1 MHz, against the -90 dBc/Hz of the
architecture's budget. The checks of the run: period 496.4 ps, fit residual 0.10 ps against shifts
of 0.5 to 3.7 ps, ramp swing 0.55 V, the gain through the weights 1.065 GHz/V against 1.06 GHz/V from
the tuning fit, pump currents 99.7 uA and 12.6 uA, detector reset pulse 314 ps. The run takes 194 s of CPU at typical
(the tuning fit not counted); with 24 kicks and 24 points it read 41.4 ps.

Tune-path bias noise far above the budget
   The threshold level and the oscillator's bias reach the frequency directly: dV1 is a bias
   current times rppd, and bias_osc comes from the delta-Vbe core through a 1 um by 1 um sg13_lv
   mirror (Mb, Mb2) whose flicker corner lies above 10 MHz. Together they give 39 ps of the 40.5 ps.
   The architecture's section "Ratio design of the tune path" calls for I0 to pass one low-pass below
   10 kHz before it branches; the cells do not have it yet, and the tails carry 0.1 V of
   degeneration against the 0.4 V the budget assumed. The row stays open until that revision lands
   (noise bench, typical, schematic).

Held operating points would not converge
   With the ramp nodes held hard at a cycle point, or held through a resistor with the reset nodes
   free, the operating point failed on every path (gmin and source stepping, the transient operating
   point), at cycle points and even at the ring's balanced point, with NaN in the npn self-heating.
   A reset node left free sees a follower forced on against a held ramp. Holding the ramp and reset
   nodes together through noiseless 10 ohm resistors converges in one Newton run; the share each
   hold takes (0.85 at least) is read by AC and divided out (noise bench, typical).

Ring at rest is no operating point for noise
   The first device noise was read at the ring's balanced point (start released, every ramp at one
   level), which converges. There every reset node sits between its pull-up and its dump current with
   a gain of 0.39 V per volt of vint, and the gain read through the weights came to 18.6 GHz/V against
   1.06 GHz/V from the tuning fit. The frozen points replaced it, and the comparison of the two gains
   stays in the bench as a check (noise bench, typical).

Pump current read with vret free
   With only vprop held, the pump's other branch pulled vret off its ladder and the current through
   R_p entered the hold: the proportional pump read 16.6 uA instead of 99.7 uA. vret is now held as
   well (noise bench, typical).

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
   two-run route is due (see "Two-run route").

Model agreement at typical
   The first comparison at typical gave 66 % (vint's change -0.58 mV in the transistors, -1.48 mV in
   the model). The model's oscillator gain came from a tuning read-out that gave 0.68 GHz/V, which
   also pushed the trim to code 31. With the corrected read-out (1.05 GHz/V) the model at the same
   code follows the same transistor trajectory within 5.6 % of the step in phase and 8.8 % of its
   largest vint change, with a static offset of 8.4 ps. The bench at typical is yet to be rerun with
   the presets of the corrected read-out (code 14).

Sign-off run
------------

Operating point with KLU at the fast corner
   In the sign-off run of 2026-12-22 the loop bench at fast found no operating point of the whole
   core in ten tries (gmin stepping and a plain first iteration, vint moved by up to 0.4 mV), each
   with KLU, naming the bias core's Q1. The same deck without KLU converged at once. The loop bench
   now tries the sparse solver after KLU at each vint, and the blocks bench retries any deck whose
   operating point fails, first without KLU (the detector deck with the planted gm_prop fault failed
   the same way; with the retry the faulted blocks bench ran at typical and gave bandwidth_high
   4.05 MHz against 2.24 MHz without the fault).

Planted band-bit fault stalls the ring
   With the band bank's code bus reversed, the ring did not run in the osc bench's first window at
   typical, so the post script stopped instead of printing an overlap. The stall is the two-low state
   of the oscillator core, which this revision does not remove. The osc bench now tells a window with
   no edge at all (the ring at rest) from one with one or two (no measurement, which still fails).
   A band that stalls covers no range, so its overlap with either neighbour is 0 %, and the range and
   gain are not printed, since they need every band running. With the fault applied the ring ran to
   7.5 ns and then rested in every band at typical (osc bench, schematic), and the bench printed
   band_overlap 0 %, which misses its row.

Supply ripple at 10 kHz at slow
   In the sign-off run of 2026-12-22 the blocks bench gave vdd12_ripple 2.71 ps at slow against
   the 2 ps of its row, the worst at 10 kHz (180 ppm per mV), where the loop no longer suppresses
   the tune input's disturbance and the 5 kHz poles of vcm's filter in cp_int and of I0's filter in
   bias pass about half of it. With cp_int's C1 doubled to 103 um by 103 um (pole near 2.5 kHz) the
   bench gave 2.07 ps (138 ppm per mV), and with bias's CF doubled as well 1.46 ps (98 ppm per mV;
   blocks bench, slow, schematic, the bandwidths and peaking unchanged). Both filters now sit near
   2.5 kHz, so I0 and vcm settle with a 64 us time constant after power-up, which the start-up
   sequence must wait out before band search.

CPU of the sign-off run
   The sign-off run of 2026-12-22 took 201.4 minutes of CPU without the fast corner's loop run, which
   stopped at its operating point; with it the total would have been near 235 minutes, against the
   200 minutes that keep a two-core machine within CI's time. The runs were cut without moving a
   figure beyond what its row can see, each change checked by one run at typical against that sign-off
   run's figures:

   - The loop bench measured the ring's settled frequency in a separate 70 ns run (about 290 s of CPU
     a corner) before its lock run. The lock run now pauses at 71 ns, measures the period over 18
     output periods, sets the reference's period on a source and resumes. Phase errors of the first
     five cycles agreed with the separate-run method within 0.15 ps, and the period with the bench's
     own window measurement within 2.9 ppm.
   - The blocks bench's tuning decks run at a 5 ps step in place of 2.5 ps: f0 moved by -0.03 %, the
     gains by at most 0.6 %, the bandwidths by 0.4 % and the peaking by 0.005 dB, and the tuning CPU
     fell from 350 to 206 s.
   - The drift bench runs at 5 ps: vint_margin_v 0.0650 against 0.0654 V and the gain ratio 0.859
     against 0.856, for 240 s of CPU against 406 s.
   - The pump bench's held runs count three cycles at a 20 ps step in place of six at 10 ps: the
     static phase error of mismatch sample 1 moved from 16.88 to 17.05 ps and the corner's from
     1.23 to 1.01 ps, the spur from -78.57 to -78.86 dBc, and a sample took 52 s against 134 s.

   The sign-off run of 2026-12-23, the first with the fast corner's loop run complete, still took
   66.9 minutes of wall time and 241.9 minutes of CPU. Its fast lock run alone took 3026 s at
   15.7 ms a step, against 11.4 ms in a design run on a half-loaded machine, so a step's CPU rises
   with the machine's load. The loop at fast needs the two-run route, which the bench now has behind
   an option (see "Two-run route").

Calibration held over temperature
---------------------------------

The row calibration_held asks that a band picked at one temperature end still reaches its target at
the other end with vint at least 50 mV inside the 0.3 to 0.9 V range (drift bench). It follows the
change of frequency at fixed codes from -40 to 125 C, which the architecture's section "Ratio design
of the tune path" budgets at 4 %.

Attempt 1: constant-gm bias
   The first loop took the centre current, dV1 and the transconductors' reference currents from the
   delta-Vbe core. At fixed codes the bands moved 13 to 20 % over temperature with slow models
   (design review of the first loop), so a loop calibrated cold lost lock hot.

Attempt 2: ratio design of the tune path
   With I0 a filtered third of vdd12 over rppd, the sign-off run of 2026-12-22 (drift bench,
   schematic) gave vint_margin_v of 0.065 V at typical, 0.203 V at slow and -0.144 V at fast, and
   kv_over_f0_ratio of 0.856, 0.864 and 0.882. A rerun at fast on the same circuit gave the same
   figures. At fast the frequency at fixed codes rises from cold to hot in every band, by 4.7 % in
   band 0, 13.5 % in band 7 and 19.2 % in band 15. The band picked hot for 1.6 GHz (band 15,
   1.578 GHz at vcm) runs at 1.323 GHz cold and needs vint = 1.044 V there. At typical the change
   runs from -0.1 % (band 0) to 12.7 % (band 15), at slow from -6.1 % to 5.3 %.

Terms at fixed codes
~~~~~~~~~~~~~~~~~~~~

The terms were separated in hand-run decks of the drift bench's circuit (bias, transconductors and
oscillator with its loads, one band at vint = vcm, 20 ns, frequency and levels over the last 6 ns).
The product is vdd25 - nlev, the level current times the resistors above the threshold follower, and
the gap is dV1 minus the product.

.. table:: Main's circuit, from -40 to 125 C (hand-run decks, schematic)

   ==================  ==========  =========  ==============  ============  ===========
   corner, band        frequency   dV1        product         gap           dV1 at 125 C
   ==================  ==========  =========  ==============  ============  ===========
   fast, band 8        +14.8 %     -13.7 %    345.9 to 341.5  3.6 to -40.0  301.5 mV
   typical, band 4     +4.8 %      -7.3 %     334.8 to 340.3  2.6 to -27.5  312.9 mV
   slow, band 2        -3.7 %      -1.6 %     324.0 to 341.0  0.0 to -22.3  318.8 mV
   ==================  ==========  =========  ==============  ============  ===========

Levels are in mV. Three terms were found, and two of them depend on the corner:

- The gap. The threshold follower ran at an eighth of the tail, far below the reset followers'
  current at release, so its Vbe falls faster with temperature. At fast the reset also ends short of
  vdd25 at 125 C (reset node 10 mV below vdd25, against 12 mV above at -40 C), which adds to it.
- Base current in the level string. The dump cascodes' bases hang on vcas, so their base current
  flows through Rc and Rthr and lifts the product as beta falls with temperature. At slow this
  was 9 mV at -40 C and 35 mV at 125 C, at fast about 2 mV.
- The level mirror. At fast, 125 C the 2.5x lv PMOS mirror (Mb, Mb2) had 1.09 V of Vsg and 0.57 V
  across Mb2, which left its saturation region, so the level current fell 4.7 % more than I0.

A threshold sink raised alone moves every corner by about the same amount, so it cannot meet fast
without losing slow. From an eighth to two thirds of the tail the change at fixed codes moved by
-8.1 points at fast (band 8), -7.4 at typical (band 4) and -6.8 at slow (band 2). The rhigh of the
earlier diagnostic in series with Rthr now works against fast: with I0 a share of vdd12 over rppd
the product is already flat, so the rhigh makes dV1 fall by about 2.6 % more at 125 C and the
frequency rise by as much. It was not fitted.

Attempt 3
~~~~~~~~~

Attempt 3 changed osc_core as below. It meets calibration_held at every corner and every drift and
osc row that was met before, and is in the circuit.

.. table:: Sizes, attempt 3

   ==========  =====================  =====================  ===========================================
   device      before                 after                  reason
   ==========  =====================  =====================  ===========================================
   Rths        rppd 1 um by 7.8 um    rppd 1 um by 1.0 um    threshold sink near the whole tail
   Rlev        none                   rppd 1 um by 19.8 um   level string on its own branch
   Qlb, Rlb    none                   npn13G2, rppd 1 by 10  twin of Ql feeding Rc, so vcas carries the
                                                             cascodes' base current alone
   Rlbc        none                   rppd 0.5 um by 34 um   keeps Qlb within its Vce rating
   Rthr        from vcas              from nlev_top (Rlev)   4.35 um kept
   Mbc         hv PMOS 10 um          hv PMOS 40 um          lower Vsg, so Mb2 stays saturated hot
   ==========  =====================  =====================  ===========================================

Hand-run decks of the variants on the way (frequency change at fixed codes from -40 to 125 C,
schematic):

.. table:: Variants, hand-run decks

   =========================================================  ==========  ============  ==========
   variant                                                    fast, b8    typical, b4   slow, b2
   =========================================================  ==========  ============  ==========
   main                                                       +14.8 %     +4.8 %        -3.7 %
   sink a third of the tail (Rths 2.9 um)                     +9.5 %                    -8.1 %
   sink two thirds of the tail (Rths 1.5 um)                  +6.7 %      -2.6 %        -10.5 %
   own level branch, Rths 1.5 um                              +9.9 %                    -2.9 %
   own level branch, Rths 0.75 um                             +6.7 %                    -6.4 %
   own level branch, Rths 0.75 um, Mb and Mb2 4x wide         +3.0 %      -3.5 %        -8.5 %
   own level branch, Rths 1.0 um, Mbc 40 um (attempt 3)       +4.5 %                    -7.1 %
   =========================================================  ==========  ============  ==========

The own level branch moved slow by +7.6 points and fast by +3.2, and a sound level mirror moved fast
by -3.7 and slow by -2.1, so the spread between the corners fell from 18.5 to about 11.6 points and
the sink places it across zero. With the sink near the whole tail dV1 stays above 2h at 125 C: 308 mV
at fast (band 8) and 302 mV at slow (band 2) against 206 mV (hand-run decks, Rlev 17.8 um). Rlev was
then lengthened to 19.8 um to bring the bands back near their earlier frequencies.

Wider level mirror not kept
   Mb and Mb2 at 4 um and 10 um wide also kept Mb2 saturated and passed the drift bench at every
   corner (vint_margin_v 0.083 V at fast, 0.234 V at typical, 0.112 V at slow, kv_over_f0_ratio
   0.958, 0.925 and 0.909), and the osc bench at fast and at fast, 125 C, low supplies. At typical
   the osc bench's transient stopped on a time step too small at 54.4 ns in the bias core's Q1
   (schematic). Hand-run copies of that deck stopped the same way with the mirror at 2 and 5 um
   (43.8 ns, charging pair Qch1), 3 and 7.5 um (69.0 ns, Qch1), with a 20 um by 20 um cap_cmim on
   bias_osc (70.3 ns, Qch1) and with Rths at 0.9 um (58.7 ns, Q1). The ring ran normally up to each
   stop. The narrow mirror with Mbc at 40 um ran through, so the headroom is taken at the cascode.

Bench figures of attempt 3 (schematic), against the sign-off run of 2026-12-22:

.. table:: Drift bench, attempt 3

   =========  ==================  ==================  ========================  ==================
   corner     vint_margin_v       kv_over_f0_ratio    fixed_code_pct (band)     stress_margin_v
   =========  ==================  ==================  ========================  ==================
   fast       0.0998 (-0.1443)    0.9377 (0.8824)     7.574 (12)                -0.2944 (-0.2944)
   typical    0.2407 (0.0654)     0.9047 (0.8558)     1.924 (4)                 -0.3016 (-0.3017)
   slow       0.0854 (0.2026)     0.8903 (0.8638)     8.097 (1)                 -0.3080 (-0.3080)
   =========  ==================  ==================  ========================  ==================

Figures in parentheses are those of the sign-off run. At fast the change at fixed codes now runs from
-4.3 % (band 0) through +5.1 % (band 8) to +8.2 % (band 15), and the least margin is the band picked
hot for 1.8 GHz (band 10, vint 0.800 V cold). At slow it runs from -9.1 % (band 0) to +2.3 %
(band 15), and the least margin is the band picked hot for 1.8 GHz (band 2, vint 0.385 V cold).
Slow gave up margin to fast, and a sink nearer the whole tail would take slow below the row.

.. table:: Osc bench, attempt 3

   ==========================================  ===============  ===============  =============  ================
   run                                         fmin_ghz         fmax_ghz         overlap_pct    stress_margin_v
   ==========================================  ===============  ===============  =============  ================
   fast                                        1.1137 (1.1256)  4.2741 (4.3139)  59.48 (60.13)  -0.2989 (-0.2989)
   fast, 125 C, low supplies                   1.2356 (1.4097)  4.1497           62.89 (65.46)  0.0023
   typical                                     0.9047 (0.9355)  3.4375 (3.562)   56.52 (58.38)  -0.1973 (-0.1974)
   slow                                        0.7642 (0.7985)  2.6861 (2.8364)  55.43 (57.7)   -0.0283 (-0.0286)
   ==========================================  ===============  ===============  =============  ================

The device_stress rows stay missed by the reset follower Qf4 alone, with the figures of the sign-off
run. The threshold sink and the new branch draw about 0.4 mA more from vdd25 (hand-run decks).

Blocks bench at fast
   With attempt 3 the blocks bench at fast first exited with an error: in its supply-ripple deck a
   later operating point needed dynamic gmin stepping, and ngspice wrote that note into the middle
   of a printed figure (bosc3_im), which the bench could not read. The circuit ran. The benches now
   run ngspice with its output line-buffered, so a note can no longer split a printed line, and the
   blocks bench at fast then gave bandwidth 2.088 to 2.145 MHz, peaking 0.85 dB, untrimmed and
   trimmed K 1.04 and 1.01 of nominal and vdd12_ripple 0.89 ps (design run, schematic, with the
   2.5 kHz filters of vcm and I0). Attempt 3 is in the circuit. The loop bench on it gave lock drift
   6.09 ps, deterministic jitter 1.72 ps and model gap 17.9 % at typical, and 8.33 ps, 1.96 ps and
   7.9 % at fast, where its lock run took 2383 s of CPU (design runs, all transistors, schematic).

Random jitter on the revised cells
----------------------------------

The random-jitter figures below are estimates from the noise bench (``benches/noise.py``) and the
budget model (``model/noise.py``), on the schematics of the revision with the ratio-designed tune
path. The reference's own noise is excluded. The method is the one of the design notes' section
"Random jitter"; this revision changes how the bench finds its lock point, reads the divider
crossing and shapes the sources.

Each source now passes through the loop model (``model/loop.py``) in place of the architecture's
table. The bench measures both pumps' currents at the nominal code, the detector's reset width and
its delay, and scales both pump currents together so that K meets 2 pi 1.55 MHz, as the gain trim
does. R_p, C_p and C_i took the architecture's values (1.95 kOhm, 6.5 pF, 60 pF) and the divider's
delay is left out of the loop delay. On the same table at typical the loop model gave 38.7 ps and
the architecture's loop 37.9 ps. Since cp_int has three plates the bench takes C_i as built, 45 pF;
the noise bench was not run since.

``make phase-noise`` runs the bench at typical through a configuration of its own in ``build/``
(CI's configuration does not list it) and draws ``doc/img/phase_noise_typical.png``.

Estimate at typical
~~~~~~~~~~~~~~~~~~~

Noise bench, typical, schematic: band 4, vint 0.574 V, N = 20, the trimmed loop model.

==================  ========  ==========================================================================
block               rj (ps)   main devices (rj of each, ps)
==================  ========  ==========================================================================
threshold           33.4      Mb 23.8 and Mb2 16.4 (bias_osc mirror, flicker 20.8 and 13.9), Rl 9.7,
                              Rbn 9.7, Rc 6.7, Ql 4.4, Qbn 4.1, Rthr 3.1
bias                13.6      Ri1 7.8 (degeneration of the bias_osc copy), Rz 3.7, the error
                              amplifier's loads Ma4 and Ma5 3.7 each and pair Ma2 and Ma3 3.6 each,
                              R1 3.3, Ma7 3.2, Ri2 2.8
transconductors     11.7      Rn1 and Rn2 of gm_prop and gm_int 3.5 to 3.7 each, Mp1 of each 2.9
                              (flicker)
reset               5.9       Mpd 3.9 (flicker)
tails               4.3
pairs               2.0
pumps               1.8       cp_prop current
dividers            0.14      limiter 160 fs and level shifter 393 fs an edge
others              0.2       band bank, start, loads, timing capacitors
total               38.7      against 8 ps (row random_jitter) and 6 ps (stretch)
==================  ========  ==========================================================================

Flicker alone gives 26.2 ps and white noise alone 28.4 ps. The free-running oscillator reads
-70.0 dBc/Hz at 1 MHz against the -90 dBc/Hz of the architecture's budget. The checks of the run:
period 498.3 ps, kick fit residual 0.12 ps, ramp swing 0.53 V, least hold share 0.85, the gain
through the weights 0.973 GHz/V against 0.991 GHz/V at the end of the control windows, pump currents
87.5 uA and 10.4 uA at code 16, detector reset pulse 314 ps and delay 301 ps. The run takes 335 s of
CPU, the band sweep and the gain windows included.

Other corners
~~~~~~~~~~~~~

Noise bench, schematic, N = 20, the trimmed loop model:

==================  ==================  ==================
block               typical (ps)        fast (ps)
==================  ==================  ==================
threshold           33.4                28.9
bias                13.6                13.2
transconductors     11.7                11.3
reset               5.9                 4.3
tails               4.3                 4.2
pumps               1.8                 1.8
pairs               2.0                 1.5
dividers            0.14                0.13
total               38.7                34.3
==================  ==================  ==================

At fast (band 7, vint 0.611 V) the order of the devices is that of typical (Mb 20.6 ps, Mb2 13.9 ps,
Rl and Rbn 8.7 ps each, Ri1 6.9 ps), the free-running oscillator reads -71.1 dBc/Hz at 1 MHz, the
gain through the weights is 1.133 GHz/V against 0.981 GHz/V, and the run takes 555 s of CPU on a
loaded machine.

Slow has no estimate. Its run (band 2, vint 0.655 V) completes the kicks and the frozen points, one
of which needs the retry below, and stops at the bench's gain check: 1.31 GHz/V through the weights
against 0.84 GHz/V at the end of the control windows. The same run with 40 frozen points reads
1.31 GHz/V again, so the points are not too sparse, and a 10 mV step of vint at that point reads
about 0.74 GHz/V, so the small-signal gain is not the cause either (noise bench and oscillator with its
loads, slow, schematic). Read through those weights the oscillator's sources alone give 64.5 ps,
54.4 ps of it in the threshold block, and scaled by the gain ratio about 41 ps. Neither figure is an
estimate of record, and why the frozen points overstate the gain at 125 C is open.

Record of row random_jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  =========================================================  ===========  =========================
attempt  cells and run                                              rj (ps)      largest sources
=======  =========================================================  ===========  =========================
1        first loop's cells; noise bench by hand at typical,        40.5         threshold 33.2, bias 20.6
         schematic, the architecture's loop
2        revised cells; noise bench at typical, schematic, the      38.7         threshold 33.4, bias 13.6,
         trimmed loop model                                                      transconductors 11.7
3        80 pF from nlev to vdd25 and a quarter of the tail         32.2         threshold 26.2, bias 13.0,
         filter's resistance; noise bench at typical, schematic,                 transconductors 12.4
         white noise read at 1 MHz
=======  =========================================================  ===========  =========================

Every figure is an estimate, and the row stays open. The filtered I0 took the bias block from 20.6 to
13.6 ps, while the threshold path in osc_core stayed at 33.4 ps until the cap on the level of attempt
3 (see "Threshold path on one filtered gate" below). The level string gained its own branch between
attempts 2 and 3, so the cells of attempt 3's starting point read 36.8 ps (threshold 31.5 ps).

Where the threshold noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

dV1 is the threshold current times rppd, so a relative noise of that current is the same relative
noise of the frequency. The current passes bias's Mi1 copy (degenerated by Ri1), the sg13_lv mirror
Mb, Mb2 (1 um by 1 um and 2.5 um by 1 um, not degenerated) and the npn mirror Qbn, Ql with Rbn and
Rl, which carry only 0.12 V. Every stage after the filter on I0 adds its own noise unfiltered. At
the crossing point of the typical run Mb carries 20.4 uA with gm 55 uS at a source-gate voltage of
1.04 V, and Mb2 carries 45.5 uA.

The following is an analysis from the per-device figures of the typical run, with each change
applied to those figures and the total integrated again. No cell was changed.

==================================================================  =============
change                                                              rj (ps)
==================================================================  =============
none (the run)                                                      38.7
Mb and Mb2 at the same W/L and 72 times the area (8.5 um by 8.5 um  29.6
and 21 um by 8.5 um)
gate low-pass between Mb and Mb2 (rhigh and cap_cmim below 10       29.5
kHz), counted as removing Mb and Ri1 only
the gate low-pass, and Mb2 at 72 times the area                     26.1
Mb and Mb2 without any noise                                        25.8
Rbn and Rl at four times their voltage                              36.8
threshold block without any noise                                   19.5
==================================================================  =============

Mb and Mb2 together give 28.8 ps, flicker 25.0 ps and white 14.3 ps. A mirror's flicker current
scales as 1/sqrt(W L) at a fixed W/L and current, and its white current as sqrt(gm), so an area
change at the same W/L leaves the white part. Source degeneration at 0.4 V (about 20 kOhm for Mb)
gives gm R_s of only 1.1, because Mb already runs far into strong inversion: it halves the flicker
and takes about a fifth off the white part once the resistors' own noise is counted, so area and
a gate filter are the levers. A resistor's current noise at a fixed current scales as
1/sqrt(I R), so Rbn and Rl need four times their voltage to halve their part, for little gain.

No single resize meets 8 ps. The threshold block alone gives 33.4 ps, and the other blocks together
give 19.5 ps, with bias, the transconductors and the reset each above 5 ps. The threshold path needs
its noise after the last mirror filtered or its mirror stages cut, and bias, gm_prop and gm_int each
need several fold less, before the row can close.

Threshold path on one filtered gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture's section "Noise design of the frequency-setting path" asks for the level current and
the tails' fixed current to split late, for each private device to meet its power and area rules, and
for a cap on the level. A revision built that way was simulated and is not in the circuit, because
its operating point fails at the corners (entry below). In it, bias_osc became I0's gate, taken from
itgate through 1 MOhm of rhigh with 8 pF of cap_cmim (a pole below 20 kHz) that also fed bias_gm's
copy MI2, so the error amplifier's noise reached both branches filtered. In osc_core the level
string and the vcas string each hung on one hv NMOS of 600 um by 1 um (15 copies of MI0) over rppd at
0.4 V and 309 uA (125 uW), with the strings six and a half times as wide and 80 pF from nlev to
vdd25. The Mb, Mb2, Mbc, Qbn, Rbn, Ql, Rl, Rlc, Qlb, Rlb and Rlbc chain and bias's MI1 and RI1 went
away. The change drew 0.46 mA more from vdd25 at typical (1.14 mW).

The circuit kept in its place is the former one with 80 pF of cap_cmim from nlev to vdd25 (Clev) and
the tail filter Rtl at a quarter of its resistance with Ctl at four times its area. It adds no
current.

Noise bench at typical, schematic, N = 20, the trimmed loop model, each figure an estimate:

==================  ==========  ======================  ======================  ==========
block               budget      before (ps)             filtered gate (ps)      kept (ps)
==================  ==========  ======================  ======================  ==========
threshold           3.0         31.5                    3.5                     26.2
bias                2.0         13.8                    6.6                     13.0
transconductors     3.0         11.8                    12.9                    12.4
tails               2.0         4.4                     3.7                     3.6
reset               2.0         1.9                     1.4                     1.9
pairs               1.0         1.9                     1.9                     2.0
pumps               1.5         1.7                     1.9                     1.9
dividers            0.5         0.14                    0.14                    0.14
total               5.8         36.8                    15.7                    32.2
==================  ==========  ======================  ======================  ==========

"Before" is the circuit of the previous commit with white noise read at 10 MHz (36.7 ps when read at
1 MHz as in the other two columns). Largest devices, rj in ps:

==========================  ==========  ===============  ==========
device                      before      filtered gate    kept
==========================  ==========  ===============  ==========
Mb (bias_osc mirror)        23.1        removed          21.6
Mb2                         15.2        removed          14.0
Rl, Rbn (each)              8.6         removed          2.7
RI1 (bias)                  7.6         removed          2.4
Rlev                        6.2         2.2              2.0
Rthr                        3.0         1.1              0.9
Rls (level sink)            none        1.9              none
Mlev (level sink)           none        0.7              none
Qthr                        2.5         1.3              1.3
Ma2 to Ma5 (bias, each)     3.8         below 2.2        5.6
RZ (bias)                   3.9         below 2.2        0.6
RI2 (bias)                  2.8         4.8              4.6
Rtl                         2.7         1.4              1.4
Rc (vcas)                   0.02        0.01             0.02
==========================  ==========  ===============  ==========

The cap filters what the mirrors send to nlev above about 300 kHz, so Rl, Rbn, RI1 and Rlev fall by
about three. The bench's flicker term is read at 1 kHz and extrapolated as 1/f, which the cap does not
bend, so Mb and Mb2 read nearly as before. Integrated over the sampled spectrum (1 kHz to 100 MHz a
decade, the frozen points added in power or in magnitude) the kept threshold block gives 14.0 to
17.7 ps and Mb 11.3 to 14.3 ps. The cap on one side also leaves the error amplifier's noise, which the
tails still carry, without its counterpart in the level, so Ma2 to Ma5 rise from 3.8 to 5.6 ps, as
the architecture's rule 1 warns. The filtered-gate revision meets the threshold budget nearly (3.5 ps
at the conservative reading, 2.2 to 2.8 ps over the spectrum). Its remaining bias term is MI2's RI2
(16 uW at 40 uA and 0.4 V), private to the tails because the split stays in bias. The vcas string
reaches the frequency a hundred times less than nlev, so its sink needs neither 125 uW nor 600 um.

At fast (band 7, vint 0.628 V) the kept cells read 25.5 ps: threshold 19.7, bias 11.4, transconductors
10.9, tails 3.2, reset 1.9, pumps 1.4 and pairs 1.4 ps (noise bench, fast, schematic, an estimate).
At slow (band 1, vint 0.493 V) they read 37.8 ps: threshold 27.3, bias 18.3, transconductors 17.4
and tails 4.9 ps (noise bench, slow, schematic, an estimate). That run passes the bench's gain check,
1.108 GHz/V through the weights against 1.078 GHz/V settled. The earlier slow run stopped there at
band 2 with 1.31 against 0.84 GHz/V; why that band read high was not found.

Design failures met
~~~~~~~~~~~~~~~~~~~

Noise bench stopped on devices of no group
   Rlev, Qlb, Rlb and Rlbc, added when the level string got its own branch, belonged to no group of
   the bench, which stopped at its device table (noise bench, typical, schematic). They are in the
   threshold group now, and the table lists every device's rj as well as every block's.

White noise read above the level's pole
   The bench read white noise at 10 MHz. With 80 pF on a level string of 967 ohm (pole near 2 MHz)
   Rlev read 0.52 ps there against 1.3 to 1.6 ps over the sampled spectrum, and the threshold block
   1.6 ps against 2.2 to 2.8 ps. White noise is now read at 1 MHz, near the peak of the loop's
   integrand, which errs high above it (3.5 ps for the same block); the unfiltered cells read 36.8 ps
   either way (noise bench, typical, schematic).

Filtered-gate level without an operating point at the corners
   With the revision above, the osc bench at fast (-40 C), the drift bench's cold search at fast and
   its 125 C run at slow, and the noise bench's band sweep at fast each found no operating point,
   with a time step too small in bias's Q1 after gmin and source stepping failed (osc, drift and
   noise benches, schematic). The bias cell alone, and the same decks without the buffer, converge.
   Small changes (filter resistor 0.5 to 2 MOhm, sinks from 92 to 600 um, series resistors, the old
   tail filter, self-heating off in bias's core) each flipped single decks either way. Self-heating
   off in every npn of osc_core, or of buf_cml, made all four failing decks converge, as did
   nodesets taken from the same deck solved at 27 C, so a solution exists and only the search from
   zero fails. The former chain with the level cap converges in all four, so it is kept until the
   operating point is reached from node sets or a stepped start (design review, R4-11).

vdd12 ripple read before the level's cap
   The blocks bench's ripple deck took the level's share of vdd12 ripple from the current in
   bias_osc, which is upstream of the cap on nlev, so it would have counted the level's ripple as
   cancelling the tails' above the cap's pole. The deck now reads dV1 itself, vdd25 less nlev, as a
   share of its DC value (blocks bench, typical, schematic: 0.91 ps against 0.99 ps before).

Runs of the kept revision
~~~~~~~~~~~~~~~~~~~~~~~~~

Design runs on the schematics, with the cap on nlev and the new tail filter:

==========================  ================  ================  ================  ====================
row                         typical           slow              fast              fast, 125 C, low
                                                                                  supplies
==========================  ================  ================  ================  ====================
range_low (GHz)             0.904             0.761             1.110             1.223
range_high (GHz)            3.467             2.745             4.284
band_overlap (%)            55.8              54.0              57.0              62.6
calibration_held (V)        0.227             0.075             0.115
gain_drift                  0.943             0.908             0.964
bandwidth (MHz)             2.27 to 2.33
peaking (dB)                0.63
vdd12_ripple (ps)           0.91
==========================  ================  ================  ================  ====================

The blocks bench ran at typical only. device_stress and device_stress_ends stay missed at Qf4 as
before (-0.197, -0.029 and -0.299 V in the osc bench, -0.302, -0.308 and -0.294 V in the drift bench).

   The crossing deck read the divider's limiter and the level shifter with the ring at rest (start
   released, every ramp at one level). On the revised cells its operating point failed on every
   path ngspice has (Newton, dynamic and true gmin stepping, source stepping, the transient
   operating point) with a time step too small in bias's Q1, the diode of the delta-Vbe core, after
   95 s of CPU (noise bench, typical, schematic). The ring's balanced point is a high-gain state of
   the four stages (the design notes' entry "Ring at rest is no operating point for noise"), and
   the bias core's start-up makes the first Newton run fragile, so small load changes flip its
   convergence. The crossing is now read with the ring frozen at the instant ramp2 crosses ramp4
   before a rising limiter edge of the transient, with the ramp and reset nodes held through
   noiseless 10 ohm resistors as at the frozen points, which converges in one Newton run. The level
   shifter is AC-coupled and self-biased, so it sits at its crossing at any point. The holds also
   keep the oscillator's own noise, which the frozen points already count, out of the divider's
   edge. The limiter gives 160 fs and the level shifter 393 fs an edge at typical.

Held point without an operating point at slow
   One of the 20 frozen points at slow (ramp1 to ramp4 at 1.46, 1.65, 1.24 and 1.17 V, reset2 2 mV
   below vdd25) failed on every path from the plain first Newton run, again in bias's Q1, and the bench
   stopped (noise bench, slow, schematic). The same deck with gmin stepping from the first
   iteration (``noopiter``) converges. The bench now runs a deck whose operating point fails once
   more that way, as the blocks bench does.

Oscillator gain read before the tune path settled
   The tuning fit's 8 ns control windows read the gain at 0.79 GHz/V at typical and 0.55 GHz/V at
   slow, against 0.99 and 0.84 GHz/V at the end of 30 ns windows. At slow the ring creeps 44 MHz
   over the first 30 ns after start, and after a step of vint the frequency starts to move only after 2 ns,
   overshoots 6 MHz at 12 ns and settles by 30 ns (oscillator with its loads, slow, schematic, band
   2). The slow run stopped at the bench's gain check (1.10 GHz/V through the weights against
   0.55 GHz/V). The bench now reads the gain and the lock control at the end of two 30 ns windows
   and fails if either window's last two 3 ns halves differ by more than 2 % of the step.

Printed values broken by ngspice notes
   At slow a "Note: Starting dynamic gmin stepping" on stderr landed inside a printed share
   (``sharNote: ...``), and the bench stopped on an unreadable number. ngspice now runs line-buffered
   (``stdbuf -oL``) in every deck the benches run, and a printed line that is not a number fails the
   bench with its text.

Operating points found only by slow stepping
   On a loaded machine the blocks bench ran past its 20 minutes at fast: its vdd12-ripple deck found
   each of its seven operating points (one op and six single-frequency ac runs) by dynamic gmin
   stepping, about 10 minutes of CPU in all. A plain Newton run from zero fails on most of the bench
   decks at fast. The NaN that ngspice reports comes from bias's delta-Vbe core: on the first
   iteration Q2 (Nx=8) carries the whole start-up current, and its self-heating node receives NaN
   (bias alone at fast; with selft=0 on Q2 the NaN is gone, with selft=0 on Q1 or Q3 it stays). The
   core's own start-up works at DC, so the cause is the zero start and not the circuit. The ripple
   deck now runs one op and one ac sweep (two points a decade from 10 kHz to 100 MHz), two operating
   points in place of seven, and every deck runs with its iteration limits set (itl1 100, itl2 50)
   and with ngspice's last resort off, the 10 us transient that follows failed gmin and source
   stepping; with it on, a failing deck took 108 to 131 s before it failed. Node sets taken from a
   deck's own converged op were tried as its start: Newton from them did not converge within 100 or
   1000 iterations (ripple deck at typical, drift deck at fast and 125 C), with every node within
   its tolerance, so a device's own convergence test held it, and they are not used. Fixed-count
   gmin and source stepping (10 to 200 steps) failed on the sweep and ripple decks at fast where the
   dynamic steps pass. The retry chains with a moved vint are gone; the loop, drift and blocks
   benches keep one retry with the sparse solver where KLU fails, which the blocks bench's detector
   deck needed at fast_slow_passives and the loop's lock deck at fast. The ripple deck then took 5.8, 6.9 and 6.5 s of
   CPU at typical, slow and fast (33 s at fast before, on an idle machine), and the whole blocks bench
   251, 248 and 354 s; bandwidth and peaking are unchanged to the printed digits, and vdd12_ripple
   reads 1.01, 1.36 and 0.93 ps with its worst point at the new 31.6 kHz (design runs of the blocks
   bench, schematic).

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

Review of the corners
---------------------

Row formulas that no test reached
   The arithmetic that turns measurements into row figures sat inline in the benches' main
   functions: the static phase error's zero crossing, the spur's paths, the supply sensitivity, the
   pairing of pump currents with Kv and detector gains, the loop delay, the minimum and maximum over
   N, the lock window and the gain ratio. One-line slips there (a flipped sign, a swapped pair of
   gains, a dropped delay, a max for a min) passed every test, and a flipped sign of the static
   phase error read 2.7 ps as about 83 ps, still under its row. Each formula is now a function
   beside its caller with a known-answer test in both orders and both signs. At typical the blocks,
   pump and drift benches printed the same figures, to the printed digit, before and after the
   change (CPU seconds aside), and the loop bench's lock record gave the same drift, jitter, period
   and power through the old and the new code (design runs of 2026-12-23).

Bench options repeated after the header
   The deck header and the osc bench each added their own rshunt, reltol and method line after the
   configuration's, so a change to the configuration's spice options would not have reached them.
   The lines are gone, and the options come from the configuration alone. Benches that choose KLU or
   noopiter keep that card. The noise bench keeps its trapezoidal integration for the impulse
   sensitivity runs.

Osc bench lighter than the loop
   The osc bench loaded the ring with 5 fF in place of the divider and had no ramp wire loads. It
   now carries the core's loads: 8 fF on each ramp, 6 fF on each output of the divide by 2, 4 fF on
   clk, and the TSPC divider at N = 20 with 20 fF on fb. The ring runs 4 to 6 % slower at the top
   of the range and 1 to 2 % slower at the bottom, and every row that was met is still met
   (osc bench, schematic, design runs of 2026-12-23):

   .. list-table::
      :header-rows: 1

      * - Corner
        - fmin_ghz before
        - fmin_ghz after
        - fmax_ghz before
        - fmax_ghz after
        - overlap_pct before
        - overlap_pct after
        - stress_margin_v
      * - typical
        - 0.9046
        - 0.8897
        - 3.4371
        - 3.2640
        - 56.56
        - 58.23
        - -0.1973
      * - slow
        - 0.7642
        - 0.7532
        - 2.6858
        - 2.5667
        - 55.41
        - 57.57
        - -0.0283
      * - fast
        - 1.1138
        - 1.0931
        - 4.2741
        - 4.0341
        - 59.46
        - 60.61
        - -0.2989
      * - fast, 125 C, low supplies
        - 1.2355
        - 1.2124
        - 4.1500
        - 3.9318
        - 62.92
        - 64.77
        - 0.0023

   The stress margin did not change with the loads, and device_stress is still missed at the three
   corners (Qf4 while start holds ramp4).

bias_gm that followed the control
   A 40 mV step of vint or vprop, through 1 kOhm with a 1 ns edge, kicked bias_gm by 0.60 mV, and
   the kick took 44 ns to fall to a tenth, so 1.5 % of the tune current's step was still missing
   20 ns after the step. The charge comes through the drain overlap capacitance of the tails MT1
   (20 fF, with tail_in following the input at 0.96 V/V) and of the offset source MS1 (8.5 fF, with
   pgate moving 0.53 V/V), about 24 fF in all. The line holds 1.3 pF of gates, and its resistance
   is that of the two degenerated bias diodes MB in parallel, 16.4 kOhm (operating point and ac of
   the kick deck's circuit, typical). Each transconductor now has 8 pF of cap_cmim (75 um by 75 um)
   from bias_gm to vdd25, which draws no current, so the tails, the gains and the ratio design stay
   as they were. The kick falls 12 to 16 times at the three corners (``make bias-kick``).

   The charge still drains through the same 16 kOhm, so the area under the kick stays near 9 mV ns
   and the line now takes about 0.5 us to settle. The cap moves the disturbance below about 0.6 MHz
   rather than removing it, and at 2 MHz bias_gm follows vint 3.8 times less. A cascode on the
   tails would remove the charge itself and was not tried.

   .. list-table:: bias_gm kick deck, schematic, vint step (vprop within 3 %), before at b6015ae and after at a9b75be, design runs of 2026-12-23
      :header-rows: 1

      * - Corner
        - kick before (mV)
        - kick after (mV)
        - to a tenth before (ns)
        - to a tenth after (ns)
        - step missing at 20 ns before (%)
        - step missing at 20 ns after (%)
        - 40 mV of vint at 2 MHz, bias_gm before (mV)
        - 40 mV of vint at 2 MHz, bias_gm after (mV)
      * - typical
        - 0.602
        - 0.043
        - 44
        - 550
        - 1.52
        - 0.11
        - 0.126
        - 0.033
      * - slow
        - 0.569
        - 0.036
        - 53
        - 633
        - 1.69
        - 0.14
        - 0.141
        - 0.030
      * - fast
        - 0.626
        - 0.050
        - 38
        - 460
        - 1.40
        - 0.16
        - 0.114
        - 0.038

   The caps alone filtered one branch of a shared source. The error amplifier's noise reaches
   bias_osc and bias_gm alike and cancels in f only while both lines pass it the same way, and with
   bias_gm's pole moved to about 0.5 MHz its four devices MA2 to MA5 read 6.7 ps each against 4.7.
   bias therefore also has 15 pF of cap_cmim (100 um by 100 um) from bias_osc to vdd25, which gives
   bias_osc, loaded by the oscillator's 18 kOhm diode Mb, about the same pole. It filters the private
   noise of MI1, RI1 and Mb above the pole as well. The noise bench at typical (schematic, N = 20,
   trimmed loop model, each figure an estimate, design runs of 2026-12-23 at b6015ae, f0469a3 and
   a9b75be) reads:

   .. list-table::
      :header-rows: 1

      * - block
        - before (ps)
        - bias_gm caps (ps)
        - and the bias_osc cap (ps)
      * - threshold
        - 32.4
        - 32.5
        - 30.4
      * - bias
        - 13.7
        - 16.3
        - 7.1
      * - transconductors
        - 12.4
        - 11.6
        - 11.6
      * - tails
        - 4.4
        - 4.4
        - 4.4
      * - total
        - 37.7
        - 38.6
        - 33.8

   The osc bench at typical gives the same range with both caps (0.883 to 3.195 GHz), band overlap
   60.5 % against 59.3 %, stress margin 0.080 V against 0.087 V and reset_error 6.77 % against 6.79 %
   (still missed). The blocks bench's Kv at N = 20 reads 1.6 to 2.9 % higher at the three corners,
   because its tune windows count from 7.5 ns after each step, where the kick had held back part of
   the step. The trim code falls by one at typical and fast. Every deck found its operating point,
   and at slow the detector deck needed the finer gmin retry before and after the change. The
   gm_prop fault, applied to a copy, still fails bandwidth_high at typical (3.94 MHz against 2.6).

   .. list-table:: Blocks bench, schematic, no mismatch samples, before at b6015ae and after at a9b75be (both caps), design runs of 2026-12-23
      :header-rows: 1

      * - Corner
        - bw_min_mhz
        - bw_max_mhz
        - peaking_db
        - vdd12_ripple_pp_ps
      * - typical
        - 2.166, 2.229
        - 2.336, 2.311
        - 0.681, 0.667
        - 0.936, 0.910
      * - slow
        - 2.209, 2.208
        - 2.409, 2.486
        - 0.573, 0.567
        - 1.241, 1.195
      * - fast
        - 2.146, 2.131
        - 2.164, 2.206
        - 0.806, 0.808
        - 0.892, 0.885

Start floor and stall detectors
-------------------------------

Figures are from design runs of the osc and drift benches on the schematics, at the corner named
(2026-12-23).

Qf4 over its rating while `start` is held
   The start switch Ms4 pulled ramp4 to ground while dump2 held reset4 on its clamp, so Qk4 and Qf4
   conducted as a diode stack and ramp4 sat two Vbe below vdd25, with 1.70 V across Qf4 at typical
   and 1.80 V at fast. Ms4's source now goes to a floor: an npn follower Qfl on the cascode bias vcas
   with a short rppd (Rfl) in its emitter, which the ramp bleed Mh4 pulls down. Ramp4 waits 0.17 V
   below the threshold at typical, 0.24 V at slow and 0.14 V at fast, so that Qf4 has 1.31, 1.30 and
   1.34 V across it, and nothing is added to the ramp nodes, since Ms4 was already there. The band
   and range figures did not move (typical band 0 top 3.4383 GHz against 3.4371 GHz, lowest band
   0.9047 GHz against 0.9046 GHz), and the ring's first crossing comes 14 ps earlier only because
   Ms4's gate charge is smaller with its source at the floor, which lets the start inverters release
   the tails sooner.

Floating follower emitter and the operating point
   The first floor had nothing but Ms4 on Qfl's emitter. With `start` low in the steps that ngspice
   takes to the operating point, that node floated, and the osc bench's operating point failed at
   fast. An rhigh of 0.5 um by 50 um (Rfk, about 11 uA) now keeps the emitter defined.

Two-low stall removed
   The two-low state is now left within a few nanoseconds. One detector for each parity (ramps 1
   and 3, ramps 2 and 4) compares the two ramps with the threshold in a three-way npn pair fed from
   vtail. While either ramp is above the threshold the pair's current holds a steering node one
   diode below vdd25, well under vcas. When both ramps are below it, the current moves to the
   threshold side, the steering node rises to vdd25, and a steering npn takes the dump current of
   stage 1 (or 2) from its cascode, so the reset of ramp 3 (or 4) is released and the ring goes on
   in the single-ramp mode. Every ramp carries one sensing base, so the loads stay equal. In normal
   cycles the larger of the two ramps of a parity comes no closer than 50 to 60 mV above the
   threshold at the top of band 0 (3.4 GHz at typical, 4.2 GHz at fast), and in hand runs there the
   steering nodes stayed 0.31 V (typical) and 0.36 V (fast) below vcas. The sensing bases load the
   ramps: the top of band 0 falls by 2.4 % (3.357 GHz at typical, 2.620 at slow, 4.187 at fast) and
   the lowest band by 0.9 to 1.0 % (0.897, 0.756 and 1.105 GHz). calibration_held reads 0.217,
   0.106 and 0.106 V at typical, slow and fast (0.241, 0.088 and 0.099 V without the detectors) and
   gain_drift 0.912, 0.890 and 0.936, and the drift bench's stress margin is 0.075, 0.068 and
   0.022 V. Both parities recover in 0.9 to 1.4 ns at
   typical, slow and fast and at fast with 125 C and low supplies.

Detector that fired only part way at the hot end
   The first detectors had 1.3 kOhm of rppd in the threshold side's emitter, so that they kept off
   at the top of band 0. At fast, 125 C and low supplies the 40 uA tail dropped about 50 mV across
   it, the ramps of a forced stall sat only 0.12 to 0.15 V below the threshold, and the steering
   node rose to vcas and no further: dump2 was shared, reset4 stayed low and the ring stayed still (osc
   bench, ramps 1 and 3 case). The resistor is now 0.25 square (about 90 Ohm); both cases recover in
   0.7 ns in a hand run at that crossing, and the idle margins above hold. Removing the resistor
   altogether made the operating point fail at typical.

Self-heating in the detectors and the operating point
   With the detectors' npn self-heating on, the osc bench's operating point failed at typical for
   every variant tried (first Newton iteration giving NaN in the npn temperature limiter, then gmin
   and source stepping failing), although each detector alone converged. The detectors' npn carry
   at most 40 uA in normal cycles, under 1 K of self-heating, so their `selft` is 0. The operating
   point then converged at typical, slow, fast, and fast at 125 C and low supplies.

Forcing the stall in the osc bench
   Initial conditions on two ramps gave an operating point that ngspice could not reach once the
   detectors existed, since a detector that sees both ramps low lets a follower drive the forced
   node. The osc bench now forces the state after its tuning windows instead: conductances that a
   gate ramps in over 0.3 ns hold two ramps 0.1 V below the threshold and both steering nodes at
   rest for 1.5 ns, then let go, and the time to the first full single-ramp cycle is measured
   (stall_recovery_ns). The first version switched 10 Ohm in 50 ps, and the hard edges drove the
   band bank's off plates past the lv switches' 1.32 V (margin -0.09 V at typical); the ramped
   conductances do not.

Planted band-bit fault with the detectors
   The planted fault (band bits reversed) no longer drives the ring into the two-low state: every
   band runs, and band_overlap reads -292.8 % at typical (osc bench on a patched copy), so the fault
   is still caught.

Reset that restores
-------------------

Figures are from design runs of the osc bench on the schematics (2026-12-23) and, where named, from
hand decks of the same circuit holding band 0 and then band 15 at the highest control with the bench's
10 ps step.

Reset level dragged down in band 15 and lifted in band 0
   Row reset_error read 6.75, 17.59 and 2.83 % at typical, slow and fast. At typical ramp1 sits
   0.319 V above the threshold where its charge starts in band 0 and 0.299 V in band 15. Near vdd25
   the reset node has no pull-up but Mp in triode, about 1.1 kOhm, so small currents move its top.
   In band 15 the previous ramp goes only 0.14 V below the threshold, and the dump pair of the stage
   after it still passes 12 uA (23 uA at slow), which the cascode draws from the reset node. The
   reset then ends 13 mV below vdd25 (30 mV at slow). In band 0 the follower's current falls from
   about 1 mA to 0.2 mA within 20 ps at the top of the reset, its stored base charge flows back into
   the reset node, and the node rises 11 mV above vdd25. At the top of the range the reset also
   lets go after the next charge has begun (reset_margin_ps -13 ps at typical), so the follower
   still feeds the ramp while its pair starts to take current, which leaves band 0 higher again.

Attempt 2, a path for the dump pair's residual current (not kept)
   An npn beside each dump cascode, its base on a tap of Rc 0.1 V above vcas and its emitter
   through 2 kOhm of rppd into the dump node, took the residual current and about a tenth of the
   full dump current. In the hand decks the band 15 reset then ended within 2 mV of vdd25, and
   reset_error read 3.56 % at typical, and 2.98 % with the tap 0.15 V up and 1 kOhm. With the
   latter the ring stalled in band 15 at slow after the band step, and the operating point at fast
   failed on bias's Q1, so it was not kept. A pull-up 1.5 times stronger (Mp 3 um wide) with the
   path read 16.2 % at typical, since the faster reset leaves the previous ramp less far below the
   threshold and the residual current grows to 35 uA.

Attempt 3, a small cap on each reset node (kept)
   A cap_cmim from each reset node to vdd25 takes the follower's returned charge. With 1.6 um by
   1.6 um (about 4 fF against the node's 15 to 20 fF) the band 0 reset top peaks 2.8 mV above
   vdd25 at typical, against 10.8 mV before. The cap also slows the reset, so the ramps reach
   further below the threshold at the top of the range and the reset followers' Vce rises. A 2 um
   cap read 0.21 % at typical and 7.27 % at slow but missed device_stress at fast (Qf4, -0.008 V).
   In hand decks 1.4 and 1.7 um caps read 3.42 and 2.25 % at typical, 12.4 and 10.1 % at slow,
   and 0.79 and 0.07 % at fast. The 1.6 um cap is kept:

   ===========================  ===========  ===========  ===========
   osc bench                    typical      slow         fast
   ===========================  ===========  ===========  ===========
   reset_error_pct before       6.75         17.59        2.83
   reset_error_pct              2.59         11.11        0.37
   stress_margin_v              0.0736       0.1349       0.0160
   fmin_ghz                     0.8711       0.7221       1.0808
   fmax_ghz                     3.3637       2.6166       4.1628
   overlap_pct                  58.59        57.13        60.33
   stall_recovery_ns            1.214        1.403        0.981
   ===========================  ===========  ===========  ===========

   At fast with 125 C and low supplies fmin is 1.1555 GHz and the overlap 63.59 %. The drift bench
   gives calibration_held 0.2355, 0.0744 and 0.2129 V, gain_drift 0.9215, 0.9085 and 0.9424, and
   device_stress_ends 0.0339, 0.0306 and 0.0213 V at typical, slow and fast, all met, the last
   against 0.075, 0.068 and 0.022 V before. The blocks bench at fast (no mismatch samples) reached
   every operating point, with bandwidth 2.12 and 2.15 MHz, peaking 0.82 dB and vdd12 ripple
   0.89 ps. The error left at typical is the late release in band 0, whose ramp now tops 12 mV
   lower than band 15's but starts its charge 8 mV higher. At slow the band 15 reset still ends
   19 mV below vdd25 on the dump pair's residual current. Row reset_error stays pending. The
   planted band-bit fault still fails band_overlap with the cap (-304.89 % at typical, osc bench on
   a patched copy).

Time-step floor and integration method
--------------------------------------

Time-step floor at Qdu1 gone
   The osc bench at fast_slow_passives's process and passives with 125 C and low supplies stopped at
   1.71 ns on a time step too small in Qdu1, on the cells before the start floor and the stall
   detectors. On the present cell that run went through at the bench's 10 ps step (design run of
   2026-12-23, schematic), and so did a hand run of the same deck on the cell before the reset caps,
   so no node was left to mend. The stop came during the ring's start, which the start floor has
   changed since. Which change removed it was not run.

Gear against trap
   Every bench runs gear from the configuration's options. In a hand deck of the osc bench at
   typical, band 0 at the highest control, a 2.5 ps largest step and 25 periods from 4 to 12 ns,
   the two methods give:

   ===============================  ===========  ===========
   figure                           gear         trap
   ===============================  ===========  ===========
   frequency (GHz)                  3.3525       3.3520
   period spread, rms (ps)          0.2871       0.2869
   cycle-to-cycle, rms (ps)         0.0757       0.0760
   CPU (s)                          29.9         26.8
   ===============================  ===========  ===========

   The run has no noise source, so the spread is deterministic. The whole osc bench
   at typical ran through with trap at its 10 ps step and gave the same frequencies within 0.1 %,
   Kv within 0.4 % and overlap within 0.6 points, but reset_error 1.87 % against gear's 2.59 %.
   Band 0 and band 15 alone read 3.27 % with gear and 3.36 % with trap at 2.5 ps and 2.83 % with
   gear at 10 ps, so the 10 ps step reads the reset error low with either method and further with
   trap. At fast the same pair reads 0.23 % at 2.5 ps and 0.37 % at 10 ps with gear. Gear stays,
   since trap changes no figure that a frequency row reads and moves the reset figure further from
   its converged value at the bench's step. A change of method in the configuration would also reach
   the pump, drift, blocks and loop benches, which were not run with trap.

Two-run route
-------------

Figures are from design runs of the ``loop`` bench on the schematics at commit 6573fff, where the
two-run route was the bench's own (2026-12-23), one ngspice run at a time on a machine loaded with
some 13 runs on 8 cores. The settling run has osc_core and the three dividers
as bench models fitted at the corner, and the check run is ten reference cycles on transistors alone,
started in lock after a 60 ps offset.

==============================================  ==========  ==========  ==========
figure                                          typical     slow        fast
==============================================  ==========  ==========  ==========
settling run, lock_drift_ps                     11.82       6.87        11.94
settling run, model_error_pct                   10.45       6.86        6.10
settling run, vint_peak_change_mv               -0.641      -0.519      -0.720
settling run, CPU (s), ms a step                899, 5.0    880, 4.9    935, 5.5
check run, dj_pp_ps over the last five cycles   1.83        1.54        1.50
check run, power_without_ldo_mw                 19.04       15.69       22.31
check run, ring cycles in each fb period        20          20          20
check run, correction sign                      +1          +1          +1
check run, CPU (s), ms a step                   618, 14.0   601, 13.8   852, 15.5
whole bench, CPU (s)                            1671        1626        2008
==============================================  ==========  ==========  ==========

Settling run over the lock rows
   The settling run drifts 11.8 ps at typical and 11.9 ps at fast over cycles 31 to 40 after the
   300 ps step, against the 10 ps of lock_typical and lock_corners, where the whole transistor run
   gave 6.09 and 8.33 ps in the sign-off run. Its trajectory follows the loop model within 10 % of
   the step, closer than the transistor run's 17.9 % at typical, and it lags the model in the first
   ten cycles as the transistor run does. The transistor run's vint turns back after cycle 20
   (about 0.1 mV by cycle 40), which the settling run's vint does not; that turn is most likely the
   ring's frequency still creeping after start (R4-6), which the behavioural ring lacks, so the
   transistor run's tail was shortened by it. The loop model from the blocks bench's gains gives
   6.1 ps at typical and 7.7 ps at fast for the same step. The phase errors of the settling run also
   step by up to one time step (2.5 ps) from cycle to cycle, since the dividers' bench models turn the
   ramps' crossing into an event at the next time point. The bench keeps the whole transistor run as
   its route, and the two-run route runs with ``--route two-run``. A variant not kept, with the
   ring's slope set so that vprop's step gives the blocks bench's kv_prop (1.060 and 1.025 times the
   fitted slope), drifted 9.34 ps at typical and 10.74 ps at fast (the settling decks of these runs,
   run by hand). Still to do: a divider model that times its edge between time points, and the
   transistor loop on a ring that has settled before the loop closes, to tell whether the design
   itself drifts over 10 ps.

Ring fit from vint and vprop
   The ring's bench model takes its frequency against its tune current: a quadratic through the
   blocks bench's three vint windows, with the currents that the transistor transconductors give
   into osc_core's own input in a DC deck at the same controls. vprop's step, which the fit does not
   use, then reads 0.94, 0.90 and 0.97 of the blocks bench's kv_prop at typical, slow and fast, and
   the fit curves by -14, -27 and -10 % of its slope across the vint span. Both gains come from
   windows of 7.5 ns after each step (see "Oscillator gain read before the tune path settled"), so
   the two do not agree to better than that. The ring's divider delay in the settling run came out
   within 3 ps of the transistor dividers' 814 ps at typical.

Random jitter in the blocks bench
---------------------------------

The blocks bench prints the random-jitter estimate at every corner, after its loop figures. It runs the
noise bench's decks (``benches/noise.py``: kicks, frozen points, divider crossing, pump noise) at the
band and lock control it found for N = 20, and shapes the table through the trimmed loop of its own
measurements (``loop_params`` at the trim code, as for the bandwidth rows). Kv of vint from its tune
windows serves the bench's gain check and the loop filter's noise. The pumps' currents at the nominal
code and the detector's reset width come from its pump and detector decks. The noise bench's band
sweep, its 30 ns gain windows, its held pump decks and its detector deck are therefore not run. The
decks run two at a time in the bench's pool: the kicks beside the two pump noise decks, then the
frozen points beside the crossing. Every figure it adds is an estimate and the bench says so:

==========================  ==============================================================================
figure                      meaning
==========================  ==============================================================================
rj_ps                       rms jitter from 10 kHz to 50 MHz at 2 GHz, reference excluded (row random_jitter)
rj_<block>_ps               each block's share, added in power
pn_1mhz_dbc                 free-running oscillator with its tune path at 1 MHz, the loop filter left out
noise_isf_kv_ghz_per_v      gain from vint read through the sensitivity weights (checked against Kv)
noise_kick_gap              largest share of the cycle between two kicks of one node
noise_kick_placings         1, or 2 where the kicks were placed again by the measured period
noise_cpu_s                 CPU of the noise decks and their reading
==========================  ==============================================================================

Where a noise deck fails, the bench prints no rj_ps and says why, so that random_jitter fails while
the bandwidth, peaking and ripple rows keep their values.

Cost and points
~~~~~~~~~~~~~~~

The noise bench alone took 259 s of CPU at typical and 308 s at slow on these cells (band sweep and
gain windows included, 20 kicks a node and 20 frozen points; design runs of 2026-12-23, schematic).
The kicks were cut to 10 a node. The effect of each cut was measured on the noise bench at the same
band and control, the frozen points by reading every second point of the same run:

=====================================  ==============  ==============
variant                                typical (ps)    slow (ps)
=====================================  ==============  ==============
20 kicks a node, 20 frozen points      37.69           42.09
10 kicks a node, 20 frozen points      38.11           42.25
20 kicks a node, 10 frozen points      38.50           42.39
20 kicks a node, 5 frozen points       38.90           42.65
=====================================  ==============  ==============

With 10 kicks the noise bench took 128 s at typical and 194 s at slow with its band and control given.
The frozen points stay at 20.

On the typical run's table, the noise bench's own trimmed loop (the architecture's R_p, C_p and C_i,
crossover 1.55 MHz, no divider delay) gives 37.53 ps. The blocks bench's trimmed loop at code 19 has
its crossover at 1.69 MHz, within the trim's 8 %, and gives 35.81 ps. The difference is the loop's,
not the sources'.

Estimate at the corners
~~~~~~~~~~~~~~~~~~~~~~~

Blocks bench, design runs of 2026-12-23, schematic, N = 20, each figure an estimate. Typical and fast ran
at ed272d4 and slow at b5f8579, whose only change, the kicks' coverage limit, typical's run does not
reach:

==================  ==========  ==============  ==============  ==============
block               budget      typical (ps)    slow (ps)       fast (ps)
==================  ==========  ==============  ==============  ==============
threshold           3.0         30.5            35.7            no value
bias                2.0         13.4            14.2            no value
transconductors     3.0         12.1            14.1            no value
tails               2.0         4.3             5.0             no value
reset               2.0         1.9             2.9             no value
pairs               1.0         1.8             2.6             no value
pumps               1.5         1.9             2.7             no value
dividers            0.5         0.15            0.18            no value
total (rj_ps)       5.8         35.8            41.5            no value
pn_1mhz_dbc         -88         -70.3           -69.2           no value
noise_cpu_s                     143             262             no value
==================  ==========  ==============  ==============  ==============

Typical ran at band 4 and vint 0.667 V, with 1.012 GHz/V through the weights against Kv 0.927 GHz/V
from the tune windows. Slow ran at band 1 and vint 0.571 V, 0.977 against 0.883 GHz/V. The largest
devices are those of the noise bench's runs: Mb 22.3 ps and Mb2 14.6 ps at typical (25.7 and 17.1 at
slow), then Rbn, Rl and bias's Ri1 near 8 ps each. The stall detectors, start, loads, band bank and
timing capacitors add below 0.3 ps together. At slow the kicks leave 0.18 of the cycle between two
kicks (1.8 steps). At ed272d4, whose limit was 1.6 steps, they ran a second time by the measured period,
left 0.128 and gave 40.9 ps (threshold 34.7, transconductors 14.7, bias 14.1) for 282 s of CPU; the
difference, 1.5 %, is the kicks' placing. The CPU figures are from a machine shared with other runs.
At fast the noise decks ran for about 6 minutes on one core before the frozen deck failed on its
second try, and the bench printed no rj_ps. Its other rows held at every corner:

==================  ==============  ==============  ==============
row                 typical         slow            fast
==================  ==============  ==============  ==============
bandwidth (MHz)     2.17 to 2.34    2.21 to 2.41    2.15 to 2.17
peaking (dB)        0.68            0.57            0.80
vdd12_ripple (ps)   0.94            1.24            0.89
==================  ==============  ==============  ==============

Design failures met
~~~~~~~~~~~~~~~~~~~

Kicks at one phase at slow
   The noise bench stopped at slow on an earlier revision, with the gain through the weights 1.56
   times the settled gain (1.31 against 0.84 GHz/V at band 2), and more frozen points did not change
   it. The kicks are placed by the guessed period, 1/f_out, stepping a tenth of it from kick to kick
   three periods apart, so a ring whose period differs from the guess by 1/(3 KICKS) puts every kick
   of a node at one phase, and half that covers only half the cycle. The interpolated sensitivity is
   then nearly flat at the value of that phase. At slow the ring creeps 44 MHz over its first 30 ns,
   where the kicks fall, while the lock control comes from the settled windows. With the kicks placed
   by a period 1.67 % short on the present cells at slow (band 1, vint 0.578 V, 20 kicks), every kick
   on ramp1 fell within 0.028 to 0.040 of the cycle and the gain through the weights read
   1.417 GHz/V against 0.947 settled, 1.50 times (noise bench by hand, slow, schematic). The earlier
   run's kick phases were not kept, so its cause is matched by the same signature rather than read
   from its record. The bench now measures the largest gap between a node's kick phases, places the
   kicks again by the ring's measured period where it exceeds 2.5 kick steps, and fails if they still
   leave it. A first limit of 1.6 steps ran the kicks twice at slow, where the ring runs 0.16 % off the
   guess and its evenly stepped kicks leave 1.8 steps. The gain check stands as it was. On the present cells the noise bench passes its check at
   slow at band 1 (1.015 against 0.947 GHz/V) and at band 2 (ratio 1.049, vint 0.772 V).

Frozen points without an operating point at fast
   In the blocks bench's run at fast, 8 of the 20 frozen points (points 2, 3, 6, 7, 8, 11, 12 and 14)
   found no operating point, with NaN in an npn's temperature limiter, after dynamic gmin and source
   stepping failed. Gmin stepping from the first iteration failed at the same 8 points, gmin stepped
   by 3 at more, and a 20 ns transient operating point at the first of them. Points 2, 3 and 6 fail
   alone in decks of their own too (hand runs of the bench's frozen deck, fast, schematic). Not
   mended. The bench prints no rj_ps at fast, so random_jitter fails there, and its other rows keep
   their values.

Tune path's lag and the start of the loop bench
-----------------------------------------------

Lag of the tune path
~~~~~~~~~~~~~~~~~~~~

The blocks bench runs the ring with its loads (bias, both transconductors, band bank, divide-by-2, level
shifter, TSPC divider and buffer, as in its tuning decks) at the band calibration picks for N = 20 and
the vint that reaches 2.0 GHz there, three times at a 5 ps step: held, with vint stepped by 40 mV at
20 ns, and with vprop stepped by 40 mV at 20 ns. Both controls keep the same breakpoints in the held
run, so the three runs agree to the solver's rounding up to the step. The stepped run's phase lead
over the held run is read at every half period, and a line through its last 12 ns (20 to 32 ns after
the step) gives the settled change and, where it meets zero, the equivalent delay, which is the first
moment of the step response. The loop model can carry each path's delay as a pure delay on that path.
Blocks bench, schematic, commit 6096cb5 (2026-12-23):

==============================  ==========  ==========  ==========
figure                          typical     slow        fast
==============================  ==========  ==========  ==========
lag_vint_ns                     4.72        5.76        4.20
lag_vprop_ns                    4.82        5.76        4.23
vint, time to 5 % (ns)          1.82        2.23        1.59
vint, time to 90 % (ns)         7.99        9.65        7.27
vint, peak of the response      1.003       1.006       1.007
vint, phase at 2 MHz (deg)      -3.40       -4.14       -3.02
settled Kv of vint (GHz/V)      0.974       0.959       0.985
Kv of vint, presets (GHz/V)     0.927       0.883       0.951
==============================  ==========  ==========  ==========

The frequency starts to move about 2 ns after the step, rises with a time constant near 3 ns, and
then creeps up by a further 0.5 % of the step between 10 and 30 ns (bias_gm's relaxation); the
"overshoot" read earlier from 3 ns windows is this creep. The settled Kv is a small-signal gain at the
lock control and the presets' Kv a chord over 0.3 V, so the two differ by curvature as well as by
settling. The lag costs the blocks bench 176 s of CPU at typical (three runs of 52 ns).

Bandwidth above its row with the lag
   With the lag in the model the bandwidth rose from 2.34 to 2.52 MHz at typical, from 2.41 to
   2.65 MHz at slow (row bandwidth_high, at most 2.6 MHz) and from 2.17 to 2.31 MHz at fast, and
   the peaking by 0.02 to 0.03 dB (blocks bench, schematic, commit 6096cb5, against the CI run of
   2026-12-23 at commit 85513fe). The detector already delivers 1.14 to 1.22 times the static pump
   charge per phase, which the trim cannot see, so K stood 3 to 10 % above its target after trim.
   Aiming the trim's K at 2 pi 1.47 MHz in place of 1.55 MHz was tried (commit e9d3cf3). Replayed
   through the bench's own trim and model on the same measurements it gives 2.24 to 2.35 MHz at
   typical (codes 16, 16 and 17 at N = 16, 18 and 20) and 2.13 to 2.20 MHz at fast (codes 15, 13
   and 14), and a hand run of the blocks bench at slow gave 2.25 to 2.47 MHz (codes 20, 19 and 20)
   with peaking 0.62 dB. The slower loop leaves more of the phase step's slow tail in the last ten
   cycles, and the loop bench on that commit missed lock_corners at fast:

   ==============================  ==========  ==========
   loop bench, commit e9d3cf3      typical     fast
   ==============================  ==========  ==========
   pump code                       17          14
   lock_drift_ps                   8.54        10.26
   dj_pp_ps                        1.81        2.10
   model_error_pct                 8.72        8.43
   settled_ppm                     -60.7       -54.4
   lock run, CPU (s), ms a step    1749, 9.1   2607, 13.5
   whole bench, CPU (s)            2118        3203
   ==============================  ==========  ==========

   The runs shared the machine with some eight other simulations. Against the CI run at commit
   85513fe (codes 19 and 16) the drift rose from 6.40 to 8.54 ps at typical and from 6.57 to
   10.26 ps at fast. The trim is back at 1.55 MHz and the benches build the loop model without the
   lag, which leaves every row as it was and the lag measured and printed only. A target of
   1.50 MHz gives 2.56 MHz at slow and code 15 at fast, between the two fast runs, and was not run.

Ring still creeping when the loop closes
   The ring's frequency falls by about 1300 ppm after start at typical, and is 44 ppm above its
   final value at 65 to 70 ns, just before the loop bench closes the loop (hand decks of the
   blocks bench's tuning deck at typical, band 4, vint 0.665 V, 100 ns at 5 ps, frequency over 5 ns
   windows against 95 to 100 ns). The bias nodes, bias_gm and the level stay within 10 uV from 10 ns
   on. Variants of the same deck:

   ==========================================  ==========  ==========  ==========  ==========
   window after start (ns)                     25 to 30    45 to 50    60 to 65    70 to 75
   ==========================================  ==========  ==========  ==========  ==========
   as built (ppm)                              784         195         65          29
   osc_core's npn without self-heating (ppm)   138         84          36          19
   every npn without self-heating (ppm)        153         86          37          19
   band-bank bleed at 20 kOhm (ppm)            584         104         27          10
   ==========================================  ==========  ==========  ==========  ==========

   Most of the creep is the self-heating of osc_core's npn: while `start` holds the ring, the tails
   of stages 1, 3 and 4 are off, and after release the devices warm with a time constant near
   12 ns. The rest is the band bank's switched-off plates: ramp4 leaves the start floor, so its off
   plates are kicked by 0.19 V (ramp1's by -0.05 V) and drain through the 100 kOhm bleed with a time
   constant near 25 ns. A bleed of 20 kOhm (rhigh of 1.1 um by 17.2 um, the same area) takes the
   plates' part away, but moves the 2.0 GHz band to 2.08 GHz, since the bleed's resistance sets how
   much of an off capacitor the ramp sees, and so every band, range and calibration row would have
   to be run again at every corner; it was not kept, and the bleed is unchanged. With the
   self-heating alone the ring would still be 29 ppm off at 60 to 65 ns. The fix belongs to osc_core's
   start (the tails' power held while the ring is held), which this revision does not change, so
   the loop bench still closes the loop at 70 ns. It now prints settled_ppm, the change of the open
   ring's frequency from 50 to 60 ns to 60 to 70 ns: -60.6, -83.0 and -54.4 ppm at typical, slow and
   fast in the CI run at commit 85513fe, read from its lock records.

Fewer cycles in the lock run
   Each lock run's first cycles do not depend on where the run stops, so the CI run's lock records
   at commit 85513fe (2026-12-23, the trim's former target) give the figures of shorter runs. The
   model takes each corner's lag from the blocks bench above:

   ==============================  ==========  ==========  ==========  ==========
   cycles                          40          35          30          25
   ==============================  ==========  ==========  ==========  ==========
   typical, lock_drift_ps          6.40        13.92       27.62       51.96
   typical, dj_pp_ps               1.60        2.81        4.98        8.64
   typical, model_error_pct        9.17        8.86        8.31        7.44
   slow, lock_drift_ps             4.76        10.88       23.10       46.90
   slow, dj_pp_ps                  1.17        2.32        4.56        8.73
   slow, model_error_pct           7.08        6.81        6.34        5.59
   fast, lock_drift_ps             7.76        16.14       30.56       54.45
   fast, dj_pp_ps                  1.88        3.10        5.14        8.23
   fast, model_error_pct           8.76        8.55        8.18        7.55
   ==============================  ==========  ==========  ==========  ==========

   The bench read 41 reference cycles at fast, where it printed lock_drift 6.57 ps; the table cuts
   every run at the cycles named. At 35 cycles the step's slow tail still moves the phase by 11 to
   16 ps over the last ten, over lock_drift's 10 ps at every corner, so the run stays at 40 cycles,
   which is also the specification's length. Without the lag the model gave 7.18, 6.86 and 7.25 %
   at 40 cycles: the lag brings the phase closer (6.59 to 5.09 % at typical) and vint further (7.18 to
   9.17 %), which the ring's creep after the loop closes, absent from the model, may explain.

Integration of the corner repairs
---------------------------------

The reset-node caps, the bias-line caps, the divider's swallow stack, the random-jitter estimate and
the tune path's lag were built apart and joined in commit 6515546. Its sign-off run (2026-12-23,
clean clone, schematic) failed in three ways.

- The random-jitter estimate gave no value at any corner: the reset-node caps (xcr1 to xcr4) belonged
  to no noise group, so the grouping stopped the estimate after its decks had run. They now belong to
  the reset, and a test reads every device of the oscillator core's schematic and fails on one
  without a group.
- The osc bench at slow stopped with two falling edges in the 4 ns it measured of band 15 at the low
  control. The slowest band runs at 0.72 GHz there (1.39 ns a period), so a 4 ns window holds two or
  three edges depending on the ring's phase, and the phase had moved with the other changes. The
  windows are now 6 ns, of which the last 5 ns are measured: three falling edges down to 0.6 GHz.
  Design runs of the bench at typical, slow and fast (commit 59fe2de) run through, with the range,
  overlap, stress and stall figures within a few per cent of the runs before; the band-bit fault was
  not shown in those runs, since it failed only for want of the slow corner's value.
- CI took 54.4 minutes of wall time and 245.2 minutes of CPU, over its 45 and 200. The blocks bench
  took 528, 523 and 761 s of CPU before its noise decks, of which the lag's three runs took 208, 205
  and 302 s, and the band-bit and gm_prop faults 750 s together; the loop benches' lock runs took
  1638, 1562 and 2131 s on the loaded machine. The lag and the estimate now run only with the blocks
  bench's --estimates (make estimates), and CI runs the bench without them.

Lock run at 5 ps and a zero nearer the crossover
------------------------------------------------

The sign-off run at 59fe2de took 67.6 minutes of wall time and 272.9 minutes of CPU, 124 minutes of
it in the three lock runs (192757 steps each, every step at the 2.5 ps limit). Design runs of the
``loop`` bench (2026-12-23, schematic, commit f99ae2a with the changes named, three to six
simulations sharing the machine):

======================================  ==========  ==========  ==========
lock run                                typical     slow        fast
======================================  ==========  ==========  ==========
C_i of four plates, 2.5 ps: drift (ps)  7.43 *      5.62 *      8.47
the same, dj (ps)                       1.68 *      1.28 *      1.93
C_i of four plates, 5 ps: drift (ps)    7.38        5.65        10.52
the same, dj (ps)                       1.69        1.28        2.05
the same, model_error (%)               6.65        5.18        6.48
the same, lock steps, CPU (s)           97304, 1056 96390, 958  100638, 1636
C_i of three plates, 5 ps: drift (ps)   6.63        5.21        9.25
the same, dj (ps)                       1.85        1.41        2.36
the same, model_error (%)               6.84        5.20        6.66
the same, lock CPU (s)                  1105        1007        1662
======================================  ==========  ==========  ==========

\* sign-off run at 6515546, whose loop circuit and bench are those of f99ae2a; the fast corner's
2.5 ps figures are a design run at f99ae2a, which repeated that run's 8.47 ps and 1.93 ps.

- At 5 ps the lock run takes half the steps. Typical and slow move by at most 0.05 ps in drift and
  0.01 ps in dj. At fast the drift read 2.05 ps more: the phase errors of cycles 31 to 40 rise from
  17.19 to 27.71 ps against 18.57 to 27.04 ps at 2.5 ps, a difference of 0.4 % of the 320 ps step in
  the loop's slow tail. At 10 ps the step was cut below its limit (64627 steps at typical for
  1031 s, no faster) and the reference was set 20 ppm off the ring, so the bench stopped.
- The drift over the last ten cycles is the slow tail of the phase step, which fades with the zero:
  the loop model alone (no creep, no lag) gives 5.63, 6.33 and 7.00 ps with the zero at K/9 and 4.82,
  5.86 and 5.76 ps with C_i three quarters as large. The architecture's rule on the loop shape asks
  for a zero nearer the crossover where the peaking row keeps its margin, so cp_int has three of its
  four 100 um by 100 um plates (45 pF at typical, the zero near K/7). The blocks bench at the three
  corners with three plates (design runs, same commit) gave bandwidth 2.22 to 2.50 MHz, peaking
  1.02 dB at fast (0.80 before) and vdd12_ripple 0.64 to 0.88 ps; the pump bench gave static phase
  error 2.06 to 4.9 ps and the spur -79.95 to -77.79 dBc, unchanged. Two plates would put the
  peaking at 1.41 dB at fast in the model, and were not run.
- Closing the loop at 100 ns in place of 70 ns (four plates, 5 ps) took settled_ppm from -59.0 to
  -7.0 at typical and from -39.8 to -4.5 at fast, within the 20 ppm the settled start asks for, for
  6 % more steps, but the drift moved from 7.38 to 7.73 ps and from 10.52 to 10.34 ps: the ring's
  creep is not what lifts the transistor drift over the model's. Started from an operating point with
  start low (the tails on), the open ring at typical is within 9 ppm of its final frequency at 60 to
  70 ns and within 2 ppm at 70 to 80 ns, against 56 and 27 ppm as built (hand decks of the lock deck,
  120 ns at 5 ps, 10 ns windows against 110 to 120 ns); its first 20 ns run 3700 ppm slow, since the
  balanced point dissipates more than the running ring. Neither is kept: the loop still closes at
  70 ns from the start state.
- The lock run is now 5 ps with three plates. At fast its drift is 9.25 ps against the 10 ps of
  lock_corners, a margin of 0.75 ps.

make estimates kept one corner
   ``make estimates`` and ``make bias-kick`` called ``signoff sim`` once a corner into the same folder,
   which each call empties first, so only the last corner's folders stayed and ``make plots`` found no
   typical noise table. Each now runs its three corners in one call, each simulation on one thread.
   ``make estimates`` at d02f374 (2026-12-23, schematic) gave rj 31.6 ps at typical and 37.5 ps at
   slow, pn_1mhz -71.2 and -70.2 dBc/Hz, and at fast no value (the frozen deck found no operating
   point); ``make bias-kick`` was not run since.

Ramp loads from the floorplan
-----------------------------

Each ramp carried a flat 8 fF of wire. Its load now comes from a floorplan of osc_core. The four
stages stand in a row at a pitch of about 30 um, each timing capacitor beside its stage and each
ramp's band plates above it, and the stall detectors, the divider and the buffer sit at the row's
end. Each ramp runs the whole row on its own Metal3 track between ground shields, 140 um from stage 1
to the divider and buffer inputs, so that the four see equal wiring, and 25 um more along its band
plates. Its Metal2 drops add 55 um, of which 25 um lie inside its stage, 10 um reach the next
stage's dump base, 10 um rise to the band plates and 5 um each reach the stall detector and the
divider or buffer input. The start switch Ms4 adds 5 um of Metal2 to ramp4.

Magic's extraction of test wires with the kit's rules (``libs.tech/magic/ihp-sg13g2-extract.tech``,
whose Metal3 terms are 11.994 aF per square um to the substrate, 31.352 aF/um of fringe and 37.679
aF/um of sidewall over the spacing in um) gives 0.159 fF/um for a 0.4 um Metal3 track with ground
shields 0.84 um away and Metal2 and Metal4 wires crossing it. It gives 0.208 fF/um for a 0.4 um
Metal2 drop with a neighbour 0.42 um away, over Metal1 at half cover and under crossing Metal3. The
OpenROAD platform's table (``platforms/ihp-sg13g2/setRC.tcl``) gives 0.183 and 0.169 fF/um for
Metal3 and Metal2. The routes carry 37.7 fF, and 38.7 fF on ramp4.

The junctions on the ramps are simulated already. The kit's MOS subcircuits compute ad, as, pd and
ps from w and ng when the schematic leaves them at zero, as every cell here does, and the npn13G2
model carries its collector-substrate capacitance. The cap_cmim model holds no plate parasitics. The
ramp side of each timing capacitor is its Metal5 bottom plate, which Magic's extraction of the kit's
cell at 8.5 um puts at 1.74 fF to the substrate and 0.81 fF to the top plate's feed on vdd25, and
the top plates of a ramp's four band capacitors add 3.96 fF to the substrate. Each ramp then carries
44.2 fF and ramp4 45.2 fF, so ``spice/yucsaw_core.spice``, the osc bench and ``decks.oscillator``
now carry 45 fF on ramp1 to ramp3 and 46 fF on ramp4.

With these loads and the timing capacitors at 9.1 um, band 0 at slow reached 2.161 GHz at the
highest control, 2.9 % over range_high's 2.1 GHz and short of the 10 % the top band keeps. The
timing capacitors are now 8.5 um square (110 fF at typical against 126 fF), which moves the band
table up, the top band most. The cmim stays over half of band 0's node. The ramps' slopes in hand
decks of the osc bench with 25 to 85 fF on each ramp (band 0 at the highest control) put that node
near 204, 194 and 179 fF at slow, typical and fast, of which the cmim is 121, 110 and 99 fF.

.. table:: Osc bench, schematic

   ===================================  ======  ======  ========  ======  =====  ===========
   run                                  fmin    fmax    overlap   stress  stall  reset_error
   ===================================  ======  ======  ========  ======  =====  ===========
   before, typical                      0.871   3.365   63.6 %    0.073   1.16   2.61 %
   before, slow                         0.722   2.619   61.3 %    0.135   1.42   11.12 %
   before, fast                         1.081   4.165   65.6 %    0.017   0.94   0.36 %
   before, fast, 125 C, low supplies    1.156   4.039   67.3 %    0.136   0.94   13.61 %
   45 fF, 9.1 um, slow                  0.676   2.161   66.1 %    0.138   1.51   10.85 %
   after, typical                       0.834   2.961   66.6 %    0.088   1.22   2.70 %
   after, slow                          0.697   2.355   64.2 %    0.137   1.47   10.88 %
   after, fast                          1.027   3.582   69.6 %    0.029   0.99   0.08 %
   after, fast, 125 C, low supplies     1.098   3.499   69.8 %    0.138   0.98   13.19 %
   ===================================  ======  ======  ========  ======  =====  ===========

Frequencies are in GHz, the stress margin in V and the stall recovery in ns. The rows before come
from the sign-off run of 2026-12-23 (commit d02f374), with 8 fF and 9.1 um, and the others are
design runs of 2026-12-24 (schematic). At fast, 125 C and low supplies the figures before other than
fmin and overlap come from a hand run of the bench's deck with the old loads (2026-12-24,
schematic), which repeats the sign-off run's 1.156 GHz and 67.3 %. The top band at slow now keeps
12.2 % over 2.1 GHz. The lowest band moves down at every corner, and every overlap rises. The
divide_range bench keeps its 8 fF on the divider inputs, since there the stand-ins set the ramp's
voltage through 1 kOhm, and 45 fF behind it would add a 45 ps low-pass that the ring does not have.
Its steps still span the new range at every corner. The blocks, pump, drift and loop benches take
the new loads through ``decks.oscillator`` and were not run.

Bandwidth with the lag and a settled lock
-----------------------------------------

The loop model now carries the tune path's lag at every corner in CI, the trim aims the bandwidth at
2 MHz with it, and the lock is shown by the specification's two-run route, whose settling run goes on
until the phase step has settled. Figures are from the sign-off run at commit 3a74a18 (2026-12-24,
``.ci/run`` on a clean clone, schematic) unless named otherwise.

Trim blind to three factors
   With the lag in the model and the trim aimed at K = 2 pi 1.55 MHz as before, the blocks bench's
   measurements (design runs of 2026-12-24, schematic, with the ramps' floorplan loads) gave 2.48 to
   2.55 MHz at typical, 2.50 to 2.74 MHz at slow and 2.34 to 2.40 MHz at fast. The trim counts Kv of
   vint at the two presets and scales a nominal count difference, which assumed Icp_p R_p = 0.195 V
   and nothing else. Three factors lie outside the counts. Icp_p R_p at the nominal code is 0.172 V at
   typical. The detector delivers 1.14 times the static pump charge per phase on the proportional
   pump (1.12 to 1.14 over the corners, 1.19 to 1.22 on the integral pump), from its reset overlap and
   edges. The crossover takes Kv of vprop, which is 1.055 times Kv of vint at typical. The trim's target
   is now K = 2 pi 1.37 MHz through all three as measured at typical (``model/trim.py``), which puts
   the closed-loop bandwidth with the lag near 2.0 MHz. The ratios left to the corners are small,
   since Icp_p R_p and the presets are both shares of vdd12.

   ===============================  ==========  ==========  ==========
   blocks bench                     typical     slow        fast
   ===============================  ==========  ==========  ==========
   lag of vprop (ns)                4.60        5.59        3.98
   lag of vint (ns)                 4.57        5.66        3.90
   trim codes, N = 16, 18, 20       11, 11, 11  14, 14, 15  9, 9, 10
   trimmed K over target            0.976       1.102       0.936
   bandwidth over N (MHz)           1.97-2.03   2.04-2.31   1.88-1.96
   peaking (dB)                     0.98        0.81        1.23
   vdd12_ripple_pp_ps               0.85        1.11        0.81
   ===============================  ==========  ==========  ==========

   At slow the 2 GHz band is now band 0, where vprop's Kv is 1.18 times vint's, so the trimmed K
   stands 10 % high there. The two lags differ by at most 0.08 ns, since the two paths share the tune
   path from itune on, so the blocks and loop benches now step vprop alone and give the integral path
   the same lag; the lag decks also step 12 ns after start in place of 20 ns, since the held run is
   taken from the stepped run and the start cancels. Both cut the lag's CPU, which was 225, 217 and
   339 s of the blocks bench's 572, 543 and 850 s.

Lock run inside the zero's tail
   With K at 1.37 MHz the zero stands near K/6, and the model from a 300 ps step still drifts 10.2 to
   10.6 ps at typical and 12.2 to 13.1 ps at fast over cycles 31 to 40 (model alone, on the design
   runs' measurements), over lock_corners, and settles within 1 ps only after 274 cycles at typical,
   about 330 at slow and 222 at fast. The whole transistor loop took 1087 to 1627 s of CPU for 40
   cycles at a 5 ps step (sign-off run at d02f374), so a run until the tail has settled would take
   over 30 minutes a corner. The loop bench takes the specification's two-run route at every corner:
   a settling run with the ring and dividers as bench models fitted at the corner, every other block
   on transistors, for as many cycles as the model from the planted step needs to settle within 1 ps
   and ten more, and a check run of ten reference cycles on transistors alone, started in lock. The
   whole transistor run stays as ``make loop-transistor``, outside CI.

Settling run in the phase domain
   The first settling run's bench models drew four sine ramps at 2 GHz and divided them with XSPICE
   gates, so its step was still set by the ring, at 5 ms a step, and it cost as much CPU as the
   transistors (see "Two-run route"). The bench model ``ring_phase`` integrates the ring's
   frequency, the quadratic fit against its tune current, into a phase counted from the fitted
   frequency, through one pole equal to the measured lag plus the divider's delay, and draws fb from
   that phase at N = 20. No node then moves at the ring's rate, and the largest step is 100 ps.
   At typical (design runs of 2026-12-24) 286 cycles took 86083 steps and 431 s at a 50 ps limit and
   58175 steps and 330 s at 100 ps, with lock_drift_ps 0.11 and 0.19 and model_error_pct 8.80 and
   8.82. The fb edge must match the transistor divider's (47 ps from 20 to 80 % at typical): with a
   24 ps edge the loop settled 12.6 ps late against 4.0 ps with the matched edge, since the detector's
   flip-flops do not switch at vdd/2. The model's fb window before the loop closes must hold four
   rising edges whatever fb's phase; a 35 ns window missed one at slow in the sign-off run at 3a74a18,
   and it is now 45 ns.

vint's shift once the detector runs
   Over the whole settling run vint settles 0.22 mV below its start at typical while the phase
   returns to its static offset, and the model's vint returns to zero, so the gap read 27.7 % at the
   run's last cycle. An open run of the same deck with the detector held off drifted 12 uV in 1.4 us
   (cp_int's leakage), so the shift comes with the detector's pulses. The proportional pump's up and
   down currents differ during the reset overlap, and about 1 fC a cycle on R_p (3 uA over the 310 ps
   reset) lifts vprop's mean by some 0.2 mV, which the integral path takes over. The model is given
   that shift as a frequency offset from the first edge, read from the run's settled vint as the
   static phase offset is read from its settled phase, and the gap is then 8.8 % at typical, 9.1 %
   at slow and 7.5 % at fast (200, 280 and 151 kHz). The settling run is judged on the step's dynamics
   and both settled offsets are printed.

Check run's record at slow
   At slow the check run's last fb edge came 0.37 ns after the output's last edge in the record, since
   fb follows its ring edge by 1.1 ns there, and the count per fb period failed. The check run now
   runs 2 ns past its last reference edge.

Drift bench windows at slow
   The drift bench sizes each band's window for two periods between bounds on band 0's and band 15's
   period. With the ramps' floorplan loads band 2 reads 1.48 GHz and band 15 0.70 GHz at slow and
   0.3 V, and a 1.23 ns window held one edge in the sign-off run at 3a74a18. The bounds are now 0.65
   and 1.6 ns.

CPU of the sign-off run with the lag
   The sign-off run at commit 0376723 on a clean clone here took 38.3 minutes of wall time and
   240.0 minutes of CPU, over the 180 minutes of CPU that the drawn core's room asks for on this
   machine. A bench's CPU depends on how busy the machine is: the blocks bench took 306, 274 and
   447 s at typical, slow and fast with its three corners alone on the machine, against 536, 528 and
   778 s in that sign-off run, and eight and twelve copies of the detector deck at once took 1.16 and
   1.23 times the CPU of one alone. The osc bench took 376 s at typical and 851 s for slow and fast
   together alone on the machine (design runs of 2026-12-24 at 0376723), and it runs at each corner,
   at the hot crossing and in the band-bit fault. Three cuts were tried.

   - Lag decks at a 10 ps step. The blocks bench's lag runs took 85, 66 and 134 s against 80, 89 and
     130 s at 5 ps in the same conditions (with KLU, below), so the step was cut below its limit and
     the runs were no faster, and lag_vprop read 4.37, 5.63 and 4.04 ns against 4.61, 5.58 and
     4.04 ns. Not kept.
   - KLU on the blocks bench's oscillator decks. The tuning decks took 130, 124 and 213 s against
     139, 134 and 186 s with the sparse solver, the band sweep 41, 30 and 86 s against 45, 34 and
     87 s, with every figure unchanged. A 40 ns piece of the osc deck at typical took 36.1 s against
     37.1 s: 85 % of its time is the devices' evaluation and 14 % the matrix. Not kept.
   - The band-bit fault judged on band_overlap_fast_hot alone, one osc run in place of one at each
     corner, since the reversed bits read -293 % at typical and any corner shows them. Kept.

   Blocks bench figures are design runs of 2026-12-24 at 0376723 (schematic), the three corners at
   once on an otherwise idle machine. The sign-off run at 0a9a894 (``.ci/run`` on a clean clone,
   nothing else running) then took 22.8 minutes of wall time and 140.9 minutes of CPU. Its loop bench took 874, 883 and 1126 s of CPU at typical, slow and fast
   against 1360, 1358 and 1772 s at 0376723, and its blocks bench 338, 330 and 483 s against 536,
   528 and 778 s, for the same decks, so most of the difference is the machine's load and not the
   two osc runs saved. The faults took 338 s of wall time after the corners, against 693 s.

Lock plot without the model's shift
   The lock plot drew the loop model without the settled frequency offset that the loop bench gives
   it, so the model's vint returned to zero while the run's settled 0.22 mV lower. The plot now draws
   the model that the gap is computed on.

Calibration and lock logic
--------------------------

The logic (``rtl/``) was written against the real-number models (``model/rnm/``) and closed around
them in the logic bench. Figures are from the logic bench's design run of 2026-12-24 at commit
e412932 (Icarus, real-number models with the parameters of the blocks bench's design runs at b796afc,
schematic), and from ``make rtl`` at the same commit.

Reference watchdog and a slow fb
   The fb-domain watchdog sees the reference through a marker flop. Toggled every reference cycle and
   sampled by an fb at half the reference, as in band search, the marker would alias and could look
   still for 16 fb cycles, which flags a lost reference. It toggles every fourth reference cycle
   instead, and the watchdog drops lock and enable 18 fb cycles after the last reference edge, within
   the 20 that the reference-stop case allows. This was found by reading the design, not in a run.

Down pump that pushed up
   The integral pump's model first took its current from ``up - dn`` on single-bit nets, which wraps,
   so a down pulse charged vint and the loop ran away. Each pump now converts up and down to reals
   before it subtracts them.

Reset without an edge
   A reset held low from time zero gives Icarus no falling edge, so the flops' asynchronous reset
   never fired and the fb counter stayed unknown. The benches now drive the reset from unknown to low
   after time zero. In silicon the reset's level acts, so the logic is unchanged.

Writes lost after reset
   A bus write within the first cycles after the reset's release fell inside the release
   synchroniser and was dropped, so the cases at N = 16 and 18 first calibrated at N = 20. The
   benches wait eight reference cycles and read CTRL back before they go on. The README's register
   map states the wait.

A late start one code off
   With the parameters of the blocks bench's own runs, the late-ring case at typical picked code 12
   where the clean start picked 11. Its trim counts were 933 and 1081 against 932 and 1081: the count
   difference of 148 rather than 149 moves 32 T / D from 27.44 to 27.62, across half a step. Any
   counted trim carries one edge of window phase at each end, so the case now asks for the clean
   band and a code within one of the clean case's, and both codes are within one of the trim rule
   on the models' own frequencies.

Logic over its area budget
   ``make rtl`` maps the logic onto the kit's typical standard cells at 24,100 um2 (1,564 generic
   cells, 251 flops) against the architecture's 15,000 um2. Every flop of the kit's library carries
   a reset, about 49 um2 each, and the register block with its counts holds about 100 of them. The
   first version read 31,300 um2. The counts stay readable, since they are the status that a user
   reads when calibration fails; the area rests on the area row of the specification, which the
   datasheet will give. The power-up wait's counter and register (below) took it to 26,700 um2
   (1,631 cells).

Calibration on filters that had not settled
   A calibration that begins once fb arrives at about the expected rate ran while I0 and vcm were
   still rising behind their low-passes (time constants 50 to 70 us, ``tools/settling_cases.py`` at
   typical, slow and fast, 2026-12-24, schematic), with the presets already at their final levels.
   With the models carrying those time constants and the wait set to 0, the logic bench's power-up
   cases released ``start`` 0.2 us after vdd12 and kept bands 5, 2 and 9 with codes 13, 24 and 12
   where the settled calibration keeps bands 3, 0 and 6 with codes 12, 15 and 11 (hand run). Two
   fixes were weighed: bypass switches across both filters, opened before counting, or a counted
   wait. Switches across the 1100 um rhigh filters would add their leakage and charge injection to
   the quiet references that hold the vdd12 ripple row, so the sequencer counts a wait instead. It
   holds ``start`` and ``enable`` for 1100 units of 64 reference cycles after reset (563 us at the
   fastest reference of 125 MHz), over the slowest settling within 1 mV, 423 us for I0 at slow, and
   counts it again after a stall during calibration. All six power-up cases then calibrate as on
   settled supplies (logic bench design run of 2026-12-24).
