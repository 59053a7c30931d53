osc: the whole oscillator at mid band (B = 3, VT = 0.54 V) from EN
* Bench contract (architecture): EN rises at 0.2 ns from the disabled state; one seeded noise
* current a tank node (R12); 20 fF a side on the outputs; one raw file, deleted before its run.
* The post script (python3 -m pushpush.post osc) prints f_ghz, rej_db, quad_err_deg, quad_deg, swing_mv,
* startup_ns and power_mw, or the failing values and why.
.include spice/coils.spice
.include spice/pushpush.spice
.param code=3 vt=0.54
.include spice/band_table.spice
* tank noise: 4kT/Rp with Rp = 300 ohm a side, white to 1/(2 x 2 ps): sigma = 3.75 uA; 2 ps step (doc/notes/time-step.md)
.param tstep=2p isig=3.75u
XDUT vdd 0 en iref vt b0 b1 b2 r0 r1 outp outn pushpush
* the pins' sources, each through its source impedance (VT from a loop filter, the rest
* from CMOS drivers with real edges; K10)
.include benches/drivers.spice
CLP outp 0 20f
CLN outn 0 20f
INIP xdut.ip 0 trrandom(2 {tstep} 0 {isig} 0)
ININ xdut.in 0 trrandom(2 {tstep} 0 {isig} 0)
INQP xdut.qp 0 trrandom(2 {tstep} 0 {isig} 0)
INQN xdut.qn 0 trrandom(2 {tstep} 0 {isig} 0)
.save v(outp) v(outn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.x) v(xdut.y) i(vdd)
.control
set num_threads=1
shell rm -f osc.raw
tran 2p 20n 0 2p
set curplottitle = "pushpush tag=osc"
write osc.raw v(outp) v(outn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.x) v(xdut.y) i(vdd)
.endc
.end
