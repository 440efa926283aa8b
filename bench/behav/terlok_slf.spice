* ============================================================================
* terlok_slf.spice   behavioural switched-loop filter
* ============================================================================

.subckt terlok_slf VDD VSS VP VC VI S_P S_I HOLD V_MID
Cp       VP VSS {1p*cscale}
Cc       VC VSS {20f*cscale}
Ci       VI VSS {1p*cscale}
Bprop    VP VC I=V(VP,VC)/1k*logic(V(S_P,VSS)-V(VDD,VSS)/2)
Bint     VC VI I=V(VC,VI)/1k*logic(V(S_I,VSS)-V(VDD,VSS)/2)
Bholdc   VC V_MID I=V(VC,V_MID)/1k*logic(V(HOLD,VSS)-V(VDD,VSS)/2)
Bholdi   VI V_MID I=V(VI,V_MID)/1k*logic(V(HOLD,VSS)-V(VDD,VSS)/2)
Cwire1   S_P VSS 0.5f
Cwire2   S_I VSS 0.5f
Cwire3   HOLD VSS 0.5f
.ends terlok_slf
