* TERLOK pd testbench: detector transfer over one reference cycle
* ============================================================================
* pd.sp   bias, detector and loop filter at one REF-to-DIV offset
* ============================================================================

.include @HEADER@
.include @NETLIST@
.param mismatch=0
.option method=trap

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* IB_OTA and V_REG carry the gate loads of the regulator they feed.

vdd     VDD     0       {vdd}
ven     EN_D    0       {vdd}
ren     EN_D    EN      200
xbias   VDD 0 EN IB_OTA IB_PD V_REG V_RST V_MID terlok_bias
nota    IB_OTA IB_OTA 0 0 nmos_lvt nfin=2 l=20n
creg    V_REG   0       '2f*cscale'

* ----------------------------------------------------------------------------
* Clocks and switch controls
* ----------------------------------------------------------------------------
* DIV rises at @TDIV@ s. REF runs at 250 MHz with its rising edge at DIV plus
* the offset. S_R releases 1 ns ahead of DIV and precharges again once S_P
* has opened.

vref    REF_D   0       pulse(0 {vdd} @REFDELAY@ @EDGE@ @EDGE@ @REFHIGH@ @TREF@)
rref    REF_D   REF     200
vdiv    DIV_D   0       pulse(0 {vdd} @TDIV@ @EDGE@ @EDGE@ @DIVHIGH@ 1)
rdiv    DIV_D   DIV     200
vsr     S_R_D   0       pwl(0 {vdd} @SR1OFF@ {vdd} @SR1OFFE@ 0 @SR2ON@ 0 @SR2ONE@ {vdd} @SR2OFF@ {vdd} @SR2OFFE@ 0)
rsr     S_R_D   S_R     200
vsp     S_P_D   0       pwl(0 0 @SPON@ 0 @SPONE@ {vdd} @SPOFF@ {vdd} @SPOFFE@ 0)
rsp     S_P_D   S_P     200
vsi     S_I_D   0       pwl(0 0 @SION@ 0 @SIONE@ {vdd})
rsi     S_I_D   S_I     200
vhold   HOLD_D  0       0
rhold   HOLD_D  HOLD    200

* ----------------------------------------------------------------------------
* Detector and filter
* ----------------------------------------------------------------------------
* The ring's starving gates load VC.

xpd     VDD 0 REF DIV S_R S_P IB_PD V_RST VP terlok_pd
xslf    VDD 0 VP VC VI S_P S_I HOLD V_MID terlok_slf
nvco    0 VC 0 0 nmos_lvt nfin=8 l=20n

.ic v(VC)=0.40 v(VI)=0.40
.tran 0.5p @TSTOP@ 0 1p

.control
set num_threads=1
run
meas tran vp_window   find v(VP)    at=@TWINDOW@
meas tran vrst_window find v(V_RST) at=@TWINDOW@
meas tran vp_start    find v(VP)    at=@TSTART@
meas tran vrst_start  find v(V_RST) at=@TSTART@
meas tran vp_reset    find v(VP)    at=@TRESET@
meas tran vrst_reset  find v(V_RST) at=@TRESET@
meas tran vc_shared   find v(VC)    at=@TSHARED@
meas tran vp_shared   find v(VP)    at=@TSHARED@
rusage
echo TERLOK_END
.endc
.end
