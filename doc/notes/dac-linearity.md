# DAC linearity

The ladder is a 9-bit voltage-mode R-2R of rppd units (16 squares, 7 um by 112 um) between vwin_lo and vwin_hi, with every 2R built from two units. Each leg reaches its reference through an NMOS switch whose width doubles with bit weight, so the switch resistance halves from leg to leg and the weights stay binary. The termination leg has a copy of the bit 0 switch, always on. The switch to vwin_hi is twice as wide as the one to vwin_lo, because its source sits higher and its overdrive is smaller. The two match best at slow 1.08 V and drift apart at typical and fast, which gives the nominal DNL below.

## Results

We ran `benches/dac_dnl.sp` over all 512 codes at DC, with the filter and core as load and both window sources behind 1 Ohm. DNL and INL use the endpoint line.

| run | dnl_max_lsb | inl_max_lsb |
|---|---|---|
| `--corner slow` | 0.049 | 0.104 |
| `--corner typical` | 0.075 | 0.230 |
| `--corner fast` | 0.106 | 0.324 |
| `--corner slow --seed 1` | 0.153 | 0.110 |
| `--corner slow --seed 2` | 0.121 | 0.140 |
| `--corner slow --seed 3` | 0.147 | 0.111 |
| `--corner slow --seed 4` | 0.067 | 0.103 |
| `--corner slow --seed 5` | 0.083 | 0.111 |
| `--corner slow --seed 6` | 0.058 | 0.113 |
| `--corner slow --seed 7` | 0.070 | 0.091 |
| `--corner slow --seed 8` | 0.208 | 0.189 |
| `--corner slow --seed 9` | 0.130 | 0.130 |
| `--corner slow --seed 10` | 0.181 | 0.160 |

The worst of the ten mismatch samples is 0.21 LSB, against the 0.5 LSB limit at slow 1.08 V. Mismatch and fast-corner imbalance were not run together.

## Window source resistance

The current drawn from vwin_hi changes with the code (about 11 uA at code 255 and 22 uA at code 256, typical), so any source resistance in the window references turns into code-dependent error. The references must stay near 1 Ohm or below. With 10 Ohm in each source instead of 1 Ohm, the slow nominal run gave dnl_max_lsb = 0.273 and inl_max_lsb = 0.792 (the same deck with `rwin=10`, not kept as a bench).
