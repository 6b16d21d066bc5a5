* duty generator and buffer at the DCO's output, outside the loop, with their drivers

* logic outputs
xdrive_duty_coarse3 l_duty_coarse3 duty_coarse3 vdd_logic 0 driver
xdrive_duty_coarse2 l_duty_coarse2 duty_coarse2 vdd_logic 0 driver
xdrive_duty_coarse1 l_duty_coarse1 duty_coarse1 vdd_logic 0 driver
xdrive_duty_coarse0 l_duty_coarse0 duty_coarse0 vdd_logic 0 driver
xdrive_duty_fine4 l_duty_fine4 duty_fine4 vdd_logic 0 driver
xdrive_duty_fine3 l_duty_fine3 duty_fine3 vdd_logic 0 driver
xdrive_duty_fine2 l_duty_fine2 duty_fine2 vdd_logic 0 driver
xdrive_duty_fine1 l_duty_fine1 duty_fine1 vdd_logic 0 driver
xdrive_duty_fine0 l_duty_fine0 duty_fine0 vdd_logic 0 driver
xdrive_duty_cal l_duty_cal duty_cal vdd_logic 0 driver
xdrive_count_en l_count_en count_en vdd_logic 0 driver
* the logic's duty_copy has no bridge in these runs, so its driver holds the copy ring off
xdrive_duty_copy 0 duty_copy vdd_logic 0 driver

* blocks
xduty outp duty_coarse3 duty_coarse2 duty_coarse1 duty_coarse0
+ duty_fine4 duty_fine3 duty_fine2 duty_fine1 duty_fine0 duty_cal duty_copy count_en count_clk
+ duty_out vdd_ip 0 duty
xcounter count_clk count_en
+ count13 count12 count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0
+ vdd_ip 0 duty_counter
xbuffer duty_out sample vdd_ip 0 buffer
csample sample 0 {25f*cfactor}

* wires between blocks
cw_duty_out duty_out 0 {1f*cfactor*wirescale}
cw_count_clk count_clk 0 {1f*cfactor*wirescale}
cw_count13 count13 0 {1f*cfactor*wirescale}
cw_count12 count12 0 {1f*cfactor*wirescale}
cw_count11 count11 0 {1f*cfactor*wirescale}
cw_count10 count10 0 {1f*cfactor*wirescale}
cw_count9 count9 0 {1f*cfactor*wirescale}
cw_count8 count8 0 {1f*cfactor*wirescale}
cw_count7 count7 0 {1f*cfactor*wirescale}
cw_count6 count6 0 {1f*cfactor*wirescale}
cw_count5 count5 0 {1f*cfactor*wirescale}
cw_count4 count4 0 {1f*cfactor*wirescale}
cw_count3 count3 0 {1f*cfactor*wirescale}
cw_count2 count2 0 {1f*cfactor*wirescale}
cw_count1 count1 0 {1f*cfactor*wirescale}
cw_count0 count0 0 {1f*cfactor*wirescale}
cw_duty_coarse3 duty_coarse3 0 {1f*cfactor*wirescale}
cw_duty_coarse2 duty_coarse2 0 {1f*cfactor*wirescale}
cw_duty_coarse1 duty_coarse1 0 {1f*cfactor*wirescale}
cw_duty_coarse0 duty_coarse0 0 {1f*cfactor*wirescale}
cw_duty_fine4 duty_fine4 0 {1f*cfactor*wirescale}
cw_duty_fine3 duty_fine3 0 {1f*cfactor*wirescale}
cw_duty_fine2 duty_fine2 0 {1f*cfactor*wirescale}
cw_duty_fine1 duty_fine1 0 {1f*cfactor*wirescale}
cw_duty_fine0 duty_fine0 0 {1f*cfactor*wirescale}
cw_duty_cal duty_cal 0 {1f*cfactor*wirescale}
cw_duty_copy duty_copy 0 {1f*cfactor*wirescale}
cw_count_en count_en 0 {1f*cfactor*wirescale}
