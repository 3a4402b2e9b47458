* behavioural stand-in models shared by the digital stand-ins
.model sb_adc adc_bridge(in_low=0.6 in_high=0.6)
.model sb_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model sb_inv d_inverter(rise_delay=10p fall_delay=10p)
.model sb_and d_and(rise_delay=10p fall_delay=10p)
.model sb_or d_or(rise_delay=10p fall_delay=10p)
.model sb_dff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p)
.model sb_latch d_dlatch(data_delay=30p enable_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
