| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling | at most 2000 | 1200 | ns | ss_hot ccol=2e-12 | 900 | 1200 | met |
| noise | at most 300 | 250 | uV | tt ccol=2e-12 | 180 | 250 | met |
| swing | at least 0.6 | 0.66 | V | tt ccol=2e-12 | 0.66 | 0.75 | met |
| column_top | at least 0.8 | 0.84 | V | ss_hot ccol=2e-12 | 0.84 | 0.95 | met |
| bias_current_mismatch | at most 1.5 | 1.31 | uA | tt ccol=2e-12 sample 2 | 1.22 | 1.31 | met |
| pedestal | at most 1 | 0.42 | mV | tt ccol=2e-12 sample 4 | 0.18 | 0.42 | met |
| gain_error | at most 1 | 9.8 | % | ss_hot ccol=2e-12 | 3 | 9.8 | missed (stretch) |
| slice_width | at most 20 | 20 | um | the bounding box of readout_slice | 20 | 20 | met (stretch) |
| bias_trend | no limit | 1.5 |  | tt ccol=2e-12 | 1.5 | 1.52 | measured (stretch) |
| drop of the column when RST falls | no limit | 51.4 | mV | tt ccol=2e-12 rst_edge=2e-09 | 43 | 51.4 | measured (stretch) |
