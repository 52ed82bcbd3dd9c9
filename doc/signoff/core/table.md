# run: the clean-clone .ci/run of 318ab5e (signoff run of signoff/alarmsense.toml and signoff/core.toml, 2026-12-23)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Schmitt window referred to the peak-detector outputs, extracted core | at most 1 | 0.57751 | mV | ss_cold | 0.5341 | 0.57751 | met |
