* ============================================================================
* terlok_ring.spice   behavioural ring: phase integrator and bands
* ============================================================================
* Phase in cycles is the voltage on Cphase. The integrator starts at the
* first time step, so the operating point leaves the phase at zero and OSC
* high, which gives every clocked stand-in a defined state.

.subckt terlok_ring VRING VSS VC BAND0 BAND1 BAND2 BAND3 OSC
.param fcenter=5.95e9 gain=0.7 supply_gain=9 step=1.04
Bphase   VSS phase I={1p}*(time>0 ? 1 : 0)*{fcenter}*pow({step},
+   band(V(BAND0,VSS)-0.35)+2*band(V(BAND1,VSS)-0.35)+4*band(V(BAND2,VSS)-0.35)+8*band(V(BAND3,VSS)-0.35)-8)
+   *exp({gain}*(V(VC,VSS)-0.36))*(1+{supply_gain}*(V(VRING,VSS)-0.55))
Cphase   phase VSS 1p
Rphase   phase VSS 1e15
Bosc     wave VSS V=V(VRING,VSS)*(0.5+0.5*tanh(2*cos(2*pi*V(phase,VSS)))/tanh(2))
Rosc     wave OSC 100
Cosc     OSC VSS 1f
Cvc      VC VSS 1f
Bload    VRING VSS I=2.3m*V(VRING,VSS)/0.55
.ends terlok_ring
