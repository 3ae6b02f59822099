* trim: one charge pulse on C1 per aligned start, sized to cancel the VCO's frequency error
.subckt trim REF2X_PFD DIV EN_PFD TRIM IBVCO VZ VDDD VDDA VSS

* enable
xe1 enb EN_PFD ep VSS sg13_lv_nmos w=0.5u l=0.13u
xe2 ep TRIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xe3 enb EN_PFD VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xe4 enb TRIM VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xe5 en enb VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xe6 en enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input buffers
* Each input drives two alike inverters, one for the detector and one for the counters, so
* REF2X_PFD and DIV reach the detector with the same delay and the same load on the port.
xib1 ref_pb REF2X_PFD VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xib0 ref_pb REF2X_PFD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xib3 ref_p ref_pb VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xib2 ref_p ref_pb VSS VSS sg13_lv_nmos w=1u l=0.13u
xik1 ref_kb REF2X_PFD VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xik0 ref_kb REF2X_PFD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xik3 ref_k ref_kb VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xik2 ref_k ref_kb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xdb1 div_pb DIV VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xdb0 div_pb DIV VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdb3 div_p div_pb VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xdb2 div_p div_pb VSS VSS sg13_lv_nmos w=1u l=0.13u
xdk1 div_kb DIV VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xdk0 div_kb DIV VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdk3 div_k div_kb VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xdk2 div_k div_kb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* REF2X_PFD fall counter
* Three flip-flops on the falling edge, cleared while EN_PFD or TRIM is low. EN_PFD rises just
* after a fall, so the first count is the fall after edge N, and the window runs from the second
* count to the third, around edge N+2. The third count holds the window shut until the next clear.
xr1i0 r1_m1 ref_k VDDD VSS sg13_lv_nmos w=0.3u l=0.13u
xr1i1 r1_m1 ref_kb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr1a1 r1_m2 r1_m1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr1a2 r1_m2 en VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr1a3 r1_m2 r1_m1 r1_an VSS sg13_lv_nmos w=0.5u l=0.13u
xr1a4 r1_an en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr1k1 r1_mk r1_m2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr1k0 r1_mk r1_m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr1k2 r1_m1 ref_kb r1_mk VSS sg13_lv_nmos w=0.3u l=0.13u
xr1k3 r1_m1 ref_k r1_mk VDDD sg13_lv_pmos w=0.5u l=0.13u
xr1s0 r1_s1 ref_kb r1_m2 VSS sg13_lv_nmos w=0.3u l=0.13u
xr1s1 r1_s1 ref_k r1_m2 VDDD sg13_lv_pmos w=0.5u l=0.13u
xr1o1 r1_on r1_s1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr1o2 r1_q enb r1_on VDDD sg13_lv_pmos w=1u l=0.13u
xr1o3 r1_q r1_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr1o4 r1_q enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr1h1 r1_sk r1_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr1h0 r1_sk r1_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr1h2 r1_s1 ref_k r1_sk VSS sg13_lv_nmos w=0.3u l=0.13u
xr1h3 r1_s1 ref_kb r1_sk VDDD sg13_lv_pmos w=0.5u l=0.13u

xr2i0 r2_m1 ref_k r1_q VSS sg13_lv_nmos w=0.3u l=0.13u
xr2i1 r2_m1 ref_kb r1_q VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2a1 r2_m2 r2_m1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2a2 r2_m2 en VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2a3 r2_m2 r2_m1 r2_an VSS sg13_lv_nmos w=0.5u l=0.13u
xr2a4 r2_an en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr2k1 r2_mk r2_m2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2k0 r2_mk r2_m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr2k2 r2_m1 ref_kb r2_mk VSS sg13_lv_nmos w=0.3u l=0.13u
xr2k3 r2_m1 ref_k r2_mk VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2s0 r2_s1 ref_kb r2_m2 VSS sg13_lv_nmos w=0.3u l=0.13u
xr2s1 r2_s1 ref_k r2_m2 VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2o1 r2_on r2_s1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr2o2 r2_q enb r2_on VDDD sg13_lv_pmos w=1u l=0.13u
xr2o3 r2_q r2_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr2o4 r2_q enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr2h1 r2_sk r2_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2h0 r2_sk r2_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr2h2 r2_s1 ref_k r2_sk VSS sg13_lv_nmos w=0.3u l=0.13u
xr2h3 r2_s1 ref_kb r2_sk VDDD sg13_lv_pmos w=0.5u l=0.13u

xr3i0 r3_m1 ref_k r2_q VSS sg13_lv_nmos w=0.3u l=0.13u
xr3i1 r3_m1 ref_kb r2_q VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3a1 r3_m2 r3_m1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3a2 r3_m2 en VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3a3 r3_m2 r3_m1 r3_an VSS sg13_lv_nmos w=0.5u l=0.13u
xr3a4 r3_an en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr3k1 r3_mk r3_m2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3k0 r3_mk r3_m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr3k2 r3_m1 ref_kb r3_mk VSS sg13_lv_nmos w=0.3u l=0.13u
xr3k3 r3_m1 ref_k r3_mk VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3s0 r3_s1 ref_kb r3_m2 VSS sg13_lv_nmos w=0.3u l=0.13u
xr3s1 r3_s1 ref_k r3_m2 VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3o1 r3_on r3_s1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr3o2 r3_q enb r3_on VDDD sg13_lv_pmos w=1u l=0.13u
xr3o3 r3_q r3_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr3o4 r3_q enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr3h1 r3_sk r3_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3h0 r3_sk r3_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr3h2 r3_s1 ref_k r3_sk VSS sg13_lv_nmos w=0.3u l=0.13u
xr3h3 r3_s1 ref_kb r3_sk VDDD sg13_lv_pmos w=0.5u l=0.13u

* DIV fall counter
* DIV's second fall comes after d1, so the DIV side of the detector is held until then and
* pairs with d2 only, even when a VCO a third slow puts d1 inside the window.
xv1i0 v1_m1 div_k VDDD VSS sg13_lv_nmos w=0.3u l=0.13u
xv1i1 v1_m1 div_kb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv1a1 v1_m2 v1_m1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv1a2 v1_m2 en VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv1a3 v1_m2 v1_m1 v1_an VSS sg13_lv_nmos w=0.5u l=0.13u
xv1a4 v1_an en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xv1k1 v1_mk v1_m2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv1k0 v1_mk v1_m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv1k2 v1_m1 div_kb v1_mk VSS sg13_lv_nmos w=0.3u l=0.13u
xv1k3 v1_m1 div_k v1_mk VDDD sg13_lv_pmos w=0.5u l=0.13u
xv1s0 v1_s1 div_kb v1_m2 VSS sg13_lv_nmos w=0.3u l=0.13u
xv1s1 v1_s1 div_k v1_m2 VDDD sg13_lv_pmos w=0.5u l=0.13u
xv1o1 v1_on v1_s1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xv1o2 v1_q enb v1_on VDDD sg13_lv_pmos w=1u l=0.13u
xv1o3 v1_q v1_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv1o4 v1_q enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv1h1 v1_sk v1_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv1h0 v1_sk v1_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv1h2 v1_s1 div_k v1_sk VSS sg13_lv_nmos w=0.3u l=0.13u
xv1h3 v1_s1 div_kb v1_sk VDDD sg13_lv_pmos w=0.5u l=0.13u

xv2i0 v2_m1 div_k v1_q VSS sg13_lv_nmos w=0.3u l=0.13u
xv2i1 v2_m1 div_kb v1_q VDDD sg13_lv_pmos w=0.5u l=0.13u
xv2a1 v2_m2 v2_m1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv2a2 v2_m2 en VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv2a3 v2_m2 v2_m1 v2_an VSS sg13_lv_nmos w=0.5u l=0.13u
xv2a4 v2_an en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xv2k1 v2_mk v2_m2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv2k0 v2_mk v2_m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv2k2 v2_m1 div_kb v2_mk VSS sg13_lv_nmos w=0.3u l=0.13u
xv2k3 v2_m1 div_k v2_mk VDDD sg13_lv_pmos w=0.5u l=0.13u
xv2s0 v2_s1 div_kb v2_m2 VSS sg13_lv_nmos w=0.3u l=0.13u
xv2s1 v2_s1 div_k v2_m2 VDDD sg13_lv_pmos w=0.5u l=0.13u
xv2o1 v2_on v2_s1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xv2o2 v2_q enb v2_on VDDD sg13_lv_pmos w=1u l=0.13u
xv2o3 v2_q v2_s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv2o4 v2_q enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv2h1 v2_sk v2_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xv2h0 v2_sk v2_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv2h2 v2_s1 div_k v2_sk VSS sg13_lv_nmos w=0.3u l=0.13u
xv2h3 v2_s1 div_kb v2_sk VDDD sg13_lv_pmos w=0.5u l=0.13u

* window, and its DIV side
xw1 r3_n r3_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xw0 r3_n r3_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xw3 win_n r2_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xw4 win_n r3_n VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xw5 win_n r2_q wa VSS sg13_lv_nmos w=0.5u l=0.13u
xw6 wa r3_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xw7 win win_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xw8 win win_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xw9 wdn_n win VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xw10 wdn_n v2_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xw11 wdn_n win wb VSS sg13_lv_nmos w=0.5u l=0.13u
xw12 wb v2_q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xw13 wdn wdn_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xw14 wdn wdn_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* up flip-flop, as the main detector's
xu1 up_pre rst_up VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xu2 up_x ref_p up_pre VDDD sg13_lv_pmos w=1u l=0.13u
xu3 up_x rst_up VSS VSS sg13_lv_nmos w=1u l=0.13u
xu4 up_y up_x VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xu5 up_y up_x up_eval VSS sg13_lv_nmos w=2u l=0.13u
xu6 up_eval ref_p VSS VSS sg13_lv_nmos w=2u l=0.13u
xu7 up_q up_y VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xu8 up_q up_y VSS VSS sg13_lv_nmos w=1u l=0.13u

* down flip-flop
xd1 dn_pre rst_dn VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xd2 dn_x div_p dn_pre VDDD sg13_lv_pmos w=1u l=0.13u
xd3 dn_x rst_dn VSS VSS sg13_lv_nmos w=1u l=0.13u
xd4 dn_y dn_x VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xd5 dn_y dn_x dn_eval VSS sg13_lv_nmos w=2u l=0.13u
xd6 dn_eval div_p VSS VSS sg13_lv_nmos w=2u l=0.13u
xd7 dn_q dn_y VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xd8 dn_q dn_y VSS VSS sg13_lv_nmos w=1u l=0.13u

* reset: both set, or outside the window
xr1 both_n up_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr2 both_n dn_q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr3 both_n up_q r1 VSS sg13_lv_nmos w=1u l=0.13u
xr4 r1 dn_q VSS VSS sg13_lv_nmos w=1u l=0.13u
xr5 both_a both_n VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xr6 both_a both_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr7 both_d both_a VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr8 both_d both_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr9 rst_up both_d VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr10 rst_up win VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr11 rst_up both_d ru VSS sg13_lv_nmos w=1u l=0.13u
xr12 ru win VSS VSS sg13_lv_nmos w=1u l=0.13u
xr13 rst_dn both_d VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr14 rst_dn wdn VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xr15 rst_dn both_d rd VSS sg13_lv_nmos w=1u l=0.13u
xr16 rd wdn VSS VSS sg13_lv_nmos w=1u l=0.13u

* switch drivers on VDDA
* The source and the sink run while TRIM is high and are only steered, so their drains stay near
* VZ's level. UP and DN both drive their switch through the detector's reset, so the charge is
* linear through zero delay. The PMOS VZ switch turns on late in its gate's fall, and alone it left
* -21 fC for coincident edges at typ. DN's start is therefore held back by two gates (dn_late) and
* its end stretched by the weak pull-down of gzn, which brings the three corners within -1.5 to
* +3.8 fC.
xub1 up_b up_q VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xub0 up_b up_q VSS VSS sg13_lv_nmos w=1u l=0.13u
xuc1 up_c up_b VDDA VDDA sg13_lv_pmos w=6u l=0.13u
xuc0 up_c up_b VSS VSS sg13_lv_nmos w=3u l=0.13u
xup1 gzp up_c VDDA VDDA sg13_lv_pmos w=16u l=0.13u        $ to the VZ switch, low while UP
xup0 gzp up_c VSS VSS sg13_lv_nmos w=8u l=0.13u
xua1 up_g up_c VDDA VDDA sg13_lv_pmos w=3u l=0.13u
xua0 up_g up_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xuq1 gdp up_g VDDA VDDA sg13_lv_pmos w=3u l=0.13u         $ to the dump switch, high while UP
xuq0 gdp up_g VSS VSS sg13_lv_nmos w=4u l=0.13u

xdl1 dl1 dn_q VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xdl0 dl1 dn_q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdl3 dn_late dl1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xdl2 dn_late dl1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdh1 dn_b dn_q VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xdh2 dn_b dn_late VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xdh0 dn_b dn_q dh VSS sg13_lv_nmos w=1u l=0.13u
xdh3 dh dn_late VSS VSS sg13_lv_nmos w=1u l=0.13u
xdi1 dn_c dn_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xdi0 dn_c dn_b VSS VSS sg13_lv_nmos w=1u l=0.13u
xda1 dn_g dn_c VDDA VDDA sg13_lv_pmos w=4u l=0.13u
xda0 dn_g dn_c VSS VSS sg13_lv_nmos w=2u l=0.13u
xdq1 gzn dn_g VDDA VDDA sg13_lv_pmos w=6u l=0.13u         $ to the VZ switch, high while DN
xdq0 gzn dn_g VSS VSS sg13_lv_nmos w=1u l=0.13u          $ weak, stretches DN
xdp0 gdn VDDA dn_g VSS sg13_lv_nmos w=0.3u l=0.13u        $ to the dump switch, low while DN
xdp1 gdn VSS dn_g VDDA sg13_lv_pmos w=2u l=0.13u

* TRIM into VDDA
xta1 trim_ab TRIM VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xta0 trim_ab TRIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtb1 trim_a trim_ab VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xtb0 trim_a trim_ab VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bias from the VCO's IBVCO
xbg1 IBVCO trim_a bgm VSS sg13_lv_nmos w=0.3u l=0.13u    $ gates only, no DC current
xbg2 bgm trim_a bg VSS sg13_lv_nmos w=0.3u l=0.13u
xbg0 bg trim_ab VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcc pd bg VSS VSS sg13_lv_nmos w=4u l=1u                   $ two of the VCO's diode, 20 uA
xpd pd pd VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xpu pd trim_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xpc nd pd VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2          $ 20 uA into the sink's diode
xnd nd nd VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
xnu nd trim_ab VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcpd pd VDDA cap_cmim w=18u l=18u                          $ 0.5 pF against the switch kicks
xcnd nd VSS cap_cmim w=18u l=18u

* source, steered into VZ while UP and into VSS otherwise
* With TRIM low both dump switches stay on. With them off the idle source node floated up to
* 1.24 V at fast, and the PMOS VZ switch leaked 11.7 nA into VZ.
xsrc xp pd VDDA VDDA sg13_lv_pmos w=92u l=0.5u ng=23      $ 23 diode fingers, 275 uA
xszp VZ gzp xp VDDA sg13_lv_pmos w=48u l=0.13u ng=8    $ wide, keeps 0.37 V on the source at slow
xsdp VSS gdp xp VDDA sg13_lv_pmos w=24u l=0.13u ng=6    $ half width, so XP sits as high dumping as on VZ

* sink, steered from VZ while DN and from VDDA otherwise
xsnk xn nd VSS VSS sg13_lv_nmos w=23u l=0.5u ng=23        $ 23 diode fingers, 275 uA
xszn VZ gzn xn VSS sg13_lv_nmos w=24u l=0.13u ng=6      $ at 8 um the sink ran 7% low at slow
xsdn VDDA gdn xn VSS sg13_lv_nmos w=8u l=0.13u ng=2

.ends trim
