* Adaptive logarithmic photoreceptor, one pixel

* src is Mfb's source, joined to pd at the top level. It is a port of its own so that a
* testbench can break the loop there.
.subckt photoreceptor vdd vss pd src out vbp vfd vbe vbf vbx

* Amplifier
* Four narrow devices at the PCell's maximum length of 10 um in series, with all gates on pd. The
* low W/L runs the stack near moderate inversion and lifts pd, and with it every level of the
* pixel, by 65 to 75 mV against a stack of two, so that the pixel output stays above 150 mV at
* ff, 70 C, 30 pA, where the buffer's mirror and the sinks need it.
xmn1 amp pd mn1 vss sg13_lv_nmos w=0.15u l=10u
xmn2 mn1 pd mn2 vss sg13_lv_nmos w=0.15u l=10u
xmn3 mn2 pd mn3 vss sg13_lv_nmos w=0.15u l=10u
xmn4 mn3 pd vss vss sg13_lv_nmos w=0.15u l=10u
* 27.5 nA load from vbp, long for output resistance, and 16 um2 so its mismatch adds about 2 mV
* to the untrimmed offset
xml amp vbp vdd vdd sg13_lv_pmos w=2u l=8u

* Level-shifting follower
* Drives out one V_GS below amp, so that the stack stays saturated at ff, 70 C. It sits in an
* isolated p-well with its bulk on out. With the bulk on vss its body effect added about 60 mV to
* the shift at ss, 0 C, where out is highest, and the amp window could not hold from 30 pA to
* 10 nA. The netlist has no isolbox device, since the sign-off LVS cannot read one, so the
* well's junctions to vdd are left out. The well bench adds them to one schematic pixel, and out
* moves by at most 0.03 mV.
xmf1 vdd amp out out sg13_lv_nmos w=0.6u l=10u
* Two sinks, each two long devices in series, so they still obey their bias where the lv threshold
* is near zero. The first carries 3 nA mirrored from the reference. The second has its gates on
* vbx, a level that moves by only 40 mV over every corner, so it carries 2 nA at ss, 0 C, 11 nA
* at tt, 27 C and 29 nA at ff, 70 C. The follower's shift then falls by about 30 mV at ss_cold and
* rises by about 33 mV at ff_hot, which the amp window needs over 30 pA to 10 nA.
xmfk1 out vbf fk vss sg13_lv_nmos w=1u l=10u
xmfk2 fk vbf vss vss sg13_lv_nmos w=1u l=10u
xmfx1 out vbx fx vss sg13_lv_nmos w=0.45u l=10u
xmfx2 fx vbx vss vss sg13_lv_nmos w=0.45u l=10u

* Compensation
* A MIM capacitor on amp holds the dominant pole there, and a small Miller capacitor from amp to pd
* splits it from the pd pole, which falls toward the crossover at 30 pA. With C_comp alone the
* margin at 30 pA was 36 to 40 deg, and enough C_comp for 45 deg took the bandwidth at 100 pA
* below 1 kHz. A MOS gate leaks several nA at the 0.7 to 1 V that amp reaches.
xccomp amp vss cap_cmim w=36u l=36u
* The first terminal is the top plate, so pd sits on the top plate, away from the substrate
xcm pd amp cap_cmim w=4u l=4u

* Feedback source follower
* 3 um2, and its mismatch still adds about 4.6 mV to the untrimmed offset. A larger gate would
* tunnel more out of fb, 38 to 213 fA at 10 nA today (leak bench), which the injector only just
* outweighs. At W/L 0.12 fb sits about 60 mV higher at ff_hot than with a wide device.
* The drain sits on vfd, so that Mfb's output conductance does not feed out back into pd.
xmfb vfd fb src vss sg13_lv_nmos w=0.6u l=5u

* Injector
* A pMOS follower of out holds fd 0.06 to 0.31 V above fb (leak bench), and an nMOS with its gate
* on fb and its source and drain on fd tunnels through both overlaps into fb. It makes the net
* leakage flow into fb at 0 and 27 C, where the element's junction is too small to.
* A few nA are plenty for a follower that drives only the injector's diffusions.
xmfs fd vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
xmff vss out fd fd sg13_lv_pmos w=2u l=2u
* 7.5 um wide, the widest that keeps the adaptation corner at ff, 70 C, 1.14 V clear of 0.5 Hz. It
* outweighs Mfb's tunnelling at 10 nA at tt, but at ss_cold the net falls 3 fA short (leak
* bench). 10 um won there too but took the corner to 0.50 Hz. Only its gate is on fb.
xmi fd fb fd vss sg13_lv_nmos w=7.5u l=0.13u

* Adaptive element
* Expansive for current from fb to out, which is the direction of the net leakage. The body
* effect from the vdd well keeps its zero-bias current at 5 to 42 fA over corners and
* temperature at 1 nA. Its fb diffusion, reverse biased to the well, passes 97 to 215 fA into
* fb at 70 C (leak bench), which with the injector sets the adaptation corner.
xme out vga fb vdd sg13_lv_pmos w=0.15u l=10u

* Element gate bias
* A replica sourced from out and carrying 0.6 nA sets the element's gate relative to out, so that
* its zero-bias current moves less with process than the threshold does.
xmr out vga vga out sg13_lv_pmos w=10u l=1u m=5
* Four-high stack of long devices, so the sink still obeys vbe where the lv nMOS threshold is near zero
xmk1 vga vbe k1 vss sg13_lv_nmos w=0.3u l=10u
xmk2 k1 vbe k2 vss sg13_lv_nmos w=0.3u l=10u
xmk3 k2 vbe k3 vss sg13_lv_nmos w=0.3u l=10u
xmk4 k3 vbe vss vss sg13_lv_nmos w=0.3u l=10u

* Capacitive divider, C_c 36 units and C_g 288 units, A_C = 9 for step margin at ff_hot.
* C_c is sized for the 140 to 370 fA that flow into fb at ff, 70 C, which set the adaptation
* corner (at most 0.4 Hz at 1.14 and 1.32 V once the follower raises the loop gain).
* Separate 10 x 10 um units, with the bottom plate (MINUS) on fb. The model's 55 mOhm
* top-plate resistor on a femtoampere node stops the operating point from converging.

xcc1 out fb cap_cmim w=10u l=10u
xcc2 out fb cap_cmim w=10u l=10u
xcc3 out fb cap_cmim w=10u l=10u
xcc4 out fb cap_cmim w=10u l=10u
xcc5 out fb cap_cmim w=10u l=10u
xcc6 out fb cap_cmim w=10u l=10u
xcc7 out fb cap_cmim w=10u l=10u
xcc8 out fb cap_cmim w=10u l=10u
xcc9 out fb cap_cmim w=10u l=10u
xcc10 out fb cap_cmim w=10u l=10u
xcc11 out fb cap_cmim w=10u l=10u
xcc12 out fb cap_cmim w=10u l=10u
xcc13 out fb cap_cmim w=10u l=10u
xcc14 out fb cap_cmim w=10u l=10u
xcc15 out fb cap_cmim w=10u l=10u
xcc16 out fb cap_cmim w=10u l=10u
xcc17 out fb cap_cmim w=10u l=10u
xcc18 out fb cap_cmim w=10u l=10u
xcc19 out fb cap_cmim w=10u l=10u
xcc20 out fb cap_cmim w=10u l=10u
xcc21 out fb cap_cmim w=10u l=10u
xcc22 out fb cap_cmim w=10u l=10u
xcc23 out fb cap_cmim w=10u l=10u
xcc24 out fb cap_cmim w=10u l=10u
xcc25 out fb cap_cmim w=10u l=10u
xcc26 out fb cap_cmim w=10u l=10u
xcc27 out fb cap_cmim w=10u l=10u
xcc28 out fb cap_cmim w=10u l=10u
xcc29 out fb cap_cmim w=10u l=10u
xcc30 out fb cap_cmim w=10u l=10u
xcc31 out fb cap_cmim w=10u l=10u
xcc32 out fb cap_cmim w=10u l=10u
xcc33 out fb cap_cmim w=10u l=10u
xcc34 out fb cap_cmim w=10u l=10u
xcc35 out fb cap_cmim w=10u l=10u
xcc36 out fb cap_cmim w=10u l=10u
xcg1 vss fb cap_cmim w=10u l=10u
xcg2 vss fb cap_cmim w=10u l=10u
xcg3 vss fb cap_cmim w=10u l=10u
xcg4 vss fb cap_cmim w=10u l=10u
xcg5 vss fb cap_cmim w=10u l=10u
xcg6 vss fb cap_cmim w=10u l=10u
xcg7 vss fb cap_cmim w=10u l=10u
xcg8 vss fb cap_cmim w=10u l=10u
xcg9 vss fb cap_cmim w=10u l=10u
xcg10 vss fb cap_cmim w=10u l=10u
xcg11 vss fb cap_cmim w=10u l=10u
xcg12 vss fb cap_cmim w=10u l=10u
xcg13 vss fb cap_cmim w=10u l=10u
xcg14 vss fb cap_cmim w=10u l=10u
xcg15 vss fb cap_cmim w=10u l=10u
xcg16 vss fb cap_cmim w=10u l=10u
xcg17 vss fb cap_cmim w=10u l=10u
xcg18 vss fb cap_cmim w=10u l=10u
xcg19 vss fb cap_cmim w=10u l=10u
xcg20 vss fb cap_cmim w=10u l=10u
xcg21 vss fb cap_cmim w=10u l=10u
xcg22 vss fb cap_cmim w=10u l=10u
xcg23 vss fb cap_cmim w=10u l=10u
xcg24 vss fb cap_cmim w=10u l=10u
xcg25 vss fb cap_cmim w=10u l=10u
xcg26 vss fb cap_cmim w=10u l=10u
xcg27 vss fb cap_cmim w=10u l=10u
xcg28 vss fb cap_cmim w=10u l=10u
xcg29 vss fb cap_cmim w=10u l=10u
xcg30 vss fb cap_cmim w=10u l=10u
xcg31 vss fb cap_cmim w=10u l=10u
xcg32 vss fb cap_cmim w=10u l=10u
xcg33 vss fb cap_cmim w=10u l=10u
xcg34 vss fb cap_cmim w=10u l=10u
xcg35 vss fb cap_cmim w=10u l=10u
xcg36 vss fb cap_cmim w=10u l=10u
xcg37 vss fb cap_cmim w=10u l=10u
xcg38 vss fb cap_cmim w=10u l=10u
xcg39 vss fb cap_cmim w=10u l=10u
xcg40 vss fb cap_cmim w=10u l=10u
xcg41 vss fb cap_cmim w=10u l=10u
xcg42 vss fb cap_cmim w=10u l=10u
xcg43 vss fb cap_cmim w=10u l=10u
xcg44 vss fb cap_cmim w=10u l=10u
xcg45 vss fb cap_cmim w=10u l=10u
xcg46 vss fb cap_cmim w=10u l=10u
xcg47 vss fb cap_cmim w=10u l=10u
xcg48 vss fb cap_cmim w=10u l=10u
xcg49 vss fb cap_cmim w=10u l=10u
xcg50 vss fb cap_cmim w=10u l=10u
xcg51 vss fb cap_cmim w=10u l=10u
xcg52 vss fb cap_cmim w=10u l=10u
xcg53 vss fb cap_cmim w=10u l=10u
xcg54 vss fb cap_cmim w=10u l=10u
xcg55 vss fb cap_cmim w=10u l=10u
xcg56 vss fb cap_cmim w=10u l=10u
xcg57 vss fb cap_cmim w=10u l=10u
xcg58 vss fb cap_cmim w=10u l=10u
xcg59 vss fb cap_cmim w=10u l=10u
xcg60 vss fb cap_cmim w=10u l=10u
xcg61 vss fb cap_cmim w=10u l=10u
xcg62 vss fb cap_cmim w=10u l=10u
xcg63 vss fb cap_cmim w=10u l=10u
xcg64 vss fb cap_cmim w=10u l=10u
xcg65 vss fb cap_cmim w=10u l=10u
xcg66 vss fb cap_cmim w=10u l=10u
xcg67 vss fb cap_cmim w=10u l=10u
xcg68 vss fb cap_cmim w=10u l=10u
xcg69 vss fb cap_cmim w=10u l=10u
xcg70 vss fb cap_cmim w=10u l=10u
xcg71 vss fb cap_cmim w=10u l=10u
xcg72 vss fb cap_cmim w=10u l=10u
xcg73 vss fb cap_cmim w=10u l=10u
xcg74 vss fb cap_cmim w=10u l=10u
xcg75 vss fb cap_cmim w=10u l=10u
xcg76 vss fb cap_cmim w=10u l=10u
xcg77 vss fb cap_cmim w=10u l=10u
xcg78 vss fb cap_cmim w=10u l=10u
xcg79 vss fb cap_cmim w=10u l=10u
xcg80 vss fb cap_cmim w=10u l=10u
xcg81 vss fb cap_cmim w=10u l=10u
xcg82 vss fb cap_cmim w=10u l=10u
xcg83 vss fb cap_cmim w=10u l=10u
xcg84 vss fb cap_cmim w=10u l=10u
xcg85 vss fb cap_cmim w=10u l=10u
xcg86 vss fb cap_cmim w=10u l=10u
xcg87 vss fb cap_cmim w=10u l=10u
xcg88 vss fb cap_cmim w=10u l=10u
xcg89 vss fb cap_cmim w=10u l=10u
xcg90 vss fb cap_cmim w=10u l=10u
xcg91 vss fb cap_cmim w=10u l=10u
xcg92 vss fb cap_cmim w=10u l=10u
xcg93 vss fb cap_cmim w=10u l=10u
xcg94 vss fb cap_cmim w=10u l=10u
xcg95 vss fb cap_cmim w=10u l=10u
xcg96 vss fb cap_cmim w=10u l=10u
xcg97 vss fb cap_cmim w=10u l=10u
xcg98 vss fb cap_cmim w=10u l=10u
xcg99 vss fb cap_cmim w=10u l=10u
xcg100 vss fb cap_cmim w=10u l=10u
xcg101 vss fb cap_cmim w=10u l=10u
xcg102 vss fb cap_cmim w=10u l=10u
xcg103 vss fb cap_cmim w=10u l=10u
xcg104 vss fb cap_cmim w=10u l=10u
xcg105 vss fb cap_cmim w=10u l=10u
xcg106 vss fb cap_cmim w=10u l=10u
xcg107 vss fb cap_cmim w=10u l=10u
xcg108 vss fb cap_cmim w=10u l=10u
xcg109 vss fb cap_cmim w=10u l=10u
xcg110 vss fb cap_cmim w=10u l=10u
xcg111 vss fb cap_cmim w=10u l=10u
xcg112 vss fb cap_cmim w=10u l=10u
xcg113 vss fb cap_cmim w=10u l=10u
xcg114 vss fb cap_cmim w=10u l=10u
xcg115 vss fb cap_cmim w=10u l=10u
xcg116 vss fb cap_cmim w=10u l=10u
xcg117 vss fb cap_cmim w=10u l=10u
xcg118 vss fb cap_cmim w=10u l=10u
xcg119 vss fb cap_cmim w=10u l=10u
xcg120 vss fb cap_cmim w=10u l=10u
xcg121 vss fb cap_cmim w=10u l=10u
xcg122 vss fb cap_cmim w=10u l=10u
xcg123 vss fb cap_cmim w=10u l=10u
xcg124 vss fb cap_cmim w=10u l=10u
xcg125 vss fb cap_cmim w=10u l=10u
xcg126 vss fb cap_cmim w=10u l=10u
xcg127 vss fb cap_cmim w=10u l=10u
xcg128 vss fb cap_cmim w=10u l=10u
xcg129 vss fb cap_cmim w=10u l=10u
xcg130 vss fb cap_cmim w=10u l=10u
xcg131 vss fb cap_cmim w=10u l=10u
xcg132 vss fb cap_cmim w=10u l=10u
xcg133 vss fb cap_cmim w=10u l=10u
xcg134 vss fb cap_cmim w=10u l=10u
xcg135 vss fb cap_cmim w=10u l=10u
xcg136 vss fb cap_cmim w=10u l=10u
xcg137 vss fb cap_cmim w=10u l=10u
xcg138 vss fb cap_cmim w=10u l=10u
xcg139 vss fb cap_cmim w=10u l=10u
xcg140 vss fb cap_cmim w=10u l=10u
xcg141 vss fb cap_cmim w=10u l=10u
xcg142 vss fb cap_cmim w=10u l=10u
xcg143 vss fb cap_cmim w=10u l=10u
xcg144 vss fb cap_cmim w=10u l=10u
xcg145 vss fb cap_cmim w=10u l=10u
xcg146 vss fb cap_cmim w=10u l=10u
xcg147 vss fb cap_cmim w=10u l=10u
xcg148 vss fb cap_cmim w=10u l=10u
xcg149 vss fb cap_cmim w=10u l=10u
xcg150 vss fb cap_cmim w=10u l=10u
xcg151 vss fb cap_cmim w=10u l=10u
xcg152 vss fb cap_cmim w=10u l=10u
xcg153 vss fb cap_cmim w=10u l=10u
xcg154 vss fb cap_cmim w=10u l=10u
xcg155 vss fb cap_cmim w=10u l=10u
xcg156 vss fb cap_cmim w=10u l=10u
xcg157 vss fb cap_cmim w=10u l=10u
xcg158 vss fb cap_cmim w=10u l=10u
xcg159 vss fb cap_cmim w=10u l=10u
xcg160 vss fb cap_cmim w=10u l=10u
xcg161 vss fb cap_cmim w=10u l=10u
xcg162 vss fb cap_cmim w=10u l=10u
xcg163 vss fb cap_cmim w=10u l=10u
xcg164 vss fb cap_cmim w=10u l=10u
xcg165 vss fb cap_cmim w=10u l=10u
xcg166 vss fb cap_cmim w=10u l=10u
xcg167 vss fb cap_cmim w=10u l=10u
xcg168 vss fb cap_cmim w=10u l=10u
xcg169 vss fb cap_cmim w=10u l=10u
xcg170 vss fb cap_cmim w=10u l=10u
xcg171 vss fb cap_cmim w=10u l=10u
xcg172 vss fb cap_cmim w=10u l=10u
xcg173 vss fb cap_cmim w=10u l=10u
xcg174 vss fb cap_cmim w=10u l=10u
xcg175 vss fb cap_cmim w=10u l=10u
xcg176 vss fb cap_cmim w=10u l=10u
xcg177 vss fb cap_cmim w=10u l=10u
xcg178 vss fb cap_cmim w=10u l=10u
xcg179 vss fb cap_cmim w=10u l=10u
xcg180 vss fb cap_cmim w=10u l=10u
xcg181 vss fb cap_cmim w=10u l=10u
xcg182 vss fb cap_cmim w=10u l=10u
xcg183 vss fb cap_cmim w=10u l=10u
xcg184 vss fb cap_cmim w=10u l=10u
xcg185 vss fb cap_cmim w=10u l=10u
xcg186 vss fb cap_cmim w=10u l=10u
xcg187 vss fb cap_cmim w=10u l=10u
xcg188 vss fb cap_cmim w=10u l=10u
xcg189 vss fb cap_cmim w=10u l=10u
xcg190 vss fb cap_cmim w=10u l=10u
xcg191 vss fb cap_cmim w=10u l=10u
xcg192 vss fb cap_cmim w=10u l=10u
xcg193 vss fb cap_cmim w=10u l=10u
xcg194 vss fb cap_cmim w=10u l=10u
xcg195 vss fb cap_cmim w=10u l=10u
xcg196 vss fb cap_cmim w=10u l=10u
xcg197 vss fb cap_cmim w=10u l=10u
xcg198 vss fb cap_cmim w=10u l=10u
xcg199 vss fb cap_cmim w=10u l=10u
xcg200 vss fb cap_cmim w=10u l=10u
xcg201 vss fb cap_cmim w=10u l=10u
xcg202 vss fb cap_cmim w=10u l=10u
xcg203 vss fb cap_cmim w=10u l=10u
xcg204 vss fb cap_cmim w=10u l=10u
xcg205 vss fb cap_cmim w=10u l=10u
xcg206 vss fb cap_cmim w=10u l=10u
xcg207 vss fb cap_cmim w=10u l=10u
xcg208 vss fb cap_cmim w=10u l=10u
xcg209 vss fb cap_cmim w=10u l=10u
xcg210 vss fb cap_cmim w=10u l=10u
xcg211 vss fb cap_cmim w=10u l=10u
xcg212 vss fb cap_cmim w=10u l=10u
xcg213 vss fb cap_cmim w=10u l=10u
xcg214 vss fb cap_cmim w=10u l=10u
xcg215 vss fb cap_cmim w=10u l=10u
xcg216 vss fb cap_cmim w=10u l=10u
xcg217 vss fb cap_cmim w=10u l=10u
xcg218 vss fb cap_cmim w=10u l=10u
xcg219 vss fb cap_cmim w=10u l=10u
xcg220 vss fb cap_cmim w=10u l=10u
xcg221 vss fb cap_cmim w=10u l=10u
xcg222 vss fb cap_cmim w=10u l=10u
xcg223 vss fb cap_cmim w=10u l=10u
xcg224 vss fb cap_cmim w=10u l=10u
xcg225 vss fb cap_cmim w=10u l=10u
xcg226 vss fb cap_cmim w=10u l=10u
xcg227 vss fb cap_cmim w=10u l=10u
xcg228 vss fb cap_cmim w=10u l=10u
xcg229 vss fb cap_cmim w=10u l=10u
xcg230 vss fb cap_cmim w=10u l=10u
xcg231 vss fb cap_cmim w=10u l=10u
xcg232 vss fb cap_cmim w=10u l=10u
xcg233 vss fb cap_cmim w=10u l=10u
xcg234 vss fb cap_cmim w=10u l=10u
xcg235 vss fb cap_cmim w=10u l=10u
xcg236 vss fb cap_cmim w=10u l=10u
xcg237 vss fb cap_cmim w=10u l=10u
xcg238 vss fb cap_cmim w=10u l=10u
xcg239 vss fb cap_cmim w=10u l=10u
xcg240 vss fb cap_cmim w=10u l=10u
xcg241 vss fb cap_cmim w=10u l=10u
xcg242 vss fb cap_cmim w=10u l=10u
xcg243 vss fb cap_cmim w=10u l=10u
xcg244 vss fb cap_cmim w=10u l=10u
xcg245 vss fb cap_cmim w=10u l=10u
xcg246 vss fb cap_cmim w=10u l=10u
xcg247 vss fb cap_cmim w=10u l=10u
xcg248 vss fb cap_cmim w=10u l=10u
xcg249 vss fb cap_cmim w=10u l=10u
xcg250 vss fb cap_cmim w=10u l=10u
xcg251 vss fb cap_cmim w=10u l=10u
xcg252 vss fb cap_cmim w=10u l=10u
xcg253 vss fb cap_cmim w=10u l=10u
xcg254 vss fb cap_cmim w=10u l=10u
xcg255 vss fb cap_cmim w=10u l=10u
xcg256 vss fb cap_cmim w=10u l=10u
xcg257 vss fb cap_cmim w=10u l=10u
xcg258 vss fb cap_cmim w=10u l=10u
xcg259 vss fb cap_cmim w=10u l=10u
xcg260 vss fb cap_cmim w=10u l=10u
xcg261 vss fb cap_cmim w=10u l=10u
xcg262 vss fb cap_cmim w=10u l=10u
xcg263 vss fb cap_cmim w=10u l=10u
xcg264 vss fb cap_cmim w=10u l=10u
xcg265 vss fb cap_cmim w=10u l=10u
xcg266 vss fb cap_cmim w=10u l=10u
xcg267 vss fb cap_cmim w=10u l=10u
xcg268 vss fb cap_cmim w=10u l=10u
xcg269 vss fb cap_cmim w=10u l=10u
xcg270 vss fb cap_cmim w=10u l=10u
xcg271 vss fb cap_cmim w=10u l=10u
xcg272 vss fb cap_cmim w=10u l=10u
xcg273 vss fb cap_cmim w=10u l=10u
xcg274 vss fb cap_cmim w=10u l=10u
xcg275 vss fb cap_cmim w=10u l=10u
xcg276 vss fb cap_cmim w=10u l=10u
xcg277 vss fb cap_cmim w=10u l=10u
xcg278 vss fb cap_cmim w=10u l=10u
xcg279 vss fb cap_cmim w=10u l=10u
xcg280 vss fb cap_cmim w=10u l=10u
xcg281 vss fb cap_cmim w=10u l=10u
xcg282 vss fb cap_cmim w=10u l=10u
xcg283 vss fb cap_cmim w=10u l=10u
xcg284 vss fb cap_cmim w=10u l=10u
xcg285 vss fb cap_cmim w=10u l=10u
xcg286 vss fb cap_cmim w=10u l=10u
xcg287 vss fb cap_cmim w=10u l=10u
xcg288 vss fb cap_cmim w=10u l=10u

.ends photoreceptor
