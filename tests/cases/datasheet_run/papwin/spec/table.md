| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest sinc2 mean over 32 periods, typical (transistors) | at least 0.1 | 0.309 |  | tt | 0.309 | 0.309 | met |
| Highest sinc2 mean over 32 periods, typical (transistors) | at most 0.9 | 0.695 |  | tt | 0.695 | 0.695 | met |
| Smallest rise of the mean between bridge temperatures, typical (transistors) | at least 0.01 | 0.162 |  | tt | 0.162 | 0.162 | met |
| Supply current while converting (transistors) | at most 200 | 79.2 | uA | tt | 79.2 | 79.2 | met |
| Lowest sinc2 mean over 32 periods, every corner (extracted core) | at least 0.1 | 0.423 |  | tt | 0.268 | 0.423 | met |
| Highest sinc2 mean over 32 periods, every corner (extracted core) | at most 0.9 | 0.798 |  | tt | 0.647 | 0.798 | met |
| Smallest rise of the mean between bridge temperatures, every corner (extracted core) | at least 0.01 | 0.162 |  | tt | 0.147 | 0.162 | met |
| First-integrator input impedance at 500 kHz (extracted core) | at most 5 | 3.49 | kohm | tt | 1.3 | 3.49 | met |
| Opamp phase margin in the integrator loop (extracted core) | at least 55 | 118.5 | deg | tt | 107.3 | 118.5 | met |
| First-integrator common-mode loop phase margin (extracted core) | at least 55 | 102 | deg | tt | 92.9 | 102 | met |
| Second-integrator common-mode loop phase margin (transistors) | at least 55 | 78 | deg | tt | 72.6 | 78 | met |
| Bias current within 5% of final from enable, bias at zero (transistors) | at most 10 | 0.17 | us | tt | 0.1 | 0.17 | met |
| Enable to integrator common modes within 20 mV of final (transistors) | at most 20 | 12.9 | us | tt | 9 | 12.9 | met |
| Least vds - vdsat over the conversion of any transistor meant to be saturated (transistors) | at least 50 | 91 | mV | ss_cold | 91 | 91 | met |
| Resolution in a 5 ms conversion (model, estimate from .noise) | at most 1.5 | 0.93 | mK | tt | 0.93 | 0.93 | met |
| Resolution in a 5 ms conversion, stretch (model, estimate from .noise) | at most 0.8 | 0.93 | mK | tt | 0.93 | 0.93 | measured (stretch) |
| Largest error from -40 to 85 C after a two-point trim at -15 and 65 C (model) | at most 0.2 | 0.16 | C | tt sample 1 | 0.08 | 0.16 | met |
| Largest error from -40 to 85 C before trim, reported only (model) | no limit | 1.6 | C | tt | 1.1 | 1.6 | measured (stretch) |
| Model against transistors, sinc2 mean over 32 periods after wake-up | at most 0.03 | 0.012 |  | tt | 0.012 | 0.012 | met |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate (routed logic) | at least 0 | 42.1 | ns | tt | 42.1 | 42.1 | met |
| Worst hold slack, slow and fast, 5% derate (routed logic) | at least 0 | 0.08 | ns | tt | 0.08 | 0.08 | met |
| Routing, design-rule and antenna violations (routed logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed logic power at typ, 8 MHz (routed logic) | at most 18 | 10.8 | uW | tt | 10.8 | 10.8 | met |
| Drift of integrator1's input common mode over a 5 ms conversion (transistors) | at most 10 | 5.6 | mV | ff_hot | 5.6 | 5.6 | met |
| Leak time constant of integrator1 with both choppers at 500 kHz (extracted core) | at least 500 | 780 | us | tt | 600.4 | 780 | met |
| vcmi buffer, second-order equivalent phase margin from the ringing after load steps both ways (transistors) | at least 55 | 63.7 | deg | tt | 57.7 | 63.7 | met |
| Supply current with en low, settled (transistors) | at most 1 | 0.71 | uA | ff_hot | 0.0011 | 0.71 | met |
| Wake-up after the shortest off time, common modes within 20 mV (extracted core) | at most 20 | 4.07 | us | ss_cold | 1.08 | 4.07 | met |
| Wake-up from the settled power-down, common modes within 20 mV (extracted core) | at most 20 | 9.46 | us | ss_cold | 1.53 | 9.46 | met |
| Lowest sinc2 mean over 32 periods after a wake-up from the settled power-down (extracted core) | at least 0.1 | 0.271 |  | ff_cold | 0.271 | 0.425 | met |
| Highest sinc2 mean over 32 periods after a wake-up from the settled power-down (extracted core) | at most 0.9 | 0.801 |  | ss_hot | 0.644 | 0.801 | met |
| Smallest rise of the mean after a wake-up from the settled power-down (extracted core) | at least 0.01 | 0.148 |  | tt | 0.148 | 0.231 | met |
| Open-loop DC gain of integrator2 (transistors) | at least 54 | 61.8 | dB | tt | 58.4 | 61.8 | met |
| Lowest sinc2 mean over 32 periods, mismatch samples (extracted core) | at least 0.1 | 0.312 |  | tt sample 1 | 0.309 | 0.312 | met |
| Highest sinc2 mean over 32 periods, mismatch samples (extracted core) | at most 0.9 | 0.695 |  | tt sample 1 | 0.691 | 0.695 | met |
| Smallest rise of the mean, mismatch samples (extracted core) | at least 0.01 | 0.156 |  | tt sample 1 | 0.151 | 0.156 | met |
| First-integrator input impedance at 500 kHz, mismatch samples (extracted core) | at most 5 | 2.68 | kohm | ss_cold sample 1 | 2.05 | 2.68 | met |
| Opamp phase margin in the integrator loop, mismatch samples (extracted core) | at least 55 | 118 | deg | ss_cold sample 1 | 107.1 | 118 | met |
| First-integrator common-mode loop phase margin, mismatch samples (extracted core) | at least 55 | 101.5 | deg | ss_cold sample 1 | 92.7 | 101.5 | met |
| Second-integrator common-mode loop phase margin, mismatch samples (transistors) | at least 55 | 77.3 | deg | ss_cold sample 1 | 76.2 | 77.3 | met |
| Bridge phase at 500 kHz, trim code 1, sigma over mismatch samples (transistors) | no limit | 0.0066 | deg | tt, sigma of 30 samples | 0.0066 | 0.0066 | measured (stretch) |
| Largest error from -40 to 85 C after the correlation-assisted single-point trim at 27 C (model) | at most 0.2 | 0.18 | C | ff_hot sample 2 | 0.11 | 0.18 | met |
| Largest relative difference of the nominal die's block figures from the committed chip-temperature file (model) | at most 0.001 | 0 |  | tt | 0 | 0 | met |
