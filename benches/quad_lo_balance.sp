* quad_lo_balance: LO rejection of the quad alone (row quad_lo_rej in signoff/quad.toml).
* The LO drives the drains differentially; a double-balanced quad returns it to the sources
* only as common mode, so any differential LO at the sources comes from imbalance, which a
* drawn quad has only through its wiring (extraction adds capacitance only).
*
* Bias (the mixing state, VDS = 0): VCM = vdd/3 (0.60 V at tt), the drains' centre tap and
* the sources' return both at VS = VCM - 40 mV (0.56 V, the TIA's input level with the LO on),
* body at VCM, gates at VG = VCM + 0.65 V (VGS 0.69 V, near the kappa^2/gds optimum of 0.71 V).
* LO: 1 V differential EMF at 2.44 GHz, 50 ohm a side. RF side: each gate through 100 ohm to VG
* (a stand-in for the RF balun's secondary). TIA input stand-in a side: 1.5 pF (its CIN) to
* ground in parallel with 100 ohm to VS (the rest of its input at 2.44 GHz).
*
* Hand calculation (tt): each device g0 = 1.4 mS, so each drain sees 2 g0 = 2.8 mS (360 ohm)
* into the sources, which sit at zero differential: vd = 0.5 V x 360 / (360 + 50) = 0.44 V a side.
* A source node's impedance: 100 ohm || 1.5 pF (43 ohm at 2.44 GHz) || 360 ohm, |Zs| = 37 ohm.
* A capacitance imbalance dC between a source and the two drains injects 2 pi f dC vd into Zs:
* dC = 1 fF gives 15.3 uS x 0.44 V x 37 ohm = 0.25 mV, or 72 dB below the 1 V drive, per source;
* 10 fF (a wire of a few um beside one drain only) gives 52 dB. A symmetric drawing leaves
* far less than 1 fF. The schematic is exactly balanced: its figure is the numerical floor.
*
* Figure: lo_rej_db = 20 log10(|EMF| / |v(s_p) - v(s_n)|) at 2.44 GHz, floored at 200 dB.
.title quad LO balance

.param vcm = {vdd / 3}
.param vs = {vcm - 0.04}
.param vg = {vcm + 0.65}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vvs vs 0 {vs}
vvg vg 0 {vg}

* LO: differential EMF of 1 V around VS, 50 ohm a side
vlop lop vs dc 0 ac 0.5
vlon lon vs dc 0 ac 0.5 180
rlop lop d_p 50
rlon lon d_n 50

* RF side at VG
rgp vg g_p 100
rgn vg g_n 100

* TIA input stand-in
cinp s_p 0 1.5p
cinn s_n 0 1.5p
rinp s_p vs 100
rinn s_n vs 100

xq d_p d_n g_p g_n s_p s_n vcm vdd quad

.save v(s_p) v(s_n) v(d_p) v(d_n) v(g_p)
.control
op
print v(s_p) v(s_n) v(d_p) v(g_p)
ac lin 1 2.44e9 2.44e9
let vdiff = mag(v(s_p) - v(s_n))
let vdrv = mag(v(d_p) - v(d_n))
let lo_rej_db = 20 * log10(1 / (vdiff + 1e-10))
let drain_db = 20 * log10(vdrv)
print lo_rej_db
print drain_db
.endc
.end
