| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 800 | 609 | MHz | tt temp=125 | 503 | 609 | met on the schematic |
| Loop phase margin | at least 55 | 60.2 | deg | ss | 60.2 | 66 | met on the schematic |
