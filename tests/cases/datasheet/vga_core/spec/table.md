| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the drawn core at its maximum gain, 1 kohm differential source, 1 pF and 50 kohm load | at least 4 | 20 | MHz | slow_cold | 20 | 30 | met |
