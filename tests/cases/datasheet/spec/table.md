| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128-cycle sinc2 output at 500 nA, error from half of full scale | at most 2 | 0.39 | % | slow | 0.12 | 0.39 | met on the schematic |
| first integrator coefficient after trim over mismatch samples | at most 5 | 2.28 | % | tt sample 5 | 0.19 | 2.28 | met on the schematic |
| first integrator loop phase margin | at least 55 | 65.5 | deg | slow | 65.5 | 71.2 | met on the schematic |
| model SNDR in band at -6 dBFS | at least 72 | 73.1 | dB | slow | 73.1 | 73.1 | met |
| model against transistors, 128-cycle sinc2 output, % of full scale | at most 1.5 |  | % |  |  |  | not measured |
| worst setup slack of the routed logic, slow and fast corners | at least 0 | 23.396 | ns | tt | 23.396 | 23.396 | met |
| peak-to-peak ripple of the divider's vcm tap while converting | at most 2 | 1.68 | mV | slow | 0.59 | 1.68 | met on the schematic |
