Slicer integration time and tail boost at the start of evaluation

Vdd vdd 0 {vdd}

* clock through a kit inverter, rising at about 1.06, 2.06 and 3.06 ns
Vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Xck clkdrv ck0 vdd 0 sg13g2_inv_1
Vclk clkdrv clk 0

* 1 mV apart, so the latch resolves the same way at every corner
Vinp inp 0 {vcm + 0.5m}
Vinn inn 0 {vcm - 0.5m}

Xslicer inp inn clk q qb vdd 0 slicer

.save v(vdd) v(clk) v(xslicer.mid_p) v(xslicer.mid_n) v(xslicer.boost) @n.xslicer.xlatch_np.nsg13_lv_nmos[vth]
+ @n.xslicer.xinput_p.nsg13_lv_nmos[gm] @n.xslicer.xpre_mp.nsg13_lv_pmos[vth]

.control
tran 1p 3.6n
let supply = v(vdd)[0]
let half = supply / 2
let mid = (v(xslicer.mid_p) + v(xslicer.mid_n)) / 2
let drop = supply - mid - @n.xslicer.xlatch_np.nsg13_lv_nmos[vth]
* The pair integrates from the moment the precharge devices turn off, not from the clock's
* mid-point, and until the mid nodes are one latch NMOS threshold below the supply and the latch
* takes over.
meas tran clock_edge when v(clk)=$&half rise=3
meas tran precharge_vth find @n.xslicer.xpre_mp.nsg13_lv_pmos[vth] at=$&clock_edge
let window_level = supply - abs(precharge_vth)
meas tran window_start when v(clk)=$&window_level rise=3
meas tran latch_on when drop=0 rise=1 td=$&clock_edge
meas tran gm_area integ @n.xslicer.xinput_p.nsg13_lv_nmos[gm] from=$&window_start to=$&latch_on
meas tran boost_mean avg v(xslicer.boost) from=$&clock_edge to=$&latch_on
let clock_to_latch = latch_on - clock_edge
print clock_to_latch gm_area boost_mean
.endc
.end
