| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Disc alone, 20 mV step | at most 60 | 21.3 | ns | ss_cold | 12.1 | 21.3 | met on the extracted layout |
