* coord_ivfilter: current to voltage and output low-pass
.subckt coord_ivfilter a dcout agnd vss

* I-to-V resistor, 33 kOhm for 0.4 V at full scale
* rppd like Rs, so full scale follows no resistor corner
xr3 a agnd vss rppd w=1u l=128u

* output pole, tau near 25 ns with the 0.5 pF next stage
xr4 a dcout vss rppd w=1u l=22.7u
xc3 dcout agnd cap_cmim w=9.1u l=9.1u
.ends coord_ivfilter
