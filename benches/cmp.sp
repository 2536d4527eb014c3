cmp testbench: StrongArm resolution, retimed q edges against input size, decisions, supply current

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
Rclk clk_src clk 50

* POWER-DOWN
* The comparator leaves power-down 10 ns before the first clock edge, so the first decisions read
* come from a comparator just released.
Vpd pd_src 0 PWL(0 {vdd} 9n {vdd} 10n 0)
Vpdb pdb_src 0 PWL(0 0 9n 0 10n {vdd})
Rpd pd_src pd 50
Rpdb pdb_src pdb 50

* INPUTS
* Each new differential input arrives 20 ns after a rising clock edge, as it does
* behind the DACs in the loop, and is decided at the next edge. Sequence in mV:
* -50 (warm-up), 1, -1, 300, -300, 1, -1, 300, -300, 10, -10, 100, -100, 1, -1
Vcm cm 0 {vdd/2}
Vinp inp_src cm PWL(0n -25m 40n -25m 41n 0.5m 235.312n 0.5m 236.312n -0.5m 430.625n -0.5m 431.625n 150m
+ 625.938n 150m 626.938n -150m 821.25n -150m 822.25n 0.5m 1016.56n 0.5m 1017.56n -0.5m 1211.88n -0.5m
+ 1212.88n 150m 1407.19n 150m 1408.19n -150m 1602.5n -150m 1603.5n 5m 1797.81n 5m 1798.81n -5m
+ 1993.12n -5m 1994.12n 50m 2188.44n 50m 2189.44n -50m 2383.75n -50m 2384.75n 0.5m 2579.06n 0.5m
+ 2580.06n -0.5m)
Vinn inn_src cm PWL(0n 25m 40n 25m 41n -0.5m 235.312n -0.5m 236.312n 0.5m 430.625n 0.5m 431.625n -150m
+ 625.938n -150m 626.938n 150m 821.25n 150m 822.25n -0.5m 1016.56n -0.5m 1017.56n 0.5m 1211.88n 0.5m
+ 1212.88n -150m 1407.19n -150m 1408.19n 150m 1602.5n 150m 1603.5n -5m 1797.81n -5m 1798.81n 5m
+ 1993.12n 5m 1994.12n -50m 2188.44n -50m 2189.44n 50m 2383.75n 50m 2384.75n -0.5m 2579.06n -0.5m
+ 2580.06n 0.5m)
Rinp inp_src inp 2k
Rinn inn_src inn 2k

XDUT vdd vss clk inp inn q qb qd pd pdb cmp

* TOP-LEVEL LOADS
* Each of q and qb drives one switch gate in DAC1 (W=2) and one in DAC2 (W=1) and 50 fF of wire,
* and qd drives the sequencer's dout flop, kept as its D pin capacitance.
Cwq q 0 50f
Cwqb qb 0 50f
XLQ1 vss q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ2 vss q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQB1 vss qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQB2 vss qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwqd qd 0 20f
Cpin_qd qd 0 1.973f

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qb) v(xdut.sp) v(xdut.sn) i(vdd) v(xdut.vdd)
tran 5p 2.95u 0 20p

let period = 195.3125n
let half = v(vdd)[0] / 2
let split = v(xdut.sp) - v(xdut.sn)

* DECISION TABLE
* size: input in mV per cycle, sign: 1 where q must end high
let size = vector(15)
let sign = vector(15) * 0
let size[1] = 1
let size[2] = 1
let size[3] = 300
let size[4] = 300
let size[5] = 1
let size[6] = 1
let size[7] = 300
let size[8] = 300
let size[9] = 10
let size[10] = 10
let size[11] = 100
let size[12] = 100
let size[13] = 1
let size[14] = 1
let sign[1] = 1
let sign[3] = 1
let sign[5] = 1
let sign[7] = 1
let sign[9] = 1
let sign[11] = 1
let sign[13] = 1

* PER-CYCLE MEASURES
* Every measure is preset to 1 s before it runs, so one that finds nothing shows
* up as a huge figure instead of keeping the previous cycle's value.
let t_resolve = 0
let t_q_small = 0
let t_q_large = 0
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let errors = 0

* FIRST DECISION
* The -50 mV warm-up is decided 10 ns after pd falls. Its level counts with the errors, and its
* edge is left out of the timing.
let t_clk = 1
meas tran t_clk when v(clk)=$&half rise=1 from=10n to=160n > /dev/null
let t_check = t_clk + period - 5n
let q_end = -1
let qb_end = -1
meas tran q_end find v(q) at=$&t_check > /dev/null
meas tran qb_end find v(qb) at=$&t_check > /dev/null
if q_end > half
  let errors = errors + 1
end
if qb_end < half
  let errors = errors + 1
end

let k = 1
while k < 15
  let t_from = 20n + k * period - 10n
  let t_to = t_from + 150n
  let t_clk = 1
  meas tran t_clk when v(clk)=$&half rise=1 from=$&t_from to=$&t_to > /dev/null
  let t_late = t_clk + 60n

  let t_split = 1
  let t_edge = 1
  if sign[k] > 0
    meas tran t_split when split=$&half rise=1 from=$&t_clk to=$&t_late > /dev/null
    meas tran t_edge when v(q)=$&half rise=1 from=$&t_clk to=$&t_late > /dev/null
    let rise_min = min(rise_min, t_edge - t_clk)
    let rise_max = max(rise_max, t_edge - t_clk)
  else
    meas tran t_split when split=-$&half fall=1 from=$&t_clk to=$&t_late > /dev/null
    meas tran t_edge when v(q)=$&half fall=1 from=$&t_clk to=$&t_late > /dev/null
    let fall_min = min(fall_min, t_edge - t_clk)
    let fall_max = max(fall_max, t_edge - t_clk)
  end
  if size[k] eq 1
    let t_resolve = max(t_resolve, t_split - t_clk)
    let t_q_small = max(t_q_small, t_edge - t_clk)
  end
  if size[k] eq 300
    let t_q_large = max(t_q_large, t_edge - t_clk)
  end

  let t_check = t_clk + period - 5n
  let q_end = -1
  let qb_end = -1
  meas tran q_end find v(q) at=$&t_check > /dev/null
  meas tran qb_end find v(qb) at=$&t_check > /dev/null
  if (q_end > half) ne (sign[k] > 0)
    let errors = errors + 1
  end
  if (qb_end > half) eq (sign[k] > 0)
    let errors = errors + 1
  end
  let k = k + 1
end

* FIGURES
let t_resolve_1mv_ns = t_resolve / 1n
let t_q_1mv_ns = t_q_small / 1n
let t_q_300mv_ns = t_q_large / 1n
let q_spread_ps = max(rise_max - rise_min, fall_max - fall_min) / 1p
let t_start = 20n + period
let t_stop = 20n + 15 * period
meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_stop > /dev/null
let icmp_ua = -idd_avg / 1u

* RAIL AND PARK
* The header's width trades its leakage in power-down against the switched rail's drop while the
* comparator runs. q and qb must stay parked low in power-down.
let rail_min = 0
let q_pd = 1
let qb_pd = 1
meas tran rail_min min v(xdut.vdd) from=20n to=$&t_stop > /dev/null
meas tran q_pd max v(q) from=1n to=9n > /dev/null
meas tran qb_pd max v(qb) from=1n to=9n > /dev/null
let rail_drop_mv = (v(vdd)[0] - rail_min) / 1m
let park_mv = max(q_pd, qb_pd) / 1m
echo "t_resolve_1mv_ns = $&t_resolve_1mv_ns"
echo "t_q_1mv_ns = $&t_q_1mv_ns"
echo "t_q_300mv_ns = $&t_q_300mv_ns"
echo "q_spread_ps = $&q_spread_ps"
echo "icmp_ua = $&icmp_ua"
echo "errors = $&errors"
echo "rail_drop_mv = $&rail_drop_mv"
echo "park_mv = $&park_mv"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
