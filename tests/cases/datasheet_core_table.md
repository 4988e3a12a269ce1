| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply rejection of the drawn core (stretch) | at least 30 | 38 | dB | ff_hot_3v0 cload=0 iload=0.001 | 38 | 38.6 | met (stretch) |
