tian probe on a two-pole loop of known gain
* Every loop here has T(s) = 1000 / ((1 + s/(2*pi*100)) * (1 + s/(2*pi*1e5)))
* as a return ratio, positive at DC for negative feedback. The bench writes
* loop_voltage.txt and loop_current.txt (probe with x on the driving side) and
* reversed_voltage.txt and reversed_current.txt (probe with x on the input side).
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1e7
wrdata loop_voltage.txt v(x) i(vprobe)
wrdata reversed_voltage.txt v(xr) i(vprober)
alter vprobe acmag = 0
alter iprobe acmag = 1
alter vprober acmag = 0
alter iprober acmag = 1
ac dec 20 1 1e7
wrdata loop_current.txt v(x) i(vprobe)
wrdata reversed_current.txt v(xr) i(vprober)
quit
.endc
.end
