| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| AVDD current | at most 24 | 23.322 | uA | tt_027C_1v80 | 23.322 | 23.322 | met on the schematic |
| ok_unpowered | at most 0.1 | 0.0093 | V | ff_085C_1v98 | 0.0005 | 0.0093 | met on the schematic (stretch) |
