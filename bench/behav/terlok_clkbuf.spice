* ============================================================================
* terlok_clkbuf.spice   behavioural self-biased clock buffer
* ============================================================================
* The threshold is the average of OSC, as in an AC-coupled self-biased stage.

.subckt terlok_clkbuf VDD VSS OSC CK
Raverage OSC average 20k
Caverage average VSS 20f
Bsquare  square VSS V=V(VDD,VSS)*logic(V(OSC,average))
xdrive   square CK VDD VSS behav_drive r=2k
.ends terlok_clkbuf
