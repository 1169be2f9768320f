Oscillator core: stall, ratings and drift
=========================================

Figures are from schematic simulations of osc_core and band_bank with the osc bench's loads, at the
corner named. Hand-run decks were copied from the osc bench's run folder, with the transient cut short
and more nodes written.

Two-low stall at fast, 125 C and low supplies
---------------------------------------------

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
--------------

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
--------------------------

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
--------------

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
--------------------------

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
   fast                                            transient stopped
   ==============================================  ========  ========  =========  =============

Frequencies are in GHz; the reset margin is the osc bench's own figure (release of the reset before
the pair takes current). The reset's restoring error at the top of the range was read from the slow
run of the drift change as the reset level of band 0 at the highest control against that of band 15 at the lowest
control: 6.6 mV short, 1.45 % of dV1 (452 mV), so the 1 % rule is not met at slow. At typical the same
reading is 11.3 mV, 3.4 % of dV1.
