baudwake integrator swing on a -6 dBFS sine
.param fs_v=0.8 f_sine=20k t_period=195.3125n t_clk=20n t_en=1u
Vdd vdd 0 {vdd}
.include $ROOT/blocks/int1.spice
.include $ROOT/blocks/int2.spice
.include $ROOT/blocks/baudwake.spice
Xdut vdd 0 inp inn vcm clk en dout ready baudwake
Cdout dout 0 20f
Cready ready 0 20f

* IN-AMP DRIVER
* Half of the corner's own full scale, differential peak, on the in-amp's output common mode.
Cvcm vcm 0 10p
Bdrvp drvp 0 V = v(vcm) + {fs_v/4}*sin({6.283185307*f_sine}*time)
Bdrvn drvn 0 V = v(vcm) - {fs_v/4}*sin({6.283185307*f_sine}*time)
Rsrcp drvp inp 200
Rsrcn drvn inn 200

* CLOCK AND ENABLE
Vclk clkd 0 PULSE(0 {vdd} {t_clk} 1n 1n {t_period/2-1n} {t_period})
Rclk clkd clk 50
Ven end 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd})
Ren end en 50

* The default charge tolerance (10 fC) exceeds the charge on the standard cells' inner nodes, so
* the step control passes over them and the counter's flops race at the clock edges.
.option chgtol=1e-16

.control
set num_threads=1
save v(vdd) v(ready) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* ready is due about 92 clocks after en, then 300 clocks are read
tran 10n 79u

* PEAKS AFTER READY
let half = 0.5*v(vdd)[0]
meas tran t_ready when v(ready)=$&half rise=1
let after = time ge t_ready
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let ready_us = t_ready*1e6
let v1_peak_v = vecmax(after*abs(v1))
let v2_peak_v = vecmax(after*abs(v2))
let v1p_high = vecmax(after*v(xdut.v1p))
let v1n_high = vecmax(after*v(xdut.v1n))
let v1p_low = vecmin(after*v(xdut.v1p) + (1 - after)*v(vdd))
let v1n_low = vecmin(after*v(xdut.v1n) + (1 - after)*v(vdd))
let v1_side_high_v = v1p_high
if v1n_high > v1p_high
  let v1_side_high_v = v1n_high
end
let v1_side_low_v = v1p_low
if v1n_low < v1p_low
  let v1_side_low_v = v1n_low
end
print ready_us v1_peak_v v2_peak_v v1_side_high_v v1_side_low_v
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
