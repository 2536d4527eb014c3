# Power-up with en tied high at tt

Written by make powerup: signoff sim signoff/baudwake.toml powerup --corner tt, commit 0542139, 2026-12-25.

```
powerup tt: powerup_vdd_at_bias_ok_v=1.4559, powerup_bias_ok_us=8.0882, powerup_release_clocks=49, powerup_ready_clocks=80, powerup_ready_us=23.654, powerup_bypass_before_ready_us=4.1537, powerup_first_density=0.49964, powerup_settled_density=0.49976, powerup_settle_err_pct=0.0121, ngspice_user_cpu_s=1100.6
Not a sign-off. Schematic of bias, ota2, dac2, cmp; runs in build/powerup_tt/spec
```
