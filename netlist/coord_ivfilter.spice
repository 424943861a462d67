* coord_ivfilter: current to voltage and output low-pass
.subckt coord_ivfilter a dcout agnd vss

* I-to-V resistor, about 18 kOhm for 0.4 V at full scale on the extracted core
* rppd like Rs, so full scale follows no resistor corner. It is bent (l a segment, b bends),
* so that it is drawn and extracted as one device.
xr3 a agnd vss rppd w=1u l=20.65u b=2

* output pole
* R3 and the 0.5 pF next stage alone set tau near 30 ns, so C3 is kept small and only
* takes the carrier ripple off DCOUT.
xr4 a dcout vss rppd w=1u l=19.2u                       ; 5 kOhm
xc3 dcout agnd cap_cmim w=5.8u l=5.8u                   ; 50 fF
.ends coord_ivfilter
