* ss_hot (local)
.lib MODELS/cornerMOSlv.lib mos_ss
.lib MODELS/cornerMOShv.lib mos_ss
.lib MODELS/cornerRES.lib res_wcs
.lib MODELS/cornerCAP.lib cap_wcs
.lib MODELS/cornerHBT.lib hbt_wcs
.lib MODELS/cornerDIO.lib dio_ss
.include MODELS/sg13g2_bondpad.lib
.temp 125
.param vdd=1.14
.param chan_rho=1.52
