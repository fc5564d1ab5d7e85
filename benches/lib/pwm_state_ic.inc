* ------------------------------------------------------------------------
* pwm_state_ic.inc   Start voltages of the PWM generator's nodes
* ------------------------------------------------------------------------
*
* Written by benches/lib/pwm_state.tcl, do not edit.
*
* The stored state sets each parameter with alterparam before the run.

.param s_xpwm_a          = {0.96 * vdd}
.param s_xpwm_ck         = {0.00 * vdd}
.param s_xpwm_vb         = {0.26 * vdd}
.param s_xpwm_s          = {1.03 * vdd}
.param s_xpwm_wb         = {0.00 * vdd}
.param s_xpwm_b          = {0.98 * vdd}
.param s_xpwm_xbias_ckb  = {0.99 * vdd}
.param s_xpwm_xbias_upn  = {0.96 * vdd}
.param s_xpwm_xbias_pbp  = {0.31 * vdd}
.param s_xpwm_xbias_dnn  = {0.23 * vdd}
.param s_xpwm_xbias_nbp  = {0.56 * vdd}
.param s_xpwm_xstretch_x = {0.25 * vdd}
.param s_xpwm_xa_ya      = {1.00 * vdd}
.param s_xpwm_xa_yab     = {0.00 * vdd}
.param s_xpwm_xb_wd      = {0.00 * vdd}
.param s_xpwm_xb_wdb     = {1.00 * vdd}
.param s_xpwm_xb_yb      = {0.92 * vdd}
.param s_xpwm_xb_dd      = {1.01 * vdd}
.param s_xpwm_xb_ybb     = {0.00 * vdd}
.param s_xpwm_xnand_m    = {0.04 * vdd}
.param s_xload_s1        = {0.23 * vdd}
.param s_xload_s2        = {1.00 * vdd}
.param s_xload_s3        = {0.25 * vdd}
.param s_xload_s4        = {0.04 * vdd}
.param s_xload_s5        = {1.01 * vdd}
.param s_pwm             = {0.08 * vdd}
.param s_vdr             = {0.00 * vdd}

.ic v(xpwm.a)={s_xpwm_a}
.ic v(xpwm.ck)={s_xpwm_ck}
.ic v(xpwm.vb)={s_xpwm_vb}
.ic v(xpwm.s)={s_xpwm_s}
.ic v(xpwm.wb)={s_xpwm_wb}
.ic v(xpwm.b)={s_xpwm_b}
.ic v(xpwm.xbias.ckb)={s_xpwm_xbias_ckb}
.ic v(xpwm.xbias.upn)={s_xpwm_xbias_upn}
.ic v(xpwm.xbias.pbp)={s_xpwm_xbias_pbp}
.ic v(xpwm.xbias.dnn)={s_xpwm_xbias_dnn}
.ic v(xpwm.xbias.nbp)={s_xpwm_xbias_nbp}
.ic v(xpwm.xstretch.x)={s_xpwm_xstretch_x}
.ic v(xpwm.xa.ya)={s_xpwm_xa_ya}
.ic v(xpwm.xa.yab)={s_xpwm_xa_yab}
.ic v(xpwm.xb.wd)={s_xpwm_xb_wd}
.ic v(xpwm.xb.wdb)={s_xpwm_xb_wdb}
.ic v(xpwm.xb.yb)={s_xpwm_xb_yb}
.ic v(xpwm.xb.dd)={s_xpwm_xb_dd}
.ic v(xpwm.xb.ybb)={s_xpwm_xb_ybb}
.ic v(xpwm.xnand.m)={s_xpwm_xnand_m}
.ic v(xload.s1)={s_xload_s1}
.ic v(xload.s2)={s_xload_s2}
.ic v(xload.s3)={s_xload_s3}
.ic v(xload.s4)={s_xload_s4}
.ic v(xload.s5)={s_xload_s5}
.ic v(pwm)={s_pwm}
.ic v(vdr)={s_vdr}
