rodeye-pair comparator trip point for the model, a slow ramp of the difference with swap low

* rodeye/model_bench.py puts the corner's header, the cells and the supply ahead of this body
* and sets param common to the buffered output level at 1 nA.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4 itl1=500

xcmp vdd vss in_a in_b swap clk out comparator
.nodeset v(xcmp.q)=0 v(xcmp.q_b)={vdd}
.ic v(xcmp.q)=0 v(xcmp.q_b)={vdd}

* 100 kHz clock through a kit buffer, high in the second half of each period
vclk clks 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
xclk clk clks vdd vss sg13g2_buf_1
vswap swaps 0 0
rswap swaps swap 1k

* in_a ramps from 1 mV below in_b to 1 mV above it over 64 decisions
vina ina 0 pwl(0 {common - 1m} 640u {common + 1m})
rina ina in_a 1k
vinb inb 0 {common}
rinb inb in_b 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(in_a) v(in_b)
tran 1u 640u 0 1u
wrdata comparator.txt v(out) v(in_a) v(in_b)
.endc
.end
