* thistle_logic (tm_seq and fast_lock) through d_cosim (Icarus), bridged from clk_ref clk_div rst_n
* tm_en tm_hi fastlock pre_done and to the *_d outputs

* The input bridges switch at mid-rail with no unknown band, because Icarus takes 0 to X to 1 as two
* rising edges and the sequencer would count every clock twice.
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=40p fall_delay=40p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p

* signoff writes the project root for $ROOT and links the file into the run folder.
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thistle_logic.vvp"] delay=40p

alogic_in [clk_ref clk_div rst_n tm_en tm_hi fastlock pre_done]
+ [logic_clk_ref logic_clk_div logic_rst_n logic_tm_en logic_tm_hi logic_fastlock logic_pre_done] logic_adc

* Verilog vector ports map most significant bit first.
alogic [logic_clk_ref logic_clk_div logic_rst_n logic_tm_en logic_tm_hi logic_fastlock logic_pre_done]
+ [logic_open logic_tg_on logic_pre logic_arm logic_count7 logic_count6 logic_count5 logic_count4
+ logic_count3 logic_count2 logic_count1 logic_count0 logic_done logic_pass] logic_cosim

alogic_out [logic_open logic_tg_on logic_pre logic_arm logic_count7 logic_count6 logic_count5 logic_count4
+ logic_count3 logic_count2 logic_count1 logic_count0 logic_done logic_pass]
+ [open_d tg_on_d pre_d arm_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ done_d pass_d] logic_dac
