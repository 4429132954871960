# DAC switch drive and reference shoot-through

The first driver for each bit was a plain inverter pair, with the inverted bit on the vwin_lo switch and the re-buffered bit on the vwin_hi switch. A one-bit probe deck (the MSB switches and their driver, both references behind 1 Ohm) showed current flowing from vwin_hi straight into vwin_lo for about 2 ns on every falling bit. The peak was 1.2 mA at slow, 2.7 mA at typical and 4.6 mA at fast, with up to 1.1 pC per edge. The vwin_lo switch turns on while its gate is still rising through 0.3 V, before the inverter that follows it has pulled the vwin_hi gate down. A weak pull-up in the first inverter and a low threshold in the second cut the fast-corner peak to 1.1 mA but did not remove it.

We now drive the two switch gates from two cross-coupled NOR gates, the vwin_hi gate from the inverted bit and the vwin_lo gate from the bit itself. Each gate can rise only after the other has fallen. In the same probe at fast the two reference currents no longer flow at the same time. At slow, typical and fast what is left is at most 0.2 pC per edge, the channel charge of the switches.
