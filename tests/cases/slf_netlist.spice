* filter capacitors for the fit tests
.subckt terlok_other VDD VSS A
CP A VSS '5p*cscale' m=1
.ends
.subckt terlok_slf VDD VSS VP VC VI S_P S_I HOLD V_MID
CP VP VSS '1p*cscale' m=1
CC VC VSS '20f*cscale' m=1
CI VI VSS 1.2e-12 m=1
CW1 VC VSS 'cwire*wire_scale*cscale' m=1
.ends
