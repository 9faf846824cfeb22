| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| systematic \|Iup - Idn\| over their mean, worst over a control voltage of 0.2 to 0.5 V, before any trim | at most 2 | 2.31 | % | ss rscale=0.8 cscale=0.8 | 2.31 | 2.31 | missed on the schematic |
| charge that the filter takes in the first reference cycle after en rises (up and dn low, one both-high pulse a cycle) less that of a settled cycle, codes 4 and 12 | at most 0.25 | 0.0004 | fC | ss rscale=0.8 cscale=0.8 | 0.0004 | 0.0004 | met on the schematic |
