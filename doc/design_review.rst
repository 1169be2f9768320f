Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, each working concrete
cases through it: headroom, range, stability and start-up at the worst corner, the logic's
sequences, and the CPU time of the longest run. Every finding below was shown with its failing case,
and the plan was fixed before the cells were drawn. The table keeps the result with the bench, test
or make target that covers each finding. Figures come from the schematics, simulated in ngspice, and
name their bench and corner (typical 27 C, slow 125 C, fast -40 C).

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - DR-1
     - A reset released through a CMOS driver (60 to 120 ps at slow) comes later than the release
       margin at 2.1 GHz: each stage is held in reset into its own start, f is capped near
       2.03 GHz at slow and the ramp start is set by a sampled edge.
     - high
     - No CMOS gate in the timing loop. The reset follower's base is held down by the dump
       current of the pair two stages ahead, through an npn cascode at CML levels, so the release
       of a stage follows the lift of the stage after it with npn delays only.
     - ``osc`` bench at slow, band 0 at the highest control: band 0 reaches 2.375 GHz with Kv 0.70 GHz/V, and each reset lets go 20.0 ps before its pair starts. At the top of band 0 at typical (3.32 GHz) and fast (4.29 GHz) the release comes 14 and 28 ps after the start, far above the 2.1 GHz end of the range (osc runs of the first design; the sign-off run of 2026-12-23 gives fmax 3.437, 2.686 and 4.274 GHz at typical, slow and fast)
   * - DR-2
     - R_p returned to vcm through a ladder tap: the proportional current reaches gm_int with the
       opposite sign and the loop has right-half-plane poles.
     - high
     - R_p returns to vret from cp_prop's own ladder; gm_prop senses vprop against vret, and
       gm_int senses vint against cp_int's quiet vcm.
     - ``injection.sp`` at typical, current injected at vprop: gm_prop 0.252 mA/V at 1 MHz, R_p 1.95 kOhm, pole at 12.3 MHz; the current that reaches itune through gm_int is 52 ppm of the proportional path's at 1 MHz and 994 ppm at 10 MHz, so no second path of opposite sign remains
   * - DR-3
     - f goes with 1/(R C), so the fast corner raises the nominal bottom of 1.25 GHz to 1.56 GHz and
       misses 1.5 GHz; slow leaves little above 2.1 GHz.
     - high
     - Nominal span widened, band-bank capacitance ratio above 1.8.
     - ``osc`` bench: fmin_ghz 1.114 at fast (at most 1.5) and fmax_ghz 2.686 at slow (at least 2.1), both met (sign-off run of 2026-12-23). The first design's runs, with typical models, gave 1.097 to 3.610 GHz at -40 C and vdd25 = 2.375 V, and 1.202 to 3.031 GHz at 125 C. The crossings are given under "Crossings of the specification's
       ranges" below.
   * - DR-4
     - The gain trim sees Kv times the preset step over N but not Icp R_p, which was PTAT; after
       trim the bandwidth leaves 1.4 to 2.6 MHz at slow and fast.
     - high
     - The pumps' unit current is vdd12/2 across rppd, so Icp R_p and the preset step are both
       shares of vdd12; the trim code is computed through the pumps' code transfer.
     - ``pump`` bench: Icp R_p was 0.1935, 0.1820 and 0.2062 V at typical, slow and fast, 0.161, 0.160 and 0.164 of vdd12. The ``blocks`` bench measures the pumps' code transfer and trims through it: the pumps deliver 1.14 (proportional) and 1.22 (integral) times their static current per second of phase behind the detector, so their static current is set that much lower, and after trim K is 1.06, 1.08 and 1.01 of nominal at typical, slow and fast (sign-off run of 2026-12-23).
   * - DR-5
     - Started from the calibration preset, the loop is up to half a band off frequency and drifts
       80 to 110 ps over cycles 31 to 40.
     - high
     - The loop bench starts in the corner's lock state: band and vint from a tuning fit made in
       the same run and refined by one open-loop run, vprop at vret, the reference 100 ps late.
     - ``loop`` bench: started in the corner's lock state, the loop settles from the reference's 100 ps step (the first measured error is -123 ps, since the aligning logic adds about 20 ps) and drifts 0.49 ps over the last ten cycles at typical, with 0.41 ps of peak-to-peak TIE; at fast it drifts 2.19 ps with 0.12 ps of TIE (its operating point converged at the third of the bench's fixed tries). At slow it drifts 12.4 ps, still settling with less than half the designed gain; that row is pending
   * - DR-6
     - About 460 devices and 20 sharp edges a cycle give some 13.5 ms a step; 160 k steps exceed
       30 minutes a corner.
     - medium
     - Measure ms a step first, save only the measured nodes, and fall back to the two-run route if
       a corner exceeds 30 minutes.
     - ``loop`` bench prints its CPU time and ms a step: 2162 s of CPU at 11.2 ms a step at typical, 1992 s at 10.3 ms at slow and 3026 s at 15.7 ms at fast (sign-off run of 2026-12-23): over the 30 minutes aimed at at fast, within the bench's 90-minute limit; the bench has the two-run route behind ``--route two-run``, whose settling run drifts 11.8 and 11.9 ps over its last ten cycles at typical and fast (design runs, 2026-12-23), so CI keeps the transistor run (pending)
   * - DR-7
     - At the top band the ramp node is mostly device, switch and wire capacitance plus injected
       charge, so the top band follows parasitics and the drift budget is spent.
     - medium
     - cmim at least half of band 0's node; no MOS switch on the ramp node in operation (the reset
       is an npn follower).
     - ``osc`` bench at typical and slow, band 0 at the highest control: band 0 at the highest control reaches 3.32 GHz at typical (Kv 1.45 GHz/V) and 2.375 GHz at slow (Kv 0.70 GHz/V), and the bands overlap by at least 80 % and 62 % (osc runs of the first design; the sign-off run of 2026-12-23 gives fmax 3.437, 2.686 and 4.274 GHz at typical, slow and fast)
   * - DR-8
     - At 0.45 mA a tail the oscillator reaches about -90 dBc/Hz at 1 MHz; with a 2 MHz flicker
       corner random jitter comes close to 8 ps.
     - medium
     - Budget -90 dBc/Hz and 4.5 ps; tail and tune mirrors degenerated, flicker corner below
       500 kHz. The tails are npn with 0.1 V of rppd degeneration, not 0.4 V, because the pair
       emitters sit 0.45 V above ground under the ramp levels; npn flicker is far below MOS flicker.
     - Noise bench and budget (``benches/noise.py``, ``make phase-noise``, through the loop model), estimates: 40.5 ps rms at typical on the first loop's cells; on the cells with the filtered I0, before the threshold path's change, 38.7 ps at typical and 34.3 ps at fast, with no estimate at slow (design runs, schematic), against the 4.5 ps budget. 33.4 ps of typical's come from osc_core's threshold path (the bias_osc mirror Mb and Mb2), 13.6 ps from bias and 11.7 ps from the transconductors. The free-running oscillator reads -70 dBc/Hz at 1 MHz against the budget's -90. The blocks bench does not print rj_ps, which stays pending
   * - DR-9
     - Logic clocked only by ref cannot count fb near 100 MHz.
     - medium
     - fb-clocked counter with a Gray-code crossing; lock accepts 64 plus or minus 1.
     - Logic bench (logic bench, design run of 2026-12-24 at e412932, real-number models with each corner's parameters from the blocks bench's design runs at b796afc): with fb from a bench source 3 % above the reference, lock is never declared (last window 66); with fb's edges on the reference's, lock is declared after 256 cycles and held through 4000 more. Met.
   * - DR-10
     - With the reference stopped, vint slews to the rail while lock stays asserted.
     - medium
     - fb-clocked watchdog clears lock and drops enable.
     - Logic bench (logic bench, design run of 2026-12-24 at e412932, real-number models with each corner's parameters from the blocks bench's design runs at b796afc), reference stopped after lock at typical, N = 20: lock and enable fall 18 fb cycles after the last reference edge, and vint, which the held DN has pulled from 0.628 to 0.587 V by then, stays at 0.587 V for the next 3 us; the loop locks again 264 cycles after the reference returns, and ref_lost is set. Met.
   * - DR-11
     - Band search judged at vcm fails calibration at fast with N = 16 and at slow with N = 20.
     - medium
     - Calibration fails only when the target lies outside the end band's reach.
     - Logic bench (logic bench, design run of 2026-12-24 at e412932, real-number models with each corner's parameters from the blocks bench's design runs at b796afc): at fast with N = 16 the search keeps band 9 (count 261) and at slow with N = 20 band 0 (count 259), and both lock; with the slow corner's bands slowed to 0.93 band 0 counts 241 and still calibrates and locks (vint 0.729 V), and slowed to 0.84, where band 0 reaches only 1.87 GHz at 0.9 V, calibration fails and lock is never declared. With the bands of this design, neither corner of the original case ends outside the reach. Met.
   * - DR-12
     - The plan's levels were transcribed in another half-width convention and fitted neither.
     - low
     - Restated as dV1 > 2h with h measured. dV3 and dV2 are no longer levels: the reset of a stage
       starts when the stage two ahead leaves the threshold, and ends when the stage after it is
       lifted, so their role is taken by the reset's own delay, which the reset margin of DR-1
       checks.
     - ``pair.sp``, the pair's transfer at each corner's temperature: the pair's half-width h is 126, 174 and 93 mV at 27, 125 and -40 C (typical, slow and fast models), and dV1 / 2h is 1.42, 1.24 and 1.65, so dV1 > 2h holds at all three

Second review
-------------

A second review of the plan worked five more cases through it by reading alone. Each was then
checked against the design with the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - R2-1
     - bias runs from vdd25, the regulator's own output, and the regulator needs vbg: from 0 V
       neither starts.
     - high
     - The regulator (milestone 4) takes a start-up path from vdd33 that raises vdd25 until vbg is
       valid, or the reference core moves to vdd33.
     - Not built yet: a transistor power-up run of ldo and bias from 0 V comes with the regulator,
       and stands on the pending list under ``ldo``.
   * - R2-2
     - An npn follower resets a ramp to one Vbe below vdd25 at best; with 0.4 V of tail
       degeneration the oscillator would stop at -40 C and 2.375 V.
     - high
     - The tails carry 0.1 V of degeneration, not 0.4 V (DR-8), and the reset level rides on vdd25.
     - ``osc`` bench with typical models at -40 C and vdd25 = 2.375 V: all 16 bands run, from 1.097 to 3.610 GHz with at least 85 % overlap, so the case does not hold for this design. The flicker basis
       of the jitter budget that 0.4 V was to give stays open under random_jitter.
   * - R2-3
     - The centre current and dV1 follow absolute temperature while the transconductors' current
       does not, so Kv falls as 1/T: trimmed cold, the loop's gain is too low when hot.
     - high
     - Not fixed yet: bias_gm, bias_osc and dV1 are to be derived from vdd12 across rppd, as the
       pumps' unit current is, and the model is to trim at one temperature end and check the
       bandwidth at the other.
     - ``osc`` bench with typical models at -40 C and at 125 C: Kv at the band used for 2 GHz is 1.42 GHz/V at -40 C and 0.70 GHz/V at 125 C; band 7's span falls from 0.85 to 0.41 GHz, a ratio of 0.48, so the case holds and is worse than the 0.59 read from the plan. Listed as
       ``gain_over_temperature`` in the pending list.
   * - R2-4
     - After a reference dropout the watchdog drops enable and nothing raises it again; a window
       count of 63 declares lock with the loop open, and an error below 1/64 is never flagged.
     - medium
     - The logic (milestone 2) raises enable and restarts lock detection when the reference
       returns, requires enable for lock, and keeps the fb-minus-ref count across windows within 1.
     - Logic bench (logic bench, design run of 2026-12-24 at e412932, real-number models with each corner's parameters from the blocks bench's design runs at b796afc): enable rises again and the loop relocks after a reference dropout (DR-10's case); with fb from a bench source 1/128 above the reference every window counts 64 or 65, and the sum stops lock from ever being declared. Met.
   * - R2-5
     - With cp_int's output unconnected, the loop bench still passes: vint starts at its lock
       value and the proportional path alone holds the phase.
     - medium
     - model_agreement also compares the change of vint during the run with the model's, in sign and
       within 20 %, and reports the worse of the two gaps. The loop bench prints vint_drift_mv for
       that comparison.
     - Not built yet: the model comes in milestone 2; the rule stands in the pending row of
       model_agreement.

Review of the first loop
------------------------

After the first closed loop, its schematics, netlists, benches and waveforms were read again, and
short benches were run at typical, at the slow corner and at the crossings of the specification's
ranges. Each finding below was shown with its failing case. The fixes are the ratio design of the
tune path and the benches and model that measure it. Results name the run that gave them: "sign-off run" is the CI run of
this revision on a clean clone, and "design run" a single bench run at one corner made with
``signoff sim`` on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - R3-1
     - At fixed band and control the band centres moved 13 to 20 % from -40 to 125 C with slow
       models, because the centre current and dV1 came from the delta-Vbe core. Calibrated cold for
       2.0 GHz, the band's top lay 8.6 % below the target hot.
     - high
     - I0 is a third of vdd12 over rppd, low-passed at about 2.5 kHz before it branches, and
       bias_osc and bias_gm are mirrored from it (bias_osc 20.44, 20.30 and 19.96 uA at -40, 27 and
       125 C with typical models).
     - Row calibration_held (``drift`` bench): 0.241 V at typical, 0.086 V at slow and 0.099 V at fast, met (sign-off run of 2026-12-23). With the tune path on ratios alone the sign-off run of 2026-12-22 gave -0.144 V at fast; the threshold path's change of R3-10 met it.
   * - R3-2
     - Kv at the 2 GHz band fell from 1.42 to 0.70 GHz/V over temperature, and the loop gain at
       slow was 0.42 of typical, beyond the trim's reach.
     - high
     - Ratio design: Kv is proportional to f0 (Kv/f0 is 0.477, 0.473 and 0.474 per volt at the
       bands for 1.6, 1.8 and 2.0 GHz, ``blocks`` bench, typical, design run). The pumps' static
       current is set 1/1.14 (proportional) and 1/1.22 (integral) below the charge per phase that
       they deliver behind the detector, which the trim cannot see.
     - ``blocks`` bench: untrimmed K is 1.03, 0.90 and 1.04 of nominal at typical, slow and fast, the trim codes 17 to 18, 21 to 22 and 15 to 16, and trimmed K 1.06, 1.08 and 1.01; bandwidth 2.22 to 2.27, 2.32 to 2.36 and 2.09 to 2.14 MHz, peaking 0.66, 0.54 and 0.85 dB (model from schematic measurements, sign-off run of 2026-12-23).
   * - R3-3
     - At fast transistors, 125 C and low supplies the ring ran one cycle after start and then sat
       still, in a state with two ramps held at the reset level by their followers against their
       own pairs and the other two released but not discharged.
     - high
     - Not removed. The state follows from the reset rule and can be forced by initial conditions
       at any corner. A keeper that also holds reset4 while ramp2 is below the threshold and ramp3
       above it removed the state that the start sequence enters (hand runs at typical and at the
       crossing), but not the other parity, and a second keeper broke the oscillator bench's
       operating point, so neither is in the circuit. The band bank's plates are now held through
       rhigh, with which the ring starts at the crossing in every start time tried.
     - Rows range_low_fast_hot and band_overlap_fast_hot (``osc`` bench at the crossing): 1.236 GHz and 62.9 % at fast, 125 C and low supplies (sign-off run of 2026-12-23), met.
       Logic bench (logic bench, design run of 2026-12-24 at e412932, real-number models with each corner's parameters from the blocks bench's design runs at b796afc): a ring stalled after lock at typical is started again by one pulse of ``start``, and the loop locks again 252 cycles later with fb_restart set.
   * - R3-4
     - Devices over their ratings in osc_core: the level npn Ql, the pull-up bias npn Qpd and the lv
       PMOS Mb2.
     - medium
     - An rppd in Ql's collector, an npn diode in Qpd's collector, an hv cascode under Mb2. The
       stress margin found a fourth device: the reset follower Qf4, whose emitter ``start`` holds
       low while its collector sits at vdd25. Qf4 has no fix yet.
     - Project rows device_stress (``osc`` bench) and device_stress_ends (``drift`` bench): -0.197, -0.028 and -0.299 V, and -0.302, -0.308 and -0.294 V, at typical, slow and fast, all at Qf4, which stays on the pending list (sign-off run of 2026-12-23).
   * - R3-5
     - The transistor loop run took 2000 to 2400 s of CPU a corner, and CI took 62 minutes on
       8 cores.
     - medium
     - KLU and ``xtrtol``; the lock run measures the ring's period itself and sets the reference,
       in place of a separate open run; the pump bench's mismatch samples skip the tuning fit, the
       residual and the spur runs, and its held runs count three cycles at 20 ps; the blocks
       bench's tuning decks and the drift bench run at 5 ps; the loop bench measures the blocks at
       its own N only. At fast the lock run still exceeds 30 minutes; the two-run route is in the
       bench behind an option and not in CI, since its settling run misses the lock rows at
       typical and fast.
     - Loop bench's CPU figures (sign-off run of 2026-12-23): the lock run took 2162, 1992 and 3026 s of CPU at typical, slow and fast (11.2, 10.3 and 15.7 ms a step), the whole bench 2336, 2157 and 3417 s. The sign-off run took 66.9 minutes of wall time and 241.9 minutes of CPU on 8 cores, over the 45 and 200 aimed at; listed as pending. With the lock run at a 5 ps step and cp_int's C_i of three plates (the zero near K/7), the sign-off run at d02f374 (2026-12-23, clean clone) took 41.4 minutes of wall time and 189.4 minutes of CPU, within 45 and 200 and over the specification's 30 minutes (pending ci_time); its lock runs took 1087, 1024 and 1627 s at typical, slow and fast, within 30 minutes a corner, with lock_drift 6.63, 5.21 and 9.25 ps.
   * - R3-6
     - Pending reasons claimed what the trim would do and missed the band-centre drift.
     - low
     - Every reason in the pending list states what was measured.
     - Read at each review.
   * - R3-7
     - A model with its integral path cut would still agree on phase.
     - low
     - model_agreement judges the worse of the phase gap and the gap in vint's change; the loop's
       phase step is 300 ps, which moves vint by about 0.5 mV.
     - Row model_agreement (``loop`` bench): 17.9 %, 17.9 % and 7.9 % at typical, slow and fast (phase gaps 5.7, 4.8 and 4.9 % of the step, vint gaps 17.9, 17.9 and 7.9 %), with lock_drift_ps 6.09, 3.21 and 8.33 and dj_pp_ps 1.72, 1.11 and 1.96 (sign-off run of 2026-12-23).
   * - R3-8
     - vcm from a ladder passed ripple on vdd12 into (vint - vcm): 3.9 ps peak-to-peak for 1 mV at
       10 MHz and 35 to 50 ps between 0.4 and 1.6 MHz.
     - high
     - vcm passes an rhigh and cap_cmim low-pass near 2.5 kHz after its ladder. vret is not filtered,
       since it also takes the proportional pump's dummy currents; its ripple reaches gm_prop as
       common mode.
     - Project row vdd12_ripple (``blocks`` bench): 0.99, 1.36 and 0.89 ps at typical, slow and fast, met (sign-off run of 2026-12-23). With the 5 kHz filters the sign-off run of 2026-12-22 gave 2.71 ps at slow.
   * - R3-9
     - I0 taken straight from vdd12 cancels in f0 only at DC.
     - high
     - I0's reference voltage passes one low-pass (3.6 MOhm of rhigh and 16 pF, near 2.5 kHz) before
       it branches.
     - The same row.
   * - R3-10
     - The ratio rule alone leaves second-order drift terms.
     - high
     - Measured with temperature-flat currents (``osc_drift_terms.sp``, typical models, band 4, -40
       to 125 C): rppd's slope -2.0 %, the reset and threshold followers' Vbe gap +7.7 %, h and the
       reset delay -2.9 %, +2.75 % in all. A threshold follower sunk at a third of the tail with 7 %
       of dV1's resistance in rhigh gave +1.6 %, but stopped the oscillator bench's transient at
       fast. With the revised bias the terms depend on the corner (fast +14.8 %, typical +4.8 %,
       slow -3.7 % at fixed codes): the threshold follower's gap, the dump cascodes' base current
       in the level string and the level mirror's headroom at fast and 125 C. The threshold sink
       now carries nearly the whole tail, the level string has its own branch and the level
       cascode is wider (design notes, calibration held over temperature, attempt 3).
     - Row calibration_held, as under R3-1.
   * - R3-11
     - gm_int's degeneration held 3.4 kOhm of the pair's own 1/gm, so Kv/f0 fell with temperature.
     - medium
     - 23 kOhm of degeneration, 11 to 16 times the wider pair's 2/gm, 15 % of it rhigh.
     - Project row gain_drift (``drift`` bench): 0.909, 0.889 and 0.944 at typical, slow and fast, met within 0.85 to 1.15 (sign-off run of 2026-12-23).
   * - R3-12
     - Band search started before the ring or the bias is up would end at band 0 for good.
     - medium
     - Band search waits for fb edges at about the expected rate, and a window in which a watchdog
       fired is counted again.
     - Logic bench (logic bench, design run of 2026-12-24 at e412932, real-number models with each corner's parameters from the blocks bench's design runs at b796afc) at typical, N = 20: with vdd25 20 us late the logic keeps band 3 and picks code 12, and with the ring stalled in the middle of band search band 3 and code 11, where the clean start picks band 3 and code 11; the trim counts were 933 and 1081 against 932 and 1081, one edge of window phase, which moves the code across half a step. Both lock. The bench asks for the clean band and a code within one of the clean case's (an exact match of the code failed in the first run with these parameters, for that edge).

Crossings of the specification's ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches and corners of ``make crossings`` were run once on 2026-12-23 on the schematics of
main at 6a0c51d, one ``signoff sim`` run per bench and corner: the ``osc``, ``pump``, ``dividers``
and ``buffer`` benches at the four crossings below. A crossing is not a sign-off corner, so a figure
that misses a row of the limits file is recorded here and not gated. Every figure comes from the
schematics (design runs of 2026-12-23).

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - vdd12, vdd25, vdd33
     - resistors and capacitors
     - npn13G2
   * - slow_cold
     - ss
     - -40 C
     - 1.14, 2.375, 3.135 V
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 125 C
     - 1.14, 2.375, 3.135 V
     - bcs
     - bcs
   * - slow_fast_passives
     - ss
     - 125 C
     - 1.14, 2.375, 3.135 V
     - bcs
     - wcs
   * - fast_slow_passives
     - ff
     - -40 C
     - 1.26, 2.625, 3.465 V
     - wcs
     - bcs

Oscillator bench
   The osc bench was run again at the four crossings on 2026-12-23 on the schematics at commit
   b4c0680, which has the reset caps of the design notes' section "Reset that restores", one
   ``signoff sim -j 1 --samples 0`` run a crossing with its 10 ps step. Kv is taken at the band that reaches 2.0 GHz.
   The reset margin is measured in band 0 at the highest control, so at fmax, and is negative where
   a reset lets go after its pair starts. The reset error is signed, positive where band 0's ramp
   starts higher than band 15's.

   .. list-table::
      :header-rows: 1

      * - crossing
        - fmin (GHz)
        - fmax (GHz)
        - overlap (%)
        - band for 2.0 GHz
        - Kv (GHz/V)
        - reset margin (ps)
        - stress margin (V)
        - reset error (%)
      * - slow_cold
        - 0.7240
        - 2.871
        - 59.78
        - 2
        - 1.047
        - -45.81
        - 0.003
        - 0.88
      * - fast_hot_low
        - 1.156
        - 4.035
        - 63.59
        - 7
        - 1.095
        - -19.95
        - 0.137
        - 13.69
      * - slow_fast_passives
        - 1.038
        - 3.633
        - 64.39
        - 6
        - 1.039
        - -30.25
        - 0.106
        - 10.69
      * - fast_slow_passives
        - 0.7508
        - 2.968
        - 52.43
        - 2
        - 0.972
        - -21.89
        - 0.023
        - -0.47

   Every run went through at the 10 ps step. Rows range_low, range_high, band_overlap,
   stall_recovery (0.97 to 1.43 ns) and device_stress are met at all four crossings. The least
   stress margin is the reset follower Qf1 at slow_cold and a band-bank switch elsewhere. Row
   reset_error is met at slow_cold and fast_slow_passives and missed at the two hot crossings, as
   at the slow corner. Because rows range_low_fast_hot and band_overlap_fast_hot carry their own
   temperature and supplies, the bench also ran each crossing's process and passives at 125 C and
   low supplies. For fast_hot_low and slow_fast_passives that run is the crossing itself, and for
   slow_cold it is the slow corner. For fast_slow_passives it gave fmin 0.7995 GHz, fmax
   2.892 GHz, 55.33 % overlap, Kv 0.967 GHz/V at band 3, a reset margin of -22.87 ps, a stress
   margin of 0.140 V and a reset error of 12.77 %. That case stopped at 1.71 ns on a time step too
   small in osc_core's dump transistor Qdu1 in the first run of ``make crossings`` (main at
   6a0c51d), and it now runs through. A hand run of the same deck on the cell before the reset caps
   (start floor and stall detectors, commit 9c322c8) ran through as well.

   In that first run (2026-12-23, main at 6a0c51d, before the start floor and the stall detectors)
   device_stress was missed at slow_cold (-0.315 V), fast_slow_passives (-0.293 V) and
   slow_fast_passives (-0.038 V), each at Qf4 while ``start`` held ramp4. The ring then ran 1 to
   22 % faster than above, on the cells and the bench of that commit.

Pump bench
   In the first pass only fast_hot_low gave figures. At slow_cold the tuning fit's band sweep
   measured each band at mid control in a 3 ns window that had to hold three falling edges, and
   band 13 at 0.94 GHz gave two; at fast_slow_passives band 15 at 0.91 GHz stopped it the same way.
   At slow_fast_passives the control run in band 6 stopped at 1.93 ns on a time step too small in
   osc_core's Qdu1 during the ring's start, and ran through with a largest step of 2.5 ps. The fit
   now counts the half-period crossings of ramp1 - ramp3 and repeats a run that meets the time-step
   floor at 2.5 ps, and the three crossings were run again with it (design runs of 2026-12-23, on
   main at 41c9c65, whose cells differ from 6a0c51d only in the 2.5 kHz filters of vcm and I0).

   .. list-table::
      :header-rows: 1

      * - crossing
        - spe (ps)
        - spur (dBc)
        - Icp R_p (V)
        - lock band, Kv (GHz/V)
      * - slow_cold
        - 0.53
        - -80.25
        - 0.1580
        - 2, 0.864
      * - fast_hot_low
        - 15.29
        - -87.09
        - 0.1655
        - 10, 0.801
      * - slow_fast_passives
        - 7.68
        - -74.20
        - 0.1602
        - 6, 0.739
      * - fast_slow_passives
        - 0.33
        - -81.61
        - 0.1811
        - 3, 0.700

   Rows static_phase_error (at most 150 ps), ref_spur (at most -35 dBc) and ref_spur_stretch (at
   most -40 dBc) are met at every crossing, at the bench's one control that reaches 2.0 GHz with
   ref and fb from matched 200 ohm sources and without fb's wire.

Divider bench
   The chain divides by exactly 16, 18 and 20 at 1.5, 2.0 and 2.8 GHz at every crossing. The fb
   edges are at N = 20, from 10 to 90 % of vdd12, and the currents are per instance. The bias is a
   stand-in of 20 uA at 27 C going with absolute temperature, so the div2_cml current follows
   temperature and the rppd corner. No row of the limits file reads this bench.

   .. list-table::
      :header-rows: 1

      * - crossing
        - input (GHz)
        - ratio at N = 16, 18, 20
        - fb rise (ps)
        - fb fall (ps)
        - clk duty at N = 16 (%)
        - div2_cml, vdd25 (uA)
        - cml2cmos, vdd12 (uA)
        - div_tspc, vdd12 (uA)
      * - slow_cold
        - 1.5
        - 16, 18, 20
        - 80.4
        - 70.5
        - 51.5
        - 314
        - 77.5
        - 32.7
      * - slow_cold
        - 2.0
        - 16, 18, 20
        - 80.2
        - 70.4
        - 52.0
        - 314
        - 94.8
        - 43.6
      * - slow_cold
        - 2.8
        - 16, 18, 20
        - 80.1
        - 70.4
        - 56.6
        - 314
        - 107.7
        - 60.7
      * - fast_hot_low
        - 1.5
        - 16, 18, 20
        - 64.6
        - 59.9
        - 50.5
        - 652
        - 151.2
        - 44.5
      * - fast_hot_low
        - 2.0
        - 16, 18, 20
        - 64.3
        - 59.5
        - 50.5
        - 652
        - 180.9
        - 49.2
      * - fast_hot_low
        - 2.8
        - 16, 18, 20
        - 63.7
        - 59.1
        - 50.4
        - 651
        - 228.3
        - 67.0
      * - slow_fast_passives
        - 1.5
        - 16, 18, 20
        - 90.5
        - 80.3
        - 50.2
        - 638
        - 92.0
        - 33.4
      * - slow_fast_passives
        - 2.0
        - 16, 18, 20
        - 89.8
        - 80.2
        - 50.0
        - 638
        - 117.6
        - 44.4
      * - slow_fast_passives
        - 2.8
        - 16, 18, 20
        - 89.6
        - 80.1
        - 49.8
        - 637
        - 158.1
        - 61.7
      * - fast_slow_passives
        - 1.5
        - 16, 18, 20
        - 48.5
        - 44.3
        - 51.9
        - 340
        - 184.2
        - 38.4
      * - fast_slow_passives
        - 2.0
        - 16, 18, 20
        - 48.0
        - 43.7
        - 52.5
        - 340
        - 211.7
        - 51.5
      * - fast_slow_passives
        - 2.8
        - 16, 18, 20
        - 47.7
        - 43.3
        - 52.0
        - 340
        - 255.5
        - 71.9

Buffer bench
   The buffer is driven by ramp stand-ins and loaded with 100 fF per side. Swing is the peak of
   the differential output, rise and fall are 20 to 80 % of it, and the current is per buffer. No
   row of the limits file reads this bench.

   .. list-table::
      :header-rows: 1

      * - crossing
        - input (GHz)
        - swing (mV)
        - rise (ps)
        - fall (ps)
        - duty (%)
        - vdd25 (mA)
        - largest npn Vce at 2.1 GHz (V)
      * - slow_cold
        - 1.5
        - 578
        - 169.9
        - 170.2
        - 49.83
        - 0.568
        - 
      * - slow_cold
        - 2.1
        - 436
        - 126.4
        - 126.7
        - 49.77
        - 0.568
        - 1.287
      * - slow_cold
        - 2.8
        - 335
        - 96.2
        - 96.5
        - 49.70
        - 0.568
        - 
      * - fast_hot_low
        - 1.5
        - 774
        - 152.4
        - 152.5
        - 49.98
        - 0.750
        - 
      * - fast_hot_low
        - 2.1
        - 613
        - 118.0
        - 118.0
        - 49.98
        - 0.750
        - 1.231
      * - fast_hot_low
        - 2.8
        - 482
        - 91.6
        - 91.6
        - 49.98
        - 0.750
        - 
      * - slow_fast_passives
        - 1.5
        - 746
        - 150.2
        - 150.2
        - 49.98
        - 0.750
        - 
      * - slow_fast_passives
        - 2.1
        - 587
        - 115.9
        - 115.9
        - 49.97
        - 0.750
        - 1.349
      * - slow_fast_passives
        - 2.8
        - 460
        - 89.9
        - 89.9
        - 49.98
        - 0.750
        - 
      * - fast_slow_passives
        - 1.5
        - 592
        - 171.2
        - 171.4
        - 49.86
        - 0.574
        - 
      * - fast_slow_passives
        - 2.1
        - 449
        - 127.6
        - 127.8
        - 49.81
        - 0.574
        - 1.307
      * - fast_slow_passives
        - 2.8
        - 345
        - 97.2
        - 97.4
        - 49.75
        - 0.574
        - 

Review of the corners
---------------------

After the ratio-designed tune path, the blocks bench and the loop model were in place, the netlists,
benches, tests and pending list were read again as at a design review, the whole of CI was run on a
clean clone, and the osc, pump and drift benches were run at crossings kept apart from the project's
own. Results name their runs as above; every figure comes from the schematics, and random jitter is
an estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - R4-1
     - Random jitter 38.7 ps rms at typical and 34.3 ps at fast against 8 ps (noise bench, estimate);
       the threshold path alone gives 33.4 ps, from an undegenerated 1 um2 lv PMOS mirror in the level
       current and npn mirror resistors at 0.12 V.
     - high
     - Not fixed. The threshold path was rebuilt to the architecture's noise rules (the level on one
       filtered gate, hv NMOS sinks at 125 uW, 80 pF on nlev): 15.7 ps at typical, but it found no
       operating point at fast and at slow and 125 C, so it is not in the circuit. 80 pF on nlev with a
       wider tail filter gave 32.2 ps at typical and 25.5 ps at fast, and with the start floor and the
       stall detectors the blocks bench's tune decks at fast found no operating point, so it is not in
       the circuit either. The transconductors (about 12 ps) are untouched.
     - Row random_jitter stays on the pending list with its three recorded attempts (noise bench,
       design runs of 2026-12-23). The blocks bench prints rj_ps with --estimates (make estimates,
       outside CI, whose time and CPU it overran): 35.8 ps at typical and 41.5 ps at slow, no value at
       fast, where 8 of 20 frozen points find no operating point (design runs of 2026-12-23). Caps on
       bias_gm and bias_osc, for R4-6, brought the noise bench at typical to 33.8 ps.
   * - R4-2
     - The reset follower Qf4 exceeds its 1.5 V rating while start holds ramp4 (Vce 1.70 V at typical).
     - high
     - start holds ramp4 on a follower floor from vcas (Qfl, Rfl, with Rfk keeping its emitter defined),
       0.17, 0.24 and 0.14 V below the threshold at typical, slow and fast; the first crossing after
       release comes 14 ps earlier and the range is unchanged.
     - Rows device_stress and device_stress_ends, met: 0.087, 0.134 and 0.025 V (osc bench) and 0.075,
       0.068 and 0.022 V (drift bench) at typical, slow and fast, sign-off run of 2026-12-23 at
       488c31a; the least margin is now a band-bank switch.
   * - R4-3
     - The two-low state exists, and the planted band-bit fault drove a running ring into it.
     - high
     - One detector a ramp parity, idle in every normal cycle, steers a dump current away when both
       ramps of its parity are below the threshold. Its npns run with self-heating off, since with it
       the osc bench's operating point failed at typical in every variant tried; the detectors load the
       ramps and move the range by 1 to 2.4 %.
     - Row stall_recovery: the osc bench forces the state for each parity and measures the release to
       the first full cycle, 1.21, 1.39 and 0.97 ns at typical, slow and fast, within 20 ns (sign-off
       run at 488c31a). The band-bit fault still fails band_overlap there.
   * - R4-4
     - The osc bench stops on a time-step floor in Qdu1 at crossings of the specification's ranges.
     - medium
     - The stop is gone: the run goes through at 10 ps on the present cell and on the cell before the
       reset caps. At 2.5 ps gear and trap differ by 0.015 % in frequency; the benches keep gear, and
       the design notes give the measured difference and the reason.
     - The osc bench at the four crossings and at fast_slow_passives's process and passives with
       125 C and low supplies, all through at 10 ps (design runs of 2026-12-23 at b4c0680).
   * - R4-5
     - The reset does not restore the ramp to within 1 % of dV1, and reset1 peaks above vdd25.
     - medium
     - In part. A cap of 1.6 um by 1.6 um from each reset node to vdd25 takes the follower's returned
       base charge, which lifted reset1 11 mV above vdd25. Left are the late release in band 0 and
       the dump pair's residual current, which pulls the band 15 reset below vdd25 when hot. A base
       resistor (10.7 % at typical) and a path for the residual current (a stall at slow, no operating
       point at fast) were not kept.
     - Row reset_error (osc bench, reset_error_pct at 1 %), pending: 2.59, 11.11 and 0.37 % at typical,
       slow and fast (design runs of 2026-12-23 at b4c0680), from 6.75, 17.59 and 2.83 % in the
       sign-off run at 488c31a.
   * - R4-6
     - The tune path lags by about 5 ns, bias_gm follows a control step, and the loop closes on a ring
       still 200 ppm off its settled frequency.
     - medium
     - In part. bias_gm and bias_osc each carry a cap to vdd25 (8 pF in each transconductor, 15 pF in
       bias), so a 40 mV step kicks bias_gm 12 to 16 times less (kick deck, make bias-kick). The blocks
       bench with --estimates measures each path's equivalent delay at the lock band (4.2 to 5.8 ns
       over the corners), and the loop model can carry it, but with it the bandwidth reads 2.65 MHz at
       slow, and a trim aimed at 2 pi 1.47 MHz drifted 10.26 ps at fast, so the benches build the model
       without it. The creep after start is mostly osc_core's self-heating once start releases the
       tails, and the rest the band plates' bleed; neither is changed, so the loop still closes at 70 ns.
     - Rows bandwidth_high, lock_corners and model_agreement; the blocks bench prints lag_vint_ns and
       lag_vprop_ns, the loop bench settled_ppm. Design notes, "Tune path's lag and the start of the
       loop bench".
   * - R4-7
     - The tests never reach the formulas behind the row figures.
     - medium
     - Each formula is a function beside its caller with a known-answer test, both orders and both
       signs; 76 one-line slips were tried in a scratch copy and each is caught by a test.
     - The tests. Blocks, pump and drift benches print the same figures before and after at typical.
   * - R4-8
     - No CI run shows the divider dividing by 16 or 18, nor over the ring's whole range.
     - medium
     - The blocks bench counts clk edges in every fb period of its tuning runs at N = 16, 18 and 20 and
       fails unless each holds N/2; the divide_range bench counts the chain on ring stand-ins from 10 %
       below the ring's lowest band to 10 % above its highest.
     - Row divide_range, met at typical, slow and fast with no miscounted period (sign-off run at
       488c31a); at fast, 125 C and low supplies the TSPC divider miscounted six periods at 1.0 GHz
       until a floating node of its swallow stack was moved off the held node; rows divide_range and
       divide_range_fast_hot met with no miscount in the sign-off run at 6515546.
   * - R4-9
     - The osc bench judges a lighter ring than the loop, and bench decks repeat their own options
       after the header.
     - low
     - The osc bench carries the core's loads and the divider; the options come from the configuration.
     - Read at this review; osc bench figures before and after in the design notes.
   * - R4-10
     - Two pending reasons cite a build that is in no commit or understate a figure.
     - low
     - Each reason cites committed runs.
     - Read at this review.
   * - R4-11
     - CI on a loaded machine failed: at fast the blocks bench's ripple deck found each of its seven
       operating points by slow gmin stepping, and the bench ran past its 20 minutes.
     - high
     - The NaN is bias's Q2 self-heating node on the first Newton iteration from zero. The ripple deck
       solves one op and one ac sweep; every deck of the blocks, drift, noise and loop benches runs with
       its iteration limits set and ngspice's 10 us transient fallback off. Node sets from a deck's own
       converged op did not converge and are not used; ngspice's dynamic stepping has no count to set.
     - The ripple deck took 5.8, 6.9 and 6.5 s of CPU at typical, slow and fast; the blocks and drift
       benches reached every operating point at the three corners and the four crossings of
       ``make crossings`` (design runs of 2026-12-23). The noise decks' frozen points at fast still find
       no operating point at 8 of 20 points. Pending item bias_operating_point says what stays open.

Review of the repairs
---------------------

After the start, reset, stall, divider and bench repairs and the noise work were in place, the
netlists, waveforms, benches, tests and pending list were read again as at a design review, the whole
of CI was run once on a clean clone of d40ce35, and the osc, pump and drift benches were run at
crossings kept apart from the project's own. Every figure of the landed run reproduced. Results name
their runs as above; every figure comes from the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and result
   * - R5-1
     - The top band at slow reaches 2.62 GHz on the schematic with 8 fF of ramp wire, so range_high
       holds only if the drawn core keeps 0.80 of the schematic's speed there.
     - high
     - Each ramp's wiring and plate parasitics are estimated from a floorplan of osc_core (220 um of
       Metal2 and Metal3 at 0.159 and 0.208 fF/um from the kit's extraction rules, and the cap_cmim
       plates' own parasitics): 45 fF on ramp1 to ramp3 and 46 fF on ramp4, on the core and on every
       bench. With them the top band at slow fell to 2.161 GHz, so the timing capacitors shrink from
       9.1 to 8.5 um, which moves the band table up; the cmim stays over half of band 0's node.
     - Rows range_high and range_low: fmax 2.961, 2.355 and 3.582 GHz and fmin 0.834, 0.697 and
       1.027 GHz at typical, slow and fast (sign-off run at 0a9a894); the top band at slow keeps
       12.2 % over 2.1 GHz. At fast, 125 C and low supplies fmin is 1.098 GHz and the overlap
       69.8 %. The drawn core's own speed is judged when it is drawn.
   * - R5-4
     - CI took 49.2 minutes and 237.5 minutes of CPU on a clean clone, the lock run at fast 27 to 31
       minutes of CPU against 30 a corner, and the two-run route's settling run drifted over
       lock_corners for no less CPU.
     - medium
     - The settling run's ring and dividers are phase-domain bench models (ring_phase), so that no
       node moves at the ring's rate and its step is 100 ps; the loop bench takes the two-run route at
       every corner. The lag decks step vprop alone, 12 ns after start.
     - The sign-off run at 0a9a894 (``.ci/run`` on a clean clone) took 22.8 minutes of wall time
       and 140.9 minutes of CPU. The loop bench took 874, 883 and 1126 s of CPU at typical, slow and
       fast, its longest run the check run at fast (558 s). The same work with the band-bit fault
       at every corner took 38.3 and 240.0 minutes at 0376723 on this machine, so the figure moves
       with the machine's load; the design notes ("CPU of the sign-off run with the lag") give the
       three cuts tried. The drawn core is not in the loop yet.
   * - R5-5
     - The 40-cycle lock run ends inside the zero's tail (-36 ps of a 322 ps step at cycle 39 at fast).
     - medium
     - The loop model runs on from the settling run's start until its phase error stays within 1 ps
       (``model_settle_cycles``), and the settling run runs as long as the model from the planted step
       needs, and ten cycles more. The transistor run of 40 cycles stays as ``make loop-transistor``.
     - model_settle_cycles 269, 306 and 218 at typical, slow and fast; the settling runs ran 287,
       358 and 230 cycles and drifted 0.14, 0.07 and 0.17 ps over their last ten (lock_typical,
       lock_corners), with model_error_pct 8.8, 9.2 and 7.4 %; the check runs counted 20 ring cycles
       in every fb period, corrected with the right sign and read dj_pp_ps 1.02, 0.93 and 0.97 ps
       (sign-off run at 0a9a894).
   * - R5-6
     - bandwidth_high is met only by a model without the tune path's lag; with it the trimmed loops
       read up to 2.74 MHz at slow, and the trim, blind to the detector's gain, aims K high.
     - high
     - The blocks bench measures the lag at every corner in CI and the model carries it on both paths.
       The trim's target takes Icp_p R_p, the detector's gain and Kv of vprop over that of vint as
       measured at typical, and aims K at 2 pi 1.37 MHz, which gives about 2 MHz with the lag.
     - Lag of vprop 4.61, 5.58 and 4.04 ns; bandwidth 1.97 to 2.03, 2.04 to 2.31 and 1.88 to
       1.96 MHz over N and peaking 0.98, 0.81 and 1.24 dB at typical, slow and fast, with trim codes
       11, 14 to 15 and 9 to 10 (rows bandwidth_low, bandwidth_high and peaking, sign-off run at
       0a9a894). At slow the 2 GHz band is band 0, where Kv of vprop is 1.18 times that of vint, so
       K stands 10 % over its target there.
   * - R5-2
     - Calibration before the filters settle: I0 and vcm settle with about 64 us after vdd12 rises
       while the presets come from an unfiltered ladder, so a sequencer that starts once fb arrives
       calibrates with vint - vcm and Kv far from their settled values.
     - high
     - The sequencer holds `start` and `enable` through a power-up wait counted in reference cycles
       (WAIT register, reset 1100 units of 64 cycles, 563 us at 125 MHz) from the logic's reset, and
       again after a stall during calibration. The models of bias and cp_int carry the measured time
       constants, and the ring's gain in the model goes with 1/I0.
     - ``tools/settling_cases.py`` (bias and cp_int on transistors, vdd12 ramped with vdd25 up,
       2026-12-24, schematic): I0 (bias_osc) within 1 mV 384, 423 and 302 us after vdd12 at typical,
       slow and fast, vcm 371, 402 and 295 us, time constants 64, 70 and 50 us (I0) and 57, 63 and
       45 us (vcm). Logic bench cases power_up and vdd12_late (50 us late) at each corner release
       `start` with vcm within 0.01 mV and I0 within 0.004 % and reach the band and code of the
       settled calibration (bands 3, 0 and 6, codes 12, 15 and 11 at N = 20; design run of
       2026-12-24). The same cases with the wait set to 0 (hand run) released `start` 0.2 us after
       vdd12 and picked bands 5, 2 and 9 with codes 13, 24 and 12.
   * - R5-3
     - Power-up: Ql, Qlb and Qpd rely on drops that their own current makes, which follows I0
       through its filter or is absent while vdd12 is.
     - high
     - Open. Protection that exists without the current is not built yet.
     - A first power-up deck of bias, the held ring, band bank, pumps, transconductors and dividers
       from 0 V did not run through at typical: its transient with vdd12 20 us after vdd25 stopped at
       5.05 us on a time step too small in buf_cml's Q11, and a hand deck of the same ramp was
       stopped unfinished after 101 minutes (2026-12-24). Hand decks without the pumps and dividers
       (uic from 0 V, 10 us ramps) ran through at typical and slow: with vdd12 20 or 200 us after
       vdd25 the least margin read -0.98 to -1.00 V at typical and -0.84 to -0.87 V at slow, from Ql
       and Qlb near 2.5 V, and they also found gm_int's and gm_prop's Mc6 0.49 to 0.66 V over its
       drain-to-bulk rating and the threshold sink Qths 0.27 to 0.35 V over; with vdd25 200 us after
       vdd12 every device held its rating (+0.120, +0.180 and +0.060 V at typical, slow and fast). No
       power-up bench is in CI yet, and the item stays in the pending list.
   * - R5-7
     - Static phase error and spur read as each corner's, but come from one control, stiff matched
       sources and no fb wire.
     - low
     - Their conditions are stated; the margins are wide, no circuit change.
     - No run; documents only.
