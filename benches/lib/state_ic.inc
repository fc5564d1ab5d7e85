* ------------------------------------------------------------------------
* state_ic.inc   Start voltages of the PWM generator's nodes
* ------------------------------------------------------------------------
*
* Written by benches/lib/pwm_state.tcl, do not edit.
*
* The stored state sets each parameter with alterparam before the run.

.param s_xpwm_a           = {0.96 * vdd}
.param s_xpwm_ck          = {0.00 * vdd}
.param s_xpwm_vb          = {0.26 * vdd}
.param s_xpwm_s           = {1.03 * vdd}
.param s_xpwm_wb          = {0.00 * vdd}
.param s_xpwm_b           = {0.98 * vdd}
.param s_xpwm_xbias_ckb   = {0.99 * vdd}
.param s_xpwm_xbias_upn   = {0.96 * vdd}
.param s_xpwm_xbias_pbp   = {0.31 * vdd}
.param s_xpwm_xbias_dnn   = {0.23 * vdd}
.param s_xpwm_xbias_nbp   = {0.56 * vdd}
.param s_xpwm_xstretch_x  = {0.25 * vdd}
.param s_xpwm_xa_ya       = {1.00 * vdd}
.param s_xpwm_xa_yab      = {0.00 * vdd}
.param s_xpwm_xb_wd       = {0.00 * vdd}
.param s_xpwm_xb_wdb      = {1.00 * vdd}
.param s_xpwm_xb_yb       = {0.92 * vdd}
.param s_xpwm_xb_dd       = {1.01 * vdd}
.param s_xpwm_xb_ybb      = {0.00 * vdd}
.param s_xpwm_xnand_m     = {0.04 * vdd}
.param s_xstage_xchain_s1 = {0.50 * vdd}
.param s_xstage_xchain_s2 = {0.50 * vdd}
.param s_xstage_xchain_s3 = {0.50 * vdd}
.param s_xstage_xchain_s4 = {0.50 * vdd}
.param s_xstage_xchain_s5 = {0.50 * vdd}
.param s_pwm              = {0.08 * vdd}
.param s_xstage_vdr       = {0.50 * vdd}
.param s_xstage_xcore_vp  = {0.50 * vdd}
.param s_xstage_xcore_vn  = {0.50 * vdd}

.ic v(xdut.xpwm.a)={s_xpwm_a}
.ic v(xdut.xpwm.ck)={s_xpwm_ck}
.ic v(xdut.xpwm.vb)={s_xpwm_vb}
.ic v(xdut.xpwm.s)={s_xpwm_s}
.ic v(xdut.xpwm.wb)={s_xpwm_wb}
.ic v(xdut.xpwm.b)={s_xpwm_b}
.ic v(xdut.xpwm.xbias.ckb)={s_xpwm_xbias_ckb}
.ic v(xdut.xpwm.xbias.upn)={s_xpwm_xbias_upn}
.ic v(xdut.xpwm.xbias.pbp)={s_xpwm_xbias_pbp}
.ic v(xdut.xpwm.xbias.dnn)={s_xpwm_xbias_dnn}
.ic v(xdut.xpwm.xbias.nbp)={s_xpwm_xbias_nbp}
.ic v(xdut.xpwm.xstretch.x)={s_xpwm_xstretch_x}
.ic v(xdut.xpwm.xa.ya)={s_xpwm_xa_ya}
.ic v(xdut.xpwm.xa.yab)={s_xpwm_xa_yab}
.ic v(xdut.xpwm.xb.wd)={s_xpwm_xb_wd}
.ic v(xdut.xpwm.xb.wdb)={s_xpwm_xb_wdb}
.ic v(xdut.xpwm.xb.yb)={s_xpwm_xb_yb}
.ic v(xdut.xpwm.xb.dd)={s_xpwm_xb_dd}
.ic v(xdut.xpwm.xb.ybb)={s_xpwm_xb_ybb}
.ic v(xdut.xpwm.xnand.m)={s_xpwm_xnand_m}
.ic v(xdut.xstage.xchain.s1)={s_xstage_xchain_s1}
.ic v(xdut.xstage.xchain.s2)={s_xstage_xchain_s2}
.ic v(xdut.xstage.xchain.s3)={s_xstage_xchain_s3}
.ic v(xdut.xstage.xchain.s4)={s_xstage_xchain_s4}
.ic v(xdut.xstage.xchain.s5)={s_xstage_xchain_s5}
.ic v(xdut.pwm)={s_pwm}
.ic v(xdut.xstage.vdr)={s_xstage_vdr}
.ic v(xdut.xstage.xcore.vp)={s_xstage_xcore_vp}
.ic v(xdut.xstage.xcore.vn)={s_xstage_xcore_vn}
