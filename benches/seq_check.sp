seq check: wake-up counts, power-down levels and current of the synthesized sequencer

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK AND CONTROLS
* en rises at 1 us and falls again at 20.5 us, after ready, to check the way
* into power-down as well as the way out.
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
Rclk clk_src clk 50
Ven en_src 0 PWL(0 0 1u 0 1.001u {vdd} 20.5u {vdd} 20.501u 0)
Ren en_src en 1k
Vbias bias_src 0 PWL(0 0 3u 0 3.001u {vdd})
Rbias bias_src bias_ok 1k

* COMPARATOR OUTPUT
* q changes 10 ns after a rising clock edge, as the retimed comparator does.
Vq q_src 0 PULSE(0 {vdd} 30n 1n 1n 389.625n 781.25n)
Rq q_src q 1k

XDUT vdd vss clk en bias_ok q pd pdb rst_int clk_cmp dout ready seq

* LOADS
Cpd pd 0 200f
Cpdb pdb 0 200f
Crst rst_int 0 100f
Cclk clk_cmp 0 30f
Cdout dout 0 50f
Cready ready 0 50f

* STEP MARKERS
* These unconnected pulses put a breakpoint every 0.2 ns from the start of each
* clock edge until the flops have settled. Left to its own step control, ngspice
* takes steps of 0.3 to 0.6 ns through an edge, the flops flip within a step and
* the counter skips states.
Vmark0 mark0 0 PULSE(0 1 20n 0.1n 0.1n 97.55625n 195.3125n)
Rmark0 mark0 0 1meg
Vmark1 mark1 0 PULSE(0 1 20.2n 0.1n 0.1n 97.55625n 195.3125n)
Rmark1 mark1 0 1meg
Vmark2 mark2 0 PULSE(0 1 20.4n 0.1n 0.1n 97.55625n 195.3125n)
Rmark2 mark2 0 1meg
Vmark3 mark3 0 PULSE(0 1 20.6n 0.1n 0.1n 97.55625n 195.3125n)
Rmark3 mark3 0 1meg
Vmark4 mark4 0 PULSE(0 1 20.8n 0.1n 0.1n 97.55625n 195.3125n)
Rmark4 mark4 0 1meg
Vmark5 mark5 0 PULSE(0 1 21n 0.1n 0.1n 97.55625n 195.3125n)
Rmark5 mark5 0 1meg
Vmark6 mark6 0 PULSE(0 1 21.2n 0.1n 0.1n 97.55625n 195.3125n)
Rmark6 mark6 0 1meg
Vmark7 mark7 0 PULSE(0 1 21.4n 0.1n 0.1n 97.55625n 195.3125n)
Rmark7 mark7 0 1meg

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(q) v(rst_int) v(clk_cmp) v(dout) v(ready) i(vdd)
tran 5n 21.6u 0 20n

let period = 195.3125n
let half = v(vdd)[0] / 2

* EDGES
* Rising edges are counted on the sampled waveforms, so that a count of zero
* needs no measure that is expected to fail.
let last = length(time) - 1
let stamp = time[1,last]
let clk_high = v(clk) gt half
let clk_rise = (clk_high[1,last] - clk_high[0,last - 1]) gt 0
let cmp_high = v(clk_cmp) gt half
let cmp_rise = (cmp_high[1,last] - cmp_high[0,last - 1]) gt 0
let en_low = v(en)[1,last] lt half

* WAKE-UP
meas tran t_en when v(en)=$&half rise=1 > /dev/null
meas tran t_ready when v(ready)=$&half rise=1 > /dev/null
meas tran t_release when v(rst_int)=$&half fall=1 > /dev/null
let ready_rise = clk_rise * (stamp gt t_en) * (stamp lt t_ready)
let ready_clocks = mean(ready_rise) * length(ready_rise)
let release_rise = clk_rise * (stamp gt t_en) * (stamp lt t_release)
let rst_release_clocks = mean(release_rise) * length(release_rise)

* POWER-DOWN
meas tran t_off when v(en)=$&half fall=1 > /dev/null
let t_pd_early = t_en - 10n
let t_pd_late = t_off + 5 * period
meas tran rst_early find v(rst_int) at=$&t_pd_early > /dev/null
meas tran rst_late find v(rst_int) at=$&t_pd_late > /dev/null
let rst_int_pd = (rst_early gt half) * (rst_late gt half)
let pd_rise = cmp_rise * en_low
let clk_cmp_pd_toggles = mean(pd_rise) * length(pd_rise)
let t_from = 20n + (ceil((t_off - 20n) / period) + 1) * period
let t_to = t_from + 4 * period
meas tran idd_pd avg i(vdd) from=$&t_from to=$&t_to > /dev/null
let ipd_ua = -idd_pd / 1u

* BITSTREAM
* dout, read just before each rising edge, must equal q at the falling edge before it.
let dout_errors = 0
let k = 0
while k < 6
  let t_fall = t_ready + 100n + k * period
  let t_read = t_fall + 80n
  meas tran q_then find v(q) at=$&t_fall > /dev/null
  meas tran dout_then find v(dout) at=$&t_read > /dev/null
  if (q_then gt half) ne (dout_then gt half)
    let dout_errors = dout_errors + 1
  end
  let k = k + 1
end

* FIGURES
echo "ready_clocks = $&ready_clocks"
echo "rst_release_clocks = $&rst_release_clocks"
echo "rst_int_pd = $&rst_int_pd"
echo "clk_cmp_pd_toggles = $&clk_cmp_pd_toggles"
echo "ipd_ua = $&ipd_ua"
echo "dout_errors = $&dout_errors"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
