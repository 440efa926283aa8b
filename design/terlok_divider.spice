* ============================================================================
* terlok_divider.spice   prescaler and pulse-swallow counter
* ============================================================================

.subckt terlok_divider VDD VSS CK NSEL0 NSEL1 NSEL2 RST DIV TCE
xprescaler VDD VSS CK MC RST CK2 terlok_prescaler
xcounter   VDD VSS CK2 NSEL0 NSEL1 NSEL2 RST MC DIV TCE terlok_counter
.ends terlok_divider
