osc: the whole oscillator at mid band (B = 3, VT = 0.54 V) from EN
* Bench contract (architecture): EN rises at 0.2 ns from the disabled state; one seeded noise
* current a tank node (R12); 20 fF a side on the outputs; one raw file, deleted before its run.
* The post script (python3 -m pushpush.post osc) prints f_ghz, rej_db, quad_err_deg, quad_deg, swing_mv,
* startup_ns and power_mw, or the failing values and why.
.include spice/coils.spice
.include spice/pushpush.spice
.param code=3 vt=0.54
.include spice/band_table.spice
XDUT vdd 0 en iref vt b0 b1 b2 r0 r1 outp outn pushpush
* the pins' sources, each through its source impedance (VT from a loop filter, the rest
* from CMOS drivers with real edges; K10)
.include benches/drivers.spice
CLP outp 0 20f
CLN outn 0 20f
* seeded tank noise a tank node to 8 ns (R12; no breakpoint after it, doc/notes/start-noise.md)
.include benches/start_noise.spice
.save v(outp) v(outn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.x) v(xdut.y) i(vdd)
.control
set num_threads=1
shell rm -f osc.raw
* Stop once settled (review K7): from 14 ns (the fast start ends at 12 ns), at each whole ns tk
* the run stops if the cores are near quadrature (I to Q within 36 degrees of +-90) and, over
* [tk - 2 ns, tk - 1 ns] against [tk - 1 ns, tk], the mean of |v| of the output and of both cores
* (as the mean envelope that the bench's own test of a settled run reads, within 1 %,
* pushpush.measure.validity) moved under 0.8 % and ten output periods under 2e-4 (4 MHz), and the
* delay from I's rising crossing to Q's (taken into one core period) moved under 0.1 degree of it
* from tk - 2 ns to tk - 0.3 ns. The envelope still creeps by 0.5 to 0.65 % a ns up to 20 ns at
* tt as the bias settles: a run stopped at 16 ns reads the swing 1.7 % and the power 0.8 % below
* the same run at 20 ns, rejection and quadrature within 0.4 dB and 0.01 degree (README, Time).
* The raw file's title then says stop=settled and its last time is the stop time
* (pushpush.measure reads it); else the run goes on to 20 ns. Each measure's value is first set
* to fail its test (a failed measure keeps the old value); signoff/pushpush.toml lists them in
* may_fail. (In a control line < and > redirect: lt, gt.)
let tk = 14n
let settled = 0
stop when time > 14n
tran 2p 20n 0 2p
while tk lt 19.5n
  let t0 = tk - 2n
  let t1 = tk - 1n
  let t9 = tk - 0.3n
  let vo = v(outp) - v(outn)
  let vi = v(xdut.ip) - v(xdut.in)
  let vq = v(xdut.qp) - v(xdut.qn)
  let ao = abs(vo)
  let ai = abs(vi)
  let aq = abs(vq)
  let stop_ea = -1
  let stop_eb = 1
  let stop_ia = -1
  let stop_ib = 1
  let stop_qa = -1
  let stop_qb = 1
  let stop_pa = -1
  let stop_pb = 1
  let stop_da = -1
  let stop_db = 1
  meas tran stop_ea avg ao from=$&t0 to=$&t1
  meas tran stop_eb avg ao from=$&t1 to=$&tk
  meas tran stop_ia avg ai from=$&t0 to=$&t1
  meas tran stop_ib avg ai from=$&t1 to=$&tk
  meas tran stop_qa avg aq from=$&t0 to=$&t1
  meas tran stop_qb avg aq from=$&t1 to=$&tk
  meas tran stop_pa trig vo val=0 td=$&t0 rise=1 targ vo val=0 td=$&t0 rise=11
  meas tran stop_pb trig vo val=0 td=$&t1 rise=1 targ vo val=0 td=$&t1 rise=11
  meas tran stop_da trig vi val=0 td=$&t0 rise=1 targ vq val=0 td=$&t0 rise=1
  meas tran stop_db trig vi val=0 td=$&t9 rise=1 targ vq val=0 td=$&t9 rise=1
  let tcore = abs(stop_pb) / 5
  let stop_da = stop_da + tcore * (stop_da lt 0)
  let stop_db = stop_db + tcore * (stop_db lt 0)
  let ok_e = abs(stop_eb - stop_ea) lt 8e-3 * abs(stop_eb) & abs(stop_ib - stop_ia) lt 8e-3 * abs(stop_ib)
  let ok_q = abs(stop_qb - stop_qa) lt 8e-3 * abs(stop_qb) & abs(abs(abs(stop_db) / tcore - 0.5) - 0.25) lt 0.1
  let ok_f = abs(stop_pb - stop_pa) lt 2e-4 * abs(stop_pb) & abs(stop_db - stop_da) lt tcore / 3600
  if ok_e & ok_q & ok_f
    let settled = 1
    break
  end
  delete all
  let tk = tk + 1n
  stop when time > $&tk
  resume
end
if settled
  echo "osc: stopped once settled at $&tk s"
  set curplottitle = "pushpush tag=osc stop=settled"
else
  set curplottitle = "pushpush tag=osc"
end
write osc.raw v(outp) v(outn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.x) v(xdut.y) i(vdd)
* the run's own CPU time into DECK.cpu beside its deck (pushpush/cpu_time.py, review K7)
shell python3 $ROOT/pushpush/cpu_time.py
.endc
.end
