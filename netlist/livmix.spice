* livmix top levels (SPICE above the xschem leaves quad, tia, rbias, buf).
* The leaves come from build/xschem/*.spice (make netlists); signoff supplies them to decks.
*
* livmix_core: the four leaves wired. Ports that a product joins are kept apart here so that
* benches can break loops (Tian's method) or freeze the LO:
*   g_p g_n    quad gates (RF balun secondary ends)      vg   replica gate voltage (RF balun centre tap)
*   d_p d_n    quad drains (LO balun secondary ends)     vcm  driven common mode (LO balun centre tap)
*   ifp ifn    buffer outputs (the IF output pair)
*   outp outn  TIA outputs; fbp fbn the feedback network's output end (product: fbp = outp, fbn = outn)
*   cmo cmi    CMFB error-amplifier output / OTA common-mode control input (product: cmi = cmo)
*   vcb_o vcb_i  VCM driver loop break; vsb_o vsb_i  VS copy loop break (product: joined)
*   iref       10 uA reference current into the IP; mode 0 = narrow, vdd = wide
* The TIA's common-mode reference is rbias's vref (the divider that the VCM driver follows), not
* the driven VCM node: tied to VCM, the CMFB followed VCM down whenever the TIA outputs pulled
* VCM through Rf and the quad (the VCM driver only sinks), and the pair latched at power-up
* with VCM near 0.14 V and the TIA outputs near 0 V (doc/failures.md).
* rbias is the one bias block of the quadrature pair too (netlist/livmix_iq.spice): here its second
* channel's source senses take this channel's sources, and the second channel's, div2's and
* lodrv's bias outputs are left open (no current flows in them).
.subckt livmix_core g_p g_n d_p d_n vg vcm ifp ifn outp outn fbp fbn cmo cmi
+ vcb_o vcb_i vsb_o vsb_i iref mode vdd vss
xquad d_p d_n g_p g_n s_p s_n vcm vdd quad
xtia s_p s_n outp outn fbp fbn cmo cmi vref ibias_tia mode vdd vss tia
xrbias iref vg vcm vref s_p s_n s_p s_n ibias_tia ibias_tia_q ibias_buf ibias_buf_q ibias_div ibias_lod
+ vcb_o vcb_i vsb_o vsb_i vdd vss rbias
xbuf outp outn ifp ifn ibias_buf vdd vss buf
.ends livmix_core

* livmix_open: livmix_core with both baluns; every loop still broken at its pair of ports.
*   rf_p rf_n  RF balun primary (50 ohm per side generator);  lo_p lo_n  LO balun primary
.subckt livmix_open rf_p rf_n lo_p lo_n ifp ifn outp outn fbp fbn cmo cmi
+ vcb_o vcb_i vsb_o vsb_i iref mode vdd vss
xcore g_p g_n d_p d_n vg vcm ifp ifn outp outn fbp fbn cmo cmi vcb_o vcb_i vsb_o vsb_i
+ iref mode vdd vss livmix_core
xbrf rf_p rf_n g_p g_n vg balun_rf
xblo lo_p lo_n d_p d_n vcm balun_lo
.ends livmix_open

* livmix: the product, every loop closed.
.subckt livmix rf_p rf_n lo_p lo_n ifp ifn iref mode vdd vss
xopen rf_p rf_n lo_p lo_n ifp ifn outp outn outp outn cm cm vcb vcb vsb vsb
+ iref mode vdd vss livmix_open
.ends livmix
