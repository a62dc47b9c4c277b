| | cell_small | cell_large |
|---|---|---|
| signoff version | 1.6c | 1.6c |
| Date of report.json | 2026-12-25 12:00 UTC | 2026-12-25 12:00 UTC |
| Verdict | PASS | PASS |

| Figure | Unit | cell_small | cell_large |
|---|---|---|---|
| Area, bounding box with guard rings | um2 | 800 | 1000 |
| Frequency at tt | MHz | 41 | 52 |
| Supply current at tt | uA | 40 | 61 |
| Buffered duty cycle at tt | % | 50 | 49 |
| Period at tt, jitter bench | ns | 25 | 30 |
| Period jitter at tt, trnoise | ps | 20 | 24 |
| Predicted period jitter at tt | ps | 18 | 22 |
| Model error | % | 10 | 8.333 |
| Noise step of the jitter bench | ps | 205 | 112 |
| Period jitter of the floor run, no noise | ps | 0.5 | 0.4 |
| Noise runs read back from the cache |  | 0 | 1 |
| Jitter per area, sigma^2 / (T A) | ps2 / (ns um2) | 0.02 | 0.0192 |

Each cell holds cell_small / cell_large.

| Corner | frequency (MHz) | supply_current (uA) | duty (%) |
|---|---|---|---|
| tt | 41 / 52 | 40 / 61 | 50 / 49 |
| ss | 38.5 / 44.5 | 30 / 33 | 51 / 53.5 |

| Row | Where | Unit | cell_small | cell_large |
|---|---|---|---|---|
| jitter | tt | ps | 20 | 24 |
| area | the bounding box of ro_steal5 | um2 | 800 | 1000 |
| jitter_high | tt | ps | 20 | 24 |
| duty_mismatch | 2 mismatch samples | % | 47 to 48 | 45.5 to 55 |

| Row | cell_small | cell_large |
|---|---|---|
| frequency | met | met |
| jitter | met | met |
| supply_current | met | met |
| area | met | met |
| duty | met | met |
| jitter_high | met (stretch) | met (stretch) |
| duty_mismatch | met | met |

Smaller cell: cell_small, 800 um2 against 1000 um2.
Area of cell_large over cell_small: 1.250.
Signed off: both.
