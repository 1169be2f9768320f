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
   ``dividers_range.sp`` stops on the time-step floor at its 0.6 GHz step at typical and slow, and
   exits 1. The lowest step that divides correctly is 0.8 GHz at both, below the lowest band's
   1.1 GHz at -40 C. The step is still open.

Measurement code
----------------

Figures in exponent form
   A figure printed as 1.05879e-10 (seconds) failed the unit's prefix check. Every figure is now
   printed in fixed point in its unit.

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
