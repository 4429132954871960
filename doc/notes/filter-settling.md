# Filter settling against the comparator front end

The first cut used a 5.2 kOhm ladder unit and a 2.6 kOhm filter resistor, 7.8 kOhm in all. In a copy of the step bench with the core, TIA and bias as load and an 11 us hold after a one-LSB step, VG at the slow corner was still 0.026 LSB above its final value 500 ns after the code changed, against 0.02 LSB allowed. The filter's own time constant was 39 ns, so its exponential had long died out. At code 304 the slow-corner comparator sits far from balance, and the drain of the core's device B swings by about 9 mV and recovers over about 1 us. That swing couples through the gate-drain capacitance of device B (about 0.14 pF, judged from the injected current) into VG, and the injected current develops its error across the source resistance of VG.

The error scales with that resistance and not with the filter capacitor, because the disturbance is slower than the filter. We cut the source resistance to 5.2 kOhm (4.2 kOhm ladder unit, 1 kOhm filter resistor). The step bench at slow (`python3 -m enkib.sim benches/dac.sp --corner slow`) now gives settle_lsb = 0.008. The worst carry at slow still leaves 0.031 LSB at 500 ns (settle_carry_lsb), which is the same front-end recovery, started by the carry glitch.
