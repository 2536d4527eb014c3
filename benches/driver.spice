* IN-AMP DRIVER
* The in-amp takes its output common mode from vcm, so the inputs follow vcm through its
* largest allowed load (10 pF) and the 200 Ohm source of each output. The differential input is the
* voltage of Vvin, so a deck can step it with alter.
Cvcm vcm 0 10p
Vvin vind 0 {vin}
Bdrvp drvp 0 V = v(vcm) + v(vind)/2
Bdrvn drvn 0 V = v(vcm) - v(vind)/2
Rsrcp drvp inp 200
Rsrcn drvn inn 200

* CLOCK AND ENABLE
Vclk clkd 0 PULSE(0 {vdd} {t_clk} 1n 1n {t_period/2-1n} {t_period})
Rclk clkd clk 50
Ven end 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd_en})
Ren end en 50
