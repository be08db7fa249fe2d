| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion loss, 3.5 GHz to the I output | at most 10 | 10.336 | dB | ss_cold | 9.23 | 10.336 | missed on the schematic |
| I/Q quadrature of the converted tone | at least 25 | 69.8 | dB | tt | 69.8 | 69.8 | met on the schematic |
| I/Q quadrature of the converted tone | at least 25 | 53.6 | dB | ff_cold | 53.6 | 69.8 | met on the schematic |
| SSB noise figure at 85 C | at most 11 |  | dB |  |  |  | not measured |
| Blocker power for 1 dB desensitization, 65 MHz offset | at least -8 | 1.5123 | dBm | tt | 1.5123 | 1.5123 | met on the schematic (stretch) |
| Failed checks of the logic bench | at most 0 |  |  |  |  |  | not measured |
| Switch on-resistance \| supplies equal | at least 5.5, at most 9 | 6.1083 | ohm | ff_cold | 6.1083 | 7.6912 | met on the schematic |
| Conversion loss with vdd 0.12 V above vddlo | at most 10 | 10.37 | dB | ss_cold vdd_offset=0.12 | 10.37 | 10.37 | missed on the schematic |
| Least LO gap under mismatch | at least 0 | 3.0312 | ps | ff_cold sample 3 | 3.0312 | 5.1 | met on the schematic |
