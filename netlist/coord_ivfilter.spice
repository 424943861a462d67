* coord_ivfilter: current to voltage and output low-pass
.subckt coord_ivfilter a dcout agnd vss

* I-to-V resistor, 14.3 kOhm for 0.4 V at full scale
* rppd like Rs, so full scale follows no resistor corner
xr3 a agnd vss rppd w=1u l=55.1u

* output pole, tau near 16 ns with the 0.5 pF next stage
xr4 a dcout vss rppd w=1u l=22.7u
xc3 dcout agnd cap_cmim w=13.4u l=13.4u
.ends coord_ivfilter
