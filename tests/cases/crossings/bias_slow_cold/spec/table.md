| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from bias enable until one unit on ibn and one on ibp stay within 1 % of their settled currents | at most 100 | 14.078 | ns | ss temp=-40.0 | 14.078 | 14.078 | met on the schematic |
