* pfd: TSPC phase-frequency detector, NAND reset through an RC delay
.subckt pfd REF2X DIV EN OPEN UP DN VDDD VSS

* up flip-flop, clocked by REF2X
* D is tied high: up_x precharges while the clock is low and up_y falls at the clock's
* rising edge. A reset pulls up_x low, which restores up_y, and up_x then stays low until the
* clock falls, so a clock still high after the reset cannot set the flip-flop again.
xu1 up_pre rst VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xu2 up_x REF2X up_pre VDDD sg13_lv_pmos w=1u l=0.13u
xu3 up_x rst VSS VSS sg13_lv_nmos w=1u l=0.13u             $ fast reset edge, part of the reset loop
xu4 up_y up_x VDDD VDDD sg13_lv_pmos w=2u l=0.13u          $ fast restore, part of the reset loop
xu5 up_y up_x up_eval VSS sg13_lv_nmos w=1u l=0.13u
xu6 up_eval REF2X VSS VSS sg13_lv_nmos w=1u l=0.13u
xu7 up_q up_y VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xu8 up_q up_y VSS VSS sg13_lv_nmos w=1u l=0.13u

* down flip-flop, clocked by DIV, drawn the same
xd1 dn_pre rst VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xd2 dn_x DIV dn_pre VDDD sg13_lv_pmos w=1u l=0.13u
xd3 dn_x rst VSS VSS sg13_lv_nmos w=1u l=0.13u
xd4 dn_y dn_x VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xd5 dn_y dn_x dn_eval VSS sg13_lv_nmos w=1u l=0.13u
xd6 dn_eval DIV VSS VSS sg13_lv_nmos w=1u l=0.13u
xd7 dn_q dn_y VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xd8 dn_q dn_y VSS VSS sg13_lv_nmos w=1u l=0.13u

* reset
* Gates alone gave a 2.3:1 spread of the reset pulse over the corners. The rppd and cmim
* delay spreads less, so it takes about a third of the pulse: 159 ps at fast, 213 ps at typ,
* 313 ps at slow (both outputs high, schematic in benches/pfd_skew.sp).
xr1 both_n up_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2 both_n dn_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3 both_n up_q r1 VSS sg13_lv_nmos w=2u l=0.13u
xr4 r1 dn_q VSS VSS sg13_lv_nmos w=2u l=0.13u
xrr both_n both_dly VSS rppd w=0.5u l=15u                  $ about 8 kOhm
xrc both_dly VSS cap_cmim w=1.15u l=1.15u                  $ 2 fF, the smallest MIM that MIM.a and MIM.f allow

* reset also while EN is low or OPEN is high
xr9 rst both_dly VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xr10 rst EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr11 rst open_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr12 rst both_dly r2 VSS sg13_lv_nmos w=1.5u l=0.13u
xr13 r2 EN r3 VSS sg13_lv_nmos w=1.5u l=0.13u
xr14 r3 open_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xo1 open_n OPEN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xo2 open_n OPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* up output
* Outputs are buffered away from up_q and dn_q, so the pump inputs and their wires load
* neither the reset loop nor the flip-flops.
xu9 up_o up_q VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xu10 up_o up_q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xu11 UP up_o VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xu12 UP up_o VSS VSS sg13_lv_nmos w=1u l=0.13u

* down output, the same stage
xd9 dn_o dn_q VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xd10 dn_o dn_q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd11 DN dn_o VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xd12 DN dn_o VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pfd
