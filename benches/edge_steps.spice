* EDGE STEPS
* Each pulse below is connected to nothing and puts a breakpoint at its two corners after every
* clock edge, so the steps are at most 0.4 ns over the first 1.2 ns of each edge (the sequencer's
* flops and the StrongArm) and from 4 to 12.4 ns (the comparator's retiming clock, which comes 10.4 ns
* after clk at ss_cold).
* With larger steps the DAC edge moved by up to 1.2 ns, and a step across the retiming clock's
* edge flipped the dout register about once in 300 clocks while q stayed put.
Vstep0 step0 0 PULSE(0 1 {t_clk} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep0 step0 0 1meg
Vstep1 step1 0 PULSE(0 1 {t_clk+0.8n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep1 step1 0 1meg
Vstep2 step2 0 PULSE(0 1 {t_clk+4n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep2 step2 0 1meg
Vstep3 step3 0 PULSE(0 1 {t_clk+4.8n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep3 step3 0 1meg
Vstep4 step4 0 PULSE(0 1 {t_clk+5.6n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep4 step4 0 1meg
Vstep5 step5 0 PULSE(0 1 {t_clk+6.4n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep5 step5 0 1meg
Vstep6 step6 0 PULSE(0 1 {t_clk+7.2n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep6 step6 0 1meg
Vstep7 step7 0 PULSE(0 1 {t_clk+8n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep7 step7 0 1meg
Vstep8 step8 0 PULSE(0 1 {t_clk+8.8n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep8 step8 0 1meg
Vstep9 step9 0 PULSE(0 1 {t_clk+9.6n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep9 step9 0 1meg
Vstep10 step10 0 PULSE(0 1 {t_clk+10.4n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep10 step10 0 1meg
Vstep11 step11 0 PULSE(0 1 {t_clk+11.2n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep11 step11 0 1meg
Vstep12 step12 0 PULSE(0 1 {t_clk+12n} 0.4n 0.4n {t_period/2-0.4n} {t_period})
Rstep12 step12 0 1meg
