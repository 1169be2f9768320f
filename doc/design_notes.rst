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

Benches
-------

Control steps slower than the windows
   The transconductors settle from a 0.6 V step of their input with a time constant of about 1.5 ns,
   so windows of 3.5 ns read each band's frequency before it had settled. The oscillator bench now
   steps the control once: every band at the highest control, one window to settle, then every band
   at the lowest.
