* TERLOK behavioural oscillator and dividers, first DIV edge
* ============================================================================
* loop_div.sp   first DIV edge of the behavioural oscillator and dividers
* ============================================================================

.include @HEADER@
.include @STANDINS@
.include @ROOT@/design/terlok_divider.spice
.param mismatch=0

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
vdd      vdd    0 {vdd}
ven      en     0 {vdd}
vreg     v_reg  0 0.45
iota     vdd    ib_ota 10u
vvc      vc     0 @VC@
vnsel0   nsel0  0 0
vnsel1   nsel1  0 0
vnsel2   nsel2  0 {vdd}
vrst     rst_source 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rrst     rst_source rst 200

* ----------------------------------------------------------------------------
* Oscillator, dividers and the load of the switch timing and output buffer
* ----------------------------------------------------------------------------
xvco     vdd 0 en v_reg ib_ota vc 0 0 0 0 ck terlok_vco
xdiv     vdd 0 ck nsel0 nsel1 nsel2 rst div tce terlok_divider
cck      ck 0 2f

.options method=trap interp
.tran 1p @STOP@ 0 1p

.control
run
wrdata @WAVES@ v(div) v(ck)
rusage time
echo TERLOK_END
.endc
.end
