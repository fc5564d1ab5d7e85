* converter.sp   Whole converter held at 0.6 V by an integrator on Vctrl
* ------------------------------------------------------------------------

.param per=1n tedge=50p tclk=250p iload=20m vtarget=0.6 gain=5e7 tstop=25n
.param vc0=0.6 i0=20m v0=0.6

* Integrator on Vctrl, holding Vout at vtarget from the stored Vctrl. It
* belongs to the bench, and clamps at the rails of Vctrl.
bint 0 trim i={gain * (vtarget - v(vout)) * 1p}
cint trim 0 1p
.ic v(trim)=0
bvctrl vctrl 0 v={min(max(vc0 + v(trim), 0), vdd)}

.include $ROOT/benches/lib/converter_circuit.inc

.control
set num_threads=1
* A plain op finds no DC path for trim and can stall in gmin stepping,
* so the corner is read from the first point of a short transient.
tran 1p 2p
let corner_temp = v(corner)[0]
let corner_vdd = v(vdd)[0]
let corner_load = v(load_level)[0]
let run_stop = v(stop)[0]
set run_stop = "$&run_stop"
.include $ROOT/benches/converter_state.inc
reset
tran 1p $&run_stop 0 1p
.include $ROOT/benches/lib/converter_run.inc
.endc
.end
