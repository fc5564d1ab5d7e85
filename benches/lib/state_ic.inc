* ------------------------------------------------------------------------
* state_ic.inc   Start voltages of the PWM generator's nodes
* ------------------------------------------------------------------------
*
* Written by benches/lib/pwm_state.tcl, do not edit.
*
* The stored state sets each parameter with alterparam before the run.

.param s_bias     = {0.05 * vdd}
.param s_a        = {0.99 * vdd}
.param s_b        = {0.65 * vdd}
.param s_pwm      = {1.00 * vdd}
.param s_nand_m   = {0.42 * vdd}
.param s_a_inb    = {0.97 * vdd}
.param s_a_n2     = {0.83 * vdd}
.param s_a_x2     = {0.02 * vdd}
.param s_a_n2b    = {0.00 * vdd}
.param s_a_win    = {1.00 * vdd}
.param s_a_r      = {0.00 * vdd}
.param s_a_x1     = {0.00 * vdd}
.param s_a_pb     = {0.16 * vdd}
.param s_a_ga     = {0.85 * vdd}
.param s_b_inb    = {0.97 * vdd}
.param s_b_n2     = {0.86 * vdd}
.param s_b_x2     = {0.02 * vdd}
.param s_b_n2b    = {0.00 * vdd}
.param s_b_win    = {1.00 * vdd}
.param s_b_r      = {0.28 * vdd}
.param s_b_x1     = {0.01 * vdd}
.param s_b_pb     = {0.16 * vdd}
.param s_b_gv     = {0.59 * vdd}
.param s_b_sp     = {0.99 * vdd}
.param s_b_sn     = {0.05 * vdd}
.param s_c_s1     = {0.00 * vdd}
.param s_c_s2     = {1.00 * vdd}
.param s_c_s3     = {0.00 * vdd}
.param s_c_s4     = {1.00 * vdd}
.param s_c_s5     = {0.00 * vdd}
.param s_vdr      = {1.00 * vdd}
.param s_vp       = {0.00 * vdd}
.param s_vn       = {0.00 * vdd}

.ic v(xdut.xpwm.bias)={s_bias}
.ic v(xdut.xpwm.a)={s_a}
.ic v(xdut.xpwm.b)={s_b}
.ic v(xdut.pwm)={s_pwm}
.ic v(xdut.xpwm.xnand.m)={s_nand_m}
.ic v(xdut.xpwm.xa.inb)={s_a_inb}
.ic v(xdut.xpwm.xa.n2)={s_a_n2}
.ic v(xdut.xpwm.xa.x2)={s_a_x2}
.ic v(xdut.xpwm.xa.n2b)={s_a_n2b}
.ic v(xdut.xpwm.xa.win)={s_a_win}
.ic v(xdut.xpwm.xa.r)={s_a_r}
.ic v(xdut.xpwm.xa.x1)={s_a_x1}
.ic v(xdut.xpwm.xa.pb)={s_a_pb}
.ic v(xdut.xpwm.xa.ga)={s_a_ga}
.ic v(xdut.xpwm.xb.inb)={s_b_inb}
.ic v(xdut.xpwm.xb.n2)={s_b_n2}
.ic v(xdut.xpwm.xb.x2)={s_b_x2}
.ic v(xdut.xpwm.xb.n2b)={s_b_n2b}
.ic v(xdut.xpwm.xb.win)={s_b_win}
.ic v(xdut.xpwm.xb.r)={s_b_r}
.ic v(xdut.xpwm.xb.x1)={s_b_x1}
.ic v(xdut.xpwm.xb.pb)={s_b_pb}
.ic v(xdut.xpwm.xb.gv)={s_b_gv}
.ic v(xdut.xpwm.xb.sp)={s_b_sp}
.ic v(xdut.xpwm.xb.sn)={s_b_sn}
.ic v(xdut.xstage.xchain.s1)={s_c_s1}
.ic v(xdut.xstage.xchain.s2)={s_c_s2}
.ic v(xdut.xstage.xchain.s3)={s_c_s3}
.ic v(xdut.xstage.xchain.s4)={s_c_s4}
.ic v(xdut.xstage.xchain.s5)={s_c_s5}
.ic v(xdut.xstage.vdr)={s_vdr}
.ic v(xdut.xstage.xcore.vp)={s_vp}
.ic v(xdut.xstage.xcore.vn)={s_vn}
