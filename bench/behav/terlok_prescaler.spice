* ============================================================================
* terlok_prescaler.spice   behavioural divide-by-2/3
* ============================================================================
* CK2 is high for one CK cycle. MC high at the CK edge after CK2 rises
* stretches that CK2 cycle to three CK cycles. RST holds CK2 high.

.subckt terlok_prescaler VDD VSS CK MC RST CK2
Cck      CK VSS 1f
Cmc      MC VSS 0.5f
Crst     RST VSS 0.5f
Bforce   force VSS V=logic(V(RST,VSS)-V(VDD,VSS)/2)
Bfirst   first_d VSS V=V(VDD,VSS)*(1-logic(V(first,VSS)-V(VDD,VSS)/2))*(1-logic(V(second,VSS)-V(VDD,VSS)/2))
Bsecond  second_d VSS V=V(VDD,VSS)*logic(V(first,VSS)-V(VDD,VSS)/2)*logic(V(MC,VSS)-V(VDD,VSS)/2)
xfirst   first_d CK first force VDD VDD VSS behav_dffr
xsecond  second_d CK second force VSS VDD VSS behav_dffr
xdrive   first CK2 VDD VSS behav_drive r=2k
.ends terlok_prescaler
