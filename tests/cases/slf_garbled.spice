* a filter whose capacitors cannot be read
.subckt terlok_slf VDD VSS VP VC VI S_P S_I HOLD V_MID
CP VP VSS '1q*cscale' m=1
CC VC VSS
.ends
