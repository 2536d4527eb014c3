# DAC1 held gate

Written by make dac1_hold on 2026-12-24 at c9a3a2d. Each line below is the output of
`signoff sim -j 1 signoff/baudwake.toml dac1_hold --corner X` or `... dac1_tau --corner X`.

```
dac1_hold ss_cold: hold_release_us=15.157, hold_i_ua=3.7689, hold_pre_pct=-0.053145, hold_step_pct=-0.0593, hold_ng_off_uv=-2, hold_drift_10m_pct=-0.053039, hold_drift_100m_pct=-0.011117, tau_fit_ms=57.599, loss_close_us=0.3, loss_reopen_us=12.5, loss_step_pct=-0.079465, loss_end_err_pct=-0.00013266
dac1_tau ss_cold: dac1_fc_hz=2.7206, dac1_tau_ms=58.501, dac1_bypass_open=1, dac1_ng_off_uv=-0.020297
dac1_hold ff_hot: hold_release_us=11.191, hold_i_ua=4.3963, hold_pre_pct=-0.031413, hold_step_pct=-0.048063, hold_ng_off_uv=0, hold_drift_10m_pct=-0.030071, hold_drift_100m_pct=-0.0003412, tau_fit_ms=20.094, loss_close_us=0.2, loss_reopen_us=10.1, loss_step_pct=-0.05375, loss_end_err_pct=-0
dac1_tau ff_hot: dac1_fc_hz=7.9073, dac1_tau_ms=20.128, dac1_bypass_open=1, dac1_ng_off_uv=-5.7137
dac1_hold tt: hold_release_us=13.134, hold_i_ua=4.0269, hold_pre_pct=-0.033773, hold_step_pct=-0.042291, hold_ng_off_uv=-3, hold_drift_10m_pct=-0.03951, hold_drift_100m_pct=-0.0090393, tau_fit_ms=61.018, loss_close_us=0.2, loss_reopen_us=11.4, loss_step_pct=-0.052522, loss_end_err_pct=-4.9666e-05
dac1_tau tt: dac1_fc_hz=2.5507, dac1_tau_ms=62.396, dac1_bypass_open=1, dac1_ng_off_uv=0.28424
```
