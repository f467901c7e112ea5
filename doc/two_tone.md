# Transistor two-tone against the model (R3), narrow mode

Transistors: `make -C sweep twotone` (sweep/twotone.sp through `signoff sim sweep/twotone.toml
twotone`, analysed by sweep/twotone.py), run as `signoff sim sweep/twotone.toml twotone --corner
tt,ss_cold --samples 0 -j 2` on the circuit of commit 071d01b (unchanged since; the deck as
committed with this file): the whole circuit with the drawn quad's and TIA's extractions, rbias
and the buffers as schematics, at tt (1.8 V, 27 C) and ss_cold (1.62 V, -20 C). Two equal RF
tones at LO + 1.0 and LO + 1.2 MHz, 7.4 us at steps of at most 25 ps (21 min a corner for both
levels, one thread); the IF tones and the products at 0.8 and 1.4 MHz fitted over 2.4 to 7.4 us.

Model: the iip3 bench (benches/model_params.py, doc/measurements.md, sections 10 and 14) at the
same corners, `signoff sim signoff/livmix.toml iip3 --samples 0` on the commit that records this
table (the quad block fitted after 0.8 us of settling): the model with the parameters of the
blocks at that corner, two tones of 30 mV. Its intercept does not depend on the level (an exact
cubic term), so it is given once.

Both take IIP3 the same way (livmix_meas.model.two_tone): on each side P_in + (F - M) / 2, with
P_in the available power of one tone (P = V_EMF^2 / 800 ohm), F the tone next to the product
and M the product, and the lower side as the figure.

| corner | tone EMF (mV) | P_in (dBm) | transistors: IM3 lower, upper (dBV) | transistors: IIP3 lower, upper (dBm) | transistors: IIP3 (dBm) | model: IIP3 lower, upper (dBm) |
|---|---|---|---|---|---|---|
| tt | 30 | -29.5 | -56.42, -58.65 | -7.39, -6.42 | -7.39 | -6.54, -6.26 |
| tt | 15 | -35.5 | -75.31, -78.23 | -6.93, -5.61 | -6.93 | |
| ss_cold | 30 | -29.5 | -52.83, -56.12 | -8.48, -7.03 | -8.48 | -7.80, -7.41 |
| ss_cold | 15 | -35.5 | -71.47, -75.42 | -8.14, -6.36 | -8.14 | |

The record's floor (sweep/twotone.py, the higher of the 0.4 and 1.8 MHz bins) reads -110.0 and
-114.3 dBV at tt, -99.6 and -103.5 dBV at ss_cold (30 and 15 mV): every product stands 24 dB or
more above it.

The fundamentals agree within 0.01 dB at tt (transistors -12.22 and -12.50 dBV at 30 mV, the
model -12.22 and -12.51 dBV) and at ss_cold (-10.81 and -11.20 against -10.82 and -11.21 dBV).

Reading:

- The level. On the transistors the products fall 18.9 dB (tt) and 18.6 dB (ss_cold) on the
  lower side for the 6 dB step, and the intercept moves by 0.46 and 0.34 dB: 30 mV a tone is
  inside the weakly nonlinear range, the level the iip3 row uses on the model.
- The model against the transistors. The model reads 0.85 dB (tt) and 0.68 dB (ss_cold) above
  the transistors' worse side at 30 mV; against the mean of their two sides it reads 0.37 dB
  above (tt) and 0.05 dB below (ss_cold).
  The transistors' two sides differ by 1.0 to 1.8 dB, the model's by 0.3 to 0.4 dB (through its
  pole alone): the circuit has a memory that the model, a cubic term before one pole, lacks. The
  TIA with the buffers alone does not make it: benches/model_tia.sp with its tone replaced by two
  tones of the quad's currents at 30 mV (a one-off run, not kept as a bench) gives sides 0.25 dB
  (tt) and 0.33 dB (ss_cold) apart. It lies in the quad and its bias loops (the rectified current and VG follow the pair's
  0.2 MHz envelope) or in their coupling to the TIA; it was not run down further here. The
  iip3 row keeps 4.2 dB above its -12 dBm limit at ss_cold on the model, and the transistors'
  own worst reading (-8.48 dBm) keeps 3.5 dB.
- The cubic term's parts (iip3 bench, c3 = c_quad + c_tia): at tt -2.8 and -4.4 /V^2, at
  ss_cold -2.5 and -7.0 /V^2: the closed-loop TIA and the loaded buffers set more of the
  intercept than the quad, most at ss_cold (design review S2).

A first run of the deck fitted 0.4 to 5.4 us: the record's slow settling (the common-mode and
bias loops after the LO starts) then left a floor of about -70 dBV at ss_cold in every bin from
0.2 to 2 MHz, within 4 dB of the lower product at 15 mV, and that product fell only 14 dB for
the 6 dB step. After 2.4 us the floor is below -88 dBV at 15 mV in the bins next to the
products; that is the record above.
