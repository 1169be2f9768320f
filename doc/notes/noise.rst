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
  and 10 MHz. White noise is the cycle's mean square, flicker the square of the cycle's mean root.
- Pumps. Each pump's current noise with up and down on, referred to the detector's input through
  its own current and scaled by the reset pulse's share of the reference period, and the idle loop
  filter's voltage noise (R_p, the vcm ladder) through the oscillator's gain.
- Dividers. ``.noise`` of the divider's limiter and of the level shifter at their crossing, over
  their slew in the transient. The TSPC divider's last stage is not simulated and is taken as one
  more level-shifter edge.

The gain read through the same weights from vint must agree with the tuning fit's within 30 %, or
the bench fails.

Simplifications, each of which errs high or is small: the sign of a device's sensitivity is not
read, so flicker adds by magnitude; noise near the carrier's harmonics is taken as at 10 MHz; each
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
