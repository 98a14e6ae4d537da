# Matched core layout

The matched core (both photoreceptors and both buffers) is drawn by the Python scripts in
layout/ with klayout.db and the PDK's PCells. `make layout` writes build/gds/core.gds, and
`make layout-plot` renders it to doc/core_layout.png. The core measures 354 x 427 um. Almost
all of it is the capacitor array of the two adaptive dividers, with the transistors and the two
compensation capacitors in one row below it.

![Core layout](core_layout.png)

| Script | Cell | Size, um | Contents |
|---|---|---|---|
| layout/capacitors.py | capacitors | 338 x 359 | C_c and C_g units of both pixels, dummy ring, fb and output wiring |
| layout/amplifiers.py | amplifiers | 75.8 x 39.1 | the transistors and Miller capacitors of both photoreceptors |
| layout/compensation.py | compensation | 42.2 x 37.2 | one pixel's C_comp, a 36 x 36 um MIM from amp to vss, placed twice |
| layout/buffer.py | buffer | 32 x 30 | one buffer with its 1 pF load, placed twice |
| layout/core.py | core | 354 x 427 | the cells above, the routing channel and the ports |
| layout/kit.py | | | layers, PCells, vias, ties and pins shared by the scripts |

## Floorplan

The capacitor array sits on top. Below it a routing channel runs across the core, with one
Metal4 track per net and Metal3 jogs down to the pins on the top edges of the transistor cells.
The amplifiers sit in the middle of the row, under the centre of the array. C_comp of pixel A
sits to their left and C_comp of pixel B, mirrored, to their right, so that both amp routes are
40 um long, and the buffers sit outside them, A on the left and B, mirrored, on the right. Pixel A's nets and the shared nets leave the
core on its left edge and pixel B's nets on its right edge, each as a labelled Metal4 pin. A
pixel A net and its pixel B twin share one track, so both see the same wiring. The two drain
supplies vfd_a and vfd_b are the exception. Each runs on a track of its own across the core,
since their pins in the amplifier cell lie only 1.2 um apart. The two follower sink biases vbf
and vbx, shared by both pixels, each have a track and a pin on the left edge. The pd and src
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
line, in three bands. The bottom band holds the eight Mn devices of both stacks at a 1.2 um
pitch, in the order A1 B4 B3 A2 A3 B2 B1 A4 from left to right (A1 is pixel A's xmn1, with its
drain on amp), so that both pixels share one centroid along x. The element bias stacks lie
outside them in a ring of p ties. The middle band holds one vdd well across the centre with the
elements and the 2 x 8 um loads as mirrored pairs beside the centre line, then the injector
followers in one fd well per pixel and the five replica fingers in one well per pixel on its
output net. The top band holds the two Mfb devices side by side at the centre, each with its own
drain contact to its vfd, and the 7.5 um wide injectors beside them. Beyond the injectors each
pixel's two follower sinks lie along the band, one above the other, as the vbf pair (two
1 x 10 um devices from vss up to out) and then the vbx pair (two 0.45 x 10 um devices from out
up to vss). Both pairs meet out at their outer ends, and each pair's gates are joined by a poly
bridge with its bias contacted in the gap. vbf reaches its spine on pixel B's side and vbx on
pixel A's, and each crosses the cell on Metal2. Both spines lie 2.4 um beyond pd's, since both
pixels' sinks hang on them. The level-shifting follower of each pixel sits outermost, in an
isolated well (below).

The Miller capacitor of each pixel, a 4 x 4 um MIM, lies over the Mn stacks between the amp and
pd spines, so that pd's side of it is a 2 um TopMetal1 tab. Its top plate is on pd and its
bottom plate on amp. The bottom plate carries the capacitor's stray capacitance to the substrate
and to the wires below it, which adds nothing noticeable beside amp's C_comp, and it screens pd
from those wires. The schematic therefore names pd first, which is the top plate for LVS.

Every device size is a constant at the top of layout/amplifiers.py and
layout/compensation.py, and the upper band's positions follow from them. A wider or longer Mfb
or injector moves the sinks and the isolated wells outwards and the upper ties up. The Mn
positions and their order are two more constants, and the bottom band has room to grow outwards.

Only the element's fb-side contact pad touches fb, 0.10 um2 of diffusion with 1.34 um of
perimeter in each pixel (extracted netlist). The gates of Mfb and the injector reach fb through
one poly contact. Matching is along x only. Stack nodes between neighbouring devices are joined
at their pads. Pixel A's other two nodes each loop about 4 um below two of pixel B's devices,
and pixel B's middle node loops about 4 um above pixel A's inner pair. Pixel A's outer devices
have the bias stacks as neighbours, while pixel B's have pixel A's devices.

### Isolated wells

The level-shifting follower is one 0.6 x 10 um nMOS with its bulk on out. It sits in the kit's
isolbox PCell, an NWell ring on vdd over nBuLay, around a p-well hole. A p tap ties the hole to
out, and the follower lies along it above the tap, with its source on out at the inner end and
its drain on the ring at the outer end. The amp contact sits above the device, and amp and out
leave the well on Metal2 over the ring.

The isolbox is 14.2 x 5.1 um. Its length follows from the device, since the kit's rule nmosi.b
wants the well's diffusion 1.24 um inside the nBuLay, which the PCell draws 0.4 um inside the
ring's outer edge, so diffusion stays 0.65 um inside the ring. Its height follows from the tap,
the device and the amp contact, which sits high enough for amp's Metal2 to pass 0.65 um above
the vbx line that crosses the cell. The wells sit outside the upper band's ties, where no spine
crosses them, and well away from the fd and replica wells, because the kit keeps an NWell of
another net 2.2 um from the nBuLay (NBL.d) and the nBuLay that the deck adds under wide wells of
another net 3.2 um from it (NBL.c).

The schematic has no isolbox device. The kit's LVS reader cannot read it, and Magic extracts
none. Magic extracts the device in the hole as a plain sg13_lv_nmos with its bulk on out, which is
what circuits/photoreceptor.spice has, so LVS matches device for device.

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

`signoff run signoff/core.toml` passes on this layout and takes 11 to 16 s. The kit's DRC deck
finds no error, LVS matches all 714 devices and 18 ports, and the extraction finds 3,023 fF of
wiring capacitance. The core measures 151,317 um2. Most of the wiring is between the array's
bottom plates and the substrate (1.23 to 1.26 pF on each fb, beside 43 pF of C_g). The other
nets of the pixels carry the following.

| Net | Pixel A, fF | Pixel B, fF | Largest parts |
|---|---|---|---|
| pixel output | 215.7 | 213.1 | 59 to 63 fF to vss, 58 to 60 fF to its own fb, 55 fF to the other pixel's output |
| amp | 29.0 | 29.3 | 13.5 to 13.9 fF to vss, 6.4 fF to its pixel output, beside 1.94 pF of C_comp |
| pd | 29.1 | 28.8 | 13.2 to 13.5 fF to vss, 10.6 fF to src, 0.39 and 0.32 fF to its pixel output, 0.15 fF to its buffer output |

Each output line crosses the other pixel's C_c strips, hence the coupling between the outputs.
pd's part to src is harmless, since the two are joined at the top level. The row core_step reads
as follows (extracted core, no mismatch).

| Corner | Pixel A, mV | Pixel B, mV |
|---|---|---|
| tt | 24.90 | 24.88 |
| ss_cold | 23.05 | 23.04 |
| ff_hot | 27.57 | 27.55 |

The README gives the rows of the last CI run on the extracted core.
