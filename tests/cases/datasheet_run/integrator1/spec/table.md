| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First-integrator input impedance at 500 kHz (extracted core) | at most 5 | 2.6 | kohm | ss_cold | 2.05 | 2.6 | met |
