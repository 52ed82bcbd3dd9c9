# run: the CI run (.ci/run) of a clean clone of commit ce44761 on 2026-12-22, signoff run signoff/alarmsense.toml and signoff/core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Schmitt window referred to the peak-detector outputs, extracted core | at most 1 | 0.57751 | mV | ss_cold | 0.5341 | 0.57751 | met |
