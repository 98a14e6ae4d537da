* Five-bit binary-weighted current trim DAC with a half-unit source

* Steering pair, to tapo while sel is low and to tapd while selb is low
* Minimum length keeps the junctions on the buffer nodes small
.subckt trim_dac_steer vdd src tapd tapo sel selb
xsd tapd selb src vdd sg13_lv_pmos w=0.6u l=0.13u
xso tapo sel src vdd sg13_lv_pmos w=0.6u l=0.13u
.ends trim_dac_steer

.subckt trim_dac_inv vdd vss in out
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends trim_dac_inv

* A set bit steers its units to tapo and raises the tapo-side current.
* The half cell goes to tapd while half is high, lowering out_a by half an LSB in search 2,
* so that the averaged code rounds to nearest.
.subckt trim_dac vdd vss vbd tapd tapo half trim4 trim3 trim2 trim1 trim0

* Select lines
xi0 vdd vss trim0 sel0 trim_dac_inv
xi1 vdd vss trim1 sel1 trim_dac_inv
xi2 vdd vss trim2 sel2 trim_dac_inv
xi3 vdd vss trim3 sel3 trim_dac_inv
xi4 vdd vss trim4 sel4 trim_dac_inv
xih vdd vss half selh trim_dac_inv

* Bit sources, each one instance of the 2/10 unit with m set to its weight. The unit's
* 20 um2 gives a 1.6 % current sigma, which keeps the carry step within a quarter LSB at three
* sigma. Keep the unit's width and use m, because a single wide device has a different
* narrow-width threshold and breaks the ratio to the vbd diode. The kit divides the mismatch
* sigma by sqrt(m), so each bit draws once with the sigma of its area. The half unit has the
* same length, so that it tracks.
xu0 src0 vbd vdd vdd sg13_lv_pmos w=2u l=10u m=1
xu1 src1 vbd vdd vdd sg13_lv_pmos w=2u l=10u m=2
xu2 src2 vbd vdd vdd sg13_lv_pmos w=2u l=10u m=4
xu3 src3 vbd vdd vdd sg13_lv_pmos w=2u l=10u m=8
xu4 src4 vbd vdd vdd sg13_lv_pmos w=2u l=10u m=16
xuh srch vbd vdd vdd sg13_lv_pmos w=1u l=10u m=1

* One steering pair for each bit
xs0 vdd src0 tapd tapo sel0 trim0 trim_dac_steer
xs1 vdd src1 tapd tapo sel1 trim1 trim_dac_steer
xs2 vdd src2 tapd tapo sel2 trim2 trim_dac_steer
xs3 vdd src3 tapd tapo sel3 trim3 trim_dac_steer
xs4 vdd src4 tapd tapo sel4 trim4 trim_dac_steer
xsh vdd srch tapd tapo half selh trim_dac_steer

* Estimated wire loads of the source nodes, the select lines and the two long routes to the buffer
xwsrc4 src4 vss cparasitic c=16f
xwsrc3 src3 vss cparasitic c=8f
xwsrc2 src2 vss cparasitic c=4f
xwsrc1 src1 vss cparasitic c=2f
xwsrc0 src0 vss cparasitic c=1f
xwsrch srch vss cparasitic c=1f
xws4 sel4 vss cparasitic c=3f
xws3 sel3 vss cparasitic c=3f
xws2 sel2 vss cparasitic c=3f
xws1 sel1 vss cparasitic c=3f
xws0 sel0 vss cparasitic c=3f
xwsh selh vss cparasitic c=3f
xwtd tapd vss cparasitic c=30f
xwto tapo vss cparasitic c=30f

.ends trim_dac
