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
