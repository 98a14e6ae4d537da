* The pair, as the benches see it

.include ../../circuits/rodeye_pair.spice

xdut vdd vss iref pd_a pd_b out_a out_b cmp_clk swap half trim4 trim3 trim2 trim1 trim0 cmp_out rodeye_pair

* The SR latch has no preferred state at the operating point. Start it with cmp_out low, as after
* a decision that out_a is below out_b, so that it does not rest at its metastable point.
* The nodeset serves operating points and the initial condition serves transients.
.nodeset v(xdut.xopen.xcmp.q)=0 v(xdut.xopen.xcmp.q_b)={vdd}
.ic v(xdut.xopen.xcmp.q)=0 v(xdut.xopen.xcmp.q_b)={vdd}

* Start the pixel outputs mid-range. With the follower's bulk on out, the operating point at
* ss_cold sometimes failed every gmin and source step without this guess.
.nodeset v(xdut.xopen.xcore.pix_a)=0.5 v(xdut.xopen.xcore.pix_b)=0.5
