| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CNTCLK rising edges in 16 reference cycles at N = 23 with MC switching every cycle (92 +- 1) | at least 91, at most 93 | 92 |  | ss rvar=0.8 temp=-40.0 | 92 | 92 | met on the schematic |
| N = 16, 20, 23 and 24 each give exactly N input cycles per DIV period | at least 1 | 1 |  | ss rvar=0.8 temp=-40.0 | 1 | 1 | met on the schematic |
