* ------------------------------------------------------------------------
* state_probe.inc   End state of a converter run
* ------------------------------------------------------------------------
*
* Written by benches/lib/pwm_state.tcl, do not edit.
*
* The bench sets state_node_at, one whole number of periods from t = 0,
* and the variable state_tag, which goes before each key.

meas tran state_{$state_tag}vc0 find v(vctrl) at=$&state_node_at
meas tran state_{$state_tag}v0 find v(vout) at=$&state_node_at
meas tran state_{$state_tag}i0 find i(vil) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_a find v(xdut.xpwm.a) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_ck find v(xdut.xpwm.ck) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_vb find v(xdut.xpwm.vb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_s find v(xdut.xpwm.s) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_wb find v(xdut.xpwm.wb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_b find v(xdut.xpwm.b) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_ckb find v(xdut.xpwm.xbias.ckb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_upn find v(xdut.xpwm.xbias.upn) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_pbp find v(xdut.xpwm.xbias.pbp) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_dnn find v(xdut.xpwm.xbias.dnn) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xbias_nbp find v(xdut.xpwm.xbias.nbp) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xstretch_x find v(xdut.xpwm.xstretch.x) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xa_ya find v(xdut.xpwm.xa.ya) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xa_yab find v(xdut.xpwm.xa.yab) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_wd find v(xdut.xpwm.xb.wd) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_wdb find v(xdut.xpwm.xb.wdb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_yb find v(xdut.xpwm.xb.yb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_dd find v(xdut.xpwm.xb.dd) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xb_ybb find v(xdut.xpwm.xb.ybb) at=$&state_node_at
meas tran state_{$state_tag}s_xpwm_xnand_m find v(xdut.xpwm.xnand.m) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_xchain_s1 find v(xdut.xstage.xchain.s1) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_xchain_s2 find v(xdut.xstage.xchain.s2) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_xchain_s3 find v(xdut.xstage.xchain.s3) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_xchain_s4 find v(xdut.xstage.xchain.s4) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_xchain_s5 find v(xdut.xstage.xchain.s5) at=$&state_node_at
meas tran state_{$state_tag}s_pwm find v(xdut.pwm) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_vdr find v(xdut.xstage.vdr) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_xcore_vp find v(xdut.xstage.xcore.vp) at=$&state_node_at
meas tran state_{$state_tag}s_xstage_xcore_vn find v(xdut.xstage.xcore.vn) at=$&state_node_at
print state_{$state_tag}vc0 state_{$state_tag}v0 state_{$state_tag}i0 state_{$state_tag}s_xpwm_a
print state_{$state_tag}s_xpwm_ck state_{$state_tag}s_xpwm_vb state_{$state_tag}s_xpwm_s state_{$state_tag}s_xpwm_wb
print state_{$state_tag}s_xpwm_b state_{$state_tag}s_xpwm_xbias_ckb state_{$state_tag}s_xpwm_xbias_upn state_{$state_tag}s_xpwm_xbias_pbp
print state_{$state_tag}s_xpwm_xbias_dnn state_{$state_tag}s_xpwm_xbias_nbp state_{$state_tag}s_xpwm_xstretch_x state_{$state_tag}s_xpwm_xa_ya
print state_{$state_tag}s_xpwm_xa_yab state_{$state_tag}s_xpwm_xb_wd state_{$state_tag}s_xpwm_xb_wdb state_{$state_tag}s_xpwm_xb_yb
print state_{$state_tag}s_xpwm_xb_dd state_{$state_tag}s_xpwm_xb_ybb state_{$state_tag}s_xpwm_xnand_m state_{$state_tag}s_xstage_xchain_s1
print state_{$state_tag}s_xstage_xchain_s2 state_{$state_tag}s_xstage_xchain_s3 state_{$state_tag}s_xstage_xchain_s4 state_{$state_tag}s_xstage_xchain_s5
print state_{$state_tag}s_pwm state_{$state_tag}s_xstage_vdr state_{$state_tag}s_xstage_xcore_vp state_{$state_tag}s_xstage_xcore_vn
