| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ramp: codes never seen | at most 0 | 0 | codes | tt_27C_1v80 | 0 | 0 | met on the schematic |
| self-checking bench of the logic | at most 0 |  | mismatches |  |  |  | not measured |
| latest change of q after clk rises | at most 0.7 | 0.5741 | ns | ss_m20C_1v71 | 0.4565 | 0.5741 | met on the schematic |
| lowest t over vdd | at least 0.9 | 0.99 | ratio | ss_m20C_1v71 | 0.99 | 1 | met on the schematic |
| peak tap disturbance | at most 0.25 | 0.2151 | LSB | ss_m20C_1v71 | 0.1938 | 0.2151 | met on the schematic |
| largest DNL | at most 0.8 | 0.39 | LSB | tt_27C_1v80 sample 1 | 0.29 | 0.39 | met on the schematic |
| SNDR near Nyquist (model) | at least 29.5 | 29.1 | dB | ss_m20C_1v71 | 29.1 | 30.33 | missed on the schematic (stretch) |
