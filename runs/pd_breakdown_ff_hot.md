# Power-down current by block at ff_hot

Command: `signoff sim signoff/baudwake.toml pd_parts --corner ff_hot` (benches/pd_parts.sp, a design
deck that is no row's bench). It wires the top level as blocks/baudwake.spice does, with a zero-volt
source in each block's supply, holds en low with the clock running, and averages each current from
10 to 20 us of a 20 us transient with the in-amp at vin = 0. A second transient with the clock held
low gives the sequencer's leakage alone. int1 is the extracted layout, as in the pd bench. The bias
branches are the drain currents of the PMOS devices with a terminal on vdd.

| part | working tree on e0c1b49, nA | 86e9945, nA | d89463d, nA | b803156, nA |
|---|---|---|---|---|
| bias | 155.3 | 32.3 | 32.3 | 32.7 |
| int1 with OTA1 and DAC1 | 437.1 | 437.1 | 437.1 | 437.1 |
| int2 | 428.6 | 428.6 | 428.6 | 428.6 |
| cmp | 2778.8 | 2778.8 | 2778.8 | 2778.8 |
| seq | 369.6 | 369.6 | 152.3 | 152.3 |
| seq, clock held low | 72.4 | | 75.1 | 75.1 |
| inputs inp and inn | 0.15 | 0.15 | 0.15 | 0.15 |
| total from vdd | 4169.4 | 4046.4 | 3829.1 | 3829.5 |
| user CPU of the run, s | 87.9 | | 107.2 | 134.8 |

The total from vdd at e0c1b49 matches the 4.16 uA that the pd bench read at b3844f1.

By device class at e0c1b49:

| class | nA | where |
|---|---|---|
| comparator, every device L=0.15 | 2779 | cmp, the StrongArm, its buffers, SR latch, retiming delay and register, all on vdd in power-down |
| integrators | 866 | int1 and int2, not split further here (int1 is extracted) |
| the en synchronizer's clock power | 297 | seq, clocked minus clock held low |
| logic leakage | 72 | seq with the clock held low |
| LVT leakage in the bias | 152 | XPB1 and XPB2 61.5 each, XPO1 10.3, XP4 6.8, XP1 5.2, XPR 2.6, XPO2 2.1, XMU 1.9 |
| the start-up's sense path | 4.5 | XMU 1.9 and the running detector's XPR 2.6, both included in the LVT line |
| power-down pull-ups in the bias | 2.7 | XDP1 1.7, XDP2 0.8, XDP3 0.2 |
| the vcm divider's switch | 0.003 | XVP, a standard PMOS with its gate at vdd |

The comparator alone is above the 2 uA stretch. Its devices sit on vdd with no power-down switch
and the clock held low, so the precharge and latch devices leak at 125 C on the fast corner. The
vcm divider's switch and the start-up's sense path, which the plan named as likely parts, are small.

The 86e9945 column is the drain-switch version of the OTA bias outputs, which cost 1.1 to 3 % of
the OTA bias current (runs/bias_dip.md). b803156 replaced it with matched source switches at the
same power-down figure.
