* ============================================================================
* terlok_swctl.spice   behavioural switch timing, VCO-cycle counter
* ============================================================================
* Count c on CK: 12 holds with S_R high until TCE, 0 waits for DIV, then
* 1 to 11. S_P is high for c = 8 to 10 and S_I outside it, each rising
* about 20 ps after the other falls. LOOP_EN low forces c = 12.

.subckt terlok_swctl VDD VSS CK DIV TCE LOOP_EN S_P S_I S_R LKW
Cck      CK VSS 1f
Cdiv     DIV VSS 0.5f
Ctce     TCE VSS 0.5f
Cen      LOOP_EN VSS 0.5f
Boff     off VSS V=1-logic(V(LOOP_EN,VSS)-V(VDD,VSS)/2)

* Count and next count
Bcount   count VSS V=(V(q0,VSS)+2*V(q1,VSS)+4*V(q2,VSS)+8*V(q3,VSS))/V(VDD,VSS)
Bnext    next VSS V=V(count) > 11.5 ? (V(TCE,VSS) > V(VDD,VSS)/2 ? 0 : 12)
+   : (V(count) < 0.5 ? (V(DIV,VSS) > V(VDD,VSS)/2 ? 1 : 0) : floor(V(count)+1.5))
Bd0      d0 VSS V=V(VDD,VSS)*(floor(V(next)+0.01)-2*floor(V(next)/2+0.01))
Bd1      d1 VSS V=V(VDD,VSS)*(floor(V(next)/2+0.01)-2*floor(V(next)/4+0.01))
Bd2      d2 VSS V=V(VDD,VSS)*(floor(V(next)/4+0.01)-2*floor(V(next)/8+0.01))
Bd3      d3 VSS V=V(VDD,VSS)*(floor(V(next)/8+0.01)-2*floor(V(next)/16+0.01))
x0       d0 CK q0 off VSS VDD VSS behav_dffr
x1       d1 CK q1 off VSS VDD VSS behav_dffr
x2       d2 CK q2 off VDD VDD VSS behav_dffr level=1
x3       d3 CK q3 off VDD VDD VSS behav_dffr level=1

* Decodes from the stages, so that no transition passes through them
Bb0      b0 VSS V=V(q0,VSS)/V(VDD,VSS)
Bb1      b1 VSS V=V(q1,VSS)/V(VDD,VSS)
Bb2      b2 VSS V=V(q2,VSS)/V(VDD,VSS)
Bb3      b3 VSS V=V(q3,VSS)/V(VDD,VSS)
Bprop    prop VSS V=V(VDD,VSS)*V(b3)*(1-V(b2))*(1-V(b0)*V(b1))*(1-V(off,VSS))
Bint     int VSS V=V(VDD,VSS)-V(prop,VSS)
Rprop    prop prop_late 25k
Cprop    prop_late VSS 1f
Rint     int int_late 25k
Cint     int_late VSS 1f
Bsp      sp VSS V=V(VDD,VSS)*logic(V(prop,VSS)-V(VDD,VSS)/2)*logic(V(prop_late,VSS)-V(VDD,VSS)/2)
Bsi      si VSS V=V(VDD,VSS)*logic(V(int,VSS)-V(VDD,VSS)/2)*logic(V(int_late,VSS)-V(VDD,VSS)/2)
+   *(1-V(off,VSS))
Bsr      sr VSS V=V(VDD,VSS)*max(V(b3)*V(b2),V(off,VSS))
Blkw     lkw VSS V=V(VDD,VSS)*min(1,(1-V(b3))*(1-(1-V(b0))*(1-V(b1))*(1-V(b2)))
+   +(1-V(b3))*(1-V(b2))*(1-V(b1))*(1-V(b0))*logic(V(DIV,VSS)-V(VDD,VSS)/2)
+   +logic(V(prop,VSS)-V(VDD,VSS)/2)*(1-logic(V(sp,VSS)-V(VDD,VSS)/2)))
xsp      sp S_P VDD VSS behav_drive r=2k
xsi      si S_I VDD VSS behav_drive r=2k
xsr      sr S_R VDD VSS behav_drive r=2k
xlkw     lkw LKW VDD VSS behav_drive r=2k
.ends terlok_swctl
