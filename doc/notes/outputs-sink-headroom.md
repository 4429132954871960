# Headroom of the sinking outputs

The sinking mirrors take their gate vgn from a reference branch whose cascode XMNC0 has its gate on vcn and its drain on vgn. That cascode only conducts if vgn stays above the mains' drain voltage, so the gate voltage of the mains sets a floor under their saturation margin.

- With the mains in weak inversion (10/1 um units) and XRN at 88 um, vgn fell to 0.137 V at ff, 1.08 V, 105 C while the mains sat at 0.109 V. XMNC0 was left with 28 mV, and the sink carried 8 % more than the source.
- Small 4/4 um mains lifted vgn to 0.31 V, but at 0.11 V of drain voltage they were not saturated and the sink moved by 1.4 % between 0.6 and 0.4 V at typical. The knee, where the current has fallen by 1 % from its mid-rail value, sat at 0.45 V.
- 4/2 um mains (W/L = 2, moderate inversion) with XRN at 55 um (about 29 kOhm) put the mains near 0.16 V at typical and 0.21 V at fast, and kept XMNC0 conducting. Doubling the output cascodes to 200/2 um took the knee from 231 to 215 mV at typical 1.2 V and from 257 to 251 mV at fast 1.08 V.

The outputs bench now gives compliance_pct = 0.28, 0.29 and 0.27 % at typical, slow and fast, all at 1.08 V, and 0.39 % at typical 1.2 V. The sink knee is 206 mV at typical 1.08 V, 215 mV at typical 1.2 V, 193 mV at slow and 251 mV at fast 1.08 V (`headroom_snk0_mv` of `benches/outputs.sp`). At ff 105 C, XMNC0 still runs with about 40 mV, which costs about 2 % of mirror ratio against the sourcing side.

## Cascode bias of its own

With XRN between vcn and vgn, one resistor set both the sink cascodes' gate and the room left to XMNC0, and no value
served both at fast. At ff, 1.08 V, 105 C XMNC0 kept 37 mV, the reference mains sat 33 mV below the sink mains, and
the sinks carried 3.3 % more than 2 I_A (the larger references of the spread note). XRN is gone. vcn now comes from
half a PMOS unit (0.2 I_A) into a diode of two 3/8 um NMOS in series, and XMNC0 is sized for the sink cascodes'
current density, so the reference mains and the sink mains sit at the same drain voltage under one gate vcn. The
mains are two 4/8 um devices in series (W/L = 1/4), in strong inversion, which lifts vgn to about 0.41 V and leaves
XMNC0 room at every corner.

Operating points from a probe copy of `benches/outputs.sp` with the reference nodes printed, run with
`python3 -m enkib.sim` at each point on 2026-12-24:

| Point | vgn (V) | vcn (V) | reference mains' drain (V) | sink mains' drain (V) | vgn less reference drain (mV) |
|---|---|---|---|---|---|
| typical, 1.2 V | 0.411 | 0.377 | 0.195 | 0.200 | 215 |
| slow (ss, 1.08 V, 0 C) | 0.428 | 0.399 | 0.167 | 0.169 | 261 |
| fast (ff, 1.32 V, 105 C) | 0.423 | 0.370 | 0.270 | 0.278 | 152 |
| ff, 1.08 V, 105 C | 0.422 | 0.369 | 0.270 | 0.274 | 153 |
| typical, 1.2 V, 105 C | 0.441 | 0.390 | 0.260 | 0.266 | 181 |
| ff, 1.08 V, 105 C, res wcs | 0.389 | 0.341 | 0.252 | 0.257 | 137 |

XMNC0 needs about 4 U_T, 130 mV at 105 C, and has at least 137 mV. The two drains are within 8 mV of each other.

## Bias current and the start

With a quarter unit (0.1 I_A) in the vcn branch, `python3 -m enkib.powerup --corner typical` (2026-12-24) gave a
`peak_ratio` of 1.122, all of it in the sinks: 11.0 uA at 31.7 us against 9.83 uA final, with `enable` at 27.0 us. A
copy of that run's deck with the outputs' nodes saved showed the cause. vcn charges the gates of the three NMOS
cascodes (960 um2 of gate) from 0.1 I_A and reached only 0.17 V 4 us after `enable`, while vgn was already up. The
reference mains sat at 0.04 V of drain, in triode, so the reference loop drove vgn to 0.45 V, and when vcn arrived the
sinks ran on that high vgn until it came back down. The same copy with half a unit (0.2 I_A) and a diode twice as wide
gave no overshoot (sink peak 9.85 uA at the end of the 45 us run). The branch now runs at 0.2 I_A, which costs about
0.5 uA at typical.

## Headroom against the budget

The sink knee, where the current has fallen 1 % from its mid-rail value (`headroom_snk0_mv`), is 264 mV at typical
1.08 V and 333 mV at ff, 1.08 V, 105 C, against the budget of 0.22 and 0.3 V across main and cascode. The compliance
row itself is met, because the drain 0.4 V from the rail is still above the knee (figures in the spread note).
The strong-inversion mains have a soft knee, and by the second trial below they need about 0.2 V at typical and 0.27 V at fast to stay
saturated.

Two other settings were run with the same probe, before the PMOS units went to L = 4 um, and not kept:

- Mains of two 8/8 um devices (W/L = 1/2) with the vcn bias of that time (one 1.5/8 um diode at 0.2 I_A) put the knee at 206 mV at typical 1.08 V and 274 mV
  at fast 1.08 V, within the budget, and compliance_pct fell to 0.12 %. vgn fell to 0.307 V at fast 1.08 V, though,
  which left XMNC0 50 mV and the two drains 19 mV apart.
- A wider vcn diode (2.2/8 um where 1.5/8 um was meant, with 0.2 I_A) lowered the mains' drains by about 35 mV. The
  mains left saturation, the knee rose to 351 mV at typical 1.08 V and compliance_pct rose to 0.72 %.

So the mains' drain voltage cannot fall much below its present value without the mains leaving saturation, and a
lower-overdrive main that meets the knee budget leaves XMNC0 too little room at fast. We kept the saturated pair and
list the knee budget as missed.
