* ============================================================================
* terlok_counter.spice   behavioural pulse-swallow counter, P = 10
* ============================================================================
* Five-stage Johnson counter on CK2; every state decodes from two stages,
* so the decodes have no glitch. State k of a cycle is swallowed (MC high)
* for k < S = N-20, DIV is state 0, TCE is states 7 to 9. RST holds state 1,
* so the first DIV follows the release by nine CK2 cycles.

.subckt terlok_counter VDD VSS CK2 NSEL0 NSEL1 NSEL2 RST MC DIV TCE
Cck2     CK2 VSS 1f
Crst     RST VSS 0.5f
Csel0    NSEL0 VSS 0.5f
Csel1    NSEL1 VSS 0.5f
Csel2    NSEL2 VSS 0.5f

* Johnson stages
Bforce   force VSS V=logic(V(RST,VSS)-V(VDD,VSS)/2)
Bd0      d0 VSS V=V(VDD,VSS)-V(q4,VSS)
x0       d0 CK2 q0 force VDD VDD VSS behav_dffr level=1
x1       q0 CK2 q1 force VSS VDD VSS behav_dffr
x2       q1 CK2 q2 force VSS VDD VSS behav_dffr
x3       q2 CK2 q3 force VSS VDD VSS behav_dffr
x4       q3 CK2 q4 force VSS VDD VSS behav_dffr
Bb0      b0 VSS V=V(q0,VSS)/V(VDD,VSS)
Bb1      b1 VSS V=V(q1,VSS)/V(VDD,VSS)
Bb2      b2 VSS V=V(q2,VSS)/V(VDD,VSS)
Bb3      b3 VSS V=V(q3,VSS)/V(VDD,VSS)
Bb4      b4 VSS V=V(q4,VSS)/V(VDD,VSS)
Bswallow swallow VSS V=logic(V(NSEL0,VSS)-V(VDD,VSS)/2)+2*logic(V(NSEL1,VSS)-V(VDD,VSS)/2)
+   +4*logic(V(NSEL2,VSS)-V(VDD,VSS)/2)

* Decodes
Bmc      mc_d VSS V=V(VDD,VSS)*((1-V(b0))*(1-V(b4))*band(V(swallow)-0.5)
+   +V(b0)*(1-V(b1))*band(V(swallow)-1.5)+V(b1)*(1-V(b2))*band(V(swallow)-2.5)
+   +V(b2)*(1-V(b3))*band(V(swallow)-3.5)+V(b3)*(1-V(b4))*band(V(swallow)-4.5)
+   +V(b4)*V(b0)*band(V(swallow)-5.5))
Bdiv     div_d VSS V=V(VDD,VSS)*(1-V(b0))*(1-V(b4))
Btce     tce_d VSS V=V(VDD,VSS)*((1-V(b1))*V(b2)+(1-V(b2))*V(b3)+(1-V(b3))*V(b4))
xmc      mc_d MC VDD VSS behav_drive r=2k
xdiv     div_d DIV VDD VSS behav_drive r=2k
xtce     tce_d TCE VDD VSS behav_drive r=2k
.ends terlok_counter
