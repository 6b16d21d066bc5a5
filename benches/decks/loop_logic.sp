* logic of the loop through d_cosim and its bridges; the drivers are in loop_closed.sp
* needs models medal_logic (d_cosim) and register_writes (d_source) from the deck that includes it

* inputs, sampled only where stable: ref on its own edges, lead in mid-cycle, count while stopped
alogic_in [ref lead] [d_clk d_lead] logic_in
acount_in [
+ count13 count12 count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0
+ ] [
+ d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ ] logic_in
awrites [
+ d_rst_n d_we d_addr3 d_addr2 d_addr1 d_addr0 d_wdata15 d_wdata14
+ d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6
+ d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ ] register_writes
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the controller: inputs then outputs, each vector MSB first in the port order of medal_cosim
alogic [
+ d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_clk d_rst_n
+ d_lead d_we d_addr3 d_addr2 d_addr1 d_addr0 d_wdata15 d_wdata14
+ d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6
+ d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ ] [
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_medium4 d_medium3 d_medium2 d_medium1
+ d_medium0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dco_run
+ d_pfd_clear d_pfd_replica d_div_clear d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_duty_cal d_count_en d_lock d_lol d_cal_fail d_duty_done d_duty_fail d_reg_error
+ d_duty_coarse3 d_duty_coarse2 d_duty_coarse1 d_duty_coarse0 d_duty_fine4 d_duty_fine3 d_duty_fine2 d_duty_fine1
+ d_duty_fine0 d_rdata15 d_rdata14 d_rdata13 d_rdata12 d_rdata11 d_rdata10 d_rdata9
+ d_rdata8 d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1
+ d_rdata0 d_integral17 d_integral16 d_integral15 d_integral14 d_integral13 d_integral12 d_integral11
+ d_integral10 d_integral9 d_integral8 d_integral7 d_integral6 d_integral5 d_integral4 d_integral3
+ d_integral2 d_integral1 d_integral0
+ ] medal_logic

* outputs to the drivers
alogic_out [
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_medium4 d_medium3 d_medium2 d_medium1
+ d_medium0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dco_run
+ d_pfd_clear d_pfd_replica d_div_clear d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_duty_coarse3 d_duty_coarse2 d_duty_coarse1 d_duty_coarse0 d_duty_fine4 d_duty_fine3 d_duty_fine2 d_duty_fine1
+ d_duty_fine0 d_duty_cal d_count_en
+ ] [
+ l_coarse3 l_coarse2 l_coarse1 l_coarse0 l_medium4 l_medium3 l_medium2 l_medium1
+ l_medium0 l_fine5 l_fine4 l_fine3 l_fine2 l_fine1 l_fine0 l_dco_run
+ l_pfd_clear l_pfd_replica l_div_clear l_ratio4 l_ratio3 l_ratio2 l_ratio1 l_ratio0
+ l_duty_coarse3 l_duty_coarse2 l_duty_coarse1 l_duty_coarse0 l_duty_fine4 l_duty_fine3 l_duty_fine2 l_duty_fine1
+ l_duty_fine0 l_duty_cal l_count_en
+ ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

