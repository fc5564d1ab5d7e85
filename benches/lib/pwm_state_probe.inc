* ------------------------------------------------------------------------
* pwm_state_probe.inc   End state of a PWM bench run
* ------------------------------------------------------------------------
*
* Written by benches/lib/pwm_state.tcl, do not edit.
*
* The bench sets state_node_at, one whole number of periods from t = 0,
* and the variable state_tag, which goes before each key.

meas tran state_{$state_tag}s_xpwm_a find v(xpwm.a) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_ck find v(xpwm.ck) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_vb find v(xpwm.vb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_s find v(xpwm.s) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_wb find v(xpwm.wb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_b find v(xpwm.b) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_ckb find v(xpwm.xbias.ckb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_upn find v(xpwm.xbias.upn) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_pbp find v(xpwm.xbias.pbp) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_dnn find v(xpwm.xbias.dnn) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_nbp find v(xpwm.xbias.nbp) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xstretch_x find v(xpwm.xstretch.x) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xa_ya find v(xpwm.xa.ya) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xa_yab find v(xpwm.xa.yab) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_wd find v(xpwm.xb.wd) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_wdb find v(xpwm.xb.wdb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_yb find v(xpwm.xb.yb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_dd find v(xpwm.xb.dd) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_ybb find v(xpwm.xb.ybb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xnand_m find v(xpwm.xnand.m) at=$&state_node_at
meas tran state_{$state_tag}s_xload_s1 find v(xload.s1) at=$&state_node_at
meas tran state_{$state_tag}s_xload_s2 find v(xload.s2) at=$&state_node_at
meas tran state_{$state_tag}s_xload_s3 find v(xload.s3) at=$&state_node_at
meas tran state_{$state_tag}s_xload_s4 find v(xload.s4) at=$&state_node_at
meas tran state_{$state_tag}s_xload_s5 find v(xload.s5) at=$&state_node_at
meas tran state_{$state_tag}s_pwm find v(pwm) at=$&state_node_at
meas tran state_{$state_tag}s_vdr find v(vdr) at=$&state_node_at
print state_{$state_tag}s_xpwm_a state_{$state_tag}s_xpwm_ck state_{$state_tag}s_xpwm_vb state_{$state_tag}s_xpwm_s
print state_{$state_tag}s_xpwm_wb state_{$state_tag}s_xpwm_b state_{$state_tag}s_xpwm_xbias_ckb state_{$state_tag}s_xpwm_xbias_upn
print state_{$state_tag}s_xpwm_xbias_pbp state_{$state_tag}s_xpwm_xbias_dnn state_{$state_tag}s_xpwm_xbias_nbp state_{$state_tag}s_xpwm_xstretch_x
print state_{$state_tag}s_xpwm_xa_ya state_{$state_tag}s_xpwm_xa_yab state_{$state_tag}s_xpwm_xb_wd state_{$state_tag}s_xpwm_xb_wdb
print state_{$state_tag}s_xpwm_xb_yb state_{$state_tag}s_xpwm_xb_dd state_{$state_tag}s_xpwm_xb_ybb state_{$state_tag}s_xpwm_xnand_m
print state_{$state_tag}s_xload_s1 state_{$state_tag}s_xload_s2 state_{$state_tag}s_xload_s3 state_{$state_tag}s_xload_s4
print state_{$state_tag}s_xload_s5 state_{$state_tag}s_pwm state_{$state_tag}s_vdr
