* Bias generator from the 20 nA reference

.subckt bias vdd vss iref vbp vbd vfd vbe

* Reference, eight long units of 2.5 nA, so every copy is a whole number of units
xmr iref iref vss vss sg13_lv_nmos w=1u l=10u m=8

* Load and tail bias, nominally 20 nA for each load-sized pMOS. xn1's drain sits about 0.7 V
* above its diode's, which raises the copies to about 28 nA at tt (operating point at 1 nA).
xn1 vbp iref vss vss sg13_lv_nmos w=1u l=10u m=8
xpbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u

* DAC unit bias, 2.5 nA through five unit-sized diodes, so each DAC unit carries 0.5 nA and the span at ss_cold clears 16 mV
xn2 vbd iref vss vss sg13_lv_nmos w=1u l=10u
xpbd vbd vbd vdd vdd sg13_lv_pmos w=2u l=10u m=5

* Feedback drain supply, a replica of Mn over a weaker Mfb at 20 nA. The replica of Mfb is a
* stack of two narrow devices, so vfd stays near or above fb up to 10 nA, where Mfb's drain
* overlap would otherwise drain fb.
xpfd vfd vbp vdd vdd sg13_lv_pmos w=1u l=4u
xnfd2 vfd vfd vfx vss sg13_lv_nmos w=0.15u l=10u
xnfd3 vfx vfd vfm vss sg13_lv_nmos w=0.15u l=10u
xnfd1 vfm vfm vfn vss sg13_lv_nmos w=0.15u l=10u
xnfd0 vfn vfm vss vss sg13_lv_nmos w=0.15u l=10u

* Element replica sink bias, five DAC unit currents into four stacks, so each pixel's sink carries 0.6 nA
xpr vbe vbd vdd vdd sg13_lv_pmos w=2u l=10u m=5
xnr1 vbe vbe r1 vss sg13_lv_nmos w=0.3u l=10u m=4
xnr2 r1 vbe r2 vss sg13_lv_nmos w=0.3u l=10u m=4
xnr3 r2 vbe r3 vss sg13_lv_nmos w=0.3u l=10u m=4
xnr4 r3 vbe vss vss sg13_lv_nmos w=0.3u l=10u m=4

* Estimated wire loads
xwbp vbp vss cparasitic c=20f
xwbd vbd vss cparasitic c=20f
xwfd vfd vss cparasitic c=20f
xwbe vbe vss cparasitic c=20f

.ends bias
