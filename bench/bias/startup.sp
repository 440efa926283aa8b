* TERLOK startup testbench: bias, regulators and ring load from EN rising
* ============================================================================
* startup.sp   cold start of bias, V_RST, V_MID and the ring supply
* ============================================================================

.include @HEADER@
.include @NETLIST@
.param mismatch=0
.option method=trap interp

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* Separate sources give the bias, regulator and clock currents apart.

vbias   VDD_B   0       {vdd}
vldo    VDD_L   0       {vdd}
vclk    VDD_C   0       {vdd}
ven     EN_D    0       pwl(0 0 @TEN@ 0 '@TEN@+20p' {vdd})
ren     EN_D    EN      200
vband0  BAND0_D 0       0
rband0  BAND0_D BAND0   200
vband1  BAND1_D 0       0
rband1  BAND1_D BAND1   200
vband2  BAND2_D 0       0
rband2  BAND2_D BAND2   200
vband3  BAND3_D 0       {vdd}
rband3  BAND3_D BAND3   200
vmc     MC_D    0       0
rmc     MC_D    MC      200

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
* VC sits on V_MID with the hold load of the filter, as in the band search.
* The detector's IB_PD mirror is stood in for by its diode NMOS. Zero-volt
* sources read the two bias currents.

xbias   VDD_B 0 EN IB_OTA IB_PD V_REG V_RST V_MID terlok_bias
vipd    IB_PD   IB_PD_L 0
npd     IB_PD_L IB_PD_L 0 0 nmos_rvt nfin=4 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
cpd     IB_PD_L 0       '0.3f*cscale'
chold   V_MID   0       '1f*cscale'
rvc     V_MID   VC      200
cvc     VC      0       '20f*cscale'
viota   IB_OTA  IB_OTA_L 0
xldo    VDD_L 0 V_REG IB_OTA_L EN VRING terlok_ldo
xring   VRING 0 VC BAND0 BAND1 BAND2 BAND3 OSC terlok_ring
xclk    VDD_C 0 OSC CK terlok_clkbuf
xpre    VDD_C 0 CK MC 0 CK2 terlok_prescaler
cswctl  CK      0       '1.5f*cscale'
ccount  CK2     0       '1f*cscale'

* Every node starts at 0 V. OSC alone starts 10 mV up, because a ring that
* starts exactly balanced never leaves its metastable point in SPICE.
.ic v(OSC)=0.01

* Results are interpolated onto a 20 ps grid.
.tran 20p @STOP@ 0 @STEP@ uic

.control
set num_threads=1
run
meas tran i_bias avg i(vbias) from=@FROM@ to=@STOP@
meas tran i_ldo avg i(vldo) from=@FROM@ to=@STOP@
meas tran i_clk avg i(vclk) from=@FROM@ to=@STOP@
meas tran i_ota avg i(viota) from=@FROM@ to=@STOP@
meas tran i_pd avg i(vipd) from=@FROM@ to=@STOP@
wrdata @WAVES@ v(V_REG) v(V_RST) v(V_MID) v(VRING) v(EN) i(vbias) i(vldo) i(vclk)
rusage
echo TERLOK_END
.endc

.end
