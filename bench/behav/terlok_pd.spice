* ============================================================================
* terlok_pd.spice   behavioural charge-sampling detector
* ============================================================================
* The window opens on DIV and closes on REF or S_P. A REF edge that comes
* first, after S_R has released C_P, keeps the window shut for the cycle.

.subckt terlok_pd VDD VSS REF DIV S_R S_P IB_PD V_RST VP
Cref     REF VSS 1f
Cdiv     DIV VSS 1f
Csp      S_P VSS 0.5f
Csr      S_R VSS 0.5f
Rmirror  IB_PD VSS 15k
Vhigh    high VSS {vdd}
Bclear   clear VSS V=logic(V(S_R,VSS)-V(VDD,VSS)/2)
xref     high REF ref_seen clear VSS VDD VSS behav_dffr
Bfirst   div_first_d VSS V=V(VDD,VSS)*(1-logic(V(ref_seen,VSS)-V(VDD,VSS)/2))
xdiv     div_first_d DIV div_first clear VSS VDD VSS behav_dffr
xsp      high S_P sp_seen clear VSS VDD VSS behav_dffr
Bwindow  VP VSS I=32*V(IB_PD,VSS)/15k*logic(V(div_first,VSS)-V(VDD,VSS)/2)
+   *(1-logic(V(ref_seen,VSS)-V(VDD,VSS)/2))*(1-logic(V(sp_seen,VSS)-V(VDD,VSS)/2))
+   *min(1,max(V(VP,VSS),0)/0.05)
Breset   V_RST VP I=V(V_RST,VP)/100*V(clear,VSS)
.ends terlok_pd
