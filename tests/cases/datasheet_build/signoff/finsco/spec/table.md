| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enable to ready | at most 150 | 40.5 | ns | ss_cold | 30.25 | 40.5 | met on the schematic |
| small-signal loop gain at resonance, worst code | at least 2.5 | 3.1 |  | ss_cold | 3.1 | 3.1 | met on the schematic |
| frequency at the highest-capacitance code | at most 2.4 | 2.33 | GHz | tt | 2.31 | 2.33 | met on the schematic |
| largest voltage across any MOS terminal pair at 1.1 V | at most 1.95 | 2.1 | V | ss_cold vdd=1.1 | 2.0 | 2.1 | missed on the schematic |
| model estimate at 3 MHz from 2.44 GHz | at most -115 |  | dBc/Hz |  |  |  | not measured |
| supply pushing, magnitude | at most 40 | 52 | MHz/V | tt | 52 | 52 | missed on the schematic (stretch) |
