* coord_core: detector signal path
.include coord_divider.spice
.include coord_gm.spice
.include coord_rectifier.spice
.include coord_ivfilter.spice
.subckt coord_core rfin range agnd dcout vdd vss vgn icn icp isrv iq iamp

xdivider rfin gate vgn range vdd vss coord_divider
xgm gate y x icn icp isrv vdd vss coord_gm
xrectifier x a iq iamp vdd vss coord_rectifier
xfilter a dcout agnd vss coord_ivfilter
.ends coord_core
