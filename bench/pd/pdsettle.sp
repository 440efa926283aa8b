* TERLOK pdsettle testbench: detector sink current from EN rising
* ============================================================================
* pdsettle.sp   bias, detector and loop filter, loop open
* ============================================================================

.include @HEADER@
.include @NETLIST@
.param mismatch=0

* The detector's dummy gates and the filter's switch complements have no DC
* path, so every node gets the shunt of the fits (at most 0.7 nA a node).
.option method=trap rshunt=1e9

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The detector has its own supply source. With REF and DIV low the window is
* shut and the whole sink current flows from it through the dump switch.

vdd     VDD     0       {vdd}
vddpd   VDD_PD  0       {vdd}
ven     EN_D    0       pwl(0 0 @TEN@ 0 '@TEN@+20p' {vdd})
ren     EN_D    EN      200
xbias   VDD 0 EN IB_OTA IB_PD V_REG V_RST V_MID terlok_bias
nota    IB_OTA IB_OTA 0 0 nmos_lvt nfin=2 l=20n
creg    V_REG   0       '2f*cscale'

* ----------------------------------------------------------------------------
* Controls, loop open
* ----------------------------------------------------------------------------
* S_R holds the precharge on and S_I is high, as they are before the loop
* closes.

vref    REF_D   0       0
rref    REF_D   REF     200
vdiv    DIV_D   0       0
rdiv    DIV_D   DIV     200
vsr     S_R_D   0       {vdd}
rsr     S_R_D   S_R     200
vsp     S_P_D   0       0
rsp     S_P_D   S_P     200
vsi     S_I_D   0       {vdd}
rsi     S_I_D   S_I     200
vhold   HOLD_D  0       0
rhold   HOLD_D  HOLD    200

* ----------------------------------------------------------------------------
* Detector and filter
* ----------------------------------------------------------------------------

xpd     VDD_PD 0 REF DIV S_R S_P IB_PD V_RST VP terlok_pd
xslf    VDD 0 VP VC VI S_P S_I HOLD V_MID terlok_slf
nvco    0 VC 0 0 nmos_lvt nfin=8 l=20n

* The bias starts from 0 V as at a cold start, since with EN low its
* operating point does not converge at ff_cold.
.tran 50p @STOP@ 0 @MAX_STEP@ uic

.control
set num_threads=1
run
wrdata @WAVES@ -i(vddpd) v(EN)
rusage
echo TERLOK_END
.endc
.end
