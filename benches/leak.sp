rodeye-pair leakage on the adaptive node fb of pixel A at 0, 27 and 70 C

.include include/supply.inc
.include ../circuits/bias.spice
.include ../circuits/photoreceptor.spice
.option method=gear reltol=1e-4 itl1=500

* The drawn core is simulated as an extracted netlist, whose devices have no schematic names.
* This bench reads device currents, so it takes both pixels' schematics with their bias cell.
xbias vdd vss iref vbp vbd vfd_a vfd_b vbe vbf vbx bias
xpa vdd vss pd_a pd_a pix_a vbp vfd_a vbe vbf vbx photoreceptor
xpb vdd vss pd_b pd_b pix_b vbp vfd_b vbe vbf vbx photoreceptor

ipa pd_a 0 1n
cpa pd_a 0 0.5p
ipb pd_b 0 1n
cpb pd_b 0 0.5p

* Device currents are positive into the device terminal on fb, so a positive current drains
* fb. The net is the current that the leakage paths push into fb, which the element's channel
* carries away. The element's zero-bias current is taken as its channel conductance times U_T
* at the operating point.
.control
set num_threads=1

* No transient operating point. ngspice falls back on it silently, and it leaves fb
* wherever the supply ramp put it, so a failed operating point must stop the run.
optran 1 1 1 0 0 0

set lowest_net = 1e9
set highest_net = -1e9
foreach celsius 0 27 70
  option temp=$celsius
  foreach light 30p 1n 10n
    alter ipa dc=$light
    alter ipb dc=$light
    * Start from the constant plot, so that a failed operating point prints blanks, not
    * the previous case's values
    setplot const
    op
    let mfb_gate = 1e15 * @n.xpa.xmfb.nsg13_lv_nmos[ige]
    let mfb_drain_gate = 1e15 * @n.xpa.xmfb.nsg13_lv_nmos[igd]
    let ut = 8.617e-5 * ($celsius + 273.15)
    let element_is = 1e15 * ut * @n.xpa.xme.nsg13_lv_pmos[gds]
    let element_gate = 1e15 * @n.xpa.xme.nsg13_lv_pmos[igs]
    let junction = 1e15 * @n.xpa.xme.nsg13_lv_pmos[ijs]
    let injector = -1e15 * @n.xpa.xmi.nsg13_lv_nmos[ige]
    let net = injector - (mfb_gate + element_gate + junction)
    let drop = 1000 * (v(pix_a) - v(xpa.fb))
    let drain_margin = 1000 * (v(vfd_a) - v(xpa.fb))
    let injector_drive = 1000 * (v(xpa.fd) - v(xpa.fb))
    echo "leak $celsius C $light A: injector $&injector mfb_gate $&mfb_gate of it drain $&mfb_drain_gate element_is $&element_is element_gate $&element_gate junction $&junction net_in $&net out-fb $&drop vfd-fb $&drain_margin fd-fb $&injector_drive"
    if net lt $lowest_net
      set lowest_net = "$&net"
    end
    if net gt $highest_net
      set highest_net = "$&net"
    end
  end
end
echo "lowest_net_into_fb_fa = $lowest_net"
echo "highest_net_into_fb_fa = $highest_net"
.endc
.end
