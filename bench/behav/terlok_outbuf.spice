* ============================================================================
* terlok_outbuf.spice   behavioural output buffer
* ============================================================================

.subckt terlok_outbuf VDD VSS CK CLK_OUT
Cin      CK VSS 1f
xdrive   CK CLK_OUT VDD VSS behav_drive r=500
.ends terlok_outbuf
