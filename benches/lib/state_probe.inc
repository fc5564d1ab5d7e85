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
meas tran state_{$state_tag}s_bias find v(xdut.xpwm.bias) at=$&state_node_at
meas tran state_{$state_tag}s_a find v(xdut.xpwm.a) at=$&state_node_at
meas tran state_{$state_tag}s_b find v(xdut.xpwm.b) at=$&state_node_at
meas tran state_{$state_tag}s_pwm find v(xdut.pwm) at=$&state_node_at
meas tran state_{$state_tag}s_nand_m find v(xdut.xpwm.xnand.m) at=$&state_node_at
meas tran state_{$state_tag}s_a_inb find v(xdut.xpwm.xa.inb) at=$&state_node_at
meas tran state_{$state_tag}s_a_n2 find v(xdut.xpwm.xa.n2) at=$&state_node_at
meas tran state_{$state_tag}s_a_x2 find v(xdut.xpwm.xa.x2) at=$&state_node_at
meas tran state_{$state_tag}s_a_n2b find v(xdut.xpwm.xa.n2b) at=$&state_node_at
meas tran state_{$state_tag}s_a_win find v(xdut.xpwm.xa.win) at=$&state_node_at
meas tran state_{$state_tag}s_a_r find v(xdut.xpwm.xa.r) at=$&state_node_at
meas tran state_{$state_tag}s_a_x1 find v(xdut.xpwm.xa.x1) at=$&state_node_at
meas tran state_{$state_tag}s_a_pb find v(xdut.xpwm.xa.pb) at=$&state_node_at
meas tran state_{$state_tag}s_a_ga find v(xdut.xpwm.xa.ga) at=$&state_node_at
meas tran state_{$state_tag}s_b_inb find v(xdut.xpwm.xb.inb) at=$&state_node_at
meas tran state_{$state_tag}s_b_n2 find v(xdut.xpwm.xb.n2) at=$&state_node_at
meas tran state_{$state_tag}s_b_x2 find v(xdut.xpwm.xb.x2) at=$&state_node_at
meas tran state_{$state_tag}s_b_n2b find v(xdut.xpwm.xb.n2b) at=$&state_node_at
meas tran state_{$state_tag}s_b_win find v(xdut.xpwm.xb.win) at=$&state_node_at
meas tran state_{$state_tag}s_b_r find v(xdut.xpwm.xb.r) at=$&state_node_at
meas tran state_{$state_tag}s_b_x1 find v(xdut.xpwm.xb.x1) at=$&state_node_at
meas tran state_{$state_tag}s_b_pb find v(xdut.xpwm.xb.pb) at=$&state_node_at
meas tran state_{$state_tag}s_b_gv find v(xdut.xpwm.xb.gv) at=$&state_node_at
meas tran state_{$state_tag}s_b_sp find v(xdut.xpwm.xb.sp) at=$&state_node_at
meas tran state_{$state_tag}s_b_sn find v(xdut.xpwm.xb.sn) at=$&state_node_at
meas tran state_{$state_tag}s_c_s1 find v(xdut.xstage.xchain.s1) at=$&state_node_at
meas tran state_{$state_tag}s_c_s2 find v(xdut.xstage.xchain.s2) at=$&state_node_at
meas tran state_{$state_tag}s_c_s3 find v(xdut.xstage.xchain.s3) at=$&state_node_at
meas tran state_{$state_tag}s_c_s4 find v(xdut.xstage.xchain.s4) at=$&state_node_at
meas tran state_{$state_tag}s_c_s5 find v(xdut.xstage.xchain.s5) at=$&state_node_at
meas tran state_{$state_tag}s_vdr find v(xdut.xstage.vdr) at=$&state_node_at
meas tran state_{$state_tag}s_vp find v(xdut.xstage.xcore.vp) at=$&state_node_at
meas tran state_{$state_tag}s_vn find v(xdut.xstage.xcore.vn) at=$&state_node_at
print state_{$state_tag}vc0 state_{$state_tag}v0 state_{$state_tag}i0 state_{$state_tag}s_bias
print state_{$state_tag}s_a state_{$state_tag}s_b state_{$state_tag}s_pwm state_{$state_tag}s_nand_m
print state_{$state_tag}s_a_inb state_{$state_tag}s_a_n2 state_{$state_tag}s_a_x2 state_{$state_tag}s_a_n2b
print state_{$state_tag}s_a_win state_{$state_tag}s_a_r state_{$state_tag}s_a_x1 state_{$state_tag}s_a_pb
print state_{$state_tag}s_a_ga state_{$state_tag}s_b_inb state_{$state_tag}s_b_n2 state_{$state_tag}s_b_x2
print state_{$state_tag}s_b_n2b state_{$state_tag}s_b_win state_{$state_tag}s_b_r state_{$state_tag}s_b_x1
print state_{$state_tag}s_b_pb state_{$state_tag}s_b_gv state_{$state_tag}s_b_sp state_{$state_tag}s_b_sn
print state_{$state_tag}s_c_s1 state_{$state_tag}s_c_s2 state_{$state_tag}s_c_s3 state_{$state_tag}s_c_s4
print state_{$state_tag}s_c_s5 state_{$state_tag}s_vdr state_{$state_tag}s_vp state_{$state_tag}s_vn
