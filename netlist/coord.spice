* coord: amplitude detector top level
.subckt coord vdd vss rfin range vref agnd dcout

xcore rfin range agnd dcout vdd vss vgn icn icp isrv iq iamp coord_core
xbias vdd vss vgn icn icp isrv iq iamp iag vref coord_bias

* ground buffer, loop closed here so its bench can open it at sense
xagnd vdd vss vref agnd agnd iag coord_agnd
.ends coord
