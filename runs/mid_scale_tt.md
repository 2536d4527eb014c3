# Mid-scale density at tt

The ideal loop is analysis/ideal_loop.py: k1 = 1, k2 = 1.5, NRZ, both integrators empty at the
release of the reset, one clock with the DAC low before the first decision, and the triangular
window over the 256 bits after the 30 decisions that precede ready. That is the transistor run's
own sequence (rst_int falls at clock 66, clk_cmp first rises at clock 67, ready rises at clock 97).
It reads exactly -0.5, 0 and +0.5 at -0.4, 0 and +0.4 V, and within 0.03 % FS of the input
anywhere from -40 to +40 mV.

The transistor densities come from runs with the chosen step control (benches/edge_steps.spice,
default charge tolerance). The ±0.4 V and 0 V figures are from
`signoff sim signoff/baudwake.toml mod --corner tt` at commit 13090e1. The ±40 mV points are decks
with the same contents as mod's at those inputs, run by `ngspice -b` in folders of their own under
build/.

| input | transistors | ideal loop | difference, % FS |
|---|---|---|---|
| -0.4 V | -0.49964 | -0.50000 | +0.036 |
| -40 mV | -0.05027 | -0.04990 | -0.037 |
| 0 V | -0.00024 | 0.00000 | -0.024 |
| +40 mV | +0.04966 | +0.04990 | -0.024 |
| +0.4 V | +0.49952 | +0.50000 | -0.048 |

mid_err_pct reads 0.018 % FS on the transistors and 0 on the ideal loop. Every difference is within
0.05 % FS, and the points show no dead zone and no step around 0 V.

## Runs with the earlier step control

With chgtol=1e-16 and no breakpoints, the densities read from dout at -20, 0 and +20 mV were
-0.04021, +0.01332 and +0.03779. Read from the DAC drive q in the same runs they were -0.02544,
-0.00048 and +0.02483, against ±0.02495 and 0 for the ideal loop. The gap between dout and q is one
or two dout bits a run that flipped after they had been registered (runs/dac_edges_tt.md), which
also accounts for the +0.01296 of the last CI run at 0 V.
