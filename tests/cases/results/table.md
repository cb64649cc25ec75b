| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency | at most 5.85 | 5.8 | GHz | fast | 5.632 | 5.8 | met |
| supply power | at most 36 | 14.55 | mW | tt | 14.55 | 14.55 | met |
| static phase error | within ±25 | -21 | ps | fast | -21 | 17.4 | met |
