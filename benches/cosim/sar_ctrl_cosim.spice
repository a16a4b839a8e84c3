* Controller on Icarus through d_cosim

* launch delay of the clock tree and flip-flop, the slow corner's budget
.param launch=1n

.subckt ctrl_cosim CLK RST_N TM TM_CODE9 TM_CODE8 TM_CODE7 TM_CODE6 TM_CODE5
+ TM_CODE4 TM_CODE3 TM_CODE2 TM_CODE1 TM_CODE0 CMP SAMPLE CMP_EN DACP8 DACP7
+ DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0 DACN8 DACN7 DACN6 DACN5 DACN4
+ DACN3 DACN2 DACN1 DACN0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2
+ DATA1 DATA0 VALID BIT VDD VSS

* Sense the inputs
Asense [ CLK RST_N TM TM_CODE9 TM_CODE8 TM_CODE7 TM_CODE6 TM_CODE5 TM_CODE4
+ TM_CODE3 TM_CODE2 TM_CODE1 TM_CODE0 CMP ]
+ [ d_clk d_rst_n d_tm d_tm_code9 d_tm_code8 d_tm_code7 d_tm_code6 d_tm_code5
+ d_tm_code4 d_tm_code3 d_tm_code2 d_tm_code1 d_tm_code0 d_cmp ] ctrl_sense
.model ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Run the RTL
* d_cosim holds the 1.0 ns launch delay of the slow-corner clock tree, flip-flop and
* output buffer. A delay inside Icarus made it wake on its own, and when ngspice then
* rejected the analog step it reported a time reversal that Icarus cannot undo.
* The build folder's path must stay in lower case because ngspice lowers the
* case of sim_args.
Alogic [ d_clk d_rst_n d_tm d_tm_code9 d_tm_code8 d_tm_code7 d_tm_code6
+ d_tm_code5 d_tm_code4 d_tm_code3 d_tm_code2 d_tm_code1 d_tm_code0 d_cmp ]
+ [ d_sample d_cmp_en d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2
+ d_dacp1 d_dacp0 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2
+ d_dacn1 d_dacn0 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3
+ d_data2 d_data1 d_data0 d_valid d_bit ] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl"] delay={launch}

* Drive the outputs
Adrive [ d_sample d_cmp_en d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3
+ d_dacp2 d_dacp1 d_dacp0 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3
+ d_dacn2 d_dacn1 d_dacn0 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4
+ d_data3 d_data2 d_data1 d_data0 d_valid d_bit ]
+ [ a_sample a_cmp_en a_dacp8 a_dacp7 a_dacp6 a_dacp5 a_dacp4 a_dacp3 a_dacp2
+ a_dacp1 a_dacp0 a_dacn8 a_dacn7 a_dacn6 a_dacn5 a_dacn4 a_dacn3 a_dacn2
+ a_dacn1 a_dacn0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
+ VALID BIT ] ctrl_drive
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

* Buffer the lines that the analog side sees
Xbuf_sample SAMPLE a_sample VDD VSS sg13g2_buf_4
Xbuf_cmp_en CMP_EN a_cmp_en VDD VSS sg13g2_buf_2
Xbuf_dacp8 DACP8 a_dacp8 VDD VSS sg13g2_buf_2
Xbuf_dacp7 DACP7 a_dacp7 VDD VSS sg13g2_buf_2
Xbuf_dacp6 DACP6 a_dacp6 VDD VSS sg13g2_buf_2
Xbuf_dacp5 DACP5 a_dacp5 VDD VSS sg13g2_buf_2
Xbuf_dacp4 DACP4 a_dacp4 VDD VSS sg13g2_buf_2
Xbuf_dacp3 DACP3 a_dacp3 VDD VSS sg13g2_buf_2
Xbuf_dacp2 DACP2 a_dacp2 VDD VSS sg13g2_buf_2
Xbuf_dacp1 DACP1 a_dacp1 VDD VSS sg13g2_buf_2
Xbuf_dacp0 DACP0 a_dacp0 VDD VSS sg13g2_buf_2
Xbuf_dacn8 DACN8 a_dacn8 VDD VSS sg13g2_buf_2
Xbuf_dacn7 DACN7 a_dacn7 VDD VSS sg13g2_buf_2
Xbuf_dacn6 DACN6 a_dacn6 VDD VSS sg13g2_buf_2
Xbuf_dacn5 DACN5 a_dacn5 VDD VSS sg13g2_buf_2
Xbuf_dacn4 DACN4 a_dacn4 VDD VSS sg13g2_buf_2
Xbuf_dacn3 DACN3 a_dacn3 VDD VSS sg13g2_buf_2
Xbuf_dacn2 DACN2 a_dacn2 VDD VSS sg13g2_buf_2
Xbuf_dacn1 DACN1 a_dacn1 VDD VSS sg13g2_buf_2
Xbuf_dacn0 DACN0 a_dacn0 VDD VSS sg13g2_buf_2
.ends ctrl_cosim
