* Unity-gain buffer, five-transistor OTA with a pMOS input pair

* in is the pixel output, out is both the OTA output and the mirror's output-side tap.
* fbk is the inverting input, joined to out at the top level and broken only by the loop testbench.
* The photoreceptor output sits between about 0.15 V (ff, 70 C) and 0.79 V (ss, 0 C), low for an
* nMOS pair's input range, so the pair is pMOS. Above about 0.7 V at ss, 0 C the tail leaves
* saturation (57 mV at 0.75 V input and 1.14 V), and the buffer still follows within 1.3 mV.
.subckt buffer vdd vss in out fbk tapd vbp

* Tail, two load-sized devices of 27.5 nA from the bias cell
xmt1 tail vbp vdd vdd sg13_lv_pmos w=1u l=4u
xmt2 tail vbp vdd vdd sg13_lv_pmos w=1u l=4u

* Input pair, 36 um2 each, drawn common-centroid. W/L of 4 keeps it in weak inversion with a low
* V_SG, which leaves the tail about 4 U_T of headroom at 0.7 V input, 1.14 V and ss, 0 C.
* L of 3 um keeps the pair's output conductance well below the mirror's.
* Two fingers each, since the kit's PCell draws at most 10 um a finger.
xm1 tapd in tail vdd sg13_lv_pmos w=12u l=3u ng=2
xm2 out fbk tail vdd sg13_lv_pmos w=12u l=3u ng=2

* Mirror, each side a self-cascoded pair with a common gate. The lower device is 20 um2, since in
* weak inversion its mismatch reaches the input one to one, and narrow, since narrow long nMOS
* shows the least drain-induced threshold shift. The wide upper device holds the lower one's
* drain still, which cuts the mirror's output conductance more than tenfold. A single long
* nMOS in this kit has an Early voltage near 2 V in weak inversion. The 20 um length is two
* 10 um devices in series, the longest that the kit's PCell draws.
xmdc tapd tapd xd vss sg13_lv_nmos w=10u l=1u
xmd xd tapd xds vss sg13_lv_nmos w=1u l=10u
xmds xds tapd vss vss sg13_lv_nmos w=1u l=10u
xmoc out tapd xo vss sg13_lv_nmos w=10u l=1u
xmo xo tapd xos vss sg13_lv_nmos w=1u l=10u
xmos xos tapd vss vss sg13_lv_nmos w=1u l=10u

* Load capacitor, equal on both buffers, shrinks comparator kickback and its imbalance
xcl1 out vss cap_cmim w=26u l=26u

.ends buffer
