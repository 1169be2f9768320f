* bench models of the feedback divider: divide-by-2, level translation, divide-by-N/2
.subckt div2_cml vdd25 vss in_p in_n bias_divider out_p out_n
Rbias vdd25 bias_divider 35k
Bdiff d vss v=v(in_p,in_n)
Aadc [d] [dd] adc
Adiv dd half div2
Adac [half halfb] [out_p out_n] dac
Ainv half halfb inv
.model adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=2.1 out_high=2.4 t_rise=30e-12 t_fall=30e-12)
.ends div2_cml

.subckt cml2cmos vdd12 vss in_p in_n out
Bdiff d vss v=v(in_p,in_n)
Aadc [d] [dd] adc
Adac [dd] [out] dac
.model adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends cml2cmos

* divides by 10 whatever nsel says: the loop runs at N = 20
.subckt div_tspc vdd12 vss clk nsel1 nsel0 fb
Aadc [clk] [cd] adc
Adiv cd fd div10
Adac [fd] [fb] dac
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model div10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends div_tspc
