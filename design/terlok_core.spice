* ============================================================================
* terlok_core.spice   TERLOK analog core, loop and output
* ============================================================================

.subckt terlok_core VDD VSS EN REF BAND0 BAND1 BAND2 BAND3 NSEL0 NSEL1 NSEL2
+   HOLD LOOP_EN RST CLK_OUT DIV LKW

* Bias and references
xbias    VDD VSS EN IB_OTA IB_PD V_REG V_RST V_MID terlok_bias

* Detector and switched-loop filter
xpd      VDD VSS REF DIV S_R S_P IB_PD V_RST VP terlok_pd
xslf     VDD VSS VP VC VI S_P S_I HOLD V_MID terlok_slf
xswctl   VDD VSS CK DIV TCE LOOP_EN S_P S_I S_R LKW terlok_swctl

* Oscillator and divider
xvco     VDD VSS EN V_REG IB_OTA VC BAND0 BAND1 BAND2 BAND3 CK terlok_vco
xdiv     VDD VSS CK NSEL0 NSEL1 NSEL2 RST DIV TCE terlok_divider

* Serializer clock
xout     VDD VSS CK CLK_OUT terlok_outbuf
.ends terlok_core
