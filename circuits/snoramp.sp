* snoramp

.include reference_input.sp
.include distribution.sp
.include channel.sp

.subckt snoramp iref clk rst_n strobe code7 code6 code5 code4 code3 code2 code1 code0 diag busy
+ status2 status1 status0 led_k vdda vddd vss vssr

* INPUT BUFFERS
Xinput_clk clk_in clk vddd vss sg13g2_buf_2
Xinput_rst_n rst_n_in rst_n vddd vss sg13g2_buf_2
Xinput_strobe strobe_in strobe vddd vss sg13g2_buf_2
Xinput_code7 code7_in code7 vddd vss sg13g2_buf_2
Xinput_code6 code6_in code6 vddd vss sg13g2_buf_2
Xinput_code5 code5_in code5 vddd vss sg13g2_buf_2
Xinput_code4 code4_in code4 vddd vss sg13g2_buf_2
Xinput_code3 code3_in code3 vddd vss sg13g2_buf_2
Xinput_code2 code2_in code2 vddd vss sg13g2_buf_2
Xinput_code1 code1_in code1 vddd vss sg13g2_buf_2
Xinput_code0 code0_in code0 vddd vss sg13g2_buf_2
Xinput_diag diag_in diag vddd vss sg13g2_buf_2
Xinput_monitor monitor_in monitor vddd vss sg13g2_buf_2

* CONTROL
* The control is the RTL itself, run by Icarus. Its bridges switch at half of VDDD and
* give 100 ps edges into the kit buffers of the channel. ngspice lowercases the deck, and a
* project path with capitals then named no file, so the compiled control is named relative to
* the run folder, where each cosimulated deck links it.
Asample [clk_in rst_n_in strobe_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in code0_in
+ diag_in monitor_in] [clk_d rst_n_d strobe_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+ code0_d diag_d monitor_d] logic_sample
Acontrol [clk_d rst_n_d strobe_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d diag_d
+ monitor_d] [rst_d track_d ramp_d park_d busy_d scan_d status2_d status1_d status0_d] snoramp_control
Adrive [rst_d track_d ramp_d park_d busy_d scan_d status2_d status1_d status0_d]
+ [rst track ramp park busy_out scan status2_out status1_out status0_out] logic_drive
.model logic_sample adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model logic_drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p input_load=1e-15)
.model snoramp_control d_cosim simulation="ivlng" sim_args=["snoramp_control.vvp"]

* OUTPUT BUFFERS
Xoutput_busy busy busy_out vddd vss sg13g2_buf_2
Xoutput_status2 status2 status2_out vddd vss sg13g2_buf_2
Xoutput_status1 status1 status1_out vddd vss sg13g2_buf_2
Xoutput_status0 status0 status0_out vddd vss sg13g2_buf_2

* REFERENCE AND DISTRIBUTION
* The reference input sits on its own ground pin, VSSR. One output of the distribution feeds the
* channel, and the other seventeen are left open, where they draw nothing.
Xreference iref copy vdda vssr reference_input
Xdistribution copy channel_bias open1 open2 open3 open4 open5 open6 open7 open8 open9 open10
+ open11 open12 open13 open14 open15 open16 open17 vdda vss distribution

Xchannel channel_bias rst track ramp park scan monitor led_k vdda vddd vss channel

.ends snoramp
