* trim_ctrl in d_cosim (Icarus), with bridges, kit cells and estimated route loads on the analog nodes

* The design is build/logic/trim_wrapper.vvp (make logic). Its input vector is
* din[14:0] = {clk, rst_n, start, cmp_out, use_fuse, fuse_code[4:0], wait_exp[4:0]} and
* its output vector dout[14:0] = {cmp_clk, swap, half, trim[4:0], code[4:0],
* done, fault}. d_cosim gives the first node of a bracket list to the MSB of the
* vector, so both lists below run from the MSB down to bit 0.

* The deck supplies param vdd and nodes vdd and vss. It should not include the
* standard-cell netlist again, which would draw one redefinition warning for each cell.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt trim_logic clk rst_n start cmp_out use_fuse fuse4 fuse3 fuse2 fuse1 fuse0 wexp4 wexp3 wexp2 wexp1 wexp0
+ cmp_clk swap half trim4 trim3 trim2 trim1 trim0 code4 code3 code2 code1 code0 done fault
+ vdd vss

* Inputs
* The logic reads cmp_out through a kit buffer, whose input stands in for the load of the
* logic's own input cell on the comparator's output inverter.
xbuf_cmp_out b_cmp_out cmp_out vdd vss sg13g2_buf_1
aadc [clk rst_n start b_cmp_out use_fuse fuse4 fuse3 fuse2 fuse1 fuse0 wexp4 wexp3 wexp2 wexp1 wexp0]
+ [d_clk d_rst_n d_start d_cmp_out d_use_fuse d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_wexp4 d_wexp3 d_wexp2 d_wexp1 d_wexp0]
+ trim_adc
.model trim_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* Controller
* ngspice lowers the case of the sim_args path, so the project path must have
* no capitals.
acosim [d_clk d_rst_n d_start d_cmp_out d_use_fuse d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_wexp4 d_wexp3 d_wexp2 d_wexp1 d_wexp0]
+ [d_cmp_clk d_swap d_half d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_fault] null trim_cosim
.model trim_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_wrapper.vvp"]

* Outputs to the analog pins, each through a kit buffer
adac [d_cmp_clk d_swap d_half d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [b_cmp_clk b_swap b_half b_trim4 b_trim3 b_trim2 b_trim1 b_trim0] trim_dac
xbuf_cmp_clk cmp_clk b_cmp_clk vdd vss sg13g2_buf_1
xbuf_swap swap b_swap vdd vss sg13g2_buf_1
xbuf_half half b_half vdd vss sg13g2_buf_1
xbuf_trim4 trim4 b_trim4 vdd vss sg13g2_buf_1
xbuf_trim3 trim3 b_trim3 vdd vss sg13g2_buf_1
xbuf_trim2 trim2 b_trim2 vdd vss sg13g2_buf_1
xbuf_trim1 trim1 b_trim1 vdd vss sg13g2_buf_1
xbuf_trim0 trim0 b_trim0 vdd vss sg13g2_buf_1

* Routes between the logic and the analog blocks, 5 fF each, estimated and not extracted
xwire_cmp_out cmp_out vss cparasitic c=5f
xwire_cmp_clk cmp_clk vss cparasitic c=5f
xwire_swap swap vss cparasitic c=5f
xwire_half half vss cparasitic c=5f
xwire_trim4 trim4 vss cparasitic c=5f
xwire_trim3 trim3 vss cparasitic c=5f
xwire_trim2 trim2 vss cparasitic c=5f
xwire_trim1 trim1 vss cparasitic c=5f
xwire_trim0 trim0 vss cparasitic c=5f

* Outputs to the fuse pins
aresult [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_fault]
+ [code4 code3 code2 code1 code0 done fault] trim_dac
* Bridge edges of 0.1 ns, near a flip-flop's own. With 1 ns edges the buffers' inputs sat between
* the rails longer, and a trim took about 5% more Newton iterations.
.model trim_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)

.ends trim_logic

xtrim_logic clk rst_n start cmp_out use_fuse fuse4 fuse3 fuse2 fuse1 fuse0 wexp4 wexp3 wexp2 wexp1 wexp0
+ cmp_clk swap half trim4 trim3 trim2 trim1 trim0 code4 code3 code2 code1 code0 done fault
+ vdd vss trim_logic
