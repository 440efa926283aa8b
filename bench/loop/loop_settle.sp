* TERLOK ring supply settling, bias and oscillator alone
* ============================================================================
* loop_settle.sp   bias and oscillator settling run
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/terlok_vco.spice
.param mismatch=0

* ----------------------------------------------------------------------------
* Supplies, band and control voltage
* ----------------------------------------------------------------------------
vdd      vdd    0 {vdd}
ven      en     0 {vdd}
vband0   band0  0 @BAND0@
vband1   band1  0 @BAND1@
vband2   band2  0 @BAND2@
vband3   band3  0 @BAND3@
vsp      sp_source 0 0
rsp      sp_source s_p 200
vsi      si_source 0 {vdd}
rsi      si_source s_i 200
vhold    hold   0 0

* ----------------------------------------------------------------------------
* Bias, oscillator and their loads
* ----------------------------------------------------------------------------
* The detector's mirror input loads IB_PD; the output buffer loads CK.
xbias    vdd 0 en ib_ota ib_pd v_reg v_rst v_mid terlok_bias
nmirror  ib_pd ib_pd 0 0 nmos_lvt nfin=2 l=20n
xvco     vdd 0 en v_reg ib_ota vc band0 band1 band2 band3 ck terlok_vco
xout     vdd 0 ck clk_out terlok_outbuf
cload    clk_out 0 20f

* VC is held by C_I through S_I, as in lock. The ring's own coupling to VC
* through that switch runs it 0.015 % faster at tt than from a stiff VC
* source, which the transistor run would otherwise start with as a drift.
xslf     vdd 0 vp vc vi s_p s_i hold v_mid terlok_slf
.ic v(vc)=@VC@ v(vi)=@VC@ v(vp)=@VC@

* The start file kicks the ring from a preset VRING, or continues the last
* settled run.
.include @START@

.options method=trap rshunt=@SHUNT@
.tran @STEP@ @STOP@ 0 @STEP@

.control
run
wrdata @WAVES@ v(xvco.vring) v(clk_out)
wrnodev @NODES@
rusage time
echo TERLOK_END
.endc
.end
