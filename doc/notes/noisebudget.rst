Random jitter on the revised cells
==================================

The random-jitter figures below are estimates from the noise bench (``benches/noise.py``) and the
budget model (``model/noise.py``), on the schematics of the revision with the ratio-designed tune
path. The reference's own noise is excluded. The method is the one of the design notes' section
"Random jitter"; this revision changes how the bench finds its lock point, reads the divider
crossing and shapes the sources.

Each source now passes through the loop model (``model/loop.py``) in place of the architecture's
table. The bench measures both pumps' currents at the nominal code, the detector's reset width and
its delay, and scales both pump currents together so that K meets 2 pi 1.55 MHz, as the gain trim
does. R_p, C_p and C_i take the architecture's values (1.95 kOhm, 6.5 pF, 60 pF) and the divider's
delay is left out of the loop delay. On the same table at typical the loop model gives 38.7 ps and
the architecture's loop 37.9 ps.

``make phase-noise`` runs the bench at typical through a configuration of its own in ``build/``
(CI's configuration does not list it) and draws ``doc/img/phase_noise_typical.png``.

Estimate at typical
-------------------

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
-------------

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
---------------------------

=======  =========================================================  ===========  =========================
attempt  cells and run                                              rj (ps)      largest sources
=======  =========================================================  ===========  =========================
1        first loop's cells; noise bench by hand at typical,        40.5         threshold 33.2, bias 20.6
         schematic, the architecture's loop
2        revised cells; noise bench at typical, schematic, the      38.7         threshold 33.4, bias 13.6,
         trimmed loop model                                                      transconductors 11.7
=======  =========================================================  ===========  =========================

Both figures are estimates, and the row stays open. The filtered I0 took the bias block from 20.6 to
13.6 ps, while the threshold path in osc_core is unchanged at 33.4 ps.

Where the threshold noise comes from
------------------------------------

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

Design failures met
-------------------

Divider crossing without an operating point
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
