| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest bias error against nominal | at most 10 | 3.58 | % | tt | 3.15 | 3.58 | met |
