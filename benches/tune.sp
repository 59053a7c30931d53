tune: the band ends and mid band of the whole oscillator, each from EN
* Bench contract (architecture): three runs, (B=7, VT=0.1 V), (B=3, VT=0.54 V), (B=0, VT=0.98 V),
* each from EN rising at 0.2 ns with one seeded noise current a tank node (R12), 20 fF a side on
* the outputs, one raw file each, all deleted before the first run (R11). The post script
* (python3 -m pushpush.post tune) prints f_lo_ghz, f_hi_ghz and the worst of the three of rej_db,
* swing_mv, startup_ns, quad_err_deg, vstress_max_v and vds_max_v (device stress, R5, D5),
* tail_err_pct (each core's current in its tank coil, D2), bias_err_pct (VBT and VB_VAR at the
* fast-start's end, D1) and vbt_4ns_pct (VBT 4 ns after EN, E3).
.include spice/coils.spice
.include spice/pushpush.spice
.param code=7 vt=0.1
.include spice/band_table.spice
XDUT vdd 0 en iref vt b0 b1 b2 r0 r1 outp outn pushpush
* the pins' sources, each through its source impedance (VT from a loop filter, the rest
* from CMOS drivers with real edges; K10)
.include benches/drivers.spice
CLP outp 0 20f
CLN outn 0 20f
* seeded tank noise a tank node to 8 ns (R12; no breakpoint after it, doc/notes/start-noise.md)
.include benches/start_noise.spice
* Saved: the output, tank, X/Y nodes and supply current (the osc figures); the bit levels and VT
* as applied (the bank switches' gates, the varactors' channel) and every swinging node of the
* tank-side devices (stress); the tank coils' halves (each core's current from the centre tap);
* the filtered biases, their sources before the filters and FS (bias error at FS end).
.save v(outp) v(outn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.x) v(xdut.y) i(vdd)
+ v(b0) v(b1) v(b2) v(r0) v(r1) v(vt)
+ v(xdut.xcore.xoi_gp) v(xdut.xcore.xoi_gn) v(xdut.xcore.xoq_gp) v(xdut.xcore.xoq_gn)
+ v(xdut.xcore.xbi_xu0_a) v(xdut.xcore.xbi_xu0_b) v(xdut.xcore.xbi_xu1a_a) v(xdut.xcore.xbi_xu1a_b) v(xdut.xcore.xbi_xu1b_a) v(xdut.xcore.xbi_xu1b_b)
+ v(xdut.xcore.xbi_xu2a_a) v(xdut.xcore.xbi_xu2a_b) v(xdut.xcore.xbi_xu2b_a) v(xdut.xcore.xbi_xu2b_b) v(xdut.xcore.xbi_xu2c_a) v(xdut.xcore.xbi_xu2c_b)
+ v(xdut.xcore.xbi_xu2d_a) v(xdut.xcore.xbi_xu2d_b) v(xdut.xcore.xbq_xu0_a) v(xdut.xcore.xbq_xu0_b) v(xdut.xcore.xbq_xu1a_a) v(xdut.xcore.xbq_xu1a_b)
+ v(xdut.xcore.xbq_xu1b_a) v(xdut.xcore.xbq_xu1b_b) v(xdut.xcore.xbq_xu2a_a) v(xdut.xcore.xbq_xu2a_b) v(xdut.xcore.xbq_xu2b_a) v(xdut.xcore.xbq_xu2b_b)
+ v(xdut.xcore.xbq_xu2c_a) v(xdut.xcore.xbq_xu2c_b) v(xdut.xcore.xbq_xu2d_a) v(xdut.xcore.xbq_xu2d_b) v(xdut.xcore.xbr_xu0_a) v(xdut.xcore.xbr_xu0_b)
+ v(xdut.xcore.xbr_xu1a_a) v(xdut.xcore.xbr_xu1a_b) v(xdut.xcore.xbr_xu1b_a) v(xdut.xcore.xbr_xu1b_b)
+ v(xdut.xcore.xc_g1) v(xdut.xcore.xc_g2) v(xdut.xcore.xc_s)
+ v(xdut.xcore.xbufp_g) v(xdut.xcore.xbufn_g)
+ i(l.xdut.xli.l1) i(l.xdut.xli.l2) i(l.xdut.xlq.l1) i(l.xdut.xlq.l2)
+ v(xdut.vbt) v(xdut.xbias.vb0) v(xdut.vb_var) v(xdut.xbias.vv0) v(xdut.xbias.fs)
.control
set num_threads=1
shell rm -f tune_lo.raw tune_mid.raw tune_hi.raw
tran 2p 20n 0 2p
set curplottitle = "pushpush tag=tune_lo"
write tune_lo.raw
destroy all
alterparam code=3
alterparam vt=0.54
reset
tran 2p 20n 0 2p
set curplottitle = "pushpush tag=tune_mid"
write tune_mid.raw
destroy all
alterparam code=0
alterparam vt=0.98
reset
tran 2p 20n 0 2p
set curplottitle = "pushpush tag=tune_hi"
write tune_hi.raw
destroy all
* the run's own CPU time into DECK.cpu beside its deck (pushpush/cpu_time.py, review K7)
shell python3 $ROOT/pushpush/cpu_time.py
.endc
.end
