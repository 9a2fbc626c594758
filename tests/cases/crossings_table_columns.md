| Row | Limit | Worst |
|---|---|---|
| main DAC current | at most 1.6 | 1.5 |
