# Headroom of the sinking outputs

The sinking mirrors take their gate vgn from a reference branch whose cascode XMNC0 has its gate on vcn and its drain on vgn. That cascode only conducts if vgn stays above the mains' drain voltage, so the gate voltage of the mains sets a floor under their saturation margin.

- With the mains in weak inversion (10/1 um units) and XRN at 88 um, vgn fell to 0.137 V at ff, 1.08 V, 105 C while the mains sat at 0.109 V. XMNC0 was left with 28 mV, and the sink carried 8 % more than the source.
- Small 4/4 um mains lifted vgn to 0.31 V, but at 0.11 V of drain voltage they were not saturated and the sink moved by 1.4 % between 0.6 and 0.4 V at typical. The knee, where the current has fallen by 1 % from its mid-rail value, sat at 0.45 V.
- 4/2 um mains (W/L = 2, moderate inversion) with XRN at 55 um (about 29 kOhm) put the mains near 0.16 V at typical and 0.21 V at fast, and kept XMNC0 conducting. Doubling the output cascodes to 200/2 um took the knee from 231 to 215 mV at typical 1.2 V and from 257 to 251 mV at fast 1.08 V.

The outputs bench now gives compliance_pct = 0.28, 0.29 and 0.27 % at typical, slow and fast, all at 1.08 V, and 0.39 % at typical 1.2 V. The sink knee is 206 mV at typical 1.08 V, 215 mV at typical 1.2 V, 193 mV at slow and 251 mV at fast 1.08 V (`headroom_snk0_mv` of `benches/outputs.sp`). At ff 105 C, XMNC0 still runs with about 40 mV, which costs about 2 % of mirror ratio against the sourcing side.
