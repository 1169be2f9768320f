Band bank: range at the hot end
===============================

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
