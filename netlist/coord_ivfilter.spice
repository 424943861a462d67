* coord_ivfilter: current to voltage and output low-pass
.subckt coord_ivfilter a dcout agnd vss

* I-to-V resistor, 21.9 kOhm for 0.4 V at full scale with 4:1 mirrors
* rppd like Rs, so full scale follows no resistor corner
xr3 a agnd vss rppd w=1u l=20.125u b=3

* output pole, tau near 20 ns with the 0.5 pF next stage
xr4 a dcout vss rppd w=1u l=19.2u                       ; 5 kOhm
xc3 dcout agnd cap_cmim w=12.4u l=12.4u                 ; 230 fF
.ends coord_ivfilter
