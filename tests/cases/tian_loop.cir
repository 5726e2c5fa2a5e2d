tian probe on a two-pole loop of known gain
* The first two loops have T(s) = 1000 / ((1 + s/(2*pi*100)) * (1 + s/(2*pi*1e5)))
* as a return ratio, positive at DC for negative feedback. The bench writes
* loop_voltage.txt and loop_current.txt (probe with x on the driving side) and
* reversed_voltage.txt and reversed_current.txt (probe with x on the input side).
* The third has T(s) = 1000 / ((1 + s/(2*pi*100)) * (1 + s/(2*pi*1e4)) * (1 + s/(2*pi*2e4)))
* and writes stage_voltage.txt and stage_current.txt, with the names of the loop bench's
* second break.
*
* Probe orientation used by pigvolt.measure.tian_loop_gain:
*   Vprobe x y dc 0 ac 1    positive terminal on x, break in the only feedback path
*   Iprobe 0 x dc 0 ac 0    injects into x (ngspice current flows from 0 through the source into x)
* Run 1 writes v(x) and i(vprobe) as is. Run 2 sets the Vprobe AC value to 0 and
* the Iprobe AC value to 1. Which side of the break x sits on does not matter,
* but x must be the positive terminal of Vprobe and the node the current enters.

.param gm1=1m r1=100k gm2=1m rout=20k rin=20k
.param c1={1/(2*3.141592653589793*100*r1)}
.param c2={1/(2*3.141592653589793*1e5*rout*rin/(rout+rin))}

* x on the driving side
Vprobe x y dc 0 ac 1
Iprobe 0 x dc 0 ac 0
Rin y 0 {rin}
G1 n1 0 y 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 x n1 0 {gm2}
Ro x 0 {rout}
C2 x 0 {c2}

* x on the input side
Vprober xr yr dc 0 ac 1
Iprober 0 xr dc 0 ac 0
Rinr xr 0 {rin}
G1r n1r 0 xr 0 {gm1}
R1r n1r 0 {r1}
C1r n1r 0 {c1}
G2r 0 yr n1r 0 {gm2}
Ror yr 0 {rout}
C2r yr 0 {c2}

* three poles, out1 on the driving side
.param c1s={1/(2*3.141592653589793*100*r1)}
.param c2s={1/(2*3.141592653589793*1e4*1k)}
.param c3s={1/(2*3.141592653589793*2e4*rout*rin/(rout+rin))}
Vgate out1 gate dc 0 ac 1
Igate 0 out1 dc 0 ac 0
Rings gate 0 {rin}
G1s s1 0 gate 0 {gm1}
R1s s1 0 {r1}
C1s s1 0 {c1s}
G2s 0 s2 s1 0 {gm1}
R2s s2 0 1k
C2s s2 0 {c2s}
G3s 0 out1 s2 0 {gm2}
Routs out1 0 {rout}
C3s out1 0 {c3s}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1e7
wrdata loop_voltage.txt v(x) i(vprobe)
wrdata reversed_voltage.txt v(xr) i(vprober)
wrdata stage_voltage.txt v(out1) i(vgate)
alter vprobe acmag = 0
alter iprobe acmag = 1
alter vprober acmag = 0
alter iprober acmag = 1
alter vgate acmag = 0
alter igate acmag = 1
ac dec 20 1 1e7
wrdata loop_current.txt v(x) i(vprobe)
wrdata reversed_current.txt v(xr) i(vprober)
wrdata stage_current.txt v(out1) i(vgate)
quit
.endc
.end
