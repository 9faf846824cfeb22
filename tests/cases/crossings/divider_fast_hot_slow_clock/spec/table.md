| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| msel settings of 0 to 3 whose ratio is not exactly 2 x (6 + msel), ring at band 15 with vctrl at the supply | at most 0 | 0 |  | ff slow_clock=1.0 temp=100.0 vdd=0.665 | 0 | 0 | met on the schematic |
