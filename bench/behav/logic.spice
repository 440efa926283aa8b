* ============================================================================
* logic.spice   behavioural latches and drivers for loop stand-ins
* ============================================================================
* Every stand-in edge is a continuous waveform, so ngspice places its
* crossing between time points. XSPICE bridges were not used because they
* move each edge to the next time point, up to 1 ps, which is the size of
* the lock error the loop bench judges.

.func logic(x)        {0.5*(1+tanh(x/0.06))}
.func band(x)         {0.5*(1+tanh(x/0.05))}

* ----------------------------------------------------------------------------
* Edge-triggered flip-flops, rising edge
* ----------------------------------------------------------------------------
* Master follows D while CK is low, slave follows master while CK is high.
* Both nodes settle with tau; a held node regenerates with 4 tau as a keeper
* does, so a mid-level start resolves. The keeper is off at the operating
* point, where its second stable state stops Newton, and the leak picks the
* state there (level 0 or 1). behav_dffr adds an asynchronous force: while FORCE
* is 1 both nodes go to the level FORCED.

.subckt behav_dff D CK Q VDD VSS level=0 tau=5p
Cmaster  master VSS 1f
Cslave   Q      VSS 1f
Rmaster  master leak 1e11
Rslave   Q      leak 1e11
Vleak    leak   VSS {level*vdd}
Bmaster  VSS master I={1f/tau}*((V(VDD,VSS)*logic(V(D,VSS)-V(VDD,VSS)/2)-V(master,VSS))*(1-logic(V(CK,VSS)-V(VDD,VSS)/2))
+   +(time > 0 ? 0.25 : 0)*(V(VDD,VSS)*logic(V(master,VSS)-V(VDD,VSS)/2)-V(master,VSS))*logic(V(CK,VSS)-V(VDD,VSS)/2))
Bslave   VSS Q I={1f/tau}*((V(VDD,VSS)*logic(V(master,VSS)-V(VDD,VSS)/2)-V(Q,VSS))*logic(V(CK,VSS)-V(VDD,VSS)/2)
+   +(time > 0 ? 0.25 : 0)*(V(VDD,VSS)*logic(V(Q,VSS)-V(VDD,VSS)/2)-V(Q,VSS))*(1-logic(V(CK,VSS)-V(VDD,VSS)/2)))
.ends behav_dff

.subckt behav_dffr D CK Q FORCE FORCED VDD VSS level=0 tau=5p
Cmaster  master VSS 1f
Cslave   Q      VSS 1f
Rmaster  master leak 1e11
Rslave   Q      leak 1e11
Vleak    leak   VSS {level*vdd}
Bmaster  VSS master I={1f/tau}*(((V(VDD,VSS)*logic(V(D,VSS)-V(VDD,VSS)/2)-V(master,VSS))*(1-logic(V(CK,VSS)-V(VDD,VSS)/2))
+   +(time > 0 ? 0.25 : 0)*(V(VDD,VSS)*logic(V(master,VSS)-V(VDD,VSS)/2)-V(master,VSS))*logic(V(CK,VSS)-V(VDD,VSS)/2))
+   *(1-V(FORCE,VSS))+(V(FORCED,VSS)-V(master,VSS))*V(FORCE,VSS))
Bslave   VSS Q I={1f/tau}*(((V(VDD,VSS)*logic(V(master,VSS)-V(VDD,VSS)/2)-V(Q,VSS))*logic(V(CK,VSS)-V(VDD,VSS)/2)
+   +(time > 0 ? 0.25 : 0)*(V(VDD,VSS)*logic(V(Q,VSS)-V(VDD,VSS)/2)-V(Q,VSS))*(1-logic(V(CK,VSS)-V(VDD,VSS)/2)))
+   *(1-V(FORCE,VSS))+(V(FORCED,VSS)-V(Q,VSS))*V(FORCE,VSS))
.ends behav_dffr

* ----------------------------------------------------------------------------
* Output driver, finite edge into its load
* ----------------------------------------------------------------------------
* IN is a level from 0 to VDD, usually a behavioural expression node. The
* driver draws nothing from VDD, so stand-in power is not meaningful.

.subckt behav_drive IN OUT VDD VSS r=2k
Bdrive   VSS OUT I=(V(VDD,VSS)*logic(V(IN,VSS)-V(VDD,VSS)/2)-V(OUT,VSS))/r
Cout     OUT VSS 0.5f
.ends behav_drive

