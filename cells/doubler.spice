* XOR reference doubler: a rising edge at every REF edge
.subckt doubler REF REF2X REFBUF VDDD VSS

* input buffer
XMP0 x REF VDDD VDDD sg13_lv_pmos w=2u l=0.13u      $ sharp edge from the 50 Ohm pin, P/N set for equal rise and fall
XMN0 x REF VSS VSS sg13_lv_nmos w=1u l=0.13u

* true and complement, matched
* The complement goes through a pass gate and the true copy through an inverter, so both
* AOI inputs that start a pulse see one stage after the buffer; the pass gate is sized to the
* inverter's rising delay.
XMP1 a x VDDD VDDD sg13_lv_pmos w=1.6u l=0.13u      $ a: true reference
XMN1 a x VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPT ab VSS x VDDD sg13_lv_pmos w=0.8u l=0.13u      $ ab: complement, always-on pass gate
XMNT ab VDDD x VSS sg13_lv_nmos w=0.4u l=0.13u

* delayed copies, about 1 ns
* Long channels set the delay with few stages; rise and fall of the pulse's end need no match.
XMPL1 d1 a VDDD VDDD sg13_lv_pmos w=0.3u l=0.6u   $ long channel, about 140 ps a stage
XMNL1 d1 a VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XMPL2 d2 d1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.6u
XMNL2 d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XMPL3 d3 d2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.6u
XMNL3 d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XMPL4 d4 d3 VDDD VDDD sg13_lv_pmos w=0.3u l=0.6u
XMNL4 d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XMPL5 d5 d4 VDDD VDDD sg13_lv_pmos w=0.3u l=0.6u
XMNL5 d5 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XMP6 ad d5 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u    $ ad: delayed true
XMN6 ad d5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP7 adb ad VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u   $ adb: delayed complement
XMN7 adb ad VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* balanced XOR: AOI22 of (a, adb) and (ab, ad), then an inverter
* Both pulse starts pull down through the outer NMOS of their branch, and the pull-up is drawn
* twice at half width with the pairs swapped, so REF rise and REF fall see the same gate.
XMNa1 xn a na VSS sg13_lv_nmos w=0.8u l=0.13u        $ starts the pulse at REF rise
XMNa2 na adb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMNb1 xn ab nb VSS sg13_lv_nmos w=0.8u l=0.13u       $ starts the pulse at REF fall
XMNb2 nb ad VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPa1 pm a VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XMPa2 pm adb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XMPb1 xn ab pm VDDD sg13_lv_pmos w=0.6u l=0.13u
XMPb2 xn ad pm VDDD sg13_lv_pmos w=0.6u l=0.13u
XMPc1 pn ab VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u   $ mirrored half of the pull-up
XMPc2 pn ad VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XMPd1 xn a pn VDDD sg13_lv_pmos w=0.6u l=0.13u
XMPd2 xn adb pn VDDD sg13_lv_pmos w=0.6u l=0.13u
XMP8 REF2X xn VDDD VDDD sg13_lv_pmos w=2u l=0.13u    $ drives the PFD clock input and its wire
XMN8 REF2X xn VSS VSS sg13_lv_nmos w=1u l=0.13u

* sequencer clock
* The same buffer hangs on a and ab, so true and complement carry equal loads.
XMP9 rb a VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XMN9 rb a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP9d rbd ab VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  $ dummy load on the complement
XMN9d rbd ab VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP10 REFBUF rb VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u
XMN10 REFBUF rb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends doubler
