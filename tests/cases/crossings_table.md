| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first integrator loop phase margin | at least 55 | 58.5 | deg | slow_cold_passives_low | 58.5 | 64.2 | met on the schematic |
| main DAC current within 0.2% of final after enable | at most 1.6 | 1.5 | us | slow_cold_passives_low | 1.125 | 1.5 | met on the schematic |
| analog supply current in power-down at 85 C | at most 2 | 1.25 | uA | fast_low_supply temp=85 | 0.85 | 1.25 | met on the schematic |
