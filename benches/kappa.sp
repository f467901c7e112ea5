* kappa: gain penalty of the replica's bias against the kappa^2/gds optimum (project row kappa)
* A lone copy of one quad device (W 12 um in 6 fingers, as xschem/quad.sch) beside the circuit is
* swept in DC after a reset, at the transient's LO-on VS and VCM (doc/measurements.md, section 13
* (Benches)). The quad's own device, not one 2 um finger: the kit corrects an nf device's VT by its
* total width at the ss and ff corners (about 6 mV between 2 and 12 um).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 0
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=2m f=2.441e9
xlo lop lon gen_diff a=0.3 f=2.440e9
x1 rfp rfn lop lon ifp ifn iref mode vdd 0 livmix
xload ifp ifn if_load

* the swept device, apart from the circuit (junctions as xschem's formulas give for W 12 nf 6)
vks ks 0 dc 0.56
vkb kb 0 dc 0.6
vkg kg 0 dc 1.2
vkdp kdp 0 dc 0.561
vkdn kdn 0 dc 0.559
xkp kdp kg ks kb sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.02417 nrs=0.02417
xkn kdn kg ks kb sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.02417 nrs=0.02417

.save v(x1.xopen.xcore.s_p) v(x1.xopen.xcore.s_n) v(x1.xopen.vg) v(x1.xopen.vcm) i(vkdp) i(vkdn) v(kg)
.control
tran 25p 0.6u 0 25p
let vsm = (v(x1.xopen.xcore.s_p) + v(x1.xopen.xcore.s_n)) / 2
meas tran vs_on avg vsm from=0.5u to=0.6u
meas tran vcm_on avg v(x1.xopen.vcm) from=0.5u to=0.6u
meas tran vg_on avg v(x1.xopen.vg) from=0.5u to=0.6u
let vgs_rep = vg_on - vs_on
print vgs_rep
* reset: the DC sweep must start from a fresh operating point, not from the transient's last
* state (LO currents in the balun windings), which is no DC solution.
let vdp = vs_on + 1m
let vdn = vs_on - 1m
reset
alter vks dc = $&vs_on
alter vkb dc = $&vcm_on
alter vkdp dc = $&vdp
alter vkdn dc = $&vdn
let gstart = vs_on + 0.3
let gstop = vs_on + 1.1
dc vkg $&gstart $&gstop 5m
let vgs = v(kg) - tran1.vs_on
let gds = (-i(vkdp) + i(vkdn)) / 2m
set wr_singlescale
set wr_vecnames
wrdata kappa.txt vgs gds
setplot new
let vgs_rep = tran1.vgs_rep
wrdata vgs_rep.txt vgs_rep
rusage time
.endc
.end
