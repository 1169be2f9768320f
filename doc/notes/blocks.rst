Blocks bench and loop model
---------------------------

Supply ripple reaches the tune input
   The blocks bench drives vdd12 with a small signal through bias, both pumps idle, both
   transconductors and the oscillator's tune input, and turns itune into a fractional frequency
   change with gm_int's slope and the measured Kv. At typical (schematic) vdd12 moves the 2.0 GHz
   band by 237 ppm per mV up to 400 kHz (0.48 MHz per mV), falling to 85 ppm at 10 MHz and 13 ppm
   at 100 MHz. Through the loop model this gives 44 ps peak-to-peak for a 1 mV sine at 400 kHz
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
   it, so the model carries each pump at its measured charge per phase, and after trim the loop
   gain K stands at 1.20 of nominal and the bandwidth at 2.49 to 2.65 MHz over N = 16 to 20,
   just above the 2.6 MHz limit of row bandwidth_high.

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
