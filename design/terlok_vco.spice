* ============================================================================
* terlok_vco.spice   regulated ring oscillator with clock buffer
* ============================================================================

.subckt terlok_vco VDD VSS EN V_REG IB_OTA VC BAND0 BAND1 BAND2 BAND3 CK

* Ring supply
xldo     VDD VSS V_REG IB_OTA EN VRING terlok_ldo

* Ring and band bank
xring    VRING VSS VC BAND0 BAND1 BAND2 BAND3 OSC terlok_ring

* Full-swing clock
xclkbuf  VDD VSS OSC CK terlok_clkbuf
.ends terlok_vco
