# Drain voltage of the replica

The outputs copy I_A through XMR, two of the core's 10 um fingers at the core's L, whose drain is the vpc node of the sourcing reference at about vdd - 0.45 V. The replica must follow the core's L, which went from 2.5 to 4 um while the outputs were drawn. A replica left at 2.5 um against the 4 um core gave outputs of 14.3 to 14.6 uA at typical, 2.85 times the 5.0 uA of the core at the crossing.

MA's current also depends on its drain voltage. At the typical crossing (VG = 183 mV) a 50/4 um device carries 4.45 uA at 0.5 V of drain and 5.04 uA at 0.8 V, about 4.5 % per 100 mV (a DC sweep of the device alone at typical). The replica drain therefore has to sit where the comparator holds the core's drains.

- The first outputs bench held the core's drains at 0.5 V, and a cascode held the replica drain at one diode voltage (0.42 to 0.47 V) to match.
- The comparator holds the core's drains near vdd - 0.4 V (0.61 to 0.97 V over the corners at the crossing, with core, TIA and bias in `benches/outputs.sp`). We removed the cascode and its bias branch, so the replica drain now follows vdd as the core's drains do.

With the crossing found on core, TIA and bias, the sourcing outputs carry 2.01 to 2.02 times I_A: 10.07 uA against 5.00 uA at typical, 8.20 uA against 4.07 uA at slow and 14.66 uA against 7.28 uA at fast 1.08 V (`python3 -m enkib.sim benches/outputs.sp --corner typical --vdd 1.08`, and `--corner slow`, `--corner fast --vdd 1.08`). On ideal sources at a fixed VG the output current moves by about 9 % between 1.08 and 1.32 V. In the loop the crossing moves with the supply as well, and at fast the outputs change by less than 0.3 % between 1.08 and 1.32 V.
