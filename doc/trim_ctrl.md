# Trim controller

The trim controller (rtl/trim_ctrl.sv) trims the offset between out_a and out_b at production test. It runs two 5-bit successive-approximation searches on the DAC code through the comparator, the second with the comparator inputs swapped, and keeps the rounded mean of the two results. The mean cancels the comparator's own offset. In mission mode the DAC code comes from the fuses instead. The controller runs on the 10 kHz test clock.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 10 kHz clock, at least 40% duty |
| rst_n | in | asynchronous reset, active low |
| start | in | asynchronous, a rising edge begins a trim |
| wait_exp[4:0] | in | settling wait of 2^wait_exp clocks before search 1, read at the start edge |
| cmp_out | in | comparator decision, 1 when the + input is above the − input |
| use_fuse | in | mission mode, trim follows fuse_code |
| fuse_code[4:0] | in | code from the fuses |
| cmp_clk | out | comparator clock, high evaluates |
| swap | out | high during search 2, puts out_b on the comparator's + input |
| half | out | high during search 2, switches in the half-unit DAC cell |
| trim[4:0] | out | DAC code |
| code[4:0] | out | result of the last trim, for the fuses |
| done | out | asserted when a trim has finished, until the next start edge |
| fault | out | asserted with done when either search ended at code 0 or 31 |

| Parameter | Default | Function |
|---|---|---|
| VOTES | 5 | comparator decisions per bit, odd, chosen from the noise below |
| HIGH_MEANS_CLEAR | 1 | cmp_out = 1 with swap low means the code is too high |

After reset every output is 0, trim included.

## Operation

A rising edge of start passes a two-flop synchroniser and an edge detector. It clears done and fault, sets trim to 16 and starts the wait of 2^wait_exp clocks, which lets the adaptive nodes settle. The trim benches use wait_exp = 3.

Search 1 runs with swap low, MSB first. For each bit we set the trial code, leave one clock for settling and then pulse cmp_clk VOTES times, one decision a clock. If the majority of cmp_out is 1 the code is too high and the bit is cleared, otherwise it is kept. Search 2 repeats this with swap and half high and the decision inverted, since a 1 now means that out_b is above out_a.

With c1 and c2 the codes of the two searches, the result is code = (c1 + c2 + 1) >> 1. It goes to trim and code, swap and half return low, cmp_clk stops and done rises. fault is set when c1 or c2 is 0 or 31.

The half cell must lower out_a by half an LSB, which moves the balance point of search 2 up by half a code. If x0 is the ideal code and v the comparator offset in LSB, the searches end at c1 = floor(x0 + v) and c2 = floor(x0 − v + 0.5). With v = 0 the result is x0 rounded to the nearest code, and any v that keeps both searches off the rails leaves at most one LSB of error. A half cell of the other sign would make the result round down.

### Special cases

| Event | Response |
|---|---|
| start held high until done | one trim, done stays high, the next trim needs start to go low first |
| start held high through reset | ignored until start has gone low |
| start edge during a trim | the trim is abandoned and a new one begins |
| rst_n low during a trim | the trim is abandoned, all outputs return to 0 |
| use_fuse high | trim = fuse_code at once while rst_n is high, the sequencer goes idle two clocks later and ignores start, code, done and fault keep their values |
| rst_n low with use_fuse high | trim is 0 until rst_n rises, so that no output follows the fuse pins in reset |

## Comparator clock and sampling

cmp_clk comes from a latch-based clock gate. The enable is latched while clk is low, so cmp_clk carries only whole high phases of clk and cannot glitch. The controller samples cmp_out on the falling edge of clk, the same edge that ends the cmp_clk pulse. The SR latch in the comparator holds the decision through the reset phase, so each decision is read 50 us after the cmp_clk edge that produced it and 50 us before the next evaluation. This gap is the high time of clk, which is why clk needs at least 40% duty.

A trial code reaches trim one full clock period (100 us) before the first cmp_clk rise of its bit. swap and half change together with the first trial of search 2 and get the same 100 us.

## Timing

We count clocks from the first rising clk edge after start rises.

| Step | Clocks |
|---|---|
| synchroniser and edge detection | 3 |
| wait | 2^wait_exp |
| one bit, settling and VOTES decisions | VOTES + 1 |
| two searches of 5 bits | 10 (VOTES + 1) |
| total | 3 + 2^wait_exp + 10 (VOTES + 1) |

At VOTES = 5 and wait_exp = 3 done rises 71 clocks (7.1 ms) after start, with 50 cmp_clk pulses. The trim bench at tt reads done 7.35 ms into the run, 7.05 ms after its start pulse, and the trim benches end at 8 ms.

## Production wait

The adaptive nodes take minutes to settle after power-up, and a trim started earlier would null an offset that is still moving. The power-up run (`make powerup`, benches/powerup.sp) ramps vdd in 1 ms at 27 C with 1 nA on both pixels and the pins idle, and runs 600 s. At zero supply the operating point already has the photocurrent flowing, which leaves fb about 0.36 V below vss. Each pixel output then waits high while the element's saturated branch charges fb, about 4 mV/s at ss, and falls to its level once the loop takes over.

| Run | Corner | Output within 0.2 mV of its final value after |
|---|---|---|
| `make powerup` | tt, 1.2 V, 27 C | 33.8 s |
| `signoff sim signoff/rodeye_pair.toml powerup --corner ss_cold --samples 0 --at temp=27` | ss, 1.14 V, 27 C | 140 s |

Both runs simulate the extracted core on commit 65bd79e. Without mismatch the two outputs move together, so their difference settles sooner (106 s at ss) and tells less. We therefore size the wait from each output. The production value is wait_exp = 23, which gives 2^23 clocks or 839 s at 10 kHz, 6.0 times the ss figure. It was chosen when the ss figure was 256 s, before the light-range changes to the pixel, and 2^22 clocks (419 s, 3.0 times) would now do. We have kept 23 until the preset input is built, since the charging current follows the element's spread and the supply. ff at 27 C and mismatch samples were not run. The trim benches start from the operating point and keep wait_exp = 3. The wait is long because fb charges through the element alone. A switch that presets fb would shorten it, at the cost of a device and its leakage on fb.

## Number of votes

The noise bench (benches/noise.sp) runs .noise on out_a − out_b at the comparator input with 1 nA on both pixels and each photodiode's shot noise of 2qI added, since the bench's current source is silent. It also prints the LSB of the 15 to 16 step, the smallest step near the balance point. We split the noise at 60 Hz. The votes of a bit are 100 us apart, so they average only noise well above 1 kHz. Noise from 60 Hz to about 1 kHz is shared by the five votes of a bit. The part below 60 Hz stays nearly constant over the 7 ms of a trim, so it shifts every decision of both searches alike.

| Corner | LSB (mV) | Noise, 0.01 Hz to 10 MHz (mV rms) | Below 60 Hz (mV rms) | Above 60 Hz (mV rms) | Votes by the rule below |
|---|---|---|---|---|---|
| tt | 1.42 | 1.07 | 0.67 | 0.83 | 4.28 |
| ss_cold | 1.31 | 1.03 | 0.68 | 0.77 | 4.35 |
| ff_hot | 1.76 | 1.09 | 0.61 | 0.91 | 3.34 |

Near the balance point a majority of N decisions, each with Gaussian noise of sigma σ, decides like one decision with σ √(π/2N). The rounded mean of the two searches divides that by √2. For the noise above 60 Hz to move the code by less than a quarter LSB at one sigma, N would have to be at least 4π (σ/LSB)². This rule assumes a new noise value at every vote, which holds only for the noise well above 1 kHz, so five votes reduce the noise above 60 Hz by less than the rule says. VOTES is 5 because ss_cold gives 4.35 by the rule. The figures come from `make noise` (the noise bench at each corner, without mismatch) on the extracted core on commit 65bd79e. On commit f2c64d6 the rule gave 4.29 at tt, and 6.8 before that, when VOTES was 7.

The part below 60 Hz is 0.67 mV rms (0.47 LSB) at tt and no number of votes reduces it, because the trim stores the noise of its own moment in the code. It is the largest noise term of the trimmed offset. The comparator's own noise is not in the .noise run, because the clocked latch has no small-signal operating point. The votes also set the CPU time of every whole-circuit trim, which the section on run time gives.

### Trim under shot noise

The trim_noise bench (benches/trim_noise.sp) runs the same whole-circuit trim at tt with a seeded trrandom current source beside each photodiode. Each source holds Gaussian values for 5 us with a sigma of 5.66 pA, which gives a flat density of 2qI at 1 nA up to about 88 kHz and a new value for every decision. A hold of 1 us gave the same density to 440 kHz at twice the CPU time. The two sources draw independent values. The bench's sources carry the photodiodes' shot noise alone, so the devices' own noise, most of the noise bench's figure, is not in that trim. Its stretch row, trim_noise, holds the residual to the 2 mV of the trim row. The README gives its figure from the last CI run.

## Run time of a trim

A whole-circuit trim at tt with the extracted core took 72 s of CPU in one run of `signoff sim signoff/rodeye_pair.toml trim --corner tt --samples 0` on commit 65bd79e, beside other jobs on the machine, within the aim of 100 s. On commit 6ca2795 the same command took 105 s, and 141 and 152 s on commit 501a37d with nothing else running, before the follower. The follower and its sink added four devices and one MIM capacitor a pixel, the bias cell 15 devices, and the larger divider 108 capacitor units. Two votes fewer (VOTES = 5, from the noise bench) and the shorter run (8 ms instead of 10 ms, since done now rises at 7.35 ms) paid for them. We have not traced why the light-range changes made the trim faster, though they removed one follower device a pixel and shrank C_comp.

We profiled one run with `rusage all` before the follower, in a copy of the trim deck on commit 4e1fb06. It took 14,906 accepted and 3,257 rejected time points, 64,135 Newton iterations and 183 s of transient analysis, of which 158 s went to loading the matrix, that is to evaluating the PSP models of about 220 devices. A clock period without a comparator decision takes about 38 time points and one with a decision about 175, most of them in the 100 ns after each clock edge, where the kit buffer, the StrongARM stage and the latch switch. The time therefore follows the number of decisions and the number of devices, and the matrix solve is only 7% of it.

| Attempt, before the follower | Time points | CPU (s) | Kept |
|---|---|---|---|
| the run above | 14,906 | 184 | yes |
| the 638 capacitor units of the extracted core merged into one instance for each pair of nets | 14,903 | 181 | no, no gain |
| truncation tolerance twice ngspice's default (xtrtol = 14) | 12,440 | 169 | no |
| truncation tolerance four times the default (xtrtol = 30) | 10,257 | 149 | no |

Both looser truncation tolerances left the code at 15 and moved the residual by less than 0.4 uV, but they give up accuracy on every clocked bench, so we kept the default. The attempts ran two at a time on the same machine, so their CPU times carry a few percent of load. The earlier savings (7 votes instead of 15, one instance for each DAC bit, short logic edges, gear with a 50 us step limit) are in doc/design_failures.rst.

## Co-simulation

The whole-circuit benches run the controller in ngspice through d_cosim and Icarus. benches/logic/trim_wrapper.sv packs the ports into one input and one output vector, takes the fuse code as bench inputs and adds a bench-only power-on reset. `make logic` compiles it to build/logic/trim_wrapper.vvp. benches/include/trim_logic.inc instantiates it, lists the bit order of both vectors and drives the analog pins through sg13g2_buf_1 cells.

The drift bench needs the controller in several analyses of one ngspice run, and an Icarus design cannot restart in a second analysis. `make logic` therefore also builds the same wrapper with Verilator through ngspice's vlnggen script (build/logic/trim_wrapper.so) and writes an include for it from trim_logic.inc. The co-simulation passes only input changes, so that bench raises use_fuse and the fuse inputs 0.1 ms into each analysis.

ngspice lowers the case of the sim_args path, so the project path must not contain capitals. The eight kit buffers set the CPU time of a co-simulated trim. With the behavioural stand-in in tests/cases/logic_standin.sp, 20 ms take about 20 s with them and 0.6 s without them.

## Synthesis

The RTL has 75 flip-flops, one of them on the falling edge of clk for the sampling, and the clock-gate latch (yosys after proc). The stock flow's netlist has 74, since synthesis merges half into swap, which always hold the same value. cmp_clk leaves as a gated copy of clk, so the flow declares it as a generated clock. doc/flow.md describes the flow and its figures.
