* ss_bcs_hot (crossed)
.lib MODELS/cornerMOSlv.lib mos_ss
.lib MODELS/cornerMOShv.lib mos_ss
.lib MODELS/cornerRES.lib res_bcs
.lib MODELS/cornerCAP.lib cap_bcs
.lib MODELS/cornerHBT.lib hbt_bcs
.lib MODELS/cornerDIO.lib dio_ss
.include MODELS/sg13g2_bondpad.lib
.temp 125
.param vdd=1.14
.param chan_rho=1.24
