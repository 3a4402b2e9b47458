* sf_cold_low (crossed)
.lib MODELS/cornerMOSlv.lib mos_sf
.lib MODELS/cornerMOShv.lib mos_sf
.lib MODELS/cornerRES.lib res_typ
.lib MODELS/cornerCAP.lib cap_typ
.lib MODELS/cornerHBT.lib hbt_typ
.lib MODELS/cornerDIO.lib dio_tt
.include MODELS/sg13g2_bondpad.lib
.temp -40
.param vdd=1.14
.param chan_rho=0.74
