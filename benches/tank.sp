tank: the drawn core's node capacitances, small signal, biased as at mid band
* pp_core alone (signoff/pp_core.toml: its extraction), every node held by a source at its
* mid-band DC level (code 3, VT 0.54 V, resonator code 0): tank nodes at VDD (the coils' centre
* taps), X and Y at 0.35 V (the sources' mean in oscillation), the biases at their tt levels.
* Each node in turn gets an AC volt at its frequency (10 GHz at a tank node, 20 GHz at X, Y)
* with every other node held: C = Im(I) / (2 pi f V), its capacitance to all the rest.
* Printed: c_<node>_ff for IP IN QP QN X Y; iq_asym_pct, the largest difference between a node
* of core I and its mirror image in core Q (IP-QP, IN-QN, X-Y) over their mean; pn_asym_pct,
* the larger of IP-IN and QP-QN over their mean.
XDUT vdd 0 vt vbv b0 b1 b2 r0 r1 vbt vbc vbb ip in qp qn x y outp outn pp_core
Vvdd vdd 0 {vdd}
Vvt vt 0 0.54
Vvbv vbv 0 0.86
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 0
Vr0 r0 0 0
Vr1 r1 0 0
Vvbt vbt 0 0.45
Vvbc vbc 0 0.79
Vvbb vbb 0 0.5
Vip ip 0 dc {vdd} ac 0
Vin in 0 dc {vdd} ac 0
Vqp qp 0 dc {vdd} ac 0
Vqn qn 0 dc {vdd} ac 0
Vx x 0 dc 0.35 ac 0
Vy y 0 dc 0.35 ac 0
Voutp outp 0 {vdd - 0.3}
Voutn outn 0 {vdd - 0.3}
.control
set num_threads=1
alter vip ac = 1
ac lin 1 10e9 10e9
let cip = real(-imag(i(vip)) / (2 * pi * 10e9) * 1e15)
echo c_ip_ff = $&cip
set cip = "$&cip"
alter vip ac = 0
alter vin ac = 1
ac lin 1 10e9 10e9
let cin = real(-imag(i(vin)) / (2 * pi * 10e9) * 1e15)
echo c_in_ff = $&cin
set cin = "$&cin"
alter vin ac = 0
alter vqp ac = 1
ac lin 1 10e9 10e9
let cqp = real(-imag(i(vqp)) / (2 * pi * 10e9) * 1e15)
echo c_qp_ff = $&cqp
set cqp = "$&cqp"
alter vqp ac = 0
alter vqn ac = 1
ac lin 1 10e9 10e9
let cqn = real(-imag(i(vqn)) / (2 * pi * 10e9) * 1e15)
echo c_qn_ff = $&cqn
set cqn = "$&cqn"
alter vqn ac = 0
alter vx ac = 1
ac lin 1 20e9 20e9
let cx = real(-imag(i(vx)) / (2 * pi * 20e9) * 1e15)
echo c_x_ff = $&cx
set cx = "$&cx"
alter vx ac = 0
alter vy ac = 1
ac lin 1 20e9 20e9
let cy = real(-imag(i(vy)) / (2 * pi * 20e9) * 1e15)
echo c_y_ff = $&cy
set cy = "$&cy"
alter vy ac = 0
compose dq values abs($cip - $cqp) / ($cip + $cqp) abs($cin - $cqn) / ($cin + $cqn) abs($cx - $cy) / ($cx + $cy)
let iq = 200 * vecmax(dq)
echo iq_asym_pct = $&iq
compose dp values abs($cip - $cin) / ($cip + $cin) abs($cqp - $cqn) / ($cqp + $cqn)
let pn = 200 * vecmax(dp)
echo pn_asym_pct = $&pn
.endc
.end
