* livmix baluns: lumped transformer models outside the drawn core (Magic extracts no inductance).
* Each is a primary L1 and a centre-tapped secondary of two tightly coupled halves, total
* L2 = n^2 L1, coupled to the primary by k. Q = 10 at 2.44 GHz on every winding: a series
* R = 2 pi f0 L / 10 in each (constant, so the winding loss also makes its thermal noise in .noise).
*
* Ports: p n (primary, fed by the 50 ohm per side generator), sp sn (secondary ends), ct (centre tap).

.subckt balun p n sp sn ct l1=6n ratio=1 kc=0.85 f0=2.44e9 q=10
.param l2h = {ratio*ratio*l1/4}
.param r1 = {2*3.14159265*f0*l1/q}
.param r2h = {2*3.14159265*f0*l2h/q}
Lp p pm {l1}
Rp pm n {r1}
Lsa sp sam {l2h}
Rsa sam ct {r2h}
Lsb ct sbm {l2h}
Rsb sbm sn {r2h}
Kpa Lp Lsa {kc}
Kpb Lp Lsb {kc}
Kab Lsa Lsb 0.999
.ends balun

* RF balun, 1:2, L1 = 15 nH (2 pi f L1 = 230 ohm against the 100 ohm source), k = 0.9:
* 3.5 mV peak differential on the quad gates from 2 mV EMF (tt transient of the quad with ideal
* virtual grounds; the gates are capacitive, about 35 fF differential, so the step-up costs
* little current; leakage L with that C resonates near 8 GHz, away from 2.44 GHz). Centre tap = VG.
.subckt balun_rf p n sp sn ct
X1 p n sp sn ct balun l1=15n ratio=2 kc=0.9
.ends balun_rf

* LO balun, 1:1.5, L1 = 12 nH, k = 0.9: the drains load it with about 360 ohm differential
* (LO-on quad conductance); 0.27 V peak differential on the drains from 300 mV EMF (same run).
* Centre tap = VCM, which takes the quad's rectified DC current.
.subckt balun_lo p n sp sn ct
X1 p n sp sn ct balun l1=12n ratio=1.5 kc=0.9
.ends balun_lo

* LO2 balun (4.88 GHz into div2), 1:2, L1 = 6 nH (2 pi f L1 = 184 ohm against the 100 ohm
* source), k = 0.9, winding Q = 10 at 4.88 GHz. div2's input buffer gates are a light load (about
* 6 fF a side with wiring), so the 1:2 step-up gives 0.47 V peak differential at lo2_p/lo2_n
* from 300 mV EMF (tt transient), enough to switch the buffer pair fully, and 0.24 V at 6 dB
* less (gain 1.54 to 1.58 from 4.70 to 5.06 GHz, flat). The leakage L (about 4.6 nH on the
* secondary) with that load resonates near 41 GHz (AC, 6 fF a side), far from the band.
* Centre tap = vbi (div2), decoupled inside div2.
.subckt balun_lo2 p n sp sn ct
X1 p n sp sn ct balun l1=6n ratio=2 kc=0.9 f0=4.88e9 q=10
.ends balun_lo2
