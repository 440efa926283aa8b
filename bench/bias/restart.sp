* TERLOK restart testbench: bias, regulators and ring load after a short EN low
* ============================================================================
* restart.sp   EN low for a short time from the settled blocks
* ============================================================================

.include @HEADER@
.include @NETLIST@
.param mismatch=0

* The shunt leaks at most 70 pA from any node at 10 Gohm and 7 nA at
* 100 Mohm, against the 1 mV that VRING is judged to.
.option method=trap interp rshunt=@SHUNT@

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* EN is high at the operating point, so both start-up timers are charged
* as after a long run, then falls for a short time and rises again.

vbias   VDD_B   0       {vdd}
vldo    VDD_L   0       {vdd}
vclk    VDD_C   0       {vdd}
ven     EN_D    0       pwl(0 {vdd} @TOFF@ {vdd} '@TOFF@+20p' 0 @TON@ 0 '@TON@+20p' {vdd})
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
* The loads are those of the startup deck.

xbias   VDD_B 0 EN IB_OTA IB_PD V_REG V_RST V_MID terlok_bias
npd     IB_PD   IB_PD   0 0 nmos_rvt nfin=4 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7
cpd     IB_PD   0       '0.3f*cscale'
chold   V_MID   0       '1f*cscale'
rvc     V_MID   VC      200
cvc     VC      0       '20f*cscale'
xldo    VDD_L 0 V_REG IB_OTA EN VRING terlok_ldo
xring   VRING 0 VC BAND0 BAND1 BAND2 BAND3 OSC terlok_ring
xclk    VDD_C 0 OSC CK terlok_clkbuf
xpre    VDD_C 0 CK MC 0 CK2 terlok_prescaler
cswctl  CK      0       '1.5f*cscale'
ccount  CK2     0       '1f*cscale'

* OSC is held 0.1 V below its balance point for the operating point, so that
* the ring starts at once, and CK high, its DC level.
.ic v(OSC)=0.2 v(CK)={vdd}

* Results are interpolated onto a 20 ps grid.
.tran 20p @STOP@ 0 @STEP@

.control
set num_threads=1
run
wrdata @WAVES@ v(VRING) v(EN)
rusage
echo TERLOK_END
.endc

.end
