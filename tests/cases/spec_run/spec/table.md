| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Every corner: largest \|DNL\| | at most 0.5 | 0.049774 | LSB | ss_cold | 0.045455 | 0.049774 | met on the schematic |
| Asleep: rail level | at most 5 | 0.02433 | mV | ff_hot vin_level=0 | 5.4613e-06 | 0.02433 | met on the schematic |
| Loop phase margin | at least 60 | 70.295 | deg | ff_hot | 70.295 | 78.956 | met on the schematic |
