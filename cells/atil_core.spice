* ATIL limiter and rectifier core
.subckt atil_core INP INN OUTP OUTN ISUM VCAS VCM VCP FS FSB NB NR VDD VSS

* gain chain
xs1 INP INN g1p g1n o1p o1n VCM VCP FS FSB NB VDD VSS atil_stage
xs2 o1p o1n g2p g2n o2p o2n VCM VCP FS FSB NB VDD VSS atil_stage
xs3 o2p o2n g3p g3n o3p o3n VCM VCP FS FSB NB VDD VSS atil_stage
xs4 o3p o3n g4p g4n o4p o4n VCM VCP FS FSB NB VDD VSS atil_stage
xs5 o4p o4n g5p g5n OUTP OUTN VCM VCP FS FSB NB VDD VSS atil_stage

* loss stage beside the chain, feeding rect0
xloss g1p g1n lp ln NB VDD VSS atil_loss

* rect0 and rect5 couplings, 1 pF into 0.8 MOhm (about 200 kHz), top plate on the rectifier
xc0p r0p lp cap_cmim w=25.8u l=25.8u
xc0n r0n ln cap_cmim w=25.8u l=25.8u
xr0p r0p VCM VSS rhigh w=0.5u l=250u b=0
xr0n r0n VCM VSS rhigh w=0.5u l=250u b=0
xc5p r5p OUTP cap_cmim w=25.8u l=25.8u
xc5n r5n OUTN cap_cmim w=25.8u l=25.8u
xr5p r5p VCM VSS rhigh w=0.5u l=250u b=0
xr5n r5n VCM VSS rhigh w=0.5u l=250u b=0

* rectifiers, each on the gate nodes after its stage
xr0 r0p r0n ISUM VCAS NR VDD VSS atil_rect
xr1 g2p g2n ISUM VCAS NR VDD VSS atil_rect
xr2 g3p g3n ISUM VCAS NR VDD VSS atil_rect
xr3 g4p g4n ISUM VCAS NR VDD VSS atil_rect
xr4 g5p g5n ISUM VCAS NR VDD VSS atil_rect
xr5 r5p r5n ISUM VCAS NR VDD VSS atil_rect
.ends atil_core
