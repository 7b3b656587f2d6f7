| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the core as a unity-gain follower into 2.5 pF | at least 55 | 58.59 | deg | ff_1v9_m40 cload=2.5e-12 vcm=0.3 | met |
