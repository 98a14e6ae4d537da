* rodeye-pair top level

.include core.spice
.include bias.spice
.include trim_dac.spice
.include comparator.spice

* The pair with its four loop-break points as ports. src_a and src_b join pd_a and pd_b, and
* fbk_a and fbk_b join out_a and out_b, in rodeye_pair below. The loop testbench opens them.
.subckt rodeye_pair_open vdd vss iref pd_a pd_b src_a src_b out_a out_b fbk_a fbk_b cmp_clk swap half
+ trim4 trim3 trim2 trim1 trim0 cmp_out

xbias vdd vss iref vbp vbd vfd_a vfd_b vbe vbf vbx bias
xcore vdd vss pd_a pd_b src_a src_b out_a out_b fbk_a fbk_b tapd_a tapd_b vbp vfd_a vfd_b vbe vbf vbx core

* Trim DAC on buffer A
xdac_a vdd vss vbd tapd_a out_a half trim4 trim3 trim2 trim1 trim0 trim_dac

* Mid-scale copy on buffer B, code 01111 with half low, so both mirrors carry the same current
* and both outputs the same switch junctions
xdac_b vdd vss vbd tapd_b out_b vss vss vdd vdd vdd vdd trim_dac

xcmp vdd vss out_a out_b swap cmp_clk cmp_out comparator

* Estimated wire loads of the routes between blocks
xwouta out_a vss cparasitic c=15f
xwoutb out_b vss cparasitic c=15f
xwvbp vbp vss cparasitic c=30f
xwvfda vfd_a vss cparasitic c=30f
xwvfdb vfd_b vss cparasitic c=30f
xwvbe vbe vss cparasitic c=30f
xwvbf vbf vss cparasitic c=30f
xwvbx vbx vss cparasitic c=30f

.ends rodeye_pair_open

.subckt rodeye_pair vdd vss iref pd_a pd_b out_a out_b cmp_clk swap half trim4 trim3 trim2 trim1 trim0 cmp_out
xopen vdd vss iref pd_a pd_b pd_a pd_b out_a out_b out_a out_b cmp_clk swap half trim4 trim3 trim2 trim1 trim0
+ cmp_out rodeye_pair_open
.ends rodeye_pair
