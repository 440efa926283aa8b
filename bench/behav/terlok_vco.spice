* ============================================================================
* terlok_vco.spice   behavioural oscillator fitted at one band
* ============================================================================
* ln f is the quadratic through the fitted points of the preset band, set by
* the deck as osc_ln_f, osc_slope and osc_curve about osc_vc. The band inputs
* are not decoded, because a loop run never changes band.

.subckt terlok_vco VDD VSS EN V_REG IB_OTA VC BAND0 BAND1 BAND2 BAND3 CK

* Loads on the bias outputs
* The diode is the regulator's own OTA tail reference, so IB_OTA sits where
* it does with the regulator on transistors.
Ndiode   IB_OTA IB_OTA VSS VSS nmos_lvt nfin=4 l=20n
Rvring   V_REG vring 1k
Cvring   vring VSS 1f
Cvc      VC VSS 1f

* Phase in cycles on Cphase
* The source is off at the operating point, which leaves the phase at zero
* and CK high, the state that the transistor benches preset.
Bphase   VSS phase I={1p}*(time > 0 ? 1 : 0)*logic(V(EN,VSS)-V(VDD,VSS)/2)
+   *exp({osc_ln_f}+{osc_slope}*(V(VC,VSS)-{osc_vc})+{osc_curve}*pow(V(VC,VSS)-{osc_vc},2))
Cphase   phase VSS 1p
Rphase   phase VSS 1e15

* Full-swing clock
Bwave    wave VSS V=V(VDD,VSS)*(0.5+0.5*tanh(3*cos(2*pi*V(phase,VSS)))/tanh(3))
xdrive   wave CK VDD VSS behav_drive r=2k
.ends terlok_vco
