* Bias generator from the 20 nA reference

.subckt bias vdd vss iref vbp vbd vfd_a vfd_b vbe vbf vbx

* Reference, eight units of 2.5 nA under eight cascode units, each unit two 0.15 x 10 um
* devices in series. Every copy is a whole number of units.
xmrc1 iref iref rc vss sg13_lv_nmos w=0.15u l=10u m=8
xmrc2 rc iref ir0 vss sg13_lv_nmos w=0.15u l=10u m=8
xmr1 ir0 ir0 ir1 vss sg13_lv_nmos w=0.15u l=10u m=8
xmr2 ir1 ir0 vss vss sg13_lv_nmos w=0.15u l=10u m=8

* Load and tail bias, 27.5 nA for each load-sized pMOS, where the levels were centred before.
* The cascode holds n1 at the reference diode's voltage. A plain copy, with its drain 0.7 V
* above the diode's, ran 16 to 40% high and moved with supply.
xn1c1 vbp iref nc vss sg13_lv_nmos w=0.15u l=10u m=11
xn1c2 nc iref n1 vss sg13_lv_nmos w=0.15u l=10u m=11
xn1a n1 ir0 n1m vss sg13_lv_nmos w=0.15u l=10u m=11
xn1b n1m ir0 vss vss sg13_lv_nmos w=0.15u l=10u m=11
xpbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u

* DAC unit bias, one reference unit through four unit-sized diodes, so each DAC unit carries
* 0.63 nA and the span at ss_cold clears 16 mV with margin. The cascode holds the copy's drain
* at the reference diode's voltage as for the load copy, so the DAC's current keeps its ratio to
* the loads' over temperature and supply.
xn2c1 vbd iref n2c vss sg13_lv_nmos w=0.15u l=10u
xn2c2 n2c iref n2 vss sg13_lv_nmos w=0.15u l=10u
xn2a n2 ir0 n2m vss sg13_lv_nmos w=0.15u l=10u
xn2b n2m ir0 vss vss sg13_lv_nmos w=0.15u l=10u
xpbd vbd vbd vdd vdd sg13_lv_pmos w=2u l=10u m=4

* Feedback drain supplies, each a replica of the Mn stack over a weaker Mfb. The replica of Mfb is a stack
* of two narrow devices, so vfd stays near or above fb up to 10 nA, where Mfb's drain overlap
* would otherwise drain fb. Each pixel draws its photocurrent from its own supply, so a bright
* pixel does not pull down the drain of its dark neighbour's Mfb.
xpfda vfd_a vbp vdd vdd sg13_lv_pmos w=1u l=4u
xnfda2 vfd_a vfd_a vfxa vss sg13_lv_nmos w=0.15u l=10u
xnfda3 vfxa vfd_a vfma vss sg13_lv_nmos w=0.15u l=10u
xnfda1 vfma vfma vfna vss sg13_lv_nmos w=0.15u l=10u
xnfda4 vfna vfma vfoa vss sg13_lv_nmos w=0.15u l=10u
xnfda5 vfoa vfma vfpa vss sg13_lv_nmos w=0.15u l=10u
xnfda0 vfpa vfma vss vss sg13_lv_nmos w=0.15u l=10u
xpfdb vfd_b vbp vdd vdd sg13_lv_pmos w=1u l=4u
xnfdb2 vfd_b vfd_b vfxb vss sg13_lv_nmos w=0.15u l=10u
xnfdb3 vfxb vfd_b vfmb vss sg13_lv_nmos w=0.15u l=10u
xnfdb1 vfmb vfmb vfnb vss sg13_lv_nmos w=0.15u l=10u
xnfdb4 vfnb vfmb vfob vss sg13_lv_nmos w=0.15u l=10u
xnfdb5 vfob vfmb vfpb vss sg13_lv_nmos w=0.15u l=10u
xnfdb0 vfpb vfmb vss vss sg13_lv_nmos w=0.15u l=10u

* Element replica sink bias, four DAC unit currents into four stacks, so each pixel's sink carries 0.6 nA
xpr vbe vbd vdd vdd sg13_lv_pmos w=2u l=10u m=4
xnr1 vbe vbe r1 vss sg13_lv_nmos w=0.3u l=10u m=4
xnr2 r1 vbe r2 vss sg13_lv_nmos w=0.3u l=10u m=4
xnr3 r2 vbe r3 vss sg13_lv_nmos w=0.3u l=10u m=4
xnr4 r3 vbe vss vss sg13_lv_nmos w=0.3u l=10u m=4

* Follower sink bias, one vbp copy into ten diode stacks of the sink's size, so each pixel's
* tracking sink carries a tenth of it
xpbf vbf vbp vdd vdd sg13_lv_pmos w=1u l=4u
xnbf1 vbf vbf bf1 vss sg13_lv_nmos w=1u l=10u m=10
xnbf2 bf1 vbf vss vss sg13_lv_nmos w=1u l=10u m=10

* Flat level for the second follower sinks. A thick-oxide nMOS diode less a thin-oxide pMOS diode
* in its own well gives vbx of 191 to 228 mV over process and temperature, because the two
* thresholds move together. Four DAC units feed the diode and one element replica sink unit
* (0.6 nA) draws the pMOS current.
xpx vx vbd vdd vdd sg13_lv_pmos w=2u l=10u m=4
xhx vx vx vss vss sg13_hv_nmos w=4u l=10u
xpy vx vbx vbx vx sg13_lv_pmos w=1u l=4u
xny1 vbx vbe y1 vss sg13_lv_nmos w=0.3u l=10u
xny2 y1 vbe y2 vss sg13_lv_nmos w=0.3u l=10u
xny3 y2 vbe y3 vss sg13_lv_nmos w=0.3u l=10u
xny4 y3 vbe vss vss sg13_lv_nmos w=0.3u l=10u

* Estimated wire loads
xwbp vbp vss cparasitic c=20f
xwbd vbd vss cparasitic c=20f
xwfda vfd_a vss cparasitic c=20f
xwfdb vfd_b vss cparasitic c=20f
xwbe vbe vss cparasitic c=20f
xwbf vbf vss cparasitic c=20f
xwbx vbx vss cparasitic c=20f

.ends bias
