* livmix bench harness: what surrounds the IP in every whole-circuit bench.
* - RF and LO generators: differential, 50 ohm per side, amplitudes given as peak differential
*   EMF (open circuit), as doc/measurements.md, section 1 (Generators, source impedances and test
*   conditions) defines them. Sinusoids start at zero phase (smooth edges).
* - IREF: the bench's 10 uA reference, drawn from the same vdd supply (counted in power).
* - mode pin: driven from a pad driver through 1 kohm (the driver's level given by mode_v).
* - next-stage load on the IF pair: 40 kohm across the pair and 1 pF per side to ground.
.subckt gen_diff p n a=0 f=1e9
vp p0 0 dc 0 sin(0 {a/2} {f})
vn n0 0 dc 0 sin(0 {-a/2} {f})
rp p0 p 50
rn n0 n 50
.ends gen_diff

.subckt if_load ifp ifn
rl ifp ifn 40k
clp ifp 0 1p
cln ifn 0 1p
.ends if_load
