* ============================================================================
* terlok_ldo.spice   behavioural regulator for the ring supply
* ============================================================================

.subckt terlok_ldo VDD VSS V_REG IB_OTA EN VRING
Rbias    IB_OTA VSS 30k
Bpass    VDD VRING I=max(5*(V(V_REG,VSS)-V(VRING,VSS)),0)*logic(V(EN,VSS)-V(VDD,VSS)/2)
Cdecap   VRING VSS {20p*cscale}
Rbleed   VRING VSS 10k
.ends terlok_ldo
