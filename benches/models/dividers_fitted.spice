* bench models of the feedback divider for the loop's settling run, divide by 20 whatever nsel says
* div2_delay, c2c_delay and tspc_delay are .param lines of the deck: each stage's measured delay less
* the time its bridges take to reach the crossing that the blocks bench times

.subckt div2_cml vdd25 vss in_p in_n bias_divider out_p out_n
XM1 bias_divider bias_divider vdd25 vdd25 sg13_hv_pmos w=4u l=1u ng=2
Bdiff d vss v=v(in_p,in_n)
Aadc [d] [dd] adc
Adiv dd half div2
Ainv half halfb inv
Adac [half halfb] [out_p out_n] dac
.model adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={div2_delay} fall_delay={div2_delay})
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low={vdd25-0.4} out_high={vdd25-0.1} t_rise=30e-12 t_fall=30e-12)
.ends div2_cml

.subckt cml2cmos vdd12 vss in_p in_n out
Bdiff d vss v=v(in_p,in_n)
Aadc [d] [dd] adc
Adac [dd] [out] dac
.model adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay={c2c_delay} fall_delay={c2c_delay})
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends cml2cmos

.subckt div_tspc vdd12 vss clk nsel1 nsel0 fb
Aadc [clk] [cd] adc
Adiv cd fd div10
Adac [fd] [fb] dac
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model div10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay={tspc_delay} fall_delay={tspc_delay})
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends div_tspc
