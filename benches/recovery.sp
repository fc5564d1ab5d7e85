* recovery.sp   Converter entering its operating point from the diode side
* ------------------------------------------------------------------------

* The converter bench's run, from its stored state, with Vn held low by a
* bench switch for the first hold seconds. Mn stays off meanwhile, LX
* freewheels through Mn's drain junction, and the integrator sees the
* diode mode. After the release the converter must find the ZVS branch
* again by itself.
.param per=1n tedge=50p tclk=250p iload=30m vtarget=0.6 gain=5e7 tstop=25n
.param vc0=0.6 i0=30m v0=0.6 hold=3n

bint 0 trim i={gain * (vtarget - v(vout)) * 1p}
cint trim 0 1p
.ic v(trim)=0
bvctrl vctrl 0 v={min(max(vc0 + v(trim), 0), vdd)}

* Bench switch from Vn to VSS, on until hold
vhold hold 0 pwl(0 {vdd} {hold} {vdd} {hold + tedge} 0)
shold xdut.xstage.xcore.vn vss hold 0 vn_hold
.model vn_hold sw vt=0.6 vh=0.1 ron=1 roff=1e12

.include $ROOT/benches/lib/converter_circuit.inc

.control
set num_threads=1
tran 1p 2p
let corner_temp = v(corner)[0]
let corner_vdd = v(vdd)[0]
let corner_load = v(load_level)[0]
let run_stop = v(stop)[0]
set run_stop = "$&run_stop"
.include $ROOT/benches/converter_state.inc
* The switch holds Vn low from t = 0, so the stored Vn gives way to it
alterparam s_xstage_xcore_vn = 0
reset
tran 1p $&run_stop 0 1p

let probe_hold_vn = v(xdut.xstage.xcore.vn)
let probe_hold_lx = v(lx)
let hold_end = 3e-9
.include $ROOT/benches/lib/recovery_hold.inc
.include $ROOT/benches/lib/converter_run.inc
.endc
.end
