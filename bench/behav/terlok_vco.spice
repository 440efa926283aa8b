* ============================================================================
* terlok_vco.spice   regulator, ring and clock buffer, wiring only
* ============================================================================

.subckt terlok_vco VDD VSS EN V_REG IB_OTA VC BAND0 BAND1 BAND2 BAND3 CK
xldo     VDD VSS V_REG IB_OTA EN VRING terlok_ldo
xring    VRING VSS VC BAND0 BAND1 BAND2 BAND3 OSC terlok_ring
xclkbuf  VDD VSS OSC CK terlok_clkbuf
.ends terlok_vco
