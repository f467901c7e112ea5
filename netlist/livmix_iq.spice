* livmix_iq: the quadrature pair (SPICE above the leaves quad, tia, rbias, buf, div2, lodrv).
* The leaves come from build/xschem/*.spice (make netlists), and the drawn quad and TIA from
* their extractions; signoff supplies them to decks. The baluns are in netlist/balun.spice.
*
*  RF balun 1:2 (CT = VG) --+--> quad I --> tia I --> buf I --> ifi_p/ifi_n
*                           +--> quad Q --> tia Q --> buf Q --> ifq_p/ifq_n
*  LO2 balun (CT = vbi) --> div2 (master = I, slave = Q) --> lodrv --> quad I drains, quad Q drains
*  IREF --> rbias: one VG, one VCM, one vref for both channels; VS sensed on all four sources
*
* The channels share every DC reference, so no reference offset becomes gain imbalance between I
* and Q: VG is the one replica's, the TIAs' common mode is the one vref, and lodrv holds all four
* drains at the one vcm (which also biases both quads' p-wells). The quads' drains take no LO
* balun: lodrv sinks the DC that flows from the TIAs through their feedback resistors and the
* quads into the drains. By the divider's topology the Q drains' LO lags the I drains' by 90 deg,
* so for RF above the LO the Q channel's IF leads the I channel's by 90 deg.
*
* livmix_iq_core: the six blocks wired; the quads' gates and VG are ports (the RF balun's ends and
* centre tap), and so are the LO2 inputs of div2 and its balun bias vbi.
*   iref  10 uA reference current into the IP;  mode 0 = narrow, vdd = wide (both channels)
.subckt livmix_iq_core g_p g_n vg lo2_p lo2_n vbi ifi_p ifi_n ifq_p ifq_n iref mode vdd vss
* I channel
xquadi loi_p loi_n g_p g_n si_p si_n vcm vdd quad
xtiai si_p si_n oti_p oti_n oti_p oti_n cmi cmi vref ibt_i mode vdd vss tia
xbufi oti_p oti_n ifi_p ifi_n ibb_i vdd vss buf
* Q channel
xquadq loq_p loq_n g_p g_n sq_p sq_n vcm vdd quad
xtiaq sq_p sq_n otq_p otq_n otq_p otq_n cmq cmq vref ibt_q mode vdd vss tia
xbufq otq_p otq_n ifq_p ifq_n ibb_q vdd vss buf
* One bias block for both channels, the divider and the drivers (loops closed: vcb, vsb)
xrbias iref vg vcm vref si_p si_n sq_p sq_n ibt_i ibt_q ibb_i ibb_q ib_div ib_lod
+ vcb vcb vsb vsb vdd vss rbias
* LO path
xdiv lo2_p lo2_n vbi oi_p oi_n oq_p oq_n ib_div vdd vss div2
xlod oi_p oi_n oq_p oq_n loi_p loi_n loq_p loq_n vcm ib_lod vdd vss lodrv
.ends livmix_iq_core

* livmix_iq: the product, with both baluns.
*   rf_p rf_n   RF balun primary (50 ohm per side generator); one balun drives both quads' gates
*   lo2_p lo2_n LO2 balun primary (4.88 GHz, 50 ohm per side generator)
.subckt livmix_iq rf_p rf_n lo2_p lo2_n ifi_p ifi_n ifq_p ifq_n iref mode vdd vss
xcore g_p g_n vg l2_p l2_n vbi ifi_p ifi_n ifq_p ifq_n iref mode vdd vss livmix_iq_core
xbrf rf_p rf_n g_p g_n vg balun_rf
xblo2 lo2_p lo2_n l2_p l2_n vbi balun_lo2
.ends livmix_iq
