| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| every step positive | at least 0.1 | 24.3 | ps | fs | 24.3 | 53.47 | met on the schematic |
| model against transistors | at most 10 | 3.97 | % | ss | 1.22 | 3.97 | met on the schematic |
| logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
