* A loop with a known gain, for the tests of benches/loop.py (written for this project).
* An inverting amplifier of gain 1000 with poles at 1 kHz and 1 MHz drives a 10 kohm load through
* 1 kohm; the amplifier's input (instance xin) has 10 kohm of its own, so both injections see
* finite impedances on both sides of a probe placed at xin's input.
* T(s) = 1000 x (10k || 10k) / (1k + 10k || 10k) / ((1 + s/(2 pi 1k)) (1 + s/(2 pi 1M))).
.param tian_v=1 tian_i=0
.subckt ampin in out
rin in 0 10k
e1 out 0 0 in 1000
.ends
.subckt loop out
xin fbin a ampin
r1 a b 1k
c1 b 0 {1/(2*3.14159265358979*1e3*1e3)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1/(2*3.14159265358979*1e6*1e3)}
e3 e 0 d 0 1
ro e fbin 1k
rl fbin 0 10k
.ends
x1 out loop
.end
