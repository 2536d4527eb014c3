dac1 output current noise with the bias block as its reference

* SUPPLY AND CONTROLS (steady, q held high)
* The ac 1 only gives .noise an input source.
Vs vdd 0 dc {vdd} ac 1
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vq q 0 {vdd}
Vqb qb 0 0

* BIAS AND LOADS
Xb vdd 0 pd pdb ib1 ib2 id1 id2 vcm ok bias
XLB1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cvcm vcm 0 10p
Xd1 vdd 0 pd pdb id1 q qb o1p o1n dac1
Xd2 vdd 0 pd pdb id2 q qb o2p o2n dac2
Vo1p o1p 0 {vdd/2}
Vo1n o1n 0 {vdd/2}
Vo2p o2p 0 {vdd/2}
Vo2n o2n 0 {vdd/2}

* DIFFERENTIAL CURRENT TIMES R1 (100 kOhm)
H1p n1 0 Vo1p 1e5
H1n nr n1 Vo1n -1e5

.control
set num_threads=1
option sparse
op
let iop = -i(vo1p)
noise v(nr) Vs dec 40 10 20k

setplot noise1
let df = abs(frequency-1000)
let sel = df eq vecmin(df)
let n1k = vecmax(onoise_spectrum*sel)
setplot noise2

let dac1_noise_1k_nv = noise1.n1k*1e9
let dac1_noise_uv = onoise_total*1e6
let dac1_op_ua = op1.iop*1e6
echo "dac1_noise_1k_nv = $&dac1_noise_1k_nv"
echo "dac1_noise_uv = $&dac1_noise_uv"
echo "dac1_op_ua = $&dac1_op_ua"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
