* TERLOK fit: ring frequency of every band over the control range
* ============================================================================
* fit_vco.sp   bias, regulator, ring, clock buffer and prescaler load
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/terlok_vco.spice
.param mismatch=0

* The self-biased input stage of the clock buffer needs a shunt to converge
* at -40 C. The fit sets 10 Gohm (at most 70 pA from any node) and repeats a
* sweep that stops on a time step too small with 1 Gohm (0.7 nA).
.option method=trap rshunt=@SHUNT@

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
* The bands and VC step through their settings in one transient. Logic levels
* and VC reach the cells through 200 ohm with 20 ps edges.

vdd     VDD     0       {vdd}
ven     EN_D    0       {vdd}
ren     EN_D    EN      200
vband0  BAND0_D 0       pwl(@BAND0@)
rband0  BAND0_D BAND0   200
vband1  BAND1_D 0       pwl(@BAND1@)
rband1  BAND1_D BAND1   200
vband2  BAND2_D 0       pwl(@BAND2@)
rband2  BAND2_D BAND2   200
vband3  BAND3_D 0       pwl(@BAND3@)
rband3  BAND3_D BAND3   200
vvc     VC_D    0       pwl(@VC@)
rvc     VC_D    VC      200
cvc     VC      0       '20f*cscale'
vmc     MC_D    0       0
rmc     MC_D    MC      200

* ----------------------------------------------------------------------------
* Oscillator and clock load
* ----------------------------------------------------------------------------
* The detector's IB_PD mirror is stood in for by its diode NMOS, and the
* counter by its CK2 gate load.

xbias   VDD 0 EN IB_OTA IB_PD V_REG V_RST V_MID terlok_bias
npd     IB_PD IB_PD 0 0 nmos_rvt nfin=4 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
xvco    VDD 0 EN V_REG IB_OTA VC BAND0 BAND1 BAND2 BAND3 CK terlok_vco
xpre    VDD 0 CK MC 0 CK2 terlok_prescaler
ccount  CK2     0       '1f*cscale'

* OSC is held 0.1 V below its balance point for the operating point, so that
* the ring starts at once, and CK high, its DC level. Holding OSC at 0 V
* makes the operating point fail at -40 C.
.ic v(xvco.OSC)=0.2 v(CK)={vdd}

.tran 1p @STOP@ 0 @STEP@

.control
set num_threads=1
run
wrdata @WAVES@ v(CK) v(xvco.VRING) i(vvc)
rusage
echo TERLOK_END
.endc

.end
