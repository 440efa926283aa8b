* ============================================================================
* terlok_bias.spice   behavioural bias currents and references
* ============================================================================
* IB_PD follows cscale, as the switched-capacitor reference makes it do.

.subckt terlok_bias VDD VSS EN IB_OTA IB_PD V_REG V_RST V_MID
Bota     VDD IB_OTA I=10u*logic(V(EN,VSS)-V(VDD,VSS)/2)
Bpd      VDD IB_PD  I={20u*cscale}*logic(V(EN,VSS)-V(VDD,VSS)/2)
Breg     reg VSS V=0.55*logic(V(EN,VSS)-V(VDD,VSS)/2)
Rreg     reg V_REG 1k
Brst     rst VSS V=0.60*logic(V(EN,VSS)-V(VDD,VSS)/2)
Rrst     rst V_RST 20
Crst     V_RST VSS {100p*cscale}
Bmid     mid VSS V=0.36*logic(V(EN,VSS)-V(VDD,VSS)/2)
Rmid     mid V_MID 1k
.ends terlok_bias
