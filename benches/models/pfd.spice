* bench model of the tristate phase detector, with a 150 ps reset delay
.subckt pfd vdd12 vss ref fb enable up upb dn dnb
Aadc [ref fb enable] [r f e] adc
Apu one pullup
Aup one r null reset upq upqb dff
Adn one f null reset dnq dnqb dff
Aboth [upq dnq] both and
Adelay both late delay
Aoff e off inv
Areset [late off] reset or
Adac [upq upqb dnq dnqb] [up upb dn dnb] dac
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model pullup d_pullup(load=0)
.model dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0)
.model and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model delay d_buffer(rise_delay=150e-12 fall_delay=10e-12)
.model inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.ends pfd
