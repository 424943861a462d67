* coord_core: detector signal path
.subckt coord_core rfin range agnd dcout vdd vss vgn icn icp isrv iq iamp

xdivider rfin gate vgn range vdd vss coord_divider
xgm gate y x icn icp isrv vdd vss coord_gm
xrectifier x a iq iamp vdd vss coord_rectifier
xfilter a dcout agnd vss coord_ivfilter

* estimated wire loads until the core is drawn
* gate: 40 um of Metal2 at 0.08 fF/um plus the Cs and Csw bottom plates
xwgate gate vss cparasitic c=5f
* Y: 30 um of Metal2 between the two cascodes, C2, Cc and the servo input
xwy y vss cparasitic c=6f
* X: 30 um of Metal2 from C2 to the pair and the amplifier input cap
xwx x vss cparasitic c=4f
* A: 80 um of Metal2 from the mirror outputs across to R3 and R4
xwa a vss cparasitic c=8f
.ends coord_core
