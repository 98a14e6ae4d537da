* Matched core: both photoreceptors and both buffers

* The core is drawn (layout/), and its extraction supplies the wire loads, so the schematics
* below carry none.

.include photoreceptor.spice
.include buffer.spice

* src_a, src_b and fbk_a, fbk_b are loop-break points, joined to pd and out at the top level
.subckt core vdd vss pd_a pd_b src_a src_b out_a out_b fbk_a fbk_b tapd_a tapd_b vbp vfd_a vfd_b vbe vbf vbx
xpa vdd vss pd_a src_a pix_a vbp vfd_a vbe vbf vbx photoreceptor
xpb vdd vss pd_b src_b pix_b vbp vfd_b vbe vbf vbx photoreceptor
xba vdd vss pix_a out_a fbk_a tapd_a vbp buffer
xbb vdd vss pix_b out_b fbk_b tapd_b vbp buffer
.ends core
