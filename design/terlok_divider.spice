* ============================================================================
* terlok_divider.spice   prescaler and pulse-swallow counter
* ============================================================================

* The TSPC stages leave nodes without a DC path while a clock sits high, and
* the operating point of any deck holding the divider then fails. A 10 Gohm
* shunt on every node (70 pA at VDD) lets it converge.
.option rshunt=1e10

.subckt terlok_divider VDD VSS CK NSEL0 NSEL1 NSEL2 RST DIV TCE
xprescaler VDD VSS CK MC CK2 terlok_prescaler
xcounter   VDD VSS CK2 NSEL0 NSEL1 NSEL2 RST MC DIV TCE terlok_counter
.ends terlok_divider
