# Matched core layout

The matched core (both photoreceptors and both buffers) is drawn by the Python scripts in
layout/ with klayout.db and the PDK's PCells. `make layout` writes build/gds/core.gds, and
`make layout-plot` renders it to doc/core_layout.png. The core measures 354 x 438 um. Almost
all of it is the capacitor array of the two adaptive dividers, with the transistors and the two
compensation capacitors in one row below it.

![Core layout](core_layout.png)

| Script | Cell | Size, um | Contents |
|---|---|---|---|
| layout/capacitors.py | capacitors | 338 x 359 | C_c and C_g units of both pixels, dummy ring, fb and output wiring |
| layout/amplifiers.py | amplifiers | 45.5 x 39 | the transistors of both photoreceptors |
| layout/compensation.py | compensation | 56 x 51 | one pixel's C_comp, a 50 x 50 um MIM from amp to vss, placed twice |
| layout/buffer.py | buffer | 32 x 30 | one buffer with its 1 pF load, placed twice |
| layout/core.py | core | 354 x 438 | the cells above, the routing channel and the ports |
| layout/kit.py | | | layers, PCells, vias, ties and pins shared by the scripts |

## Floorplan

The capacitor array sits on top. Below it a routing channel runs across the core, with one
Metal4 track per net and Metal3 jogs down to the pins on the top edges of the transistor cells.
The amplifiers sit in the middle of the row, under the centre of the array. C_comp of pixel A
sits to their left and C_comp of pixel B, mirrored, to their right, so that both amp routes are
25 um long, and the buffers sit outside them, A on the left and B, mirrored, on the right. Pixel A's nets and the shared nets leave the
core on its left edge and pixel B's nets on its right edge, each as a labelled Metal4 pin. A
pixel A net and its pixel B twin share one track, so both see the same wiring. The two drain
supplies vfd_a and vfd_b are the exception. Each runs on a track of its own across the core,
since their pins in the amplifier cell lie only 1.2 um apart. The pd and src
tracks run at the bottom of the channel, below the supply tracks, because the amplifier's gain
multiplies any coupling between pd and a pixel output (Design failures, "Photodiode tracks
beside the pixel outputs").

## Capacitor array

Each pixel has 36 units of C_c and 288 of C_g, all 10 x 10 um cap_cmim units at a 12 um
pitch. The array has 24 columns of 27 units, and the columns belong to the pixels in the order
A B B A, repeated six times, so that both pixels have their centroid at the array's centre.
In every column the three middle rows (12 to 14) are C_c and the other 24 rows are C_g. Within
each pixel the C_c and C_g units therefore share one centroid as well, which holds the divider
ratio A_C against a gradient in either direction. A ring of 106 dummy units surrounds the array,
with both plates on vss. LVS drops them as shorted devices.

The bottom plates (Metal5) are fb. Neighbouring columns of one pixel share a plate, so a plate
covers one or two columns. Each plate drops through Via4 just below the array, pixel A's to a
Metal3 bar and pixel B's to a Metal4 bar under the bottom dummy row, and both bars meet the
amplifiers' fb pins at the centre. The top plates (TopMetal1) of the C_g units join the dummy
ring's top plates, which are vss. The C_c units of each column share one TopMetal1 strip, and
two TopMetal2 lines across the three middle rows join them to the pixel outputs, pixel A's
leaving on the left and pixel B's on the right. Each output line crosses the other pixel's
columns, so both lines see the same coupling.

## Amplifiers

The cell holds both photoreceptors' transistors, mirror-symmetric about its vertical centre
line, in three bands. The bottom band holds the Mn stacks as mn1 A, mn2 B, mn1 B, mn2 A, so
that both pixels share one centroid along x, and the element bias stacks outside them in a ring
of p ties. The middle band holds one vdd well across the centre with the elements and the loads
as mirrored pairs beside the centre line, then the injector followers in one fd well per pixel
and the five replica fingers in one well per pixel on its output net. The top band holds the two
Mfb devices side by side at the centre, each with its own drain contact to its vfd, with the
injectors beside them. Beyond the injectors each pixel's follower sink and level-shifting
follower lie along the band as one series chain from vss to vdd, two 1 x 10 um sink devices
and then two 0.2 x 10 um follower devices, mirrored between the pixels. Their gates are joined
by poly bridges, with vbf contacted between the sinks and amp above the top follower. The
sizes are constants at the top of layout/amplifiers.py and layout/compensation.py.

Only the element's fb-side contact pad touches fb, 0.10 um2 of diffusion with 1.34 um of
perimeter in each pixel (extracted netlist). The gates of Mfb and the injector reach fb through
one poly contact. Matching is along x only. The node between pixel A's two Mn devices is routed
about 6 um under pixel B's Mn devices, and pixel A's outer Mn devices have the bias stacks as
neighbours, while pixel B's have pixel A's devices.

## Buffer

The input pair is one 36 um long pMOS diffusion with six 6 um fingers in the order dummy, fbk,
in, in, fbk, dummy, which makes it common-centroid. The outer strips of that diffusion are the
pair's drains, so the dummies sit on out and add their gate and junction capacitance there. The two tail devices share one diffusion above the
pair, and the two mirror halves sit side by side below it. The 26 x 26 um load capacitor covers
the cell, with its bottom plate on vss. Both buffers are the same cell, so both outputs carry
the same dummies and the same load.

## Checks

`signoff run signoff/core.toml` judges the drawn core. It runs the PDK's KLayout DRC deck
(without density and antenna rules), LVS by Magic and Netgen against circuits/core.spice,
capacitance extraction, and our own row `core_step`, the step bench on the whole circuit with
the extracted core, at the three corners. In signoff/rodeye_pair.toml the core has the same
layout, so every bench of the pair simulates the extracted core and the other blocks as
schematics. The core's schematic has no estimated wire loads, since the extraction replaces them.

The planted layout fault, tests/faults/coupling_rows.patch, draws two rows of C_c units instead
of three. LVS must fail on it.

## Results

`signoff run signoff/core.toml --only drc,lvs,pex` on commit 6ca2795 finds no DRC error,
matches LVS and extracts 2,968 fF of wiring capacitance. The core measures 155,120 um2. Most of the wiring is between the array's bottom
plates and the substrate (about 1.25 pF on each fb, beside 43 pF of C_g). Each pixel output
carries 209 to 212 fF, of which about 60 fF is to vss, 58 to 60 fF to its own fb and 55 fF to
the other pixel's output, since each output line crosses the other pixel's C_c strips. Each amp
net carries 26.5 fF beside its 3.75 pF C_comp, and pd 25 fF. The README gives the rows of the
last CI run on the extracted core.
